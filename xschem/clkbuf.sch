v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=clk}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=ckon}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vss}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=ck}
C {sky130_stdcells/clkinv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=gclk}
C {lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=ckb}
T {small input load on the bench clock} -40 35 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 250 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 0 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 290 0 0 1 {name=l4 sig_type=std_logic lab=ck}
T {about 60 fF of clock load at 0.2 ns edges} 210 35 0 0 0.2 0.2 {}
C {capa.sym} 450 0 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 450 -30 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 450 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {clock wire, estimate} 470 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} -200 200 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -290 190 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} -290 210 0 0 {name=l8 sig_type=std_logic lab=ckon}
C {lab_pin.sym} -110 190 0 1 {name=l9 sig_type=std_logic lab=gclk}
T {clock gate, stops every clock of the IP between reads} -290 240 0 0 0.2 0.2 {}
