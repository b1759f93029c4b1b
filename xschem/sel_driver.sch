v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=i0}
C {iopin.sym} -300 40 0 0 {name=p2 lab=i1}
C {iopin.sym} -300 80 0 0 {name=p3 lab=i2}
C {iopin.sym} -300 120 0 0 {name=p4 lab=i3}
C {iopin.sym} -300 160 0 0 {name=p5 lab=i4}
C {iopin.sym} -300 200 0 0 {name=p6 lab=i5}
C {iopin.sym} -300 240 0 0 {name=p7 lab=i6}
C {iopin.sym} -300 280 0 0 {name=p8 lab=i7}
C {iopin.sym} -300 320 0 0 {name=p9 lab=i8}
C {iopin.sym} -300 360 0 0 {name=p10 lab=i9}
C {iopin.sym} -300 400 0 0 {name=p11 lab=i10}
C {iopin.sym} -300 440 0 0 {name=p12 lab=i11}
C {iopin.sym} -300 480 0 0 {name=p13 lab=i12}
C {iopin.sym} -300 520 0 0 {name=p14 lab=i13}
C {iopin.sym} -300 560 0 0 {name=p15 lab=i14}
C {iopin.sym} -300 600 0 0 {name=p16 lab=i15}
C {iopin.sym} -300 640 0 0 {name=p17 lab=ipark}
C {iopin.sym} -300 680 0 0 {name=p18 lab=ien}
C {iopin.sym} -300 700 0 0 {name=p39 lab=irsel}
C {iopin.sym} -300 710 0 0 {name=p40 lab=ivsel}
C {iopin.sym} -300 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -300 760 0 0 {name=p20 lab=vss}
C {iopin.sym} -300 800 0 0 {name=p21 lab=o0}
C {iopin.sym} -300 840 0 0 {name=p22 lab=o1}
C {iopin.sym} -300 880 0 0 {name=p23 lab=o2}
C {iopin.sym} -300 920 0 0 {name=p24 lab=o3}
C {iopin.sym} -300 960 0 0 {name=p25 lab=o4}
C {iopin.sym} -300 1000 0 0 {name=p26 lab=o5}
C {iopin.sym} -300 1040 0 0 {name=p27 lab=o6}
C {iopin.sym} -300 1080 0 0 {name=p28 lab=o7}
C {iopin.sym} -300 1120 0 0 {name=p29 lab=o8}
C {iopin.sym} -300 1160 0 0 {name=p30 lab=o9}
C {iopin.sym} -300 1200 0 0 {name=p31 lab=o10}
C {iopin.sym} -300 1240 0 0 {name=p32 lab=o11}
C {iopin.sym} -300 1280 0 0 {name=p33 lab=o12}
C {iopin.sym} -300 1320 0 0 {name=p34 lab=o13}
C {iopin.sym} -300 1360 0 0 {name=p35 lab=o14}
C {iopin.sym} -300 1400 0 0 {name=p36 lab=o15}
C {iopin.sym} -300 1440 0 0 {name=p37 lab=opark}
C {iopin.sym} -300 1480 0 0 {name=p38 lab=oen}
C {iopin.sym} -300 1520 0 0 {name=p41 lab=orsel}
C {iopin.sym} -300 1560 0 0 {name=p42 lab=ovsel}
C {sky130_stdcells/buf_1.sym} 0 0 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l0_A sig_type=std_logic lab=i0}
C {lab_pin.sym} 40 0 0 0 {name=l0_X sig_type=std_logic lab=o0}
T {kit buf_1 to each analog gate, a select gate is about 20 fF} 60 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 440 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 400 0 0 0 {name=l1_A sig_type=std_logic lab=i1}
C {lab_pin.sym} 480 0 0 0 {name=l1_X sig_type=std_logic lab=o1}
C {sky130_stdcells/buf_1.sym} 880 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 0 0 0 {name=l2_A sig_type=std_logic lab=i2}
C {lab_pin.sym} 920 0 0 0 {name=l2_X sig_type=std_logic lab=o2}
C {sky130_stdcells/buf_1.sym} 1320 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 0 0 0 {name=l3_A sig_type=std_logic lab=i3}
C {lab_pin.sym} 1360 0 0 0 {name=l3_X sig_type=std_logic lab=o3}
C {sky130_stdcells/buf_1.sym} 0 260 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 260 0 0 {name=l4_A sig_type=std_logic lab=i4}
C {lab_pin.sym} 40 260 0 0 {name=l4_X sig_type=std_logic lab=o4}
C {sky130_stdcells/buf_1.sym} 440 260 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 400 260 0 0 {name=l5_A sig_type=std_logic lab=i5}
C {lab_pin.sym} 480 260 0 0 {name=l5_X sig_type=std_logic lab=o5}
C {sky130_stdcells/buf_1.sym} 880 260 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 260 0 0 {name=l6_A sig_type=std_logic lab=i6}
C {lab_pin.sym} 920 260 0 0 {name=l6_X sig_type=std_logic lab=o6}
C {sky130_stdcells/buf_1.sym} 1320 260 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 260 0 0 {name=l7_A sig_type=std_logic lab=i7}
C {lab_pin.sym} 1360 260 0 0 {name=l7_X sig_type=std_logic lab=o7}
C {sky130_stdcells/buf_1.sym} 0 520 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 520 0 0 {name=l8_A sig_type=std_logic lab=i8}
C {lab_pin.sym} 40 520 0 0 {name=l8_X sig_type=std_logic lab=o8}
C {sky130_stdcells/buf_1.sym} 440 520 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 400 520 0 0 {name=l9_A sig_type=std_logic lab=i9}
C {lab_pin.sym} 480 520 0 0 {name=l9_X sig_type=std_logic lab=o9}
C {sky130_stdcells/buf_1.sym} 880 520 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 520 0 0 {name=l10_A sig_type=std_logic lab=i10}
C {lab_pin.sym} 920 520 0 0 {name=l10_X sig_type=std_logic lab=o10}
C {sky130_stdcells/buf_1.sym} 1320 520 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 520 0 0 {name=l11_A sig_type=std_logic lab=i11}
C {lab_pin.sym} 1360 520 0 0 {name=l11_X sig_type=std_logic lab=o11}
C {sky130_stdcells/buf_1.sym} 0 780 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 780 0 0 {name=l12_A sig_type=std_logic lab=i12}
C {lab_pin.sym} 40 780 0 0 {name=l12_X sig_type=std_logic lab=o12}
C {sky130_stdcells/buf_1.sym} 440 780 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 400 780 0 0 {name=l13_A sig_type=std_logic lab=i13}
C {lab_pin.sym} 480 780 0 0 {name=l13_X sig_type=std_logic lab=o13}
C {sky130_stdcells/buf_1.sym} 880 780 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 780 0 0 {name=l14_A sig_type=std_logic lab=i14}
C {lab_pin.sym} 920 780 0 0 {name=l14_X sig_type=std_logic lab=o14}
C {sky130_stdcells/buf_1.sym} 1320 780 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 780 0 0 {name=l15_A sig_type=std_logic lab=i15}
C {lab_pin.sym} 1360 780 0 0 {name=l15_X sig_type=std_logic lab=o15}
C {sky130_stdcells/buf_1.sym} 0 1040 0 0 {name=xpark VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1040 0 0 {name=l16_A sig_type=std_logic lab=ipark}
C {lab_pin.sym} 40 1040 0 0 {name=l16_X sig_type=std_logic lab=opark}
C {sky130_stdcells/buf_1.sym} 440 1040 0 0 {name=xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 400 1040 0 0 {name=l17_A sig_type=std_logic lab=ien}
C {lab_pin.sym} 480 1040 0 0 {name=l17_X sig_type=std_logic lab=oen}
C {sky130_stdcells/buf_1.sym} 880 1040 0 0 {name=xrsel VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 1040 0 0 {name=l18_A sig_type=std_logic lab=irsel}
C {lab_pin.sym} 920 1040 0 0 {name=l18_X sig_type=std_logic lab=orsel}
C {sky130_stdcells/buf_1.sym} 1320 1040 0 0 {name=xvsel VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 1040 0 0 {name=l19_A sig_type=std_logic lab=ivsel}
C {lab_pin.sym} 1360 1040 0 0 {name=l19_X sig_type=std_logic lab=ovsel}
T {reference selects and the mirror master switches} 940 990 0 0 0.2 0.2 {}
