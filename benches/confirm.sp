cinfuse confirm bench: power-up read with confirm, two marginal fuses after opposite histories

.param tramp=0.2u trst=0.3u tstart=0.42u single=0 margin=0 addr=5 verify=0 confirm=1
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
* 0.95 is read right after 0.1, and 1.05 right after 10
set kfuse = ( 0.1 0.95 10 1.05 0.7 1.4 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 )
set marginals = ( 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 5
set ncount = 32
* two margin re-reads of 277 cycles each, counts moved by them
set span = 924
set nocounts
source $ROOT/benches/read.ngs
* READ LENGTH
* Each re-read adds a park cycle, 20 free and 256 counted to the read.
let base_cycles = settle_cycles + 6*(park_cycles + free_cycles + 32)
let rereads = (floor((tdone - tbusy)/40n + 0.5) - base_cycles)/(park_cycles + free_cycles + 256)
echo "errors = $&errors"
echo "rereads = $&rereads"
echo "marginal_errors = $&marginal_errors"
echo "hold_min_v = $&hold_lo"
echo "hold_max_v = $&hold_hi"
.endc
.end
