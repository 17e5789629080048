* a card that the reader does not know on line 5, for tests/spice.test
.subckt garbled a y vdd vss
M1 y a vss vss nch w=1u l=0.15u
M2 y a vdd vdd pch w=1u l=0.15u
Q1 y a vss npn
.ends
.model nch nmos
.model pch pmos
