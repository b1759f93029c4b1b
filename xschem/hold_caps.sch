v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=hold}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vth}
C {iopin.sym} -300 160 0 0 {name=p5 lab=en}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vss}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=67 L=67 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0_c0 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 30 0 0 {name=l0_c1 sig_type=std_logic lab=vss}
T {C_hold 9.0 pF, keeps hold over 0.75 V at cap low} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l1_c0 sig_type=std_logic lab=vth}
C {lab_pin.sym} 440 30 0 0 {name=l1_c1 sig_type=std_logic lab=vss}
T {C_th 5.1 pF, with Ra || Rb a 136 ns pole on vth} 500 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 0 0 0 {name=RRT0 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -30 0 0 {name=l2_P sig_type=std_logic lab=vth}
C {lab_pin.sym} 880 30 0 0 {name=l2_M sig_type=std_logic lab=ra1}
C {lab_pin.sym} 860 0 0 0 {name=l2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 0 0 0 {name=RRT1 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l3_P sig_type=std_logic lab=ra1}
C {lab_pin.sym} 1320 30 0 0 {name=l3_M sig_type=std_logic lab=ra2}
C {lab_pin.sym} 1300 0 0 0 {name=l3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 0 0 0 {name=RRT2 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l4_P sig_type=std_logic lab=ra2}
C {lab_pin.sym} 1760 30 0 0 {name=l4_M sig_type=std_logic lab=ra3}
C {lab_pin.sym} 1740 0 0 0 {name=l4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 0 0 0 {name=RRT3 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l5_P sig_type=std_logic lab=ra3}
C {lab_pin.sym} 2200 30 0 0 {name=l5_M sig_type=std_logic lab=ra4}
C {lab_pin.sym} 2180 0 0 0 {name=l5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 260 0 0 {name=RRT4 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 230 0 0 {name=l6_P sig_type=std_logic lab=ra4}
C {lab_pin.sym} 880 290 0 0 {name=l6_M sig_type=std_logic lab=ra5}
C {lab_pin.sym} 860 260 0 0 {name=l6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 260 0 0 {name=RRT5 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 230 0 0 {name=l7_P sig_type=std_logic lab=ra5}
C {lab_pin.sym} 1320 290 0 0 {name=l7_M sig_type=std_logic lab=ra6}
C {lab_pin.sym} 1300 260 0 0 {name=l7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 260 0 0 {name=RRT6 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 230 0 0 {name=l8_P sig_type=std_logic lab=ra6}
C {lab_pin.sym} 1760 290 0 0 {name=l8_M sig_type=std_logic lab=ra7}
C {lab_pin.sym} 1740 260 0 0 {name=l8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 260 0 0 {name=RRT7 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 230 0 0 {name=l9_P sig_type=std_logic lab=ra7}
C {lab_pin.sym} 2200 290 0 0 {name=l9_M sig_type=std_logic lab=ra8}
C {lab_pin.sym} 2180 260 0 0 {name=l9_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 520 0 0 {name=RRT8 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 490 0 0 {name=l10_P sig_type=std_logic lab=ra8}
C {lab_pin.sym} 880 550 0 0 {name=l10_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l10_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 520 0 0 {name=RRT9 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 490 0 0 {name=l11_P sig_type=std_logic lab=rb0}
C {lab_pin.sym} 1320 550 0 0 {name=l11_M sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1300 520 0 0 {name=l11_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 520 0 0 {name=RRT10 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 490 0 0 {name=l12_P sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1760 550 0 0 {name=l12_M sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1740 520 0 0 {name=l12_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 520 0 0 {name=RRT11 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 490 0 0 {name=l13_P sig_type=std_logic lab=rb2}
C {lab_pin.sym} 2200 550 0 0 {name=l13_M sig_type=std_logic lab=rb3}
C {lab_pin.sym} 2180 520 0 0 {name=l13_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 780 0 0 {name=RRT12 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 750 0 0 {name=l14_P sig_type=std_logic lab=rb3}
C {lab_pin.sym} 880 810 0 0 {name=l14_M sig_type=std_logic lab=rb4}
C {lab_pin.sym} 860 780 0 0 {name=l14_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 780 0 0 {name=RRT13 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 750 0 0 {name=l15_P sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1320 810 0 0 {name=l15_M sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1300 780 0 0 {name=l15_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 780 0 0 {name=RRT14 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 750 0 0 {name=l16_P sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1760 810 0 0 {name=l16_M sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1740 780 0 0 {name=l16_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 780 0 0 {name=RRT15 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 750 0 0 {name=l17_P sig_type=std_logic lab=rb6}
C {lab_pin.sym} 2200 810 0 0 {name=l17_M sig_type=std_logic lab=rb7}
C {lab_pin.sym} 2180 780 0 0 {name=l17_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 1040 0 0 {name=RRT16 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1010 0 0 {name=l18_P sig_type=std_logic lab=rb7}
C {lab_pin.sym} 880 1070 0 0 {name=l18_M sig_type=std_logic lab=rb8}
C {lab_pin.sym} 860 1040 0 0 {name=l18_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 1040 0 0 {name=RRT17 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1010 0 0 {name=l19_P sig_type=std_logic lab=rb8}
C {lab_pin.sym} 1320 1070 0 0 {name=l19_M sig_type=std_logic lab=rb9}
C {lab_pin.sym} 1300 1040 0 0 {name=l19_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 1040 0 0 {name=RRT18 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1010 0 0 {name=l20_P sig_type=std_logic lab=rb9}
C {lab_pin.sym} 1760 1070 0 0 {name=l20_M sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1740 1040 0 0 {name=l20_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 1040 0 0 {name=RRT19 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1010 0 0 {name=l21_P sig_type=std_logic lab=rb10}
C {lab_pin.sym} 2200 1070 0 0 {name=l21_M sig_type=std_logic lab=rb11}
C {lab_pin.sym} 2180 1040 0 0 {name=l21_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 1300 0 0 {name=RRT20 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1270 0 0 {name=l22_P sig_type=std_logic lab=rb11}
C {lab_pin.sym} 880 1330 0 0 {name=l22_M sig_type=std_logic lab=rb12}
C {lab_pin.sym} 860 1300 0 0 {name=l22_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 1300 0 0 {name=RRT21 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1270 0 0 {name=l23_P sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1320 1330 0 0 {name=l23_M sig_type=std_logic lab=vth}
C {lab_pin.sym} 1300 1300 0 0 {name=l23_B sig_type=std_logic lab=vss}
T {R_th: 9 units to vss, 13 to vdd. vth = I_ref (Ra || Rb) + 0.41 vdd, so a res corner moves it a third as much} 940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1560 0 0 {name=MEN W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1590 0 0 {name=l30_D sig_type=std_logic lab=rb0}
C {lab_pin.sym} 1740 1560 0 0 {name=l30_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 1530 0 0 {name=l30_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1560 0 0 {name=l30_B sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 2200 1560 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 1560 0 0 {name=l31_A sig_type=std_logic lab=en}
C {lab_pin.sym} 2240 1560 0 0 {name=l31_Y sig_type=std_logic lab=enb}
T {divider off between reads, vth falls to vss through Ra; about 0.2 k on against 65 k} 1820 1510 0 0 0.2 0.2 {}
T {enable inverter} 2260 1510 0 0 0.2 0.2 {}
