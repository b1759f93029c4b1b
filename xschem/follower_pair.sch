v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vg}
C {iopin.sym} -300 40 0 0 {name=p2 lab=dfuse}
C {iopin.sym} -300 80 0 0 {name=p3 lab=bl}
C {iopin.sym} -300 120 0 0 {name=p4 lab=dref}
C {iopin.sym} -300 160 0 0 {name=p5 lab=rn}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=44 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D sig_type=std_logic lab=dfuse}
C {lab_pin.sym} -20 0 0 0 {name=l0_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l0_S sig_type=std_logic lab=bl}
C {lab_pin.sym} 20 0 0 0 {name=l0_B sig_type=std_logic lab=vss}
T {11 x 4/0.5, weak inversion at 11 uA} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M2 W=44 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l1_D sig_type=std_logic lab=dref}
C {lab_pin.sym} 420 0 0 0 {name=l1_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 460 30 0 0 {name=l1_S sig_type=std_logic lab=rn}
C {lab_pin.sym} 460 0 0 0 {name=l1_B sig_type=std_logic lab=vss}
T {same as fuse follower} 500 -50 0 0 0.2 0.2 {}
