packet block alone: charge of one steered packet into hold
.param period=40n tfirst=10n tedge=1n tover=0.3n
.param vth_level=1.0
.csparam period={period} tfirst={tfirst}

* The charge figure needs 0.01 %. At the default reltol it moves by up to 0.04 %.
.options reltol=1e-5

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* MIRROR COPIES INTO THE PACKET
* ipk and icn come from a pmirror block fed as in the packet bench: the replica
* bias sets vg, and a follower pair over two reference legs feeds the masters at
* k = 1. The hold and vth copies sink into held levels. The ammeter gives the
* packet's own input current for the charge figure.
.include $ROOT/build/netlist/replica_bias.spice
.include $ROOT/build/netlist/ref_leg.spice
ibias vdd vg 5u
ven enin 0 {vdd}
ren enin en 50
vrs rsin 0 {vdd}
rrs rsin rsel 50
vvs vsin 0 0
rvs vsin vsel 50
xrep vg en vdd vss replica_bias
xfol vg dfuse bl dref rn vss follower_pair
xbl bl rsel vsel vss ref_leg
xrn rn rsel vsel vss ref_leg
xmirror vdd vss vg dfuse dref hold_copy ipk_m icn vth_copy vsel rsel pmirror
Vipk ipk_m ipk 0
Vhc hold_copy_s 0 {vth_level}
Rhc hold_copy_s hold_copy 1k
Vtc vth_copy_s 0 {vth_level}
Rtc vth_copy_s vth_copy 1k

* vth comes from R_th and C_th in the full circuit
Vth vth_source 0 {vth_level}
Rth vth_source vth 90k
Cth vth vss 5p

* hold is held at vth through a small resistance, and its current is integrated
Vhold hold_s 0 {vth_level}
Rhold hold_s hold 100

* STEERING PATTERN
* Density 0.5, bits 1110010100, repeating every 10 periods. The rising side of each
* transition leads the falling side by tover, so b and bb overlap as at the retime buffers.
Vba b_top b_mid PULSE(0 {vdd} {tfirst} {tedge} {tedge} {3*period-tedge+tover} {10*period})
Vbb b_mid b_low PULSE(0 {vdd} {tfirst+5*period} {tedge} {tedge} {period-tedge+tover} {10*period})
Vbc b_low 0 PULSE(0 {vdd} {tfirst+7*period} {tedge} {tedge} {period-tedge+tover} {10*period})
Rb b_top b 50
Vbba bb_top bb_mid PULSE({vdd} 0 {tfirst+tover} {tedge} {tedge} {3*period-tedge-tover} {10*period})
Vbbb bb_mid bb_low PULSE(0 {-vdd} {tfirst+5*period+tover} {tedge} {tedge} {period-tedge-tover} {10*period})
Vbbc bb_low 0 PULSE(0 {-vdd} {tfirst+7*period+tover} {tedge} {tedge} {period-tedge-tover} {10*period})
Rbb bb_top bb 50

* sense is joined to dump one level up
xdut ipk icn vth hold b bb vdd vss dump dump packet

.control
set num_threads=1
save i(vhold) i(vipk) v(dump) v(xdut.x) v(hold)

tran 0.1n 1240n

* charge over 20 whole periods after settling, ten packets
let failed = 0
let window_start = tfirst + 10.5*period
let window_stop = window_start + 20*period
if window_stop > time[length(time) - 1]
  let failed = failed + 1
end
let charge = 1e30
let input = 1e30
meas tran charge integ i(vhold) from=$&window_start to=$&window_stop
meas tran input integ i(vipk) from=$&window_start to=$&window_stop
if max(charge, input) > 1e29
  let failed = failed + 1
end

* against 2.5 times the packet's own mean input current
let qpacket = 2.5*input/20
let error = abs(100*(-charge/10/qpacket - 1))
let ipk_ua = 1e6*input/20/period

* a measure that did not run gives a failing figure
if failed > 0
  let error = 100
end

echo ipk_ua = $&ipk_ua
echo charge_error_pct = $&error
.endc
.end
