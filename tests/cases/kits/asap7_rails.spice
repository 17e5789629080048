* INVx1_ASAP7_75t_R with its power port renamed to VCC
.subckt INVx1_ASAP7_75t_R VSS VCC A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VCC VCC pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
