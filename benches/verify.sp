cinfuse verify bench: verify read of 1.8 and 2.2, then a power-up read after the mode change

.param tramp=0.2u trst=0.3u tstart=0.42u single=0 margin=1 addr=1 verify=1 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
* 1.8 and 2.2 against R_ver = 2 R_ref, then 0.7 and 1.4 against R_ref
set kfuse = ( 1.8 2.2 0.7 1.4 1 1 1 1 1 1 1 1 1 1 1 1 )

* SECOND START
* start falls during the verify read and rises again 600 cycles after the
* first, past the end of the read, so the clock gate closes and opens again.
let startwave = @vstart[pwl]
let tsecond = startwave[2] + 40n*600
alterparam tfall = 2u
alterparam tnext = $&tsecond
alterparam margin_next = 0
alterparam verify_next = 0
alterparam addr_next = 3
set span = 862
set tail = 8

* devices of the packet headroom, found by their nets in this run's cells
shell python3 $ROOT/benches/probes.py cells.spice probes.ngs pm=xdut.xcore.xpacket:packet:ipk:mid_master:vss pc=xdut.xcore.xpacket:packet:icn:ipk:mid_master po=xdut.xcore.xpacket:packet:ipk:mid_output:vss pk=xdut.xcore.xpacket:packet:icn:x:mid_output
source probes.ngs
set device_saves = ( $probe_saves )

* VERIFY READ
set judge = ( 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 1
set ncount = 256
set kref = 2
* the second read adds its decisions
set more_reads
source $ROOT/benches/read.ngs
let verify_read_errors = errors
let verify_hold_lo = hold_lo
let verify_hold_hi = hold_hi
echo "count_k180 = $&fuse_count0"
echo "count_k220 = $&fuse_count1"

* PACKET HEADROOM IN THE VERIFY READ
* Smallest V_DS - V_DSAT of the packet's saturated devices while counting.
let headroom = 1e30
let measured = 0
let devices = 0
foreach device $probe_devices
  let devices = devices + 1
  let margin = abs({$device}[vds]) - abs({$device}[vdsat])
  let low = 1e30
  meas tran low min margin from=$&tfrom to=$&tto
  if low < 1e29
    let headroom = min(headroom, low)
    let measured = measured + 1
  end
  unlet margin
end
if measured < devices
  let headroom = -1
end
let headroom_mv = 1000*headroom

* POWER-UP READ AFTER THE MODE CHANGE
set decode_only
unset more_reads
set rise = 2
set judge = ( 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 )
set last = 3
set ncount = 32
set kref = 1
source $ROOT/benches/read.ngs
echo "count_k070 = $&fuse_count2"
echo "count_k140 = $&fuse_count3"

let decision_errors = verify_read_errors + errors
echo "errors = $&decision_errors"
echo "hold_min_v = $&verify_hold_lo"
echo "hold_max_v = $&verify_hold_hi"
echo "packet_headroom_mv = $&headroom_mv"
.endc
.end
