v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vg}
C {iopin.sym} -300 40 0 0 {name=p2 lab=en}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 0 0 0 {name=l0_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l0_S sig_type=std_logic lab=rs}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=vss}
T {diode, 5 of the follower 11 fingers, same density} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M2 W=2.7 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l1_D sig_type=std_logic lab=rs}
C {lab_pin.sym} 420 0 0 0 {name=l1_G sig_type=std_logic lab=on}
C {lab_pin.sym} 460 30 0 0 {name=l1_S sig_type=std_logic lab=r0}
C {lab_pin.sym} 460 0 0 0 {name=l1_B sig_type=std_logic lab=vss}
T {dummy select scaled 5/11 of 6/0.25} 500 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l2_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 860 0 0 0 {name=l2_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 900 30 0 0 {name=l2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l2_B sig_type=std_logic lab=vss}
T {vg pull-down, off in a read} 940 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1320 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 0 0 0 {name=l3_A sig_type=std_logic lab=en}
C {lab_pin.sym} 1360 0 0 0 {name=l3_Y sig_type=std_logic lab=enb}
T {enable inverter} 1380 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 0 260 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 260 0 0 {name=l4_A sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 260 0 0 {name=l4_X sig_type=std_logic lab=on}
T {select driver copy, held high} 60 210 0 0 0.2 0.2 {}
C {capa.sym} 440 260 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 440 230 0 0 {name=l5_p sig_type=std_logic lab=vg}
C {lab_pin.sym} 440 290 0 0 {name=l5_m sig_type=std_logic lab=vss}
T {wire load, estimate} 500 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 260 0 0 {name=RRR0 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 230 0 0 {name=l6_P sig_type=std_logic lab=r0}
C {lab_pin.sym} 880 290 0 0 {name=l6_M sig_type=std_logic lab=rr1}
C {lab_pin.sym} 860 260 0 0 {name=l6_B sig_type=std_logic lab=vss}
T {R_rep = 11 units = 2.2 R_ref, V_F = 5 uA x 55 k} 940 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 260 0 0 {name=RRR1 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 230 0 0 {name=l7_P sig_type=std_logic lab=rr1}
C {lab_pin.sym} 1320 290 0 0 {name=l7_M sig_type=std_logic lab=rr2}
C {lab_pin.sym} 1300 260 0 0 {name=l7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 520 0 0 {name=RRR2 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l8_P sig_type=std_logic lab=rr2}
C {lab_pin.sym} 0 550 0 0 {name=l8_M sig_type=std_logic lab=rr3}
C {lab_pin.sym} -20 520 0 0 {name=l8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 520 0 0 {name=RRR3 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 490 0 0 {name=l9_P sig_type=std_logic lab=rr3}
C {lab_pin.sym} 440 550 0 0 {name=l9_M sig_type=std_logic lab=rr4}
C {lab_pin.sym} 420 520 0 0 {name=l9_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 520 0 0 {name=RRR4 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 490 0 0 {name=l10_P sig_type=std_logic lab=rr4}
C {lab_pin.sym} 880 550 0 0 {name=l10_M sig_type=std_logic lab=rr5}
C {lab_pin.sym} 860 520 0 0 {name=l10_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 520 0 0 {name=RRR5 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 490 0 0 {name=l11_P sig_type=std_logic lab=rr5}
C {lab_pin.sym} 1320 550 0 0 {name=l11_M sig_type=std_logic lab=rr6}
C {lab_pin.sym} 1300 520 0 0 {name=l11_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 780 0 0 {name=RRR6 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l12_P sig_type=std_logic lab=rr6}
C {lab_pin.sym} 0 810 0 0 {name=l12_M sig_type=std_logic lab=rr7}
C {lab_pin.sym} -20 780 0 0 {name=l12_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 780 0 0 {name=RRR7 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 750 0 0 {name=l13_P sig_type=std_logic lab=rr7}
C {lab_pin.sym} 440 810 0 0 {name=l13_M sig_type=std_logic lab=rr8}
C {lab_pin.sym} 420 780 0 0 {name=l13_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 780 0 0 {name=RRR8 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 750 0 0 {name=l14_P sig_type=std_logic lab=rr8}
C {lab_pin.sym} 880 810 0 0 {name=l14_M sig_type=std_logic lab=rr9}
C {lab_pin.sym} 860 780 0 0 {name=l14_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 780 0 0 {name=RRR9 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 750 0 0 {name=l15_P sig_type=std_logic lab=rr9}
C {lab_pin.sym} 1320 810 0 0 {name=l15_M sig_type=std_logic lab=rr10}
C {lab_pin.sym} 1300 780 0 0 {name=l15_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1040 0 0 {name=RRR10 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l16_P sig_type=std_logic lab=rr10}
C {lab_pin.sym} 0 1070 0 0 {name=l16_M sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l16_B sig_type=std_logic lab=vss}
