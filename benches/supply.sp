cinfuse supply bench: margin reads at 1.0 under a 100 mV supply square wave
* benches/supply_pair.py runs this deck twice, with the wave off and on.

.param tramp=0.2u trst=0.3u tstart=0.42u single=0 margin=1 addr=1 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
set kfuse = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 1
set ncount = 256
set tail = 10
alterparam wave = 0.1
source $ROOT/benches/read.ngs

echo "count_locked = $&fuse_count0"
echo "count_free = $&fuse_count1"
echo "hold_min_v = $&hold_lo"
echo "hold_max_v = $&hold_hi"
.endc
.end
