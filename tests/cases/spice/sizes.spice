* sizes for tests/spice.test, with models from .model cards and no .option scale
.param wn=0.5u ratio=2

.subckt multiplied d g s b
M1 d g s b nch w=2u l=0.15u m=3
.ends multiplied

.subckt fingered d g s b
M1 d g s b nch w=2u l=0.15u nf=2
.ends fingered

.subckt expressions d g s b
M1 d g s b nch w={ratio*wn} l='150n' m={ratio}
M2 d g s b pch w = 1.5um l = 0.15u
.ends expressions

.subckt parameterised d g s b wp=3u
M1 d g s b pch w={wp} l=0.15u
.ends parameterised

.model nch nmos level=54
.model pch.1 pmos level=54
.model pch.2 pmos level=54
