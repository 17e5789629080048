package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval benches_test {
    variable top [quince::root]
    variable scratch [file join $top build tests benches]
    file delete -force $scratch
    file mkdir $scratch
    variable unit sky130_fd_sc_hd__inv_1

    # the benches run on the extraction, which the project writes itself
    if {![file exists [file join $top build extracted $unit.spice]]} {
        quince::extract::cell sky130A $unit [file join $top build]
    }

    proc context {} {
        variable unit
        variable top
        set context [quince::sweep::context sky130A $unit tt 1.80 25 "" [file join $top build]]
        dict set context inputs A
        return $context
    }
}

# design review 3: inv_1 pulling 1 pF up from a 1.5 ns input edge is still
# charging the load 4 ns after the edge starts
test settle-1 {a slow edge into a large load is measured whole by the settling rule} -body {
    set context [benches_test::context]
    set arc [dict create input A output Y sense negative_unate input_edge fall output_edge rise \
        side {}]
    set currents [quince::sweep::leak_currents $context]
    set arc [dict merge $arc [quince::sweep::edge_currents $context $arc $currents]]
    set job [quince::sweep::arc_job $context $arc {{1.5 1.0}} {{drive 1 gate 0}}]
    set fixed "meas tran fixed integ isup from=1e-10 to=4.1e-09\necho \"quince 0 fixed \$&fixed\"\necho \"quince 0 end\""
    dict set job deck [string map [list "echo \"quince 0 delay" "$fixed\necho \"quince 0 delay"] [dict get $job deck]]
    dict lappend job expect {0 fixed}
    set values [lindex [quince::engine::run [list $job]] 0]
    set load_charge [expr {1e-12 * 1.8}]
    set settled [dict get $values 0 charge]
    set cut [dict get $values 0 fixed]
    list [expr {$settled > $load_charge && $settled < 1.02 * $load_charge}] [expr {$cut < 0.9 * $settled}]
} -result {1 1}

test settle-2 {an edge that has not settled when the run ends fails} -body {
    set context [benches_test::context]
    set arc [dict create input A output Y sense negative_unate input_edge fall output_edge rise \
        side {}]
    dict set arc final_current 1e-12
    set job [quince::sweep::arc_job $context $arc {{1.5 1.0}} {{drive 1 gate 0}}]
    regsub {tran (\S+) (\S+) 0} [dict get $job deck] {tran \1 3e-09 0} deck
    dict set job deck $deck
    quince::engine::run [list $job]
} -returnCodes error -match glob -result "*at point 0*"

# one evaluation of inv_1 into 0.1 pF: the load's C VDD is most of the
# rising output's supply charge, and the rest is small and positive
test load-charge-1 {the rising output's supply charge exceeds the load's C VDD by a small share} -body {
    set context [benches_test::context]
    set arc [dict create input A output Y sense negative_unate timing_type combinational when "" side {}]
    set values [quince::sweep::evaluate $context $arc {{drive 1 gate 0}} 40 {{0.1 0.1}}]
    set point [dict get $values [quince::sweep::key 0.1 0.1]]
    set internal [expr {[dict get $point charge_rise] - 0.1e-12 * 1.8}]
    list [expr {$internal > 0 && $internal < 0.05 * 0.1e-12 * 1.8}] [expr {[dict get $point energy_rise] > 0}]
} -result {1 1}

test leakage-1 {every input state has a leakage figure, and they differ} -body {
    set leakage [quince::sweep::leakage [benches_test::context]]
    set values [lmap state $leakage {dict get $state value}]
    list [lsort [lmap state $leakage {dict get $state when}]] [expr {[lindex $values 0] != [lindex $values 1]}]
} -result {{!A A} 1}

test scale-fail-1 {a measurement that fails ends scale and leaves the earlier Liberty in place} -body {
    set folder [file join $benches_test::scratch lib tt_025C_1v80]
    set good [file join $folder $benches_test::unit.lib]
    quince::write_file $good "earlier good file\n"
    set ::env(QUINCE_LAUNCH) [file join $benches_test::top tests cases unreachable.sh]
    set code [catch {exec tclsh [file join $benches_test::top bin quince] scale -kit sky130A \
        -cell $benches_test::unit -vdd 1.80 -temp 25 -cache [file join $benches_test::scratch cache] \
        -lib [file join $benches_test::scratch lib] 2>@1} message]
    unset ::env(QUINCE_LAUNCH)
    list $code [quince::read_file $good] [regexp {ngspice error at point 0: Error: measure +delay} $message]
} -result [list 1 "earlier good file\n" 1]

test note-1 {a cell's note names the Tcl sources, decks, netlist, kit models and kit files} -body {
    set context [benches_test::context]
    set note [quince::scale::note out/tt_025C_1v80/x.lib $context]
    set names {lib/quince/taper.tcl lib/quince/sweep.tcl decks/arc.sp decks/leak.sp}
    lappend names [dict get $context netlist] [quince::kits::path sky130A models]
    lappend names [quince::kits::liberty sky130A tt_025C_1v80] [quince::kits::path sky130A lef]
    set missing {}
    foreach name $names {
        set relative [string map [list [pwd]/ ""] $name]
        if {[string first $relative $note] < 0} {
            lappend missing $name
        }
    }
    list [string match "out/tt_025C_1v80/x.lib: *" $note] $missing [string match *build/kits/* $note]
} -result {1 {} 0}

# design review 9
test make-1 {touching a source named by a note rebuilds that cell and no other} -body {
    set out [file join $benches_test::scratch out]
    set folder [file join $out tt_025C_1v80]
    set source [file join $benches_test::scratch source.tcl]
    set other [file join $benches_test::scratch other.tcl]
    quince::write_file $source "# a source\n"
    quince::write_file $other "# another source\n"
    after 1100
    foreach {cell dependency} [list sky130_fd_sc_hd__buf_8 $source sky130_fd_sc_hd__inv_1 $other] {
        quince::write_file [file join $folder $cell.lib] "library\n"
        quince::write_file [file join $folder $cell.d] "$folder/$cell.lib: $dependency\n# digest 0\n"
    }
    set make [list make -C $benches_test::top -n OUT=$out \
        -o build/extracted/sky130_fd_sc_hd__buf_8.spice -o build/extracted/sky130_fd_sc_hd__inv_1.spice]
    set before [exec {*}$make $folder/sky130_fd_sc_hd__buf_8.lib $folder/sky130_fd_sc_hd__inv_1.lib]
    after 1100
    file mtime $source [clock seconds]
    set after [exec {*}$make $folder/sky130_fd_sc_hd__buf_8.lib $folder/sky130_fd_sc_hd__inv_1.lib]
    list [regexp {quince scale} $before] [regexp {scale -kit sky130A -cell sky130_fd_sc_hd__buf_8} $after] \
        [regexp {scale -kit sky130A -cell sky130_fd_sc_hd__inv_1} $after]
} -result {0 1 0}

# the step rule of quince::sweep::window against a step ten times smaller
test step-1 {delays and transitions hold at a ten times smaller step} -body {
    set context [benches_test::context]
    set arc [dict create input A output Y sense negative_unate timing_type combinational when "" side {}]
    set points {{0.01 0.0005} {0.01 0.18} {1.5 0.0005} {1.5 0.18}}
    set coarse [quince::sweep::evaluate $context $arc {{drive 1 gate 0}} 40 $points]
    rename quince::sweep::window quince::sweep::window_under_test
    proc quince::sweep::window {args} {
        lassign [quince::sweep::window_under_test {*}$args] step stop
        return [list [expr {$step / 10.0}] $stop]
    }
    set code [catch {quince::sweep::evaluate $context $arc {{drive 1 gate 0}} 40 $points} fine]
    rename quince::sweep::window {}
    rename quince::sweep::window_under_test quince::sweep::window
    if {$code} {
        error $fine
    }
    set worst 0.0
    foreach point $points {
        foreach name {delay_rise delay_fall transition_rise transition_fall} {
            set a [dict get $coarse [quince::sweep::key {*}$point] $name]
            set b [dict get $fine [quince::sweep::key {*}$point] $name]
            set worst [expr {max($worst, abs($a - $b) / max(abs($b), 0.002))}]
        }
    }
    expr {$worst < 0.005}
} -result 1

# Qe1 against a second simulation: the charge over swing of the unit
# inverter's input, times VDD, from the NLDM bench at 10 ps and 0.5 fF
test cross-1 {Qe1 lies within a factor of 1.25 of the unit inverter's input charge} -body {
    set row [lindex [quince::units::point sky130A tt 1.80 25 {0.01} [file join $benches_test::top build]] 0]
    set context [benches_test::context]
    set arc [dict create input A output Y sense negative_unate timing_type combinational when "" side {}]
    set values [quince::sweep::evaluate $context $arc {{drive 1 gate 0}} 40 {{0.01 0.0005}}]
    set capacitance [expr {[dict get $values [quince::sweep::key 0.01 0.0005] capacitance_rise] * 1e-12}]
    dict get [quince::gates::ratio Qe1 [dict get $row Qe1] [expr {$capacitance * 1.80}] 1.25] pass
} -result 1

test cross-2 {tfre1 lies within a factor of 1.25 of half the transition added by two unit loads} -body {
    set row [lindex [quince::units::point sky130A tt 1.80 25 {0.01} [file join $benches_test::top build]] 0]
    lmap edge {rise fall} {
        dict get [quince::gates::ratio tfre1 [dict get $row tfre1_$edge] [dict get $row tfre1_two_$edge] 1.25] pass
    }
} -result {1 1}

test cross-3 {a swapped edge would be caught: rise and fall of tfri differ by more than the factor} -body {
    set row [lindex [quince::units::point sky130A tt 1.80 25 {0.01} [file join $benches_test::top build]] 0]
    dict get [quince::gates::ratio tfri [dict get $row tfri_rise] [dict get $row tfri_fall] 1.25] pass
} -result 0

# The supply charge less leakage switches from the state before the edge to
# the state after it at the output's midpoint. At 5 ns on 20 and 80 %
# thresholds the ramp lasts 8.333 ns and reaches 50 % 4.167 ns after its
# start, so with a delay of 0.12 ns the output's midpoint is at 4.3867 ns:
# 10 pA for 4.2867 ns and 30 pA from there to the window's end at 20 ns
# give 0.042867 + 0.46840 = 0.51127 aC.
test leak-share-1 {at the 5 ns slew the leakage switches at the output's midpoint} -body {
    set raw [dict create settled 1 tmid 4.38667e-09 settle 2.0e-08 charge 5.0e-15 delay 1.2e-10]
    set leak [expr {5.0e-15 - [quince::sweep::window_charge $raw 1e-11 3e-11]}]
    format %.5g [expr {$leak * 1e18}]
} -result 0.51127

test leak-share-2 {an unsettled window fails} -body {
    quince::sweep::window_charge {settled 0 tmid 1e-9 settle 2e-9 charge 1e-15} 1e-11 1e-11
} -returnCodes error -result {supply current did not settle}

# the deck's tmid against the ramp: start, half the ramp, then the delay
test leak-share-3 {inv_1 at 5 ns: the output's midpoint is 4.17 ns after start plus delay} -body {
    set context [benches_test::context]
    set arc [dict create input A output Y sense negative_unate input_edge rise output_edge fall side {}]
    set arc [dict merge $arc [quince::sweep::edge_currents $context $arc [quince::sweep::leak_currents $context]]]
    set values [lindex [quince::engine::run [list [quince::sweep::arc_job $context $arc {{5 0.0005}} {{drive 1 gate 0}}]]] 0]
    set shift [expr {[dict get $values 0 tmid] - $quince::sweep::start - [dict get $values 0 delay]}]
    format %.4f [expr {$shift * 1e9}]
} -result 4.1667

# slew_derate_from_library: a slew times the derate is the time between the
# slew thresholds. At 30 and 70 % and a derate of 0.5, a table slew of 0.1 ns
# is 0.05 ns between thresholds, so a ramp of 0.05 / 0.4 = 0.125 ns
proc benches_test::derated {derate} {
    return [dict create header [dict create slew_lower_threshold_pct_rise 30.0 \
        slew_upper_threshold_pct_rise 70.0 slew_derate_from_library $derate]]
}

test derate-1 {a table slew of 0.1 ns at a derate of 0.5 needs a ramp of 0.125 ns} -body {
    format %.6g [expr {0.1 / [quince::sweep::ramp_share [benches_test::derated 0.5] rise]}]
} -result 0.125

test derate-2 {0.05 ns between the thresholds at a derate of 0.5 is written as 0.1 ns} -body {
    format %.6g [expr {[quince::sweep::transition [benches_test::derated 0.5] {tlow 1.0e-10 thigh 1.5e-10}] * 1e9}]
} -result 0.1

test derate-3 {a derate of zero fails} -body {
    quince::sweep::ramp_share [benches_test::derated 0] rise
} -returnCodes error -result {slew_derate_from_library must be a positive number, not 0}

test derate-4 {a garbled derate fails} -body {
    quince::sweep::transition [benches_test::derated half] {tlow 1.0e-10 thigh 1.5e-10}
} -returnCodes error -result {slew_derate_from_library must be a positive number, not half}

# one form for every number in a deck
proc benches_test::keys {vdd temp} {
    variable top
    set context [quince::sweep::context sky130A $benches_test::unit tt $vdd $temp "" [file join $top build]]
    dict set context inputs A
    set arc [dict create input A output Y input_edge rise output_edge fall side {} initial_current 1e-12 final_current 2e-12]
    set folder [file join $top build run]
    set arc_deck [dict get [quince::sweep::arc_job $context $arc {{0.01 0.0005}} {{drive 1 gate 0}}] deck]
    set unit [quince::units::context sky130A tt $vdd $temp [file join $top build]]
    set unit_deck [dict get [quince::units::bench_job $unit rise 1 {0.01 5}] deck]
    return [list [quince::engine::key $arc_deck $folder] [quince::engine::key $unit_deck $folder]]
}

test key-spelling-1 {1.8 V at 25.0 C and 1.80 V at 25 C give the same decks} -body {
    expr {[benches_test::keys 1.8 25.0] eq [benches_test::keys 1.80 25]}
} -result 1

test key-spelling-2 {another supply gives other decks} -body {
    lmap first [benches_test::keys 1.80 25] second [benches_test::keys 1.81 25] {expr {$first ne $second}}
} -result {1 1}

# Qe1 against the unit inverter's input charge at the grid's last slew,
# where the driver's short-circuit charge changes with the load
test qe1-slow-1 {Qe1 at the 5 ns slew lies within a factor of 1.25 of the input charge} -body {
    set row [lindex [quince::units::point sky130A tt 1.80 25 {5} [file join $benches_test::top build]] 0]
    set context [benches_test::context]
    set arc [dict create input A output Y sense negative_unate timing_type combinational when "" side {}]
    set values [quince::sweep::evaluate $context $arc {{drive 1 gate 0}} 40 {{0.01 0.0005}}]
    set capacitance [expr {[dict get $values [quince::sweep::key 0.01 0.0005] capacitance_rise] * 1e-12}]
    set result [quince::gates::ratio Qe1 [dict get $row Qe1] [expr {$capacitance * 1.80}] 1.25]
    format "%.3f %s" [dict get $result value] [expr {[dict get $result pass] ? "pass" : "miss"}]
} -match glob -result {* pass}

# effort tables at 1.80 V, 25 C, measured once for the tests below
proc benches_test::efforts {} {
    variable efforts
    variable top
    if {![info exists efforts]} {
        foreach cell {sky130_fd_sc_hd__buf_8} {
            if {![file exists [file join $top build extracted $cell.spice]]} {
                quince::extract::cell sky130A $cell [file join $top build]
            }
        }
        set efforts [quince::units::efforts sky130A tt 1.80 25 [file join $top build]]
    }
    return $efforts
}

proc benches_test::unit_row {slew} {
    variable top
    set rows [quince::units::point sky130A tt 1.80 25 [quince::units::slews sky130A] [file join $top build]]
    foreach row $rows {
        if {abs([dict get $row slew] - $slew) < 1e-9 * $slew} {
            return $row
        }
    }
    error "no unit row at slew $slew"
}

# design review 19
test effort-qg-1 {Qg is the same at every slew and both edges within 0.1 %, and it is not Qe1} -body {
    set efforts [benches_test::efforts]
    set Qg [dict get $efforts Qg]
    set Qe1 [dict get [benches_test::unit_row 5] Qe1]
    puts [format "Qg %.4g fC (spread %.3g %%, rise input %.5g fC, fall input %.5g fC), Qe1 at 5 ns %.4g fC" \
        [expr {$Qg * 1e15}] [expr {[dict get $efforts gate_spread] * 100}] \
        [expr {[dict get $efforts gate rise] * 1e15}] [expr {[dict get $efforts gate fall] * 1e15}] [expr {$Qe1 * 1e15}]]
    list [expr {[dict get $efforts gate_spread] < 0.001}] [expr {abs($Qe1 - $Qg) > 0.2 * $Qg}]
} -result {1 1}

test effort-ratio-1 {buf_8's first stage runs at an effort of 8/3} -body {
    benches_test::efforts
    format %.6f [lindex [quince::units::first_ratios sky130A [file join $benches_test::top build]] 0]
} -result 2.666667

test effort-reach-1 {the driven table reaches past buf_8's first-stage transition at 5 ns on both edges} -body {
    set efforts [benches_test::efforts]
    set target [quince::units::driven_target [dict get $efforts ramp] [dict get $efforts efforts] \
        [quince::units::first_ratios sky130A [file join $benches_test::top build]]]
    set last [lmap edge {rise fall} {lindex [dict get $efforts driven $edge axis] end}]
    puts [format "first-stage target %.4g ns, driven table ends at %.4g and %.4g ns after a %.4g ns ramp" \
        [expr {$target * 1e9}] [expr {[lindex $last 0] * 1e9}] [expr {[lindex $last 1] * 1e9}] \
        [expr {[lindex [dict get $efforts driven rise slew] end] * 1e9}]]
    lmap value $last {expr {$value > $target}}
} -result {1 1}

test effort-order-1 {every axis increases, and the ramp table's times grow with effort along every row} -body {
    set efforts [benches_test::efforts]
    set faults {}
    foreach table {ramp driven} {
        foreach edge {rise fall} {
            set axis [dict get $efforts $table $edge axis]
            foreach before [lrange $axis 0 end-1] after [lrange $axis 1 end] {
                if {$after <= $before} {
                    lappend faults "$table $edge axis $after after $before"
                }
            }
        }
    }
    foreach edge {rise fall} {
        foreach name {transition delay} {
            foreach row [dict get $efforts ramp $edge $name] slew [dict get $efforts ramp $edge axis] {
                foreach before [lrange $row 0 end-1] after [lrange $row 1 end] effort [lrange [dict get $efforts efforts] 1 end] {
                    if {$after <= $before} {
                        lappend faults "ramp $edge $name at slew $slew, effort $effort: $after after $before"
                    }
                }
            }
        }
    }
    if {[llength $faults]} {
        puts "first: [lindex $faults 0]"
    }
    llength $faults
} -result 0

# A capacitor of Qg / VDD stands in for the unit load of the existing
# bench. Every slew and edge is printed, and the middle slew is judged.
test effort-unit-1 {the ramp table at h = 1 lies within 10 % of the unit bench's transition with one unit load at every slew} -body {
    set efforts [benches_test::efforts]
    set judged {}
    set index 0
    foreach slew [dict get $efforts ramp rise axis] {
        set row [benches_test::unit_row [expr {$slew * 1e9}]]
        foreach edge {rise fall} {
            set table [dict get $efforts ramp $edge]
            set transition [lindex [dict get $table transition] $index 1]
            set bench [expr {[dict get $row tfri_$edge] + [dict get $row tfre1_$edge]}]
            set delay [lindex [dict get $table delay] $index 1]
            set charge [lindex [dict get $table charge] $index 1]
            puts [format "slew %.4g ns, output %s: transition %.4g against %.4g ps (%+.2f %%), delay %.4g against %.4g ps, charge %.4g against %.4g fC" \
                [expr {$slew * 1e9}] $edge [expr {$transition * 1e12}] [expr {$bench * 1e12}] \
                [expr {($transition / $bench - 1) * 100}] [expr {$delay * 1e12}] \
                [expr {([dict get $row tdi_$edge] + [dict get $row tde1_$edge]) * 1e12}] [expr {$charge * 1e15}] \
                [expr {([dict get $row Qi_$edge] + [dict get $row Qe1_$edge]) * 1e15}]]
            if {abs($transition / $bench - 1) >= 0.1} {
                lappend judged [format "%.4g ns %s %+.2f %%" [expr {$slew * 1e9}] $edge [expr {($transition / $bench - 1) * 100}]]
            }
        }
        incr index
    }
    set judged
} -result {}

# unit fit on a grid of 1.60, 1.80 and 1.95 V by -40, 25 and 125 C, whose
# runs the cache keeps for later
namespace eval benches_test {
    variable fit_grid {{1.60 1.80 1.95} {-40 25 125}}
}

proc benches_test::fit_measured {} {
    variable fit_written
    variable fit_grid
    variable top
    if {![info exists fit_written]} {
        set fit_written [quince::units::measure sky130A tt {*}$fit_grid [file join $top build]]
    }
    return $fit_written
}

test fit-measured-1 {at a grid point the fit gives the measured tables: times within 1e-9, charges exactly} -body {
    set written [benches_test::fit_measured]
    set fit [quince::units::read_fit [dict get $written fit]]
    set union [dict get $fit rows driven rise]
    set faults {}
    set count 0
    foreach {vdd temp} {1.80 25 1.60 -40 1.95 125} {
        set fitted [quince::units::fitted sky130A tt $vdd $temp $benches_test::fit_grid [file join $benches_test::top build]]
        set measured [quince::units::efforts sky130A tt $vdd $temp [file join $benches_test::top build] $union]
        foreach name {Qg {gate rise} {gate fall} gate_spread Vm} {
            incr count
            if {[dict get $fitted {*}$name] != [dict get $measured {*}$name]} {
                lappend faults "$name at $vdd V $temp C"
            }
        }
        foreach level {0 1} {
            incr count
            set a [dict get $fitted leakage $level]
            set b [dict get $measured leakage $level]
            if {abs($a - $b) > 1e-9 * abs($b)} {
                lappend faults "leakage $level at $vdd V $temp C"
            }
        }
        foreach table {ramp driven} {
            foreach edge {rise fall} {
                foreach quantity {axis slew} {
                    foreach a [dict get $fitted $table $edge $quantity] b [dict get $measured $table $edge $quantity] {
                        incr count
                        if {$a eq "" || $b eq "" || abs($a - $b) > 1e-9 * abs($b)} {
                            lappend faults "$table $edge $quantity $a against $b at $vdd V $temp C"
                        }
                    }
                }
                foreach quantity {transition delay charge} {
                    foreach first [dict get $fitted $table $edge $quantity] second [dict get $measured $table $edge $quantity] {
                        foreach a $first b $second {
                            incr count
                            if {$a eq "" || $b eq ""} {
                                lappend faults "$table $edge $quantity missing at $vdd V $temp C"
                            } elseif {$quantity eq "charge" ? $a != $b : abs($a - $b) > 1e-9 * abs($b)} {
                                lappend faults "$table $edge $quantity $a against $b at $vdd V $temp C"
                            }
                        }
                    }
                }
            }
        }
        if {[llength [dict get $fitted flags]]} {
            lappend faults "flags at $vdd V $temp C: [dict get $fitted flags]"
        }
    }
    puts "fit-measured-1: $count figures compared, [llength $faults] differ"
    lrange $faults 0 4
} -result {}

test fit-measured-gate-1 {at a grid point the fit gives the measured gate-loaded table: times within 1e-9, charges exactly} -body {
    set written [benches_test::fit_measured]
    set union [dict get [quince::units::read_fit [dict get $written fit]] rows driven rise]
    set faults {}
    set count 0
    foreach {vdd temp} {1.80 25 1.60 -40 1.95 125} {
        set fitted [quince::units::fitted sky130A tt $vdd $temp $benches_test::fit_grid [file join $benches_test::top build]]
        set measured [quince::units::efforts sky130A tt $vdd $temp [file join $benches_test::top build] $union]
        if {[dict get $fitted gate_loaded efforts] ne [dict get $measured gate_loaded efforts]} {
            lappend faults "efforts [dict get $fitted gate_loaded efforts] against [dict get $measured gate_loaded efforts]"
        }
        foreach edge {rise fall} {
            foreach quantity {axis transition delay charge} {
                foreach first [concat {*}[dict get $fitted gate_loaded $edge $quantity]] \
                    second [concat {*}[dict get $measured gate_loaded $edge $quantity]] {
                    incr count
                    if {$first eq "" || $second eq ""} {
                        lappend faults "gate_loaded $edge $quantity missing at $vdd V $temp C"
                    } elseif {$quantity eq "charge" ? $first != $second : abs($first - $second) > 1e-9 * abs($second)} {
                        lappend faults "gate_loaded $edge $quantity $first against $second at $vdd V $temp C"
                    }
                }
            }
        }
    }
    puts "fit-measured-gate-1: $count figures compared, [llength $faults] differ"
    list [expr {$count > 0}] [lrange $faults 0 4]
} -result {1 {}}

# The unit inverter's delay on a rising input (falling output) is below
# zero at the 5 ns slew, where its response after the ramp's travel to Vm
# stays positive.
test fit-measured-2 {the 5 ns row of falling outputs has delays below zero and a positive response at every grid point} -body {
    set fit [quince::units::read_fit [dict get [benches_test::fit_measured] fit]]
    set row [lsearch -exact -real [dict get $fit rows ramp fall] 5e-09]
    set negative 0
    set responses {}
    set count [llength [dict get $fit figures Vm]]
    foreach column {0 1 2 3 4 5} {
        set key [list ramp fall delay $row $column]
        for {set index 0} {$index < $count} {incr index} {
            if {[lindex [dict get $fit figures $key] $index] < 0} {
                incr negative
                lappend responses [expr {exp([quince::units::transform $fit $key $index])}]
            }
        }
    }
    puts [format "fit-measured-2: %d delays below zero at 5 ns, responses %.4g to %.4g ps" $negative \
        [expr {[tcl::mathfunc::min {*}$responses] * 1e12}] [expr {[tcl::mathfunc::max {*}$responses] * 1e12}]]
    list [expr {$negative > 0}] [expr {[tcl::mathfunc::min {*}$responses] > 0}]
} -result {1 1}

test fit-measured-3 {the units command's hold-out report and fit file name the grid and the command} -body {
    set written [benches_test::fit_measured]
    set text [quince::read_file [dict get $written fit]]
    list [regexp -line {^grid\ttt-[0-9a-f]{12}$} $text] [regexp -line {^command\tquince units -kit sky130A -process tt -vdd "1.6 1.8 1.95" -temp "-40 25 125"$} $text] \
        [string match "*No supply line can be left out of a grid of 3 supplies*" [quince::read_file [dict get $written holdout]]]
} -result {1 1 1}

test fit-measured-4 {a driven row that a grid asks for is measured and put in slew order} -body {
    set build [file join $benches_test::top build]
    set plain [quince::units::efforts sky130A tt 1.80 25 $build]
    set more [quince::units::efforts sky130A tt 1.80 25 $build {4.5e-08 1e-11}]
    set faults {}
    foreach edge {rise fall} {
        set slews [dict get $more driven $edge slew]
        if {[lrange $slews 0 end-1] ne [dict get $plain driven $edge slew] || [lindex $slews end] != 4.5e-08} {
            lappend faults "$edge slews $slews"
        }
        set axis [dict get $more driven $edge axis]
        if {[lindex $axis end] <= [lindex $axis end-1]} {
            lappend faults "$edge axis $axis"
        }
        foreach name {transition delay charge} {
            if {[lrange [dict get $more driven $edge $name] 0 end-1] ne [dict get $plain driven $edge $name]} {
                lappend faults "$edge $name"
            }
        }
    }
    set faults
} -result {}


# design review 24
test settle-cold-1 {at -40 C the unit deck at 5 ns and effort 256 settles, and the same deck held too short fails} -body {
    set efforts [quince::units::efforts sky130A tt 1.40 -40 [file join $benches_test::top build]]
    set row [lsearch -exact [dict get $efforts ramp rise slew] 5e-09]
    set charges [lmap edge {rise fall} {lindex [dict get $efforts ramp $edge charge] $row end}]

    set context [quince::units::context sky130A tt 1.40 -40 [file join $benches_test::top build]]
    set currents [quince::sweep::leak_currents $context]
    set job [quince::units::effort_job $context rise {{5 256}} [dict get $efforts Qg] $currents 0]
    set deck [dict get $job deck]
    set full [dict get [lindex [quince::engine::run [list $job]] 0] 0]
    set short [quince::sweep::number [expr {0.9 * [dict get $full settle]}]]
    regsub {tran (\S+) (\S+) 0 (\S+)} $deck "tran \\1 $short 0 \\3" deck
    dict set job deck "$deck\n* held to nine tenths of the time its current took to settle\n"
    set failed [catch {
        set raw [dict get [lindex [quince::engine::run [list $job]] 0] 0]
        quince::sweep::window_charge $raw [dict get $currents A] [dict get $currents A]
    } message]
    list [llength [lsearch -all -not -regexp $charges {^-?[0-9.]+(e[-+]?[0-9]+)?$}]] $failed \
        [expr {[string match "*did not settle*" $message] || [string match "*settled*" $message] ? 1 : $message}]
} -result {0 1 1}

cleanupTests
namespace delete benches_test
