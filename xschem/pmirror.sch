v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vg}
C {iopin.sym} -300 120 0 0 {name=p4 lab=dfuse}
C {iopin.sym} -300 160 0 0 {name=p5 lab=dref}
C {iopin.sym} -300 200 0 0 {name=p6 lab=hold}
C {iopin.sym} -300 240 0 0 {name=p7 lab=ipk}
C {iopin.sym} -300 280 0 0 {name=p8 lab=icn}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vth}
C {iopin.sym} -300 360 0 0 {name=p10 lab=ver}
C {iopin.sym} -300 400 0 0 {name=p11 lab=verb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=32 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0_D sig_type=std_logic lab=af}
C {lab_pin.sym} -20 0 0 0 {name=l0_G sig_type=std_logic lab=dfuse}
C {lab_pin.sym} 20 -30 0 0 {name=l0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=vdd}
T {fuse master, first half, L=4 for output resistance} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=M2 W=64 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l1_D sig_type=std_logic lab=dfuse}
C {lab_pin.sym} 420 0 0 0 {name=l1_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 460 -30 0 0 {name=l1_S sig_type=std_logic lab=af}
C {lab_pin.sym} 460 0 0 0 {name=l1_B sig_type=std_logic lab=vdd}
T {cascode, 64 wide for low Vsg} 500 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 0 0 0 {name=M3 W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 30 0 0 {name=l2_D sig_type=std_logic lab=ah}
C {lab_pin.sym} 860 0 0 0 {name=l2_G sig_type=std_logic lab=dfuse}
C {lab_pin.sym} 900 -30 0 0 {name=l2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l2_B sig_type=std_logic lab=vdd}
T {I_fuse copy to hold} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=M4 W=64 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 30 0 0 {name=l3_D sig_type=std_logic lab=hold}
C {lab_pin.sym} 1300 0 0 0 {name=l3_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1340 -30 0 0 {name=l3_S sig_type=std_logic lab=ah}
C {lab_pin.sym} 1340 0 0 0 {name=l3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M5 W=32 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l4_D sig_type=std_logic lab=ar}
C {lab_pin.sym} -20 260 0 0 {name=l4_G sig_type=std_logic lab=dref}
C {lab_pin.sym} 20 230 0 0 {name=l4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l4_B sig_type=std_logic lab=vdd}
T {reference master, first half} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 260 0 0 {name=M6 W=64 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 290 0 0 {name=l5_D sig_type=std_logic lab=dref}
C {lab_pin.sym} 420 260 0 0 {name=l5_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 460 230 0 0 {name=l5_S sig_type=std_logic lab=ar}
C {lab_pin.sym} 460 260 0 0 {name=l5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 260 0 0 {name=M7 W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l6_D sig_type=std_logic lab=ak}
C {lab_pin.sym} 860 260 0 0 {name=l6_G sig_type=std_logic lab=dref}
C {lab_pin.sym} 900 230 0 0 {name=l6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 260 0 0 {name=l6_B sig_type=std_logic lab=vdd}
T {I_ref copy to packet master} 940 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 260 0 0 {name=M8 W=64 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 290 0 0 {name=l7_D sig_type=std_logic lab=ipk}
C {lab_pin.sym} 1300 260 0 0 {name=l7_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1340 230 0 0 {name=l7_S sig_type=std_logic lab=ak}
C {lab_pin.sym} 1340 260 0 0 {name=l7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M9 W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l8_D sig_type=std_logic lab=an}
C {lab_pin.sym} -20 520 0 0 {name=l8_G sig_type=std_logic lab=dref}
C {lab_pin.sym} 20 490 0 0 {name=l8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l8_B sig_type=std_logic lab=vdd}
T {I_ref copy to packet cascode bias} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 520 0 0 {name=M10 W=64 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 550 0 0 {name=l9_D sig_type=std_logic lab=icn}
C {lab_pin.sym} 420 520 0 0 {name=l9_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 460 490 0 0 {name=l9_S sig_type=std_logic lab=an}
C {lab_pin.sym} 460 520 0 0 {name=l9_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 520 0 0 {name=M11 W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 550 0 0 {name=l10_D sig_type=std_logic lab=at}
C {lab_pin.sym} 860 520 0 0 {name=l10_G sig_type=std_logic lab=dref}
C {lab_pin.sym} 900 490 0 0 {name=l10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 520 0 0 {name=l10_B sig_type=std_logic lab=vdd}
T {I_ref copy to vth} 940 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 520 0 0 {name=M12 W=64 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 550 0 0 {name=l11_D sig_type=std_logic lab=vth}
C {lab_pin.sym} 1300 520 0 0 {name=l11_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1340 490 0 0 {name=l11_S sig_type=std_logic lab=at}
C {lab_pin.sym} 1340 520 0 0 {name=l11_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M13 W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l12_D sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 780 0 0 {name=l12_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 750 0 0 {name=l12_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l12_B sig_type=std_logic lab=vdd}
T {cascode bias diode, same unit} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 0 {name=M14 W=44 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 750 0 0 {name=l13_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 420 780 0 0 {name=l13_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 460 810 0 0 {name=l13_S sig_type=std_logic lab=bs}
C {lab_pin.sym} 460 780 0 0 {name=l13_B sig_type=std_logic lab=vss}
T {third follower, I_ref} 500 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=M15 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l14_D sig_type=std_logic lab=bs}
C {lab_pin.sym} 860 780 0 0 {name=l14_G sig_type=std_logic lab=on}
C {lab_pin.sym} 900 810 0 0 {name=l14_S sig_type=std_logic lab=b0}
C {lab_pin.sym} 900 780 0 0 {name=l14_B sig_type=std_logic lab=vss}
T {dummy select} 940 730 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1320 780 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 780 0 0 {name=l15_A sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 780 0 0 {name=l15_X sig_type=std_logic lab=on}
T {select driver copy, held high} 1380 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 1040 0 0 {name=RRC0 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1010 0 0 {name=l19_P sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 1070 0 0 {name=l19_M sig_type=std_logic lab=rc1}
C {lab_pin.sym} 1300 1040 0 0 {name=l19_B sig_type=std_logic lab=vss}
T {R_c = 3 units, master V_SD near 0.31 V at every corner} 1380 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1300 0 0 {name=RRC1 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l20_P sig_type=std_logic lab=rc1}
C {lab_pin.sym} 0 1330 0 0 {name=l20_M sig_type=std_logic lab=rc2}
C {lab_pin.sym} -20 1300 0 0 {name=l20_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 1300 0 0 {name=RRC2 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 1270 0 0 {name=l21_P sig_type=std_logic lab=rc2}
C {lab_pin.sym} 440 1330 0 0 {name=l21_M sig_type=std_logic lab=vcp}
C {lab_pin.sym} 420 1300 0 0 {name=l21_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 1300 0 0 {name=RRB0 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1270 0 0 {name=l22_P sig_type=std_logic lab=b0}
C {lab_pin.sym} 880 1330 0 0 {name=l22_M sig_type=std_logic lab=rb1}
C {lab_pin.sym} 860 1300 0 0 {name=l22_B sig_type=std_logic lab=vss}
T {R_ref copy} 940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 1300 0 0 {name=RRB1 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1270 0 0 {name=l23_P sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1320 1330 0 0 {name=l23_M sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1300 1300 0 0 {name=l23_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1560 0 0 {name=RRB2 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 0 {name=l24_P sig_type=std_logic lab=rb2}
C {lab_pin.sym} 0 1590 0 0 {name=l24_M sig_type=std_logic lab=rb3}
C {lab_pin.sym} -20 1560 0 0 {name=l24_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 1560 0 0 {name=RRB3 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 1530 0 0 {name=l25_P sig_type=std_logic lab=rb3}
C {lab_pin.sym} 440 1590 0 0 {name=l25_M sig_type=std_logic lab=rb4}
C {lab_pin.sym} 420 1560 0 0 {name=l25_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 1560 0 0 {name=RRB4 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1530 0 0 {name=l26_P sig_type=std_logic lab=rb4}
C {lab_pin.sym} 880 1590 0 0 {name=l26_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1560 0 0 {name=l26_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=M1B W=32 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=lh1_D sig_type=std_logic lab=af}
C {lab_pin.sym} -20 1820 0 0 {name=lh1_G sig_type=std_logic lab=gf}
C {lab_pin.sym} 20 1790 0 0 {name=lh1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=lh1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1820 0 0 {name=M5B W=32 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 1850 0 0 {name=lh2_D sig_type=std_logic lab=ar}
C {lab_pin.sym} 420 1820 0 0 {name=lh2_G sig_type=std_logic lab=gr}
C {lab_pin.sym} 460 1790 0 0 {name=lh2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1820 0 0 {name=lh2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1820 0 0 {name=MSF W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1850 0 0 {name=lh3_D sig_type=std_logic lab=gf}
C {lab_pin.sym} 860 1820 0 0 {name=lh3_G sig_type=std_logic lab=ver}
C {lab_pin.sym} 900 1790 0 0 {name=lh3_S sig_type=std_logic lab=dfuse}
C {lab_pin.sym} 900 1820 0 0 {name=lh3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1820 0 0 {name=MPF W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 1850 0 0 {name=lh4_D sig_type=std_logic lab=gf}
C {lab_pin.sym} 1300 1820 0 0 {name=lh4_G sig_type=std_logic lab=verb}
C {lab_pin.sym} 1340 1790 0 0 {name=lh4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1820 0 0 {name=lh4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 2080 0 0 {name=MSR W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 2110 0 0 {name=lh5_D sig_type=std_logic lab=gr}
C {lab_pin.sym} 860 2080 0 0 {name=lh5_G sig_type=std_logic lab=ver}
C {lab_pin.sym} 900 2050 0 0 {name=lh5_S sig_type=std_logic lab=dref}
C {lab_pin.sym} 900 2080 0 0 {name=lh5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 2080 0 0 {name=MPR W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 2110 0 0 {name=lh6_D sig_type=std_logic lab=gr}
C {lab_pin.sym} 1300 2080 0 0 {name=lh6_G sig_type=std_logic lab=verb}
C {lab_pin.sym} 1340 2050 0 0 {name=lh6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 2080 0 0 {name=lh6_B sig_type=std_logic lab=vdd}
T {second half of the fuse master, off in a verify read} 60 1770 0 0 0.2 0.2 {}
T {second half of the reference master} 500 1770 0 0 0.2 0.2 {}
T {gate pass, on in a normal read; gate only, so no DC drop. lvt, since it passes dfuse at 0.76 V with its gate at vss at ss, -40 C} 940 1770 0 0 0.2 0.2 {}
T {gate pull-up, on in a verify read} 1380 1770 0 0 0.2 0.2 {}
