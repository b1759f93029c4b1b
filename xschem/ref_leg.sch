v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=rn}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 0 0 0 {name=l0_G sig_type=std_logic lab=on}
C {lab_pin.sym} 20 30 0 0 {name=l0_S sig_type=std_logic lab=r0}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=vss}
T {dummy of the fuse select} 60 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 440 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 400 0 0 0 {name=l1_A sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l1_X sig_type=std_logic lab=on}
T {select driver copy, held high} 500 -50 0 0 0.2 0.2 {}
C {capa.sym} 880 0 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 880 -30 0 0 {name=l2_p sig_type=std_logic lab=rn}
C {lab_pin.sym} 880 30 0 0 {name=l2_m sig_type=std_logic lab=vss}
T {wire load, estimate} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 0 0 0 {name=RRF0 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l3_P sig_type=std_logic lab=r0}
C {lab_pin.sym} 1320 30 0 0 {name=l3_M sig_type=std_logic lab=rf1}
C {lab_pin.sym} 1300 0 0 0 {name=l3_B sig_type=std_logic lab=vss}
T {R_ref = 5 units of 5 k} 1380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 260 0 0 {name=RRF1 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l4_P sig_type=std_logic lab=rf1}
C {lab_pin.sym} 0 290 0 0 {name=l4_M sig_type=std_logic lab=rf2}
C {lab_pin.sym} -20 260 0 0 {name=l4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 260 0 0 {name=RRF2 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 230 0 0 {name=l5_P sig_type=std_logic lab=rf2}
C {lab_pin.sym} 440 290 0 0 {name=l5_M sig_type=std_logic lab=rf3}
C {lab_pin.sym} 420 260 0 0 {name=l5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 260 0 0 {name=RRF3 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 230 0 0 {name=l6_P sig_type=std_logic lab=rf3}
C {lab_pin.sym} 880 290 0 0 {name=l6_M sig_type=std_logic lab=rf4}
C {lab_pin.sym} 860 260 0 0 {name=l6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 260 0 0 {name=RRF4 L=9.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 230 0 0 {name=l7_P sig_type=std_logic lab=rf4}
C {lab_pin.sym} 1320 290 0 0 {name=l7_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l7_B sig_type=std_logic lab=vss}
