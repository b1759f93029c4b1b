cinfuse column bench: power-up read of all 16 fuses after a supply ramp

.param tramp=1u trst=1.5u tstart=2.02u single=0 margin=0 addr=15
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
source $ROOT/benches/read.ngs
echo "bit_errors = $&errors"
.endc
.end
