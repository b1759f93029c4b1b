cinfuse plot bench: hold, vth and the steered bit over a power-up read of 0.7 and 1.4

.param tramp=0.2u trst=0.3u tstart=0.42u single=0 margin=0 addr=1 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
set kfuse = ( 0.7 1.4 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set judge = ( 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 1
set ncount = 32
set tail = 4
source $ROOT/benches/read.ngs
echo "errors = $&errors"

* WAVEFORMS FOR THE PLOT
linearize xdut.hold xdut.vth xdut.b
wrdata $ROOT/build/plots/loop_tt.txt xdut.hold xdut.vth xdut.b
.endc
.end
