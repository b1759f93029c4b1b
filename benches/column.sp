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
set saves = ( vdd_dut xdut.bl xdut.hold xdut.rn xdut.vth xdut.xcore.dfuse xdut.xcore.dref xdut.xcore.icn xdut.xcore.ipk xdut.xcore.xmirror.af xdut.xcore.xmirror.ah xdut.xcore.xmirror.ak xdut.xcore.xmirror.an xdut.xcore.xmirror.ar xdut.xcore.xmirror.at xdut.xcore.xpacket.mid_master xdut.xcore.xpacket.mid_output xdut.xcore.xpacket.x )
set device_saves = ( @m.xdut.xcore.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirror.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirror.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirror.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirror.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirror.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirror.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmirror.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xfollower.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xfollower.xm2.msky130_fd_pr__nfet_01v8[vdsat] )
set packet_saves = ( @m.xdut.xcore.xpacket.xmma1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xpacket.xmcm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xpacket.xmou1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xpacket.xmco1.msky130_fd_pr__nfet_01v8[vdsat] )
source $ROOT/benches/read.ngs
echo "bit_errors = $&errors"

* HEADROOM
* Smallest V_DS - V_DSAT of the saturated mirror, follower and packet devices
* over the last 16 settle cycles, with the park leg at R_ref and the loop running.
let tfrom = tbusy + 40n*48
let tto = tbusy + 40n*64
let margin_m1 = v(vdd_dut) - v(xdut.xcore.xmirror.af) - abs(@m.xdut.xcore.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_m1 min margin_m1 from=$&tfrom to=$&tto
let margin_m2 = v(xdut.xcore.xmirror.af) - v(xdut.xcore.dfuse) - abs(@m.xdut.xcore.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_m2 min margin_m2 from=$&tfrom to=$&tto
let margin_m3 = v(vdd_dut) - v(xdut.xcore.xmirror.ah) - abs(@m.xdut.xcore.xmirror.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_m3 min margin_m3 from=$&tfrom to=$&tto
let margin_m4 = v(xdut.xcore.xmirror.ah) - v(xdut.hold) - abs(@m.xdut.xcore.xmirror.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_m4 min margin_m4 from=$&tfrom to=$&tto
let margin_m5 = v(vdd_dut) - v(xdut.xcore.xmirror.ar) - abs(@m.xdut.xcore.xmirror.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_m5 min margin_m5 from=$&tfrom to=$&tto
let margin_m6 = v(xdut.xcore.xmirror.ar) - v(xdut.xcore.dref) - abs(@m.xdut.xcore.xmirror.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_m6 min margin_m6 from=$&tfrom to=$&tto
let margin_m8 = v(xdut.xcore.xmirror.ak) - v(xdut.xcore.ipk) - abs(@m.xdut.xcore.xmirror.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_m8 min margin_m8 from=$&tfrom to=$&tto
let margin_m10 = v(xdut.xcore.xmirror.an) - v(xdut.xcore.icn) - abs(@m.xdut.xcore.xmirror.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_m10 min margin_m10 from=$&tfrom to=$&tto
let margin_m12 = v(xdut.xcore.xmirror.at) - v(xdut.vth) - abs(@m.xdut.xcore.xmirror.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran low_m12 min margin_m12 from=$&tfrom to=$&tto
let margin_f1 = v(xdut.xcore.dfuse) - v(xdut.bl) - abs(@m.xdut.xcore.xfollower.xm1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low_f1 min margin_f1 from=$&tfrom to=$&tto
let margin_f2 = v(xdut.xcore.dref) - v(xdut.rn) - abs(@m.xdut.xcore.xfollower.xm2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low_f2 min margin_f2 from=$&tfrom to=$&tto
let margin_pm = v(xdut.xcore.xpacket.mid_master) - abs(@m.xdut.xcore.xpacket.xmma1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low_pm min margin_pm from=$&tfrom to=$&tto
let margin_pc = v(xdut.xcore.ipk) - v(xdut.xcore.xpacket.mid_master) - abs(@m.xdut.xcore.xpacket.xmcm1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low_pc min margin_pc from=$&tfrom to=$&tto
let margin_po = v(xdut.xcore.xpacket.mid_output) - abs(@m.xdut.xcore.xpacket.xmou1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low_po min margin_po from=$&tfrom to=$&tto
let margin_pk = v(xdut.xcore.xpacket.x) - v(xdut.xcore.xpacket.mid_output) - abs(@m.xdut.xcore.xpacket.xmco1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran low_pk min margin_pk from=$&tfrom to=$&tto
set larger = 0
set candidates = ( low_m1 low_m2 low_m3 low_m4 low_m5 low_m6 low_m8 low_m10 low_m12 low_f1 low_f2 low_pm low_pc low_po low_pk )
source $ROOT/benches/worst.ngs
let headroom_mv = 1000*worst_value
echo "headroom_mv = $&headroom_mv"
.endc
.end
