cinfuse linearity bench: margin read of fuses at 0.9, 1.1 and 1.25

.param tramp=0.2u trst=0.3u tstart=0.42u single=0 margin=1 addr=2 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
set kfuse = ( 0.9 1.1 1.25 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 2
set ncount = 256
set tail = 10
source $ROOT/benches/read.ngs
echo "count_k090 = $&fuse_count0"
echo "count_k110 = $&fuse_count1"
echo "count_k125 = $&fuse_count2"

echo "hold_min_v = $&hold_lo"
echo "hold_max_v = $&hold_hi"
.endc
.end
