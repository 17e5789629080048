* included by top.spice
.subckt inner a y vdd vss
M1 y a vss vss nch w=1u l=0.15u
M2 y a vdd vdd pch w=2u l=0.15u
.ends
.include models.spice
