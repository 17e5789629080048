* two-stage buffers for the rail tests, written for them
.subckt good_buf A X VGND VNB VPB VPWR
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
.ends
.subckt well_buf A X VGND VNB VPB VPWR
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 X n1 VPB VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
.ends
