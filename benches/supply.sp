cinfuse supply bench: margin reads at 1.0, clean and under a 100 mV supply square wave

.param tramp=0.4u trst=0.6u tstart=0.82u single=0 margin=1 addr=2 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
set kfuse = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 2
set ncount = 256
set tail = 10
alterparam wave = 0.1
source $ROOT/benches/read.ngs

let shift_locked = abs(fuse_count1 - fuse_count0)
let shift_free = abs(fuse_count2 - fuse_count0)
set larger = 1
set candidates = ( shift_locked shift_free )
source $ROOT/benches/worst.ngs
echo "count_clean = $&fuse_count0"
echo "count_locked = $&fuse_count1"
echo "count_free = $&fuse_count2"
echo "count_shift = $&worst_value"
echo "hold_min_v = $&hold_lo"
echo "hold_max_v = $&hold_hi"
.endc
.end
