package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval discover_test {
    variable top [quince::root]
    variable cases [file join $top tests cases discover]
    variable scratch [file join $top build tests discover]
    file delete -force $scratch
    file mkdir $scratch
    variable spice [quince::kits::path sky130A spice]
    variable cdl [quince::kits::path sky130A cdl]

    proc within {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance}
    }

    proc sizes {chain} {
        lmap stage [dict get $chain stages] {format %.6g [dict get $stage k]}
    }

    proc widths {chain} {
        lmap stage [dict get $chain stages] {list [format %.6g [dict get $stage wp]] [format %.6g [dict get $stage wn]]}
    }

    proc summary {chain} {
        list [dict get $chain n] [sizes $chain] [lmap ratio [dict get $chain ratios] {format %.4g $ratio}] \
            [expr {[dict get $chain f] eq "" ? "" : [format %.4g [dict get $chain f]]}] [dict get $chain lengths]
    }

    # hand counts of the kit netlist: 3 NMOS of 0.65 um and 3 PMOS of 1.0 um
    # in the first stage, 8 of each in the second
    test discover-buf8-1 {buf_8 from the kit's SPICE} -body {
        set chain [quince::discover::chain sky130A sky130_fd_sc_hd__buf_8]
        list [dict get $chain n] [sizes $chain] [widths $chain] [within [dict get $chain f] 2.67 0.01] \
            [dict get $chain input] [dict get $chain output] [dict get $chain lengths]
    } -result {2 {3 8} {{3 1.95} {8 5.2}} 1 A X equal}
    test discover-buf8-2 {buf_8 from the kit's CDL} -body {
        set chain [quince::discover::chain sky130A sky130_fd_sc_hd__buf_8 $cdl]
        list [dict get $chain n] [sizes $chain] [widths $chain] [within [dict get $chain f] 2.67 0.01] \
            [dict get $chain input] [dict get $chain output] [dict get $chain lengths]
    } -result {2 {3 8} {{3 1.95} {8 5.2}} 1 A X equal}
    test discover-buf8-3 {buf_8's f is exactly 8/3} -body {
        set chain [quince::discover::chain sky130A sky130_fd_sc_hd__buf_8]
        list [within [dict get $chain f] [expr {8.0 / 3}] 1e-9] [within [lindex [dict get $chain ratios] 0] [expr {8.0 / 3}] 1e-9]
    } -result {1 1}
    test discover-inv1-1 {the unit inverter is a chain of one stage of size 1} -body {
        summary [quince::discover::chain sky130A sky130_fd_sc_hd__inv_1]
    } -result {1 1 {} {} equal}
    test discover-kit-1 {the SPICE and the CDL agree on every cell of the kit} -body {
        set differ {}
        set count 0
        foreach cell [dict keys [quince::spice::read $spice sky130A]] {
            set results {}
            foreach path [list $spice $cdl] {
                if {[catch {quince::discover::chain sky130A $cell $path} chain]} {
                    lappend results error
                } elseif {![dict size $chain]} {
                    lappend results none
                } else {
                    lappend results [summary $chain]
                }
            }
            if {[lindex $results 0] ne [lindex $results 1]} {
                lappend differ $cell $results
            }
            if {[lindex $results 0] ni {error none}} {
                incr count
            }
        }
        list $differ [expr {$count > 10}]
    } -result {{} 1}
    test discover-kit-2 {the kit's non-chain cells are not chains} -body {
        lmap cell {nand2_1 a221oi_1 ebufn_2} {dict size [quince::discover::chain sky130A sky130_fd_sc_hd__$cell]}
    } -result {0 0 0}

    # lengths
    source [file join $top tests faults long_output.tcl]
    test discover-length-1 {buf_8 with its output stage twice as long is sized by W*L} -body {
        set path [file join $scratch buf_8_long_output.spice]
        set changed [long_output $spice sky130_fd_sc_hd__buf_8 X $path]
        set chain [quince::discover::chain sky130A sky130_fd_sc_hd__buf_8 $path]
        list [llength $changed] [summary $chain] [dict get $chain sizing] [dict get $chain unequal] \
            [lmap stage [dict get $chain stages] {format %.6g [dict get $stage l]}]
    } -result {16 {2 {3 16} 5.333 5.333 unequal} area {X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X17 X20 X21} {0.15 0.3}}
    test discover-length-6 {the builder finds the output stage in other case and over continuation lines} -body {
        set path [file join $scratch output_stage.spice]
        set changed [long_output [file join $top tests cases spice output_stage.spice] stage y $path]
        set lengths {}
        foreach device [dict get [quince::spice::subckt $path stage sky130A] devices] {
            lappend lengths [dict get $device name] [format %.6g [dict get $device l]]
        }
        list $changed $lengths [regexp {\$ l=150000u here is a comment} [quince::read_file $path]]
    } -result {{x2 X3} {X0 0.15 X1 0.15 x2 0.3 X3 0.3} 1}
    test discover-length-7 {the builder refuses an output with no transistor on it} -body {
        long_output [file join $top tests cases spice output_stage.spice] stage VPB [file join $scratch no_stage.spice]
    } -returnCodes error -match glob -result {no transistor of stage in */output_stage.spice has its drain or source on VPB}
    test discover-length-2 {a length 5e-10 relative from the unit's counts as equal} -body {
        set chain [quince::discover::chain sky130A near_inside $cases/chains.spice]
        list [summary $chain] [dict get $chain unequal] [dict get $chain sizing]
    } -result {{2 {1 2} 2 2 equal} {} width}
    test discover-length-3 {a length 2e-9 relative from the unit's counts as unequal} -body {
        set chain [quince::discover::chain sky130A near_past $cases/chains.spice]
        list [dict get $chain lengths] [dict get $chain unequal] [dict get $chain sizing]
    } -result {unequal MP2 area}
    test discover-length-4 {a shorter first stage is named and sized by W*L} -body {
        set chain [quince::discover::chain sky130A short_first $cases/chains.spice]
        list [summary $chain] [dict get $chain unequal]
    } -result {{2 {0.80303 2} 2.491 2.491 unequal} MN1}
    test discover-length-5 {a unit inverter of two lengths names its own devices} -body {
        set chain [quince::discover::chain sky130A pair $cases/mixedunit.spice]
        list [summary $chain] [dict get $chain unequal]
    } -result {{2 {1 2} 2 2 unequal} {sky130_fd_sc_hd__inv_1/MN sky130_fd_sc_hd__inv_1/MP}}

    # chain shapes
    test discover-shape-1 {three stages tapering up} -body {
        summary [quince::discover::chain sky130A up3 $cases/chains.spice]
    } -result {3 {1 4 16} {4 4} 4 equal}
    test discover-shape-2 {two stages tapering down} -body {
        summary [quince::discover::chain sky130A down2 $cases/chains.spice]
    } -result {2 {4 1} 0.25 0.25 equal}
    test discover-shape-3 {a resistor between stages is a short} -body {
        summary [quince::discover::chain sky130A shorted $cases/chains.spice]
    } -result {2 {1 2} 2 2 equal}
    test discover-shape-4 {instances are expanded, with their m} -body {
        set chain [quince::discover::chain sky130A nested $cases/chains.spice]
        list [summary $chain] [lmap stage [dict get $chain stages] {dict get $stage output}]
    } -result {{2 {1 2} 2 2 equal} {mid X}}
    test discover-shape-5 {net names are compared without case} -body {
        summary [quince::discover::chain sky130A mixedcase $cases/chains.spice]
    } -result {2 {1 2} 2 2 equal}
    test discover-shape-6 {an intermediate net that feeds two stages is not a chain} -body {
        quince::discover::chain sky130A fork $cases/chains.spice
    } -result {}
    test discover-shape-7 {an intermediate net on a port is not a chain} -body {
        quince::discover::chain sky130A tapped $cases/chains.spice
    } -result {}
    test discover-shape-8 {an output that feeds a gate is not a chain} -body {
        quince::discover::chain sky130A feedback $cases/chains.spice
    } -result {}
    test discover-shape-9 {a NAND is not a chain} -body {
        quince::discover::chain sky130A nand $cases/chains.spice
    } -result {}

    # failures
    test discover-fail-1 {an unknown kit fails listing the known kits} -body {
        quince::discover::chain nokit sky130_fd_sc_hd__buf_8
    } -returnCodes error -match glob -result {unknown kit nokit (known: *sky130A*)}
    test discover-fail-2 {a bulk on the wrong rail fails} -body {
        quince::discover::chain sky130A wrongbulk $cases/chains.spice
    } -returnCodes error -result {wrongbulk: bulk of nmos MN is on VPB, not on a ground net}
    test discover-fail-3 {a cell without a ground port fails} -body {
        quince::discover::chain sky130A noground $cases/chains.spice
    } -returnCodes error -result {noground has no ground port (kit sky130A names VGND, VNB)}
    test discover-fail-4 {a unit inverter of two stages fails} -body {
        quince::discover::chain sky130A sky130_fd_sc_hd__inv_1 $cases/badunit.spice
    } -returnCodes error -result "unit inverter sky130_fd_sc_hd__inv_1 in $cases/badunit.spice is not a single inverter"
    test discover-fail-5 {a netlist without the unit inverter fails} -body {
        quince::discover::chain sky130A up3 [file join $top tests cases spice continued.cdl]
    } -returnCodes error -match glob -result {*up3*}
    test discover-fail-7 {an instance of an unknown subcircuit fails} -body {
        quince::discover::chain sky130A orphan $cases/chains.spice
    } -returnCodes error -result {instance XI1 of unknown subcircuit missing_cell}
    test discover-fail-8 {an instance that passes parameters fails} -body {
        quince::discover::chain sky130A overridden $cases/chains.spice
    } -returnCodes error -result {instance XI1 passes parameters, which discovery does not apply}
    test discover-fail-9 {power and ground joined by a resistor fails} -body {
        quince::discover::chain sky130A railshort $cases/chains.spice
    } -returnCodes error -result {railshort: power and ground are joined through resistors at VPWR}
    test discover-fail-6 {a cell not in the netlist fails} -body {
        quince::discover::chain sky130A sky130_fd_sc_hd__buf_99
    } -returnCodes error -result "no subcircuit sky130_fd_sc_hd__buf_99 in $spice"

    # the command
    proc quince_command {args} {
        variable top
        set code [catch {exec [info nameofexecutable] [file join $top bin quince] {*}$args 2>@1} output]
        list $code [regsub {\nchild process exited abnormally$} $output {}]
    }
    test discover-command-1 {quince discover prints buf_8's chain} -body {
        lassign [quince_command discover -kit sky130A -cell sky130_fd_sc_hd__buf_8] code output
        list $code [regexp {n = 2} $output] [regexp {k = 3 8\M} $output] [regexp {f = 2\.67\M} $output]
    } -result {0 1 1 1}
    test discover-command-2 {quince discover -format tcl prints the dict} -body {
        lassign [quince_command discover -kit sky130A -cell sky130_fd_sc_hd__buf_8 -netlist $cdl -format tcl -jobs 1] code output
        list $code [dict get $output cell] [summary [dict get $output chain]]
    } -result {0 sky130_fd_sc_hd__buf_8 {2 {3 8} 2.667 2.667 equal}}
    test discover-command-3 {quince discover with an unknown kit exits with one line} -body {
        quince_command discover -kit nokit -cell sky130_fd_sc_hd__buf_8
    } -match glob -result {1 {quince: unknown kit nokit (known: *sky130A*)}}
    test discover-command-4 {quince discover says when a cell is not a chain} -body {
        quince_command discover -kit sky130A -cell sky130_fd_sc_hd__nand2_1
    } -result {0 {chain: none, sky130_fd_sc_hd__nand2_1 is not an inverter chain}}
    test discover-command-5 {an unknown format fails} -body {
        quince_command discover -kit sky130A -cell sky130_fd_sc_hd__buf_8 -format json
    } -result {1 {quince: unknown format json (known: text, tcl)}}

    file delete -force $scratch
}

cleanupTests
