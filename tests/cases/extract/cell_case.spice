* the reference with the cell name in capitals
.SUBCKT TINY A VGND VNB VPB VPWR Y
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 mid VNB 0.6f
C1 mid Y 0.4f
C2 A VGND 0.2f
C3 Y VPWR 0.3f
C4 VNB VPB 100f
.ENDS TINY
