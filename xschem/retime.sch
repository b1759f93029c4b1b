v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -160 0 0 {name=p1 lab=q}
C {iopin.sym} -500 -120 0 0 {name=p2 lab=ck}
C {iopin.sym} -500 -80 0 0 {name=p3 lab=rstb}
C {iopin.sym} -500 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 0 0 0 {name=p5 lab=vss}
C {iopin.sym} -500 40 0 0 {name=p6 lab=b}
C {iopin.sym} -500 80 0 0 {name=p7 lab=bb}
C {sky130_stdcells/dfrtn_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=q}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=bit}
T {falling edge, half a period after the decision} -40 35 0 0 0.2 0.2 {}
T {MAKE BEFORE BREAK} -100 130 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 250 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 250 0 0 {name=l5 sig_type=std_logic lab=bit}
C {lab_pin.sym} 40 250 0 1 {name=l6 sig_type=std_logic lab=bitn}
T {dump side polarity} -40 285 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 400 0 0 {name=l7 sig_type=std_logic lab=bit}
C {lab_pin.sym} 40 400 0 1 {name=l8 sig_type=std_logic lab=delayed}
T {sets the b and bb overlap} -40 435 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 550 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 550 0 0 {name=l9 sig_type=std_logic lab=bitn}
C {lab_pin.sym} 40 550 0 1 {name=l10 sig_type=std_logic lab=delayedn}
T {same as x3} -40 585 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_2.sym} 500 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 -20 0 0 {name=l11 sig_type=std_logic lab=bit}
C {lab_pin.sym} 440 20 0 0 {name=l12 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 560 0 0 1 {name=l13 sig_type=std_logic lab=b}
T {sharp edges into the steering gate} 460 35 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_2.sym} 500 250 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 230 0 0 {name=l14 sig_type=std_logic lab=bitn}
C {lab_pin.sym} 440 270 0 0 {name=l15 sig_type=std_logic lab=delayedn}
C {lab_pin.sym} 560 250 0 1 {name=l16 sig_type=std_logic lab=bb}
T {same as x5} 460 285 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 900 -30 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 900 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire, estimate} 920 -10 0 0 0.2 0.2 {}
C {capa.sym} 900 250 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 900 220 0 0 {name=l19 sig_type=std_logic lab=bb}
C {lab_pin.sym} 900 280 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wire, estimate} 920 240 0 0 0.2 0.2 {}
