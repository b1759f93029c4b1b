cinfuse vfuse bench: voltage across the selected fuse up to 10 times R_ref

.param tramp=0.2u trst=0.3u tstart=0.42u single=0 margin=0 addr=6 verify=0 confirm=0
.include $ROOT/benches/cinfuse_bench.inc

.control
set num_threads=1
* 1, 3 and 10, a 0.1 fuse followed by a 10 fuse, then an open fuse
* (1000 R_ref) followed by a 0.7 fuse
set kfuse = ( 1 3 10 0.1 10 1000 0.7 1 1 1 1 1 1 1 1 1 )
* k = 1 sits on the power-up threshold, so its bit is not judged
set judge = ( 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 )
set first = 0
set last = 6
set ncount = 32
set tail = 10
set saves = ( f0 f1 f2 f3 f4 f5 f6 rm vm#branch )
source $ROOT/benches/read.ngs

* PEAK OVER THE WHOLE TRANSIENT
* every fuse of at most 10 R_ref, the open fuse 5 apart
foreach n 0 1 2 3 4 5 6
  meas tran vpeak$n max v(f$n)
end
set larger = 1
set candidates = ( vpeak0 vpeak1 vpeak2 vpeak3 vpeak4 vpeak6 )
source $ROOT/benches/worst.ngs
echo "max_v = $&worst_value"
echo "open_v = $&vpeak5"
echo "after_open_v = $&vpeak6"

* V_F AT K = 1
let tfrom = tbusy + 40n*(settle_cycles + park_cycles + free_cycles)
let tto = tfrom + 40n*32
meas tran vf_v avg v(f0) from=$&tfrom to=$&tto
echo "vf_v = $&vf_v"

* CURRENT OF AN INTACT FUSE
* fuse 3 is 0.1 R_ref
let tfrom = tbusy + 40n*(settle_cycles + 3*fuse_cycles + park_cycles + free_cycles)
let tto = tfrom + 40n*32
meas tran vintact avg v(f3) from=$&tfrom to=$&tto
meas tran vcopy_avg avg v(rm) from=$&tfrom to=$&tto
meas tran icopy_avg avg vm#branch from=$&tfrom to=$&tto
let intact_ua = 1e6*vintact/(0.1*vcopy_avg/(-icopy_avg))
echo "intact_v = $&vintact"
echo "intact_ua = $&intact_ua"
echo "read_errors = $&errors"
.endc
.end
