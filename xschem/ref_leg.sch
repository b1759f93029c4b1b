v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=rn}
C {iopin.sym} -300 40 0 0 {name=p2 lab=rsel}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vsel}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 0 0 0 {name=l0_G sig_type=std_logic lab=rsel}
C {lab_pin.sym} 20 30 0 0 {name=l0_S sig_type=std_logic lab=r0}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M2 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l1_D sig_type=std_logic lab=rn}
C {lab_pin.sym} 420 0 0 0 {name=l1_G sig_type=std_logic lab=vsel}
C {lab_pin.sym} 460 30 0 0 {name=l1_S sig_type=std_logic lab=v0}
C {lab_pin.sym} 460 0 0 0 {name=l1_B sig_type=std_logic lab=vss}
C {capa.sym} 880 0 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 880 -30 0 0 {name=l2_p sig_type=std_logic lab=rn}
C {lab_pin.sym} 880 30 0 0 {name=l2_m sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 0 0 0 {name=RRF0 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l30_P sig_type=std_logic lab=r0}
C {lab_pin.sym} 1320 30 0 0 {name=l30_M sig_type=std_logic lab=rf1}
C {lab_pin.sym} 1300 0 0 0 {name=l30_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 260 0 0 {name=RRF1 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l31_P sig_type=std_logic lab=rf1}
C {lab_pin.sym} 0 290 0 0 {name=l31_M sig_type=std_logic lab=rf2}
C {lab_pin.sym} -20 260 0 0 {name=l31_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 260 0 0 {name=RRF2 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 230 0 0 {name=l32_P sig_type=std_logic lab=rf2}
C {lab_pin.sym} 440 290 0 0 {name=l32_M sig_type=std_logic lab=rf3}
C {lab_pin.sym} 420 260 0 0 {name=l32_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 260 0 0 {name=RRF3 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 230 0 0 {name=l33_P sig_type=std_logic lab=rf3}
C {lab_pin.sym} 880 290 0 0 {name=l33_M sig_type=std_logic lab=rf4}
C {lab_pin.sym} 860 260 0 0 {name=l33_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 260 0 0 {name=RRF4 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 230 0 0 {name=l34_P sig_type=std_logic lab=rf4}
C {lab_pin.sym} 1320 290 0 0 {name=l34_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l34_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 520 0 0 {name=RVR0 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l40_P sig_type=std_logic lab=v0}
C {lab_pin.sym} 0 550 0 0 {name=l40_M sig_type=std_logic lab=rv1}
C {lab_pin.sym} -20 520 0 0 {name=l40_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 520 0 0 {name=RVR1 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 490 0 0 {name=l41_P sig_type=std_logic lab=rv1}
C {lab_pin.sym} 440 550 0 0 {name=l41_M sig_type=std_logic lab=rv2}
C {lab_pin.sym} 420 520 0 0 {name=l41_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 520 0 0 {name=RVR2 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 490 0 0 {name=l42_P sig_type=std_logic lab=rv2}
C {lab_pin.sym} 880 550 0 0 {name=l42_M sig_type=std_logic lab=rv3}
C {lab_pin.sym} 860 520 0 0 {name=l42_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 520 0 0 {name=RVR3 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 490 0 0 {name=l43_P sig_type=std_logic lab=rv3}
C {lab_pin.sym} 1320 550 0 0 {name=l43_M sig_type=std_logic lab=rv4}
C {lab_pin.sym} 1300 520 0 0 {name=l43_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 780 0 0 {name=RVR4 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l44_P sig_type=std_logic lab=rv4}
C {lab_pin.sym} 0 810 0 0 {name=l44_M sig_type=std_logic lab=rv5}
C {lab_pin.sym} -20 780 0 0 {name=l44_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 780 0 0 {name=RVR5 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 750 0 0 {name=l45_P sig_type=std_logic lab=rv5}
C {lab_pin.sym} 440 810 0 0 {name=l45_M sig_type=std_logic lab=rv6}
C {lab_pin.sym} 420 780 0 0 {name=l45_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 780 0 0 {name=RVR6 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 750 0 0 {name=l46_P sig_type=std_logic lab=rv6}
C {lab_pin.sym} 880 810 0 0 {name=l46_M sig_type=std_logic lab=rv7}
C {lab_pin.sym} 860 780 0 0 {name=l46_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 780 0 0 {name=RVR7 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 750 0 0 {name=l47_P sig_type=std_logic lab=rv7}
C {lab_pin.sym} 1320 810 0 0 {name=l47_M sig_type=std_logic lab=rv8}
C {lab_pin.sym} 1300 780 0 0 {name=l47_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1040 0 0 {name=RVR8 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l48_P sig_type=std_logic lab=rv8}
C {lab_pin.sym} 0 1070 0 0 {name=l48_M sig_type=std_logic lab=rv9}
C {lab_pin.sym} -20 1040 0 0 {name=l48_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 1040 0 0 {name=RVR9 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 1010 0 0 {name=l49_P sig_type=std_logic lab=rv9}
C {lab_pin.sym} 440 1070 0 0 {name=l49_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1040 0 0 {name=l49_B sig_type=std_logic lab=vss}
T {dummy of the fuse select, on in a normal read} 60 -50 0 0 0.2 0.2 {}
T {dummy select of R_ver, on in a verify read} 500 -50 0 0 0.2 0.2 {}
T {wire load, estimate} 940 -50 0 0 0.2 0.2 {}
T {R_ref = 5 units = 25 k} 1380 -50 0 0 0.2 0.2 {}
T {R_ver = 2 R_ref = 10 units of the same kind} 60 470 0 0 0.2 0.2 {}
