* hand-made cells for tests/discover.test, in CDL form with sky130A device names and the unit inverter's sizes
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt up3 A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 n2 n1 VGND VNB nfet_01v8 w=0.65 l=0.15 m=4
MP2 VPWR n1 n2 VPB pfet_01v8_hvt w=1.0 l=0.15 m=4
MN3 X n2 VGND VNB nfet_01v8 w=2.6 l=0.15 m=4
MP3 X n2 VPWR VPB pfet_01v8_hvt w=4.0 l=0.15 m=4
.ends

.subckt down2 A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15 m=4
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 m=4
MN2 X n1 VGND VNB nfet_01v8 w=0.65 l=0.15
MP2 X n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

* lengths 5e-10 and 2e-9 apart, relative to 0.15
.subckt near_inside A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 X n1 VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.150000000075 m=2
.ends

.subckt near_past A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 X n1 VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.1500000003 m=2
.ends

.subckt short_first A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.075
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 X n1 VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 m=2
.ends

.subckt fork A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 X n1 VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 m=2
MN3 n3 n1 VGND VNB nfet_01v8 w=0.65 l=0.15
MP3 n3 n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt tapped A B VGND VNB VPB VPWR X
MN1 B A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 B A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 X B VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X B VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 m=2
.ends

.subckt feedback A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 X n1 VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 m=2
MN3 n3 X VGND VNB nfet_01v8 w=0.65 l=0.15
MP3 n3 X VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt nand A B VGND VNB VPB VPWR Y
MN1 Y A n1 VNB nfet_01v8 w=0.65 l=0.15
MN2 n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP2 Y B VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt shorted A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
R1 n1 n2 short
MN2 X n2 VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X n2 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 m=2
.ends

.subckt nested A VGND VNB VPB VPWR X
XI1 A VGND VNB VPB VPWR mid / sky130_fd_sc_hd__inv_1
XI2 mid VGND VNB VPB VPWR X / sky130_fd_sc_hd__inv_1 m=2
.ends

.subckt mixedcase A VGND VNB VPB VPWR X
MN1 N1 a vgnd vnb nfet_01v8 w=0.65 l=0.15
MP1 n1 A vpwr VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 x N1 VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X n1 VPWR vpb pfet_01v8_hvt w=1.0 l=0.15 m=2
.ends

.subckt wrongbulk A VGND VNB VPB VPWR Y
MN Y A VGND VPB nfet_01v8 w=0.65 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt noground A VPB VPWR Y
MN Y A n1 VPB nfet_01v8 w=0.65 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt orphan A VGND VNB VPB VPWR X
XI1 A VGND VNB VPB VPWR X / missing_cell
.ends

.subckt overridden A VGND VNB VPB VPWR X
XI1 A VGND VNB VPB VPWR X / sky130_fd_sc_hd__inv_1 w=2
.ends

.subckt railshort A VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
R1 VPWR VGND 10
.ends

* a second stage with three times the unit's P/N ratio
.subckt skewed A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 n1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 X n1 VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MP2 X n1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 m=6
.ends

* sizes by output edge 4.99 % and 5.01 % apart, the smaller on the P side
.subckt narrow_p_inside A VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=0.9501 l=0.15
.ends

.subckt narrow_p_past A VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=0.9499 l=0.15
.ends

* the same on the N side
.subckt narrow_n_inside A VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.617565 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt narrow_n_past A VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.617435 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends
