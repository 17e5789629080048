* sky130_fd_sc_hd__inv_1 drawn as a buffer, for the comparison tests
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 Y n1 VGND VNB nfet_01v8 w=0.65 l=0.15
MP2 Y n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends
