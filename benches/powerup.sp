cinfuse powerup bench: power-up read of fuses 0 to 3, judged on 1.4 and 0.7

.param tramp=0.2u trst=0.3u tstart=0.42u single=0 margin=0 addr=3 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
* 1.4 is read right after 0.1, and 0.7 right after 10
set kfuse = ( 0.1 1.4 10 0.7 1 1 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 3
set ncount = 32
set tail = 10
source $ROOT/benches/read.ngs
echo "errors = $&errors"
echo "count_k140 = $&fuse_count1"
echo "count_k070 = $&fuse_count3"
.endc
.end
