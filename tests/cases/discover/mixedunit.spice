* a unit inverter whose PMOS is longer than its NMOS, for tests/discover.test
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.18
.ends

.subckt pair A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.18
MN2 X n1 VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.18 m=2
.ends
