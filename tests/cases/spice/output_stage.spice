* a two-stage buffer with its output stage in other case and over continuation lines, for the long-output builder
.subckt stage A VGND VNB VPB VPWR Y
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
x2 y mid vgnd vnb sky130_fd_pr__nfet_01v8
* the length is two lines on
+ w=0.65
+ L = 150000u $ l=150000u here is a comment
X3 VPWR MID Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends stage
