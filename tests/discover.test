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

    # counts read from the kit netlist: 3 NMOS of 0.65 um and 3 PMOS of
    # 1.0 um in the first stage, 8 of each in the second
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
    test discover-skew-1 {a stage with another P/N ratio is reported as skewed, with sizes by output edge} -body {
        set chain [quince::discover::chain sky130A skewed $cases/chains.spice]
        list [dict get $chain skewed] [lmap stage [dict get $chain stages] {format %.6g [dict get $stage k_rise]}] \
            [lmap stage [dict get $chain stages] {format %.6g [dict get $stage k_fall]}] \
            [lindex [split [quince::discover::report sky130A skewed $chain] \n] end-1]
    } -result {2 {1 6} {1 2} {skewed against sky130_fd_sc_hd__inv_1 at stage 2: k by output edge, rise 1 6, fall 1 2}}
    test discover-skew-2 {the first-release chains are not skewed} -body {
        lmap {kit cell} {sky130A sky130_fd_sc_hd__buf_8 sky130A sky130_fd_sc_hd__inv_1 ihp-sg13g2 sg13g2_buf_16
                ihp-sg13g2 sg13g2_inv_1 asap7 BUFx12f_ASAP7_75t_R asap7 INVx1_ASAP7_75t_R} {
            dict get [quince::discover::chain $kit $cell] skewed
        }
    } -result {{} {} {} {} {} {}}
    test discover-skew-3 {sizes by output edge 4.99 % apart are not skewed and 5.01 % apart are, the rise the smaller} -body {
        lmap cell {narrow_p_inside narrow_p_past} {
            set chain [quince::discover::chain sky130A $cell $cases/chains.spice]
            set stage [lindex [dict get $chain stages] 0]
            list [dict get $chain skewed] [format %.6g [dict get $stage k_rise]] [format %.6g [dict get $stage k_fall]]
        }
    } -result {{{} 0.9501 1} {1 0.9499 1}}
    test discover-skew-4 {sizes by output edge 4.99 % apart are not skewed and 5.01 % apart are, the fall the smaller} -body {
        lmap cell {narrow_n_inside narrow_n_past} {
            set chain [quince::discover::chain sky130A $cell $cases/chains.spice]
            set stage [lindex [dict get $chain stages] 0]
            list [dict get $chain skewed] [format %.6g [dict get $stage k_rise]] [format %.6g [dict get $stage k_fall]]
        }
    } -result {{{} 1 0.9501} {1 1 0.9499}}
    test discover-skew-5 {sky130A's buf_1 and buf_2 are not skewed, and clkinv_1 is at its one stage} -body {
        set found [lmap cell {buf_1 buf_2 clkinv_1} {dict get [quince::discover::chain sky130A sky130_fd_sc_hd__$cell] skewed}]
        lappend found [lindex [split [quince::discover::report sky130A sky130_fd_sc_hd__clkinv_1 \
            [quince::discover::chain sky130A sky130_fd_sc_hd__clkinv_1]] \n] end-1]
    } -result {{} {} 1 {skewed against sky130_fd_sc_hd__inv_1 at stage 1: k by output edge, rise 1.68, fall 0.646}}
    test discover-skew-6 {a stage with a garbled width fails with its file and line} -body {
        set path [file join $scratch garbled_width.spice]
        quince::write_file $path [string cat [quince::read_file $cases/chains.spice] \
            "\n.subckt garbled_width A VGND VNB VPB VPWR Y\nMN Y A VGND VNB nfet_01v8 w=0.6.5 l=0.15\nMP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15\n.ends\n"]
        quince::discover::chain sky130A garbled_width $path
    } -returnCodes error -match glob -result {*/garbled_width.spice:*: cannot evaluate 0.6.5}
    test discover-skew-7 {a stage with no width on one side fails} -body {
        set path [file join $scratch missing_width.spice]
        quince::write_file $path [string cat [quince::read_file $cases/chains.spice] \
            "\n.subckt missing_width A VGND VNB VPB VPWR Y\nMN Y A VGND VNB nfet_01v8 l=0.15\nMP Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15\n.ends\n"]
        quince::discover::chain sky130A missing_width $path
    } -returnCodes error -match glob -result {*/missing_width.spice:*: transistor MN has no w}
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

    # logic
    proc logic {cell {path ""}} {
        variable spice
        if {$path eq ""} {
            set path $spice
        }
        quince::discover::logic sky130A $cell $path
    }

    proc arc {logic input {type combinational}} {
        foreach arc [dict get $logic arcs] {
            if {[dict get $arc input] eq $input && [dict get $arc timing_type] eq $type} {
                return [list [dict get $arc sense] [lmap state [dict get $arc states] {
                    list [dict get $state when] [dict get $state sense]
                }]]
            }
        }
        return none
    }

    test discover-logic-1 {a221oi_1's A1 arc has the three states of B1 and B2 with A2 = 1 and C1 = 0} -body {
        set logic [logic sky130_fd_sc_hd__a221oi_1]
        list [dict get $logic pins Y function] [arc $logic A1]
    } -result {{(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)} {negative_unate {{A2&!B1&!B2&!C1 negative_unate} {A2&B1&!B2&!C1 negative_unate} {A2&!B1&B2&!C1 negative_unate}}}}
    test discover-logic-2 {ebufn_2 floats at TE_B and has enable and disable arcs} -body {
        set logic [logic sky130_fd_sc_hd__ebufn_2]
        list [dict get $logic pins Z function] [dict get $logic pins Z three_state] [arc $logic A] \
            [arc $logic TE_B three_state_enable] [arc $logic TE_B three_state_disable]
    } -result {A TE_B {positive_unate {{!TE_B positive_unate}}} {negative_unate {{!A negative_unate} {A negative_unate}}} {positive_unate {{!A positive_unate} {A positive_unate}}}}
    test discover-logic-3 {an enable that is high when driving gives the opposite senses} -body {
        set logic [logic tristate $cases/logic.spice]
        list [dict get $logic pins Z function] [dict get $logic pins Z three_state] \
            [lindex [arc $logic EN three_state_enable] 0] [lindex [arc $logic EN three_state_disable] 0]
    } -result {!A !EN positive_unate negative_unate}
    test discover-logic-4 {pass gates from two inputs reduce to a multiplexer} -body {
        set logic [logic tgmux $cases/logic.spice]
        list [dict get $logic inputs] [dict get $logic pins Y function] [arc $logic S] \
            [lsort -unique [lmap stage [dict get $logic stages] {dict get $stage method}]]
    } -result {{A B S} {(A&!S) | (B&S)} {non_unate {{A&!B negative_unate} {!A&B positive_unate}}} series-parallel}
    test discover-logic-5 {pass gates fed by an inverter of their own input make an XNOR} -body {
        set logic [logic tgxnor $cases/logic.spice]
        list [dict get $logic inputs] [dict get $logic outputs] [dict get $logic pins Y function]
    } -result {{A B} Y {(!A&!B) | (A&B)}}
    test discover-logic-6 {a bridge pull-down is enumerated by paths} -body {
        set logic [logic bridge $cases/logic.spice]
        set expected [quince::boolean::function {!((A & D) | (B & E) | (A & C & E) | (B & C & D))} {A B C D E}]
        set found [quince::boolean::function [dict get $logic pins Y function] {A B C D E}]
        list [quince::boolean::same $expected $found] [dict get [lindex [dict get $logic stages] 0] method]
    } -result {1 paths}
    test discover-logic-7 {both networks conducting fails and prints the input} -body {
        logic fight $cases/logic.spice
    } -returnCodes error -result {fight: pull-up and pull-down of Y both conduct at A=1, B=0}
    test discover-logic-8 {a latch that holds its state fails} -body {
        logic latch $cases/logic.spice
    } -returnCodes error -result {latch: net Q does not settle at SB=1, RB=1}
    test discover-logic-9 {a floating net that drives a gate fails} -body {
        logic floatgate $cases/logic.spice
    } -returnCodes error -result {floatgate: net m floats at A=0, EN=0 and drives a gate}
    test discover-logic-10 {a port on no transistor fails} -body {
        logic unused $cases/logic.spice
    } -returnCodes error -result {unused: port B connects to no transistor}
    test discover-logic-11 {the SPICE and the CDL give the same logic on every cell that discovery reads} -body {
        set differ {}
        set count 0
        foreach cell [dict keys [quince::spice::read $spice sky130A]] {
            if {[catch {logic $cell} first]} {
                continue
            }
            set second [logic $cell $cdl]
            incr count
            foreach key {inputs outputs pins arcs} {
                if {[dict get $first $key] ne [dict get $second $key]} {
                    lappend differ $cell
                    break
                }
            }
        }
        list [expr {$count > 300}] $differ
    } -result {1 {}}
    test discover-logic-13 {the keep-alive supply KAPWR is a power port, not an input} -body {
        set logic [logic sky130_fd_sc_hd__lpflow_clkinvkapwr_1]
        list [dict get $logic inputs] [dict get $logic pins Y function]
    } -result {A !A}
    test discover-logic-14 {sg13g2_mux2_1's S arc has two states of opposite sense} -body {
        set logic [quince::discover::logic ihp-sg13g2 sg13g2_mux2_1 [quince::kits::path ihp-sg13g2 spice]]
        list [dict get $logic inputs] [dict get $logic pins X function] [arc $logic S]
    } -result {{A0 A1 S} {(A0&!S) | (A1&S)} {non_unate {{A0&!A1 negative_unate} {!A0&A1 positive_unate}}}}
    test discover-logic-15 {the CDL and the .sp of BUFx12f give the same arcs and chain} -body {
        set results {}
        foreach key {cdl spice} {
            set path [quince::kits::path asap7 $key]
            set logic [quince::discover::logic asap7 BUFx12f_ASAP7_75t_R $path]
            set chain [quince::discover::chain asap7 BUFx12f_ASAP7_75t_R $path]
            lappend results [list [dict get $logic inputs] [dict get $logic outputs] [dict get $logic pins] \
                [dict get $logic arcs] [sizes $chain] [dict get $chain f]]
        }
        list [expr {[lindex $results 0] eq [lindex $results 1]}] [lindex $results 0 3] [lindex $results 0 4]
    } -result {1 {{input A output Y timing_type combinational sense positive_unate states {{side {} when {} sense positive_unate}}}} {4 12}}
    test discover-logic-12 {one record an arc and state for the sweeps} -body {
        lmap record [quince::discover::timing_arcs [logic sky130_fd_sc_hd__nand2_1]] {
            dict with record {list $input $output $sense $timing_type $when $side}
        }
    } -result {{A Y negative_unate combinational B {B 1}} {B Y negative_unate combinational A {A 1}}}

    # Every cell of a kit's nominal Liberty that discovery reads, against
    # that Liberty. Sequential, tie, fill and decap cells fail discovery and
    # are counted apart. ASAP7's full and half adders carry arcs from their
    # output CON to SN, which no input-to-output discovery gives.
    proc library {kit key} {
        set path [quince::kits::path $kit $key]
        set corner [quince::kits::nominal $kit]
        set matched 0
        set unread 0
        set differ {}
        foreach file [quince::kits::liberty_files $kit $corner] {
            foreach cell [quince::liberty::cell_names [quince::liberty::read $file]] {
                if {[catch {quince::discover::logic $kit $cell $path} logic]} {
                    incr unread
                    continue
                }
                set shipped [dict create pins [quince::liberty::cell_logic [quince::liberty::read $file] $cell]]
                if {[llength [dict get [quince::discover::differences $logic $shipped] differences]]} {
                    lappend differ $cell
                } else {
                    incr matched
                }
            }
        }
        list $matched [lsort $differ] $unread
    }

    test discover-library-1 {every sky130A cell that discovery reads matches the shipped Liberty} -body {
        library sky130A spice
    } -result {337 {} 91}
    test discover-library-2 {every ihp-sg13g2 cell that discovery reads matches the shipped Liberty} -body {
        library ihp-sg13g2 spice
    } -result {58 {} 26}
    test discover-library-3 {every asap7 cell but the two adders matches the shipped Liberty} -body {
        library asap7 spice
    } -result {149 {FAx1_ASAP7_75t_R HAxp5_ASAP7_75t_R} 18}

    # the comparison with the shipped Liberty
    proc shipped_cell {function timing {three_state ""}} {
        dict create pins [dict create A [dict create direction input function "" three_state "" timing {}] \
            S [dict create direction input function "" three_state "" timing {}] \
            B [dict create direction input function "" three_state "" timing {}] \
            Y [dict create direction output function $function three_state $three_state timing $timing]]
    }

    proc timing {related sense {when ""} {type combinational}} {
        dict create related_pin $related timing_sense $sense timing_type $type when $when
    }

    proc compare {shipped} {
        variable cases
        set result [quince::discover::differences [logic tgmux $cases/logic.spice] $shipped]
        list [dict get $result matched]/[dict get $result arcs] {*}[dict get $result differences]
    }

    variable mux_arcs [list [timing A positive_unate] [timing B positive_unate] [timing S non_unate]]
    test discover-compare-1 {a multiplexer that matches} -body {
        compare [shipped_cell {(!S&A)|(S&B)} $mux_arcs]
    } -result 3/3
    test discover-compare-2 {a function that differs names both} -body {
        compare [shipped_cell {(S&A)|(!S&B)} $mux_arcs]
    } -result {3/3 {pin Y: function shipped "(S&A)|(!S&B)", discovered "(A&!S) | (B&S)"}}
    test discover-compare-3 {a sense that differs names timing_sense and both values} -body {
        compare [shipped_cell {(!S&A)|(S&B)} [list [timing A negative_unate] [timing B positive_unate] [timing S non_unate]]]
    } -result {2/3 {arc A -> Y combinational: timing_sense shipped negative_unate, discovered !B&!S positive_unate; B&!S positive_unate}}
    test discover-compare-4 {states under a when, in both senses} -body {
        compare [shipped_cell {(!S&A)|(S&B)} [list [timing A positive_unate] [timing B positive_unate] \
            [timing S positive_unate {!A&B}] [timing S negative_unate {A&!B}]]]
    } -result 4/4
    test discover-compare-5 {a when whose state has the other sense} -body {
        compare [shipped_cell {(!S&A)|(S&B)} [list [timing A positive_unate] [timing B positive_unate] \
            [timing S negative_unate {!A&B}]]]
    } -result {2/3 {arc S -> Y combinational when "!A&B": timing_sense shipped negative_unate, discovered !A&B positive_unate}}
    test discover-compare-6 {a non_unate arc needs states of both senses} -body {
        compare [shipped_cell {(!S&A)|(S&B)} [list [timing A non_unate] [timing B positive_unate] [timing S non_unate]]]
    } -result {2/3 {arc A -> Y combinational: timing_sense shipped non_unate, discovered positive_unate in every state}}
    test discover-compare-7 {a positive and a negative group without when cover their own states} -body {
        compare [shipped_cell {(!S&A)|(S&B)} [list [timing A positive_unate] [timing B positive_unate] \
            [timing S positive_unate] [timing S negative_unate]]]
    } -result 4/4
    test discover-compare-8 {one unate group without when covers every state} -body {
        compare [shipped_cell {(!S&A)|(S&B)} [list [timing A positive_unate] [timing B positive_unate] [timing S positive_unate]]]
    } -result {2/3 {arc S -> Y combinational: timing_sense shipped positive_unate, discovered A&!B negative_unate}}
    test discover-compare-9 {a shipped arc that discovery lacks, and the reverse} -body {
        compare [shipped_cell {(!S&A)|(S&B)} [list [timing A positive_unate] [timing B positive_unate] \
            [timing A negative_unate {} three_state_enable]]]
    } -result {2/3 {arc A -> Y three_state_enable: shipped negative_unate, discovered no such arc} {arc S -> Y combinational: shipped none, discovered non_unate}}
    test discover-compare-10 {a three_state where discovery finds none} -body {
        compare [shipped_cell {(!S&A)|(S&B)} $mux_arcs S]
    } -result {3/3 {pin Y: three_state shipped "S", discovered ""}}
    test discover-compare-11 {a garbled shipped function is a difference} -body {
        compare [shipped_cell {(!S&A)|(S&} $mux_arcs]
    } -result {3/3 {pin Y: function "(!S&A)|(S&" cannot be read (Boolean expression "(!S&A)|(S&" ends early)}}
    test discover-compare-12 {a when that discovery's states never meet} -body {
        compare [shipped_cell {(!S&A)|(S&B)} [list [timing A positive_unate] [timing B positive_unate] \
            [timing S positive_unate {A&B}]]]
    } -result {2/3 {arc S -> Y combinational when "A&B": shipped positive_unate, discovered no sensitising state that the when allows}}
    test discover-compare-13 {a pin that discovery finds no direction for} -body {
        set shipped [shipped_cell {(!S&A)|(S&B)} $mux_arcs]
        dict set shipped pins C [dict create direction input function "" three_state "" timing {}]
        compare $shipped
    } -result {3/3 {inputs: shipped A, B, C, S, discovered A, B, S}}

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
        lassign [quince_command discover -kit sky130A -cell sky130_fd_sc_hd__nand2_1] code output
        list $code [lindex [split $output \n] end]
    } -result {0 {chain: none, sky130_fd_sc_hd__nand2_1 is not an inverter chain}}
    test discover-command-6 {quince discover prints the function and each arc} -body {
        lassign [quince_command discover -kit sky130A -cell sky130_fd_sc_hd__nand2_1] code output
        list $code {*}[lrange [split $output \n] 1 3]
    } -result {0 {pin Y: function "!A | !B"} {arc A -> Y combinational negative_unate: B} {arc B -> Y combinational negative_unate: A}}
    test discover-command-7 {quince discover -format tcl carries arcs and pins} -body {
        lassign [quince_command discover -kit sky130A -cell sky130_fd_sc_hd__ebufn_2 -format tcl] code output
        list $code [dict get $output inputs] [dict get $output pins Z three_state] \
            [lmap arc [dict get $output arcs] {dict get $arc timing_type}] [dict get $output chain]
    } -result {0 {A TE_B} TE_B {combinational three_state_enable three_state_disable} {}}
    test discover-command-5 {an unknown format fails} -body {
        quince_command discover -kit sky130A -cell sky130_fd_sc_hd__buf_8 -format json
    } -result {1 {quince: unknown format json (known: text, tcl)}}

    test discover-command-8 {quince compare prints its table and passes on a match} -body {
        lassign [quince_command compare -kit sky130A -cells "sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__ebufn_2"] code output
        list $code [lrange [split $output \n] 1 end]
    } -result {0 {{kit      cell                      function  three_state  arcs  result} {sky130A  sky130_fd_sc_hd__inv_1    equal     equal        1/1   match} {sky130A  sky130_fd_sc_hd__ebufn_2  equal     equal        3/3   match}}}
    test discover-command-9 {a cell that differs fails the comparison and prints both senses} -body {
        lassign [quince_command compare -kit sky130A -cells sky130_fd_sc_hd__inv_1 -netlist $cases/wrong.spice] code output
        list $code [lrange [split $output \n] 2 end]
    } -result {1 {{sky130A  sky130_fd_sc_hd__inv_1  differs   equal        0/1   differs} {sky130_fd_sc_hd__inv_1: pin Y: function shipped "(!A)", discovered "A"} {sky130_fd_sc_hd__inv_1: arc A -> Y combinational: timing_sense shipped negative_unate, discovered always positive_unate} {quince: discovery differs from the shipped Liberty, or a listed miss now matches: sky130_fd_sc_hd__inv_1}}}
    test discover-command-10 {a listed cell that differs passes as a listed miss} -body {
        set pending [file join $scratch pending]
        quince::write_file $pending "quince:discovery:sky130_fd_sc_hd__inv_1  drawn as a buffer\n"
        lassign [quince_command compare -kit sky130A -cells sky130_fd_sc_hd__inv_1 -netlist $cases/wrong.spice -pending $pending] code output
        list $code [lindex [split $output \n] 2]
    } -result {0 {sky130A  sky130_fd_sc_hd__inv_1  differs   equal        0/1   listed miss}}
    test discover-command-11 {a listed cell that matches fails} -body {
        set pending [file join $scratch pending]
        quince::write_file $pending "quince:discovery:sky130_fd_sc_hd__inv_1  drawn as a buffer\n"
        lassign [quince_command compare -kit sky130A -cells sky130_fd_sc_hd__inv_1 -pending $pending] code output
        list $code [lindex [split $output \n] end]
    } -result {1 {quince: discovery differs from the shipped Liberty, or a listed miss now matches: sky130_fd_sc_hd__inv_1}}
    test discover-command-13 {a cell with no kit fails with one line} -body {
        quince_command compare -cells sky130_fd_sc_hd__inv_1
    } -result {1 {quince: cell sky130_fd_sc_hd__inv_1 names no kit (write KIT:CELL, or give -kit)}}
    test discover-command-14 {a netlist given for cells of two kits fails} -body {
        quince_command compare -cells "sky130A:sky130_fd_sc_hd__inv_1 ihp-sg13g2:sg13g2_inv_1" -netlist $cases/wrong.spice
    } -result {1 {quince: -corner and -netlist apply to one kit, and the cells name ihp-sg13g2, sky130A}}
    test discover-command-15 {an unknown kit among the cells fails} -body {
        quince_command compare -cells "sky130A:sky130_fd_sc_hd__inv_1 nokit:inv"
    } -result {1 {quince: unknown kit nokit (known: sky130A, ihp-sg13g2, asap7)}}
    test discover-command-12 {a cell missing from the shipped Liberty fails with one line} -body {
        quince_command compare -kit sky130A -cells tgmux -netlist $cases/logic.spice
    } -result {1 {quince: no shipped Liberty of kit sky130A holds tgmux at tt_025C_1v80}}

    # the discovery bench
    test discover-bench-1 {a second a cell is within the budget, a little more is not} -body {
        list [quince::bench::in_budget 12.0 12] [quince::bench::in_budget 12.01 12] [quince::bench::in_budget 0.5 1]
    } -result {1 0 1}
    test discover-bench-2 {a garbled time or count fails} -body {
        list [catch {quince::bench::in_budget fast 12} first] $first [catch {quince::bench::in_budget 1.0 0} second] $second
    } -result {1 {cannot judge fast s for 12 cells} 1 {cannot judge 1.0 s for 0 cells}}
    test discover-bench-3 {quince bench -discover times the cells in one process} -body {
        lassign [quince_command bench -discover "sky130A:sky130_fd_sc_hd__inv_1 sky130A:sky130_fd_sc_hd__nand2_1"] code output
        list $code [regexp {discovery of 2 cells in one process: [0-9.]+ s, [0-9.]+ s a cell} $output]
    } -result {0 1}

    file delete -force $scratch
}

cleanupTests
