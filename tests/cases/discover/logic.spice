* cells for the logic tests of tests/discover.test, in CDL form with sky130A device names

* pass gates from two inputs, selected by S, then two inverters
.subckt tgmux A B S VGND VNB VPB VPWR Y
MN1 sb S VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 sb S VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 m sb A VNB nfet_01v8 w=0.65 l=0.15
MP2 m S A VPB pfet_01v8_hvt w=1.0 l=0.15
MN3 m S B VNB nfet_01v8 w=0.65 l=0.15
MP3 m sb B VPB pfet_01v8_hvt w=1.0 l=0.15
MN4 mb m VGND VNB nfet_01v8 w=0.65 l=0.15
MP4 mb m VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN5 Y mb VGND VNB nfet_01v8 w=0.65 l=0.15
MP5 Y mb VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

* pass gates from an inverter of A and from A itself, selected by B,
* so the inverter and the pass gates form one stage
.subckt tgxnor A B VGND VNB VPB VPWR Y
MN1 na A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 na A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 nb B VGND VNB nfet_01v8 w=0.65 l=0.15
MP2 nb B VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN3 m B na VNB nfet_01v8 w=0.65 l=0.15
MP3 m nb na VPB pfet_01v8_hvt w=1.0 l=0.15
MN4 m nb A VNB nfet_01v8 w=0.65 l=0.15
MP4 m B A VPB pfet_01v8_hvt w=1.0 l=0.15
MN5 Y m VGND VNB nfet_01v8 w=0.65 l=0.15
MP5 Y m VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

* a bridge pull-down (A D | B E | A C E | B C D) under a series-parallel pull-up
.subckt bridge A B C D E VGND VNB VPB VPWR Y
MNA Y A n1 VNB nfet_01v8 w=0.65 l=0.15
MNB Y B n2 VNB nfet_01v8 w=0.65 l=0.15
MNC n1 C n2 VNB nfet_01v8 w=0.65 l=0.15
MND n1 D VGND VNB nfet_01v8 w=0.65 l=0.15
MNE n2 E VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 p1 A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP2 p1 D VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP3 p2 B p1 VPB pfet_01v8_hvt w=1.0 l=0.15
MP4 p2 E p1 VPB pfet_01v8_hvt w=1.0 l=0.15
MP5 p3 A p2 VPB pfet_01v8_hvt w=1.0 l=0.15
MP6 p3 C p2 VPB pfet_01v8_hvt w=1.0 l=0.15
MP7 p3 E p2 VPB pfet_01v8_hvt w=1.0 l=0.15
MP8 Y B p3 VPB pfet_01v8_hvt w=1.0 l=0.15
MP9 Y C p3 VPB pfet_01v8_hvt w=1.0 l=0.15
MP10 Y D p3 VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

* both networks conduct at A = 1, B = 0
.subckt fight A B VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MP Y B VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

* cross-coupled NAND2s, which hold their state at SB = RB = 1
.subckt latch SB RB VGND VNB VPB VPWR Q
MP1 Q SB VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP2 Q QB VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN1 Q SB n1 VNB nfet_01v8 w=0.65 l=0.15
MN2 n1 QB VGND VNB nfet_01v8 w=0.65 l=0.15
MP3 QB RB VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP4 QB Q VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN3 QB RB n2 VNB nfet_01v8 w=0.65 l=0.15
MN4 n2 Q VGND VNB nfet_01v8 w=0.65 l=0.15
.ends

* an NMOS pass gate into an inverter, so m floats at EN = 0
.subckt floatgate A EN VGND VNB VPB VPWR Y
MN1 m EN A VNB nfet_01v8 w=0.65 l=0.15
MN2 Y m VGND VNB nfet_01v8 w=0.65 l=0.15
MP2 Y m VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

* an inverter whose output floats at EN = 0
.subckt tristate A EN VGND VNB VPB VPWR Z
MN1 enb EN VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 enb EN VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 Z A n1 VNB nfet_01v8 w=0.65 l=0.15
MN3 n1 EN VGND VNB nfet_01v8 w=0.65 l=0.15
MP2 Z A p1 VPB pfet_01v8_hvt w=1.0 l=0.15
MP3 p1 enb VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends

* an input that reaches no transistor
.subckt unused A B VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends
