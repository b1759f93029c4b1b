* REFERENCE RESISTOR COPY AT V_F
* R_ref of this corner and temperature is read from its operating point.
* The units must stay those of ref_leg (res_high_po_0p69, L = 9.35), which
* the bench can't read from the schematic.
vm rm 0 {vcopy}
.param vcopy=0.275
xm1 rm m1 0 sky130_fd_pr__res_high_po_0p69 L=9.35
xm2 m1 m2 0 sky130_fd_pr__res_high_po_0p69 L=9.35
xm3 m2 m3 0 sky130_fd_pr__res_high_po_0p69 L=9.35
xm4 m3 m4 0 sky130_fd_pr__res_high_po_0p69 L=9.35
xm5 m4 0 0 sky130_fd_pr__res_high_po_0p69 L=9.35
