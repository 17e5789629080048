package ifneeded quince 0.1 [list source [file join $dir quince.tcl]]
