# yosys -c yosys/prove.tcl -- DESIGN TOP MAPPED MODELS
# MODELS holds a Verilog module for every cell that MAPPED uses, so the
# proof never reads a function from the library under test.

proc prove_fail {message} {
    puts stderr "prove.tcl: $message"
    exit 2
}

if {[llength $argv] != 4} {
    prove_fail "takes DESIGN TOP MAPPED MODELS, not: $argv"
}
lassign $argv design top mapped models
foreach path [list $design $mapped $models] {
    if {![file readable $path]} {
        prove_fail "cannot read $path"
    }
}

# rtl
yosys read_verilog -sv $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten

# The miter below is proved for one time step, which covers combinational
# logic only, so a design that holds state is refused.
yosys select -assert-none {t:$*dff*} {t:$*latch*} {t:$sr} {t:$ff} {t:$mem*}
yosys rename $top gold
yosys design -stash gold

# mapped netlist on the reference models
yosys read_verilog $models
yosys read_verilog $mapped
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys rename $top gate
yosys design -stash gate

# A SAT miter is used rather than equiv_simple and equiv_induct, because on
# combinational logic it either proves the trigger constant or returns a
# counterexample, whereas an unproven equiv cell can mean either. -verify
# makes a counterexample an error that ends yosys with a nonzero exit.
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove trigger 0 -show-ports miter
puts "prove.tcl: proved $top"
