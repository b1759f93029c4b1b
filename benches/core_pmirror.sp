core_pmirror bench: ratio and copy errors of the mirror outputs

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS CORE AROUND THE MIRROR
* The replica bias sets vg, and the follower pair feeds the masters through
* ammeters into a reference leg on each side, a fuse of R_ref on the bl side.
* Ideal sinks on the masters left them with no solution below ground, and the
* operating point failed at some crossings.
.include $ROOT/build/netlist/replica_bias.spice
.include $ROOT/build/netlist/ref_leg.spice
ibias vdd vg 5u
ven enin 0 {vdd}
ren enin en 50
xrep vg en vdd 0 replica_bias
vmf dfuse dfuse_f 0
vmr dref dref_f 0
xfol vg dfuse_f bl dref_f rn 0 follower_pair
xfuse bl rsel vsel 0 ref_leg
xref rn rsel vsel 0 ref_leg

* MODE SELECTS
* rsel and vsel come from kit buffers, as in the read path, and also drive the
* mirror's verify switches (ver = vsel, verb = rsel). A verify read selects R_ver in
* both legs, the fuse at 2 R_ref against R_ver, so each master carries half its current.
vrs rsin 0 {vdd}
rrs rsin rsa 50
vvs vsin 0 0
rvs vsin vsa 50
xbrs rsa 0 0 vdd vdd rsel sky130_fd_sc_hd__buf_1
xbvs vsa 0 0 vdd vdd vsel sky130_fd_sc_hd__buf_1

* OUTPUTS HELD AT THEIR OPERATING LEVELS
vhold hold_source 0 1.0
rhold hold_source hold 1k
vpk ipk_source 0 0.65
rpk ipk_source ipk 1k
vcn icn_source 0 1.0
rcn icn_source icn 1k
vvth vth_source 0 1.0
rvth vth_source vth 1k

xdut vdd 0 vg dfuse dref hold ipk icn vth vsel rsel pmirror

.control
set num_threads=1
op
let hold_pct = 100*(i(vhold)/i(vmf) - 1)
let ipk_pct = 100*(i(vpk)/i(vmr) - 1)
let icn_pct = 100*(i(vcn)/i(vmr) - 1)
let vth_pct = 100*(i(vvth)/i(vmr) - 1)
let copy_error_pct = max(abs(hold_pct), max(abs(ipk_pct), max(abs(icn_pct), abs(vth_pct))))

* The loop reads I_fuse against the packet master's copy of I_ref, so a gain
* error common to every copy cancels. The ratio of the two is the row.
let ratio_error_pct = abs(100*(i(vhold)/i(vpk) - 1))
echo "vg_v = $&v(vg)"
echo "dfuse_v = $&v(dfuse)"
echo "dref_v = $&v(dref)"
let ifuse = 1e6*i(vmf)
let iref = 1e6*i(vmr)
echo "ifuse_ua = $&ifuse"
echo "iref_ua = $&iref"
echo "vcp_v = $&v(xdut.vcp)"
echo "af_v = $&v(xdut.af)"
echo "hold_pct = $&hold_pct"
echo "ipk_pct = $&ipk_pct"
echo "icn_pct = $&icn_pct"
echo "vth_pct = $&vth_pct"
echo "copy_error_pct = $&copy_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"

* VERIFY READ
let vhigh = v(vdd)
alter vrs dc = 0
alter vvs dc = $&vhigh
op
let ifuse_verify = 1e6*i(vmf)
let iref_verify = 1e6*i(vmr)
let hold_verify = 1e6*i(vhold)
let ipk_verify = 1e6*i(vpk)
let verify_ratio_error_pct = abs(100*(i(vhold)/i(vpk) - 1))
echo "ver_v = $&v(vsel)"
echo "verb_v = $&v(rsel)"
echo "ifuse_verify_ua = $&ifuse_verify"
echo "iref_verify_ua = $&iref_verify"
echo "hold_verify_ua = $&hold_verify"
echo "ipk_verify_ua = $&ipk_verify"
echo "verify_ratio_error_pct = $&verify_ratio_error_pct"
.endc
.end
