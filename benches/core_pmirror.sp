core_pmirror bench: ratio and copy errors of the mirror outputs

* SUPPLY
vsupply vdd 0 {vdd}

* FOLLOWER GATE FROM A REPLICA
* A diode copy of the follower over a select copy and one R_ref sets vg,
* so vg tracks the corner as the replica bias does on chip.
ibias vdd vgate 11u
xreplica vgate vgate rep 0 sky130_fd_pr__nfet_01v8 L=0.5 W=44 nf=11 m=1
xselect rep vdd r0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=6 nf=1 m=1
xr0 r0 r1 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xr1 r1 r2 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xr2 r2 r3 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xr3 r3 r4 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xr4 r4 0 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
rgate vgate vg 10k

* FOLLOWER COPIES INTO THE MASTERS
* Each master is fed as on chip, by a follower over a select copy and one
* R_ref, through an ammeter. Ideal sinks left the masters with no solution
* below ground, and the operating point failed at some crossings.
vmf dfuse dfuse_f 0
xff dfuse_f vg sf 0 sky130_fd_pr__nfet_01v8 L=0.5 W=44 nf=11 m=1
xsf sf vdd rf0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=6 nf=1 m=1
xrf0 rf0 rf1 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xrf1 rf1 rf2 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xrf2 rf2 rf3 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xrf3 rf3 rf4 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xrf4 rf4 0 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
vmr dref dref_f 0
xfr dref_f vg sr 0 sky130_fd_pr__nfet_01v8 L=0.5 W=44 nf=11 m=1
xsr sr vdd rr0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=6 nf=1 m=1
xrr0 rr0 rr1 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xrr1 rr1 rr2 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xrr2 rr2 rr3 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xrr3 rr3 rr4 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1
xrr4 rr4 0 0 sky130_fd_pr__res_high_po_0p69 L=9.35 mult=1 m=1

* OUTPUTS HELD AT THEIR OPERATING LEVELS
vhold hold_source 0 1.0
rhold hold_source hold 1k
vpk ipk_source 0 0.65
rpk ipk_source ipk 1k
vcn icn_source 0 1.0
rcn icn_source icn 1k
vvth vth_source 0 1.0
rvth vth_source vth 1k

xdut vdd 0 vg dfuse dref hold ipk icn vth pmirror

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
.endc
.end
