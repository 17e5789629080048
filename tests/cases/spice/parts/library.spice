* sections for top.spice
.lib slow
.subckt corner a y vdd vss
M1 y a vss vss nch w=1u l=0.15u
.ends
.endl slow

.lib fast
.subckt corner a y vdd vss
M1 y a vss vss nch w=4u l=0.15u
.ends
.endl fast
