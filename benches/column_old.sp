cinfuse column bench: power-up read of all 16 fuses after a supply ramp

.param tramp=0.4u trst=0.6u tstart=0.82u single=0 margin=0 addr=15 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
* 0.1 before 1.4 and 10 before 0.7 appear twice each
set kfuse = ( 0.1 1.4 10 0.7 0.7 0.1 1.4 10 10 0.7 1.4 0.1 0.1 10 0.7 1.4 )
set judge = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set first = 0
set last = 15
set ncount = 32
set tail = 10
set saves = ( vdd_dut xdut.bl xdut.rn )
* devices of the headroom figure, found by their nets in this run's cells
shell python3 $ROOT/benches/probes.py cells.spice probes.ngs m1=xdut.xcore.xmirror:pmirror:dfuse:vdd:af m2=xdut.xcore.xmirror:pmirror:vcp:af:dfuse m3=xdut.xcore.xmirror:pmirror:dfuse:vdd:ah m4=xdut.xcore.xmirror:pmirror:vcp:ah:hold m5=xdut.xcore.xmirror:pmirror:dref:vdd:ar m6=xdut.xcore.xmirror:pmirror:vcp:ar:dref m8=xdut.xcore.xmirror:pmirror:vcp:ak:ipk m10=xdut.xcore.xmirror:pmirror:vcp:an:icn m12=xdut.xcore.xmirror:pmirror:vcp:at:vth f1=xdut.xcore.xfollower:follower_pair:vg:dfuse:bl f2=xdut.xcore.xfollower:follower_pair:vg:dref:rn pm=xdut.xcore.xpacket:packet:ipk:mid_master:vss pc=xdut.xcore.xpacket:packet:icn:ipk:mid_master po=xdut.xcore.xpacket:packet:ipk:mid_output:vss pk=xdut.xcore.xpacket:packet:icn:x:mid_output
source probes.ngs
set device_saves = ( $probe_saves )
source $ROOT/benches/read.ngs
echo "bit_errors = $&errors"

* HEADROOM
* Smallest V_DS - V_DSAT of the saturated mirror, follower and packet devices
* over the last 16 settle cycles, with the park leg at R_ref and the loop running.
let tfrom = tbusy + 40n*(settle_cycles - 16)
let tto = tbusy + 40n*settle_cycles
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
* a device that gave no value fails the figure
if measured < devices
  let headroom = -1
end
let headroom_mv = 1000*headroom
echo "headroom_mv = $&headroom_mv"
.endc
.end
