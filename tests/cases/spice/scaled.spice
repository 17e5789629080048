* sizes in microns under .option scale, for tests/spice.test
.option scale=1e-6

.subckt scaled d g s b
M1 d g s b nch w=0.65 l=0.15 m=2
.ends

.model nch nmos level=54
