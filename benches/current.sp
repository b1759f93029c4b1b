cinfuse current bench: supply current of a single power-up read at 1.0, and idle

.param tramp=0.2u trst=0.3u tstart=0.42u single=1 margin=0 addr=0 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
set kfuse = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 0
set ncount = 32
* 200 cycles after done for the idle window
set tail = 200
set saves = ( vsup#branch vbsup#branch )
* start falls during the read, so the clock gate closes after it
alterparam tfall = 2u
source $ROOT/benches/read.ngs

* READ AND IDLE CURRENT
* The read current holds the bias input's 5 uA. The idle current is the vdd
* pin's alone, with en low and the clock running at the pin, from 150 to 198
* cycles after the read, when the nodes that the read left charged have settled.
meas tran iread avg vsup#branch from=$&tbusy to=$&tdone
meas tran ibias_read avg vbsup#branch from=$&tbusy to=$&tdone
let tidle_from = tdone + 40n*150
let tidle = tdone + 40n*198
meas tran iidle avg vsup#branch from=$&tidle_from to=$&tidle
let idd = -1e6*(iread + ibias_read)
let idle = -1e6*iidle
echo "idd_ua = $&idd"
echo "idle_ua = $&idle"
.endc
.end
