v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=bl}
C {iopin.sym} -300 40 0 0 {name=p2 lab=park}
C {iopin.sym} -300 80 0 0 {name=p3 lab=s0}
C {iopin.sym} -300 120 0 0 {name=p4 lab=s1}
C {iopin.sym} -300 160 0 0 {name=p5 lab=s2}
C {iopin.sym} -300 200 0 0 {name=p6 lab=s3}
C {iopin.sym} -300 240 0 0 {name=p7 lab=s4}
C {iopin.sym} -300 280 0 0 {name=p8 lab=s5}
C {iopin.sym} -300 320 0 0 {name=p9 lab=s6}
C {iopin.sym} -300 360 0 0 {name=p10 lab=s7}
C {iopin.sym} -300 400 0 0 {name=p11 lab=s8}
C {iopin.sym} -300 440 0 0 {name=p12 lab=s9}
C {iopin.sym} -300 480 0 0 {name=p13 lab=s10}
C {iopin.sym} -300 520 0 0 {name=p14 lab=s11}
C {iopin.sym} -300 560 0 0 {name=p15 lab=s12}
C {iopin.sym} -300 600 0 0 {name=p16 lab=s13}
C {iopin.sym} -300 640 0 0 {name=p17 lab=s14}
C {iopin.sym} -300 680 0 0 {name=p18 lab=s15}
C {iopin.sym} -300 720 0 0 {name=p19 lab=f0}
C {iopin.sym} -300 760 0 0 {name=p20 lab=f1}
C {iopin.sym} -300 800 0 0 {name=p21 lab=f2}
C {iopin.sym} -300 840 0 0 {name=p22 lab=f3}
C {iopin.sym} -300 880 0 0 {name=p23 lab=f4}
C {iopin.sym} -300 920 0 0 {name=p24 lab=f5}
C {iopin.sym} -300 960 0 0 {name=p25 lab=f6}
C {iopin.sym} -300 1000 0 0 {name=p26 lab=f7}
C {iopin.sym} -300 1040 0 0 {name=p27 lab=f8}
C {iopin.sym} -300 1080 0 0 {name=p28 lab=f9}
C {iopin.sym} -300 1120 0 0 {name=p29 lab=f10}
C {iopin.sym} -300 1160 0 0 {name=p30 lab=f11}
C {iopin.sym} -300 1200 0 0 {name=p31 lab=f12}
C {iopin.sym} -300 1240 0 0 {name=p32 lab=f13}
C {iopin.sym} -300 1280 0 0 {name=p33 lab=f14}
C {iopin.sym} -300 1320 0 0 {name=p34 lab=f15}
C {iopin.sym} -300 1360 0 0 {name=p35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D sig_type=std_logic lab=bl}
C {lab_pin.sym} -20 0 0 0 {name=l0_G sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 30 0 0 {name=l0_S sig_type=std_logic lab=f0}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=vss}
T {R_on about 0.6% of R_ref, L=0.25 for leakage} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M1 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l1_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 420 0 0 0 {name=l1_G sig_type=std_logic lab=s1}
C {lab_pin.sym} 460 30 0 0 {name=l1_S sig_type=std_logic lab=f1}
C {lab_pin.sym} 460 0 0 0 {name=l1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M2 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l2_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 860 0 0 0 {name=l2_G sig_type=std_logic lab=s2}
C {lab_pin.sym} 900 30 0 0 {name=l2_S sig_type=std_logic lab=f2}
C {lab_pin.sym} 900 0 0 0 {name=l2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=M3 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=l3_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 1300 0 0 0 {name=l3_G sig_type=std_logic lab=s3}
C {lab_pin.sym} 1340 30 0 0 {name=l3_S sig_type=std_logic lab=f3}
C {lab_pin.sym} 1340 0 0 0 {name=l3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M4 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l4_D sig_type=std_logic lab=bl}
C {lab_pin.sym} -20 260 0 0 {name=l4_G sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 290 0 0 {name=l4_S sig_type=std_logic lab=f4}
C {lab_pin.sym} 20 260 0 0 {name=l4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 260 0 0 {name=M5 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 230 0 0 {name=l5_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 420 260 0 0 {name=l5_G sig_type=std_logic lab=s5}
C {lab_pin.sym} 460 290 0 0 {name=l5_S sig_type=std_logic lab=f5}
C {lab_pin.sym} 460 260 0 0 {name=l5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=M6 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l6_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 860 260 0 0 {name=l6_G sig_type=std_logic lab=s6}
C {lab_pin.sym} 900 290 0 0 {name=l6_S sig_type=std_logic lab=f6}
C {lab_pin.sym} 900 260 0 0 {name=l6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 260 0 0 {name=M7 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 230 0 0 {name=l7_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 1300 260 0 0 {name=l7_G sig_type=std_logic lab=s7}
C {lab_pin.sym} 1340 290 0 0 {name=l7_S sig_type=std_logic lab=f7}
C {lab_pin.sym} 1340 260 0 0 {name=l7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M8 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l8_D sig_type=std_logic lab=bl}
C {lab_pin.sym} -20 520 0 0 {name=l8_G sig_type=std_logic lab=s8}
C {lab_pin.sym} 20 550 0 0 {name=l8_S sig_type=std_logic lab=f8}
C {lab_pin.sym} 20 520 0 0 {name=l8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 520 0 0 {name=M9 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 490 0 0 {name=l9_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 420 520 0 0 {name=l9_G sig_type=std_logic lab=s9}
C {lab_pin.sym} 460 550 0 0 {name=l9_S sig_type=std_logic lab=f9}
C {lab_pin.sym} 460 520 0 0 {name=l9_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=M10 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l10_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 860 520 0 0 {name=l10_G sig_type=std_logic lab=s10}
C {lab_pin.sym} 900 550 0 0 {name=l10_S sig_type=std_logic lab=f10}
C {lab_pin.sym} 900 520 0 0 {name=l10_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 520 0 0 {name=M11 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 490 0 0 {name=l11_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 1300 520 0 0 {name=l11_G sig_type=std_logic lab=s11}
C {lab_pin.sym} 1340 550 0 0 {name=l11_S sig_type=std_logic lab=f11}
C {lab_pin.sym} 1340 520 0 0 {name=l11_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M12 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l12_D sig_type=std_logic lab=bl}
C {lab_pin.sym} -20 780 0 0 {name=l12_G sig_type=std_logic lab=s12}
C {lab_pin.sym} 20 810 0 0 {name=l12_S sig_type=std_logic lab=f12}
C {lab_pin.sym} 20 780 0 0 {name=l12_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 0 {name=M13 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 750 0 0 {name=l13_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 420 780 0 0 {name=l13_G sig_type=std_logic lab=s13}
C {lab_pin.sym} 460 810 0 0 {name=l13_S sig_type=std_logic lab=f13}
C {lab_pin.sym} 460 780 0 0 {name=l13_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=M14 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l14_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 860 780 0 0 {name=l14_G sig_type=std_logic lab=s14}
C {lab_pin.sym} 900 810 0 0 {name=l14_S sig_type=std_logic lab=f14}
C {lab_pin.sym} 900 780 0 0 {name=l14_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 780 0 0 {name=M15 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 750 0 0 {name=l15_D sig_type=std_logic lab=bl}
C {lab_pin.sym} 1300 780 0 0 {name=l15_G sig_type=std_logic lab=s15}
C {lab_pin.sym} 1340 810 0 0 {name=l15_S sig_type=std_logic lab=f15}
C {lab_pin.sym} 1340 780 0 0 {name=l15_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M16 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l16_D sig_type=std_logic lab=bl}
C {lab_pin.sym} -20 1040 0 0 {name=l16_G sig_type=std_logic lab=park}
C {lab_pin.sym} 20 1070 0 0 {name=l16_S sig_type=std_logic lab=pk}
C {lab_pin.sym} 20 1040 0 0 {name=l16_B sig_type=std_logic lab=vss}
T {park select, same as fuse select} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 1040 0 0 {name=RRP0 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 1010 0 0 {name=l17_P sig_type=std_logic lab=pk}
C {lab_pin.sym} 440 1070 0 0 {name=l17_M sig_type=std_logic lab=rp1}
C {lab_pin.sym} 420 1040 0 0 {name=l17_B sig_type=std_logic lab=vss}
T {park load, copy of R_ref} 500 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 1040 0 0 {name=RRP1 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 1010 0 0 {name=l18_P sig_type=std_logic lab=rp1}
C {lab_pin.sym} 880 1070 0 0 {name=l18_M sig_type=std_logic lab=rp2}
C {lab_pin.sym} 860 1040 0 0 {name=l18_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 1040 0 0 {name=RRP2 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1010 0 0 {name=l19_P sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1320 1070 0 0 {name=l19_M sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1300 1040 0 0 {name=l19_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1300 0 0 {name=RRP3 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l20_P sig_type=std_logic lab=rp3}
C {lab_pin.sym} 0 1330 0 0 {name=l20_M sig_type=std_logic lab=rp4}
C {lab_pin.sym} -20 1300 0 0 {name=l20_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 1300 0 0 {name=RRP4 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 1270 0 0 {name=l21_P sig_type=std_logic lab=rp4}
C {lab_pin.sym} 440 1330 0 0 {name=l21_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l21_B sig_type=std_logic lab=vss}
C {capa.sym} 880 1300 0 0 {name=C1 value=60f m=1}
C {lab_pin.sym} 880 1270 0 0 {name=l22_p sig_type=std_logic lab=bl}
C {lab_pin.sym} 880 1330 0 0 {name=l22_m sig_type=std_logic lab=vss}
T {bit line along 16 cells, estimate} 940 1250 0 0 0.2 0.2 {}
