cinfuse current bench: supply current of a single power-up read at 1.0

.param tramp=0.4u trst=0.6u tstart=1.62u single=1 margin=0 addr=0 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
set kfuse = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 0
set ncount = 32
set tail = 10
set saves = ( vsup#branch )
source $ROOT/benches/read.ngs

* READ AND IDLE CURRENT
meas tran iread avg vsup#branch from=$&tbusy to=$&tdone
let tidle = tbusy - 400n
let tidle_from = tbusy - 800n
meas tran iidle avg vsup#branch from=$&tidle_from to=$&tidle
let idd = -1e6*iread
let idle = -1e6*iidle
echo "idd_ua = $&idd"
echo "idle_ua = $&idle"
.endc
.end
