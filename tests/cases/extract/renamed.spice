* the reference with another internal name, other card order,
* drain and source swapped on X2, and values in plain farads
.subckt tiny A VGND VNB VPB VPWR Y
Xb Y a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Xa VGND a_27_47 Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Xd a_27_47 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xc a_27_47 A VGND VNB
+ sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw4 VPB VNB 1e-13
Cw0 a_27_47 VNB 6e-16
Cw3 VPWR Y 3e-16
Cw1 Y a_27_47 4e-16
Cw2 VGND A 2e-16
.ends tiny
