* sky130A device cards as the kit's SPICE and CDL netlists write them, for tests/spice.test

.subckt spice_cards A Y VGND VNB VPB VPWR
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XR0 VGND Y sky130_fd_pr__res_generic_po w=480000u l=45000u
XD0 VNB A sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11
.ends

.subckt cdl_cards A Y VGND VNB VPB VPWR
MMIN1 Y A VGND VNB nfet_01v8 m=3 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=3 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
rI1 VGND Y sky130_fd_pr__res_generic_po
.ends
