cinfuse bias core, fuse to reference current ratio

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
ib vdd vg 5u
ven enin 0 {vdd}
ren enin en 50
vrs rsin 0 {vdd}
rrs rsin rsel 50
vvs vsin 0 0
rvs vsin vsel 50

* BIAS CORE
xrep vg en vdd 0 replica_bias
xfol vg dfuse bl dref rn 0 follower_pair
xref rn rsel vsel 0 ref_leg
xcol bl park s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 0 fuse_column
xpm vdd 0 vg dfuse dref hold ipk icn vth vsel rsel pmirror
xcap hold vth en 0 vdd hold_caps

* FUSE 7 SELECTED, 15 UNSELECTED CELLS LEAK
vpark park 0 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 {vdd}
vs8 s8 0 0
vs9 s9 0 0
vs10 s10 0 0
vs11 s11 0 0
vs12 s12 0 0
vs13 s13 0 0
vs14 s14 0 0
vs15 s15 0 0
rf0 f0 0 25k
rf1 f1 0 25k
rf2 f2 0 25k
rf3 f3 0 25k
rf4 f4 0 25k
rf5 f5 0 25k
rf6 f6 0 25k
rf7 f7 0 25k
rf8 f8 0 25k
rf9 f9 0 25k
rf10 f10 0 25k
rf11 f11 0 25k
rf12 f12 0 25k
rf13 f13 0 25k
rf14 f14 0 25k
rf15 f15 0 25k

* LOADS
* hold from a source at vth through 1k, set from the first operating point
vhold hold_source 0 1.0
rhold hold_source hold 1k
* the packet on ipk and icn, dumping, through ammeters; own supply, out of idd
vipk ipk ipk_load 0
vicn icn icn_load 0
vddpk vddpk 0 {vdd}
xpk ipk_load icn_load vth hold 0 vddpk vddpk 0 dump sense packet

* DUMP REGULATOR LOOP
* Broken at the packet's sense port for the ac run: 1 MH keeps the operating
* point and 1 F injects at the sense input.
Lbreak dump sense 1meg
Cinject sense inject 1
Vinject inject 0 0 AC 1

.include $ROOT/build/bench/rref_copy.inc

.control
set num_threads=1
op
let rref = v(rm)/(-i(vm))
set rref = "$&rref"
let rk = rref/1000
echo "rref_kohm = $&rk"
foreach r 0 1 2 3 4 5 6 8 9 10 11 12 13 14 15
  alter rf$r = $rref
end
alter rf7 = $rref

* HOLD AT VTH
* Two passes, less the drop on 1k; vth moves little after the first.
op
let vt = v(vth) - 1k*i(vhold)
alter vhold = vt
op
let vt = v(vth) - 1k*i(vhold)
alter vhold = vt
let vth_offset = 1e3*abs(v(hold) - v(vth))
echo "hold_offset_mv = $&vth_offset"

* RATIO SWEEP
* Each operating point is a new plot, so the errors are kept in variables.
set n = 0
foreach k 0.8 0.9 1.0 1.1 1.25
  let rv = $k * $rref
  alter rf7 = rv
  op
  let ratio = i(vhold)/i(vipk)
  let err = 100*abs(ratio*$k - 1)
  echo "ratio at k $k is $&ratio"
  set err$n = "$&err"
  let nn = $n + 1
  set n = "$&nn"
end
let err0 = $err0
let err1 = $err1
let err2 = $err2
let err3 = $err3
let err4 = $err4
set larger = 1
set candidates = ( err0 err1 err2 err3 err4 )
source $ROOT/benches/worst.ngs
echo "ratio_error_pct = $&worst_value"

* OPERATING POINT AT K = 1
alter rf7 = $rref
op
echo "vf_v = $&v(f7)"
echo "vth_v = $&v(vth)"
let idd = -1e6*@vdd[i]
echo "idd_ua = $&idd"

* VERIFY READ
* R_ver in place of R_ref and half of each mirror master out. The fuse sweep
* is taken against R_ver, and the dump regulator's loop is opened at k = 1.
let supply = v(vdd)
set supply = "$&supply"
alter vrs dc = 0
alter vvs dc = $supply
set n = 0
foreach k 0.8 0.9 1.0 1.1 1.25
  let rv = 2 * $k * $rref
  alter rf7 = rv
  op
  let ratio = i(vhold)/i(vipk)
  let err = 100*abs(ratio*$k - 1)
  echo "verify ratio at k $k is $&ratio"
  set err$n = "$&err"
  let nn = $n + 1
  set n = "$&nn"
end
let err0 = $err0
let err1 = $err1
let err2 = $err2
let err3 = $err3
let err4 = $err4
set larger = 1
set candidates = ( err0 err1 err2 err3 err4 )
source $ROOT/benches/worst.ngs
echo "verify_ratio_error_pct = $&worst_value"
let rv = 2 * $rref
alter rf7 = rv
op
echo "verify_vth_v = $&v(vth)"
ac dec 20 100k 10g
let ac_failed = 0
set loop_out = dump
set loop_in = sense
source $ROOT/benches/loop_gain.ngs
if ac_failed
  let phase_margin = -180
end
echo "verify_phase_margin_deg = $&phase_margin"
alter vrs dc = $supply
alter vvs dc = 0

* INTACT-FUSE READ CURRENT
* The intact read point and a near-short fuse. The follower's V_GS rises with
* the current, so the near-short fuse draws far less than 100 I_ref.
let rv = 0.7 * $rref
set rv = "$&rv"
alter rf7 = $rv
op
let ifuse = 1e6*v(f7)/$rv
echo "ifuse_k070_ua = $&ifuse"
echo "vfuse_k070_v = $&v(f7)"

* FUSE VOLTAGE AT 10 R_REF
let rv = 10 * $rref
set rv = "$&rv"
alter rf7 = $rv
op
echo "vfuse_k10_v = $&v(f7)"

* NEAR-SHORT FUSE
let rv = 0.01 * $rref
set rv = "$&rv"
alter rf7 = $rv
op
let ifuse = 1e6*v(f7)/$rv
echo "ifuse_k001_ua = $&ifuse"
echo "vfuse_k001_v = $&v(f7)"
.endc
.end
