* included by inner.spice
.model nch nmos
.model pch pmos
