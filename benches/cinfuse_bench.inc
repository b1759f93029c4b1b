* cinfuse in its read bench: supply ramp, 5 uA bias, 25 MHz clock and inputs
* through 50 ohm with 1 ns edges, and sixteen bench-model fuses.
.include $ROOT/spice/cinfuse.spice
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/controller.spice

* The counts are the same at reltol 3e-3 as at the default, with a fifth
* fewer iterations, and a count step is 0.14 V on hold. vntol 10 uV and
* abstol 10 pA leave the counts alone and save 4% more. bypass skips the
* model of a device whose terminals have not moved, which cuts the load time
* of a read by a third; half the devices are idle kit cells. KLU with a 2 ns
* step limit gave wrong decisions in two powerup runs (doc/simulation.md).
.options reltol=3e-3 vntol=1e-5 abstol=1e-11 bypass=1

* SUPPLY
vsup vdd 0 pwl(0 0 {tramp} {vdd})
* The bias input has its own supply, so the vdd pin's current holds the IP alone.
vbsup bsup 0 pwl(0 0 {tramp} {vdd})
ibias bsup ibias 5u

* SUPPLY SQUARE WAVES
* Off unless a bench raises wave to 0.1. Fuse 0 is then read under a wave
* locked to clk/4 whose edges end 1 ns before a rising clock edge, fuse 1
* under a free-running 1.37 MHz wave. Start rises half a period after a clock
* edge, and the controller raises en on the third rising edge after it.
.include $ROOT/build/bench/ctrl_timing.inc
.param wave=0
.param fuse_cycles={park_cycles + free_cycles + margin_length}
.param first_cycle={floor(tstart/40n) + 3 + settle_cycles}
* With the wave off, both waves start after the run. A pulse of zero height
* still puts a breakpoint at every corner, which cost a powerup run a fifth of
* its time.
.param t1={wave > 0 ? first_cycle*40n - 3n : 1}
.param t2={wave > 0 ? (first_cycle + fuse_cycles)*40n : 1}
* Each wave ends inside its own fuse, so the two never overlap.
.param n1={floor(fuse_cycles/4)} n2={floor(fuse_cycles*40/730)}
vlock vdd vdd_a pulse(0 {wave} {t1} 2n 2n 78n 160n {n1})
vlock_mid vdd_a vdd_b pwl(0 0 {t1} 0 {t1+2n} {-wave/2} {t1+n1*160n} {-wave/2} {t1+n1*160n+2n} 0)
vfree vdd_b vdd_c pulse(0 {wave} {t2} 2n 2n 363n 730n {n2})
vfree_mid vdd_c vdd_dut pwl(0 0 {t2} 0 {t2+2n} {-wave/2} {t2+n2*730n} {-wave/2} {t2+n2*730n+2n} 0)

* CLOCK AND INPUTS
* A bench of two reads lowers start at tfall and raises it again at tnext,
* where the mode inputs take their _next values. Both lie after the run
* unless the bench moves them.
.param tfall=0.5 tnext=1
.param margin_next={margin} verify_next={verify} confirm_next={confirm} addr_next={addr}
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 19n 40n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst_s rst_n 50
vstart start_s 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdd} {tfall} {vdd} {tfall+1n} 0 {tnext} 0 {tnext+1n} {vdd})
rstart start_s start 50
vsingle single_s 0 {single*vdd}
rsingle single_s single 50
vmargin margin_s 0 pwl(0 {margin*vdd} {tnext-10n} {margin*vdd} {tnext-9n} {margin_next*vdd})
rmargin margin_s margin 50
vverify verify_s 0 pwl(0 {verify*vdd} {tnext-10n} {verify*vdd} {tnext-9n} {verify_next*vdd})
rverify verify_s verify 50
vconfirm confirm_s 0 pwl(0 {confirm*vdd} {tnext-10n} {confirm*vdd} {tnext-9n} {confirm_next*vdd})
rconfirm confirm_s confirm 50
va3 a3_s 0 pwl(0 {int(addr/8)*vdd} {tnext-10n} {int(addr/8)*vdd} {tnext-9n} {int(addr_next/8)*vdd})
ra3 a3_s addr3 50
va2 a2_s 0 pwl(0 {(int(addr/4)-2*int(addr/8))*vdd} {tnext-10n} {(int(addr/4)-2*int(addr/8))*vdd}
+ {tnext-9n} {(int(addr_next/4)-2*int(addr_next/8))*vdd})
ra2 a2_s addr2 50
va1 a1_s 0 pwl(0 {(int(addr/2)-2*int(addr/4))*vdd} {tnext-10n} {(int(addr/2)-2*int(addr/4))*vdd}
+ {tnext-9n} {(int(addr_next/2)-2*int(addr_next/4))*vdd})
ra1 a1_s addr1 50
va0 a0_s 0 pwl(0 {(addr-2*int(addr/2))*vdd} {tnext-10n} {(addr-2*int(addr/2))*vdd}
+ {tnext-9n} {(addr_next-2*int(addr_next/2))*vdd})
ra0 a0_s addr0 50

* DUT
xdut vdd_dut 0 ibias clk rst_n start single addr3 addr2 addr1 addr0 margin verify confirm
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ count8 count7 count6 count5 count4 count3 count2 count1 count0 busy done
+ marginal15 marginal14 marginal13 marginal12 marginal11 marginal10 marginal9 marginal8
+ marginal7 marginal6 marginal5 marginal4 marginal3 marginal2 marginal1 marginal0 cinfuse

* OUTPUT LOADS
cd15 data15 0 5f
cd14 data14 0 5f
cd13 data13 0 5f
cd12 data12 0 5f
cd11 data11 0 5f
cd10 data10 0 5f
cd9 data9 0 5f
cd8 data8 0 5f
cd7 data7 0 5f
cd6 data6 0 5f
cd5 data5 0 5f
cd4 data4 0 5f
cd3 data3 0 5f
cd2 data2 0 5f
cd1 data1 0 5f
cd0 data0 0 5f
cm15 marginal15 0 5f
cm14 marginal14 0 5f
cm13 marginal13 0 5f
cm12 marginal12 0 5f
cm11 marginal11 0 5f
cm10 marginal10 0 5f
cm9 marginal9 0 5f
cm8 marginal8 0 5f
cm7 marginal7 0 5f
cm6 marginal6 0 5f
cm5 marginal5 0 5f
cm4 marginal4 0 5f
cm3 marginal3 0 5f
cm2 marginal2 0 5f
cm1 marginal1 0 5f
cm0 marginal0 0 5f

* FUSES
* Each bench-model fuse is k times R_ref, read from the operating current of
* the reference copy at this corner and temperature. The read script sets k.
.param k0=1 k1=1 k2=1 k3=1 k4=1 k5=1 k6=1 k7=1 k8=1 k9=1 k10=1 k11=1 k12=1 k13=1 k14=1 k15=1
bf0 f0 0 i=v(f0)*(-i(vm))/(vcopy*k0)
bf1 f1 0 i=v(f1)*(-i(vm))/(vcopy*k1)
bf2 f2 0 i=v(f2)*(-i(vm))/(vcopy*k2)
bf3 f3 0 i=v(f3)*(-i(vm))/(vcopy*k3)
bf4 f4 0 i=v(f4)*(-i(vm))/(vcopy*k4)
bf5 f5 0 i=v(f5)*(-i(vm))/(vcopy*k5)
bf6 f6 0 i=v(f6)*(-i(vm))/(vcopy*k6)
bf7 f7 0 i=v(f7)*(-i(vm))/(vcopy*k7)
bf8 f8 0 i=v(f8)*(-i(vm))/(vcopy*k8)
bf9 f9 0 i=v(f9)*(-i(vm))/(vcopy*k9)
bf10 f10 0 i=v(f10)*(-i(vm))/(vcopy*k10)
bf11 f11 0 i=v(f11)*(-i(vm))/(vcopy*k11)
bf12 f12 0 i=v(f12)*(-i(vm))/(vcopy*k12)
bf13 f13 0 i=v(f13)*(-i(vm))/(vcopy*k13)
bf14 f14 0 i=v(f14)*(-i(vm))/(vcopy*k14)
bf15 f15 0 i=v(f15)*(-i(vm))/(vcopy*k15)

.include $ROOT/build/bench/rref_copy.inc
