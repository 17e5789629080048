* the reference with sizes as the kit's SPICE netlist writes them
.subckt tiny A VGND VNB VPB VPWR Y
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
C0 mid VNB 0.6f
C1 mid Y 0.4f
C2 A VGND 0.2f
C3 Y VPWR 0.3f
C4 VNB VPB 100f
.ends tiny
