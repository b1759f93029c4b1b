cinfuse stretch bench: margin read of fuses at 0.95 and 1.05

.param tramp=0.2u trst=0.3u tstart=0.42u single=0 margin=1 addr=1 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
set kfuse = ( 0.95 1.05 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 1
set ncount = 256
set tail = 10
source $ROOT/benches/read.ngs
echo "errors = $&errors"
echo "count_k095 = $&fuse_count0"
echo "count_k105 = $&fuse_count1"
.endc
.end
