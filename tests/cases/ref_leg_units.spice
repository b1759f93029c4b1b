** reference leg with three shorter units beside R_ver, a park copy and dummies
.subckt ref_leg rn rsel vsel vss
XM1 rn rsel r0 vss sky130_fd_pr__nfet_01v8 L=0.25 W=6 nf=1
XM2 rn vsel v0 vss sky130_fd_pr__nfet_01v8 L=0.25 W=6 nf=1
XM3 pk park p0 vss sky130_fd_pr__nfet_01v8 L=0.25 W=6 nf=1
XRRF0 rf1 r0 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRRF1 rf2 rf1 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRRF2 vss rf2 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRVR0 v0 rv1 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRVR1 rv1 rv2 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRVR2 rv2 rv3 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRVR3 rv3 rv4 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRVR4 rv4 rv5 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRVR5 rv5 vss vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRPK0 p0 pk1 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRPK1 pk1 pk2 vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRPK2 pk2 vss vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRDM0 vss vss vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
XRDM1 dummy vss vss sky130_fd_pr__res_high_po_0p69 L=4.5 mult=1 m=1
.ends
