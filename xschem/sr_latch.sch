v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=sb}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=rb}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p5 lab=q}
C {iopin.sym} -400 40 0 0 {name=p6 lab=qb}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=sb}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=qb}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=q}
T {sb low sets q} -40 35 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 180 0 0 {name=l4 sig_type=std_logic lab=rb}
C {lab_pin.sym} -60 220 0 0 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 60 200 0 1 {name=l6 sig_type=std_logic lab=qb}
T {pins as x1, so sb and rb see equal loads} -40 235 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {wire, estimate} 420 -10 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 400 170 0 0 {name=l9 sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 230 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wire, estimate} 420 190 0 0 0.2 0.2 {}
