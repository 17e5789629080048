package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval inversion_test {
    variable calls {}
    variable expected {}

    # straight-line slopes in s, crossing zero at a given supply
    proc line {root vdd} {
        variable calls
        lappend calls $vdd
        return [expr {($vdd - $root) * 1e-11}]
    }

    proc constant {value vdd} {
        return $value
    }

    # effort tables whose ramp rows hold a given delay at effort 1
    proc tables {rise fall} {
        set tables [dict create vdd 1.8 temp 25 efforts {0 1 4}]
        foreach edge {rise fall} delay [list $rise $fall] {
            dict set tables ramp $edge [dict create axis {1e-11 5e-9} \
                delay [list [list 1e-11 $delay 9e-11] {2e-10 3e-10 4e-10}]]
        }
        return $tables
    }

    # Synthetic delays whose slope (125 C less -40 C) is 16.5 ps a volt
    # times the supply less a root: the rise edge changes sign at 1.2 V,
    # below the fit's span, the fall edge at 2.05 V, above it, and their
    # mean at 1.625 V, inside it.
    variable roots {rise 1.2 fall 2.05}
    proc delays {vdd temp} {
        variable roots
        set result {}
        foreach edge {rise fall} {
            dict set result $edge [expr {50e-12 + ($vdd - [dict get $roots $edge]) * ($temp - 25) * 1e-13}]
        }
        return $result
    }

    variable flags {}
    proc source {kit process vdd temp} {
        variable calls
        variable flags
        lappend calls [list fit $vdd $temp]
        set delays [delays $vdd $temp]
        return [dict replace [tables [dict get $delays rise] [dict get $delays fall]] flags $flags]
    }

    proc span {kit process} {
        return {1.40 1.95}
    }

    proc bench {kit process vdd temp expected} {
        variable calls
        variable expected_by
        lappend calls [list bench $vdd $temp]
        dict set expected_by [list $vdd $temp] $expected
        return [delays $vdd $temp]
    }

    proc with_stubs {script} {
        variable calls {}
        variable expected_by {}
        variable flags {}
        variable roots {rise 1.2 fall 2.05}
        set saved [list $quince::inversion::source $quince::inversion::bench $quince::inversion::span]
        set quince::inversion::source inversion_test::source
        set quince::inversion::bench inversion_test::bench
        set quince::inversion::span inversion_test::span
        set quince::inversion::memo {}
        set quince::inversion::runs {}
        set quince::inversion::flags {}
        try {
            uplevel 1 $script
        } finally {
            lassign $saved quince::inversion::source quince::inversion::bench quince::inversion::span
            set quince::inversion::memo {}
            set quince::inversion::runs {}
            set quince::inversion::flags {}
        }
    }

    # the first line of an answer, and its check line
    proc head {text} {
        return [lindex [split $text \n] 0]
    }

    proc check_line {text} {
        return [lsearch -inline -glob [split $text \n] "  check: *"]
    }
}

test inversion-search-1 {a crossing near the low end is bracketed to 5 mV} -body {
    set found [quince::inversion::search {inversion_test::line 1.401} 1.40 1.95 0.005]
    list [dict get $found crossing] [expr {[dict get $found low] <= 1.401 && 1.401 <= [dict get $found high]}] \
        [format %.6f [expr {[dict get $found high] - [dict get $found low]}]] \
        [expr {[dict get $found slope_low] < 0 && [dict get $found slope_high] > 0}]
} -result {1 1 0.004297 1}

test inversion-search-2 {a crossing near the high end, with the slope falling through zero} -body {
    set found [quince::inversion::search [list apply {{vdd} {expr {(1.949 - $vdd) * 1e-11}}}] 1.40 1.95 0.005]
    list [dict get $found crossing] [expr {[dict get $found low] <= 1.949 && 1.949 <= [dict get $found high]}] \
        [expr {[dict get $found slope_low] > 0 && [dict get $found slope_high] < 0}] \
        [expr {abs([dict get $found supply] - 1.949) <= 0.0025}]
} -result {1 1 1 1}

test inversion-search-3 {a bracket of exactly 5 mV is not halved again, one just wider is} -body {
    set inversion_test::calls {}
    quince::inversion::search {inversion_test::line 1.402} 1.40 1.405 0.005
    set exact [llength $inversion_test::calls]
    set inversion_test::calls {}
    quince::inversion::search {inversion_test::line 1.402} 1.40 1.4051 0.005
    list $exact [llength $inversion_test::calls]
} -result {2 3}

test inversion-search-4 {a slope positive at both ends says so, with no midpoint asked} -body {
    set inversion_test::calls {}
    set found [quince::inversion::search {inversion_test::line 1.2} 1.40 1.95 0.005]
    list [dict get $found crossing] [dict get $found sign] [llength $inversion_test::calls]
} -result {0 1 2}

test inversion-search-5 {a slope negative at both ends says so} -body {
    set found [quince::inversion::search {inversion_test::line 2.1} 1.40 1.95 0.005]
    list [dict get $found crossing] [dict get $found sign] [dict get $found low] [dict get $found high]
} -result {0 -1 1.40 1.95}

test inversion-search-6 {a garbled slope fails} -body {
    quince::inversion::search {inversion_test::constant abc} 1.40 1.95 0.005
} -returnCodes error -result {slope at 1.40 V is not a number: 'abc'}

test inversion-search-7 {a garbled slope at a midpoint fails} -body {
    quince::inversion::search [list apply {{vdd} {
        if {$vdd < 1.6} {return -1e-12}
        if {$vdd > 1.9} {return 1e-12}
        return NaN
    }}] 1.40 1.95 0.005
} -returnCodes error -result {slope at 1.675 V is not a number: 'NaN'}

test inversion-search-8 {a range given the wrong way round fails} -body {
    quince::inversion::search {inversion_test::line 1.7} 1.95 1.40 0.005
} -returnCodes error -result {the lowest supply 1.95 V must lie below the highest 1.40 V}

test inversion-walk-1 {down from the fit's span to half the nominal supply, in steps of a twentieth of it} -body {
    quince::inversion::walk_supplies 1.40 0.9 [quince::inversion::supply_step sky130A]
} -result {1.4 1.31 1.22 1.13 1.04 0.95 0.9}

test inversion-walk-2 {up from the fit's span to the largest rated supply plus 10 %} -body {
    quince::inversion::walk_supplies 1.95 [expr {1.95 * 1.1}] 0.09
} -result {1.95 2.04 2.13 2.145}

test inversion-walk-3 {a range end one step away is not walked twice, one just past it is} -body {
    list [quince::inversion::walk_supplies 1.40 1.31 0.09] [quince::inversion::walk_supplies 1.40 1.3099 0.09]
} -result {{1.4 1.31} {1.4 1.31 1.3099}}

test inversion-walk-4 {a garbled or zero step fails} -body {
    list [catch {quince::inversion::walk_supplies 1.40 0.9 x} message] $message \
        [catch {quince::inversion::walk_supplies 1.40 0.9 0} message] $message
} -result {1 {supply step is not a number: 'x'} 1 {supply step 0 V is not above zero}}

test inversion-walk-5 {a walk stops at the first change of sign and bisects it} -body {
    set inversion_test::calls {}
    set found [quince::inversion::walk {inversion_test::line 1.25} {1.4 1.31 1.22 1.13} 0.005]
    list [dict get $found crossing] [expr {[dict get $found low] <= 1.25 && 1.25 <= [dict get $found high]}] \
        [expr {[dict get $found high] - [dict get $found low] <= 0.005}] [lsearch -exact $inversion_test::calls 1.13]
} -result {1 1 1 -1}

test inversion-walk-6 {a walk with no change gives its first and last slopes} -body {
    set found [quince::inversion::walk {inversion_test::line 3.0} {1.95 2.04 2.13 2.145} 0.005]
    list [dict get $found crossing] [lindex [dict get $found first] 0] [lindex [dict get $found last] 0] [dict get $found sign]
} -result {0 1.95 2.145 -1}

test inversion-cross-1 {direct slopes of opposite sign pass, in both orders} -body {
    list [quince::inversion::cross_check -2e-12 1e-12] [quince::inversion::cross_check 1e-12 -2e-12]
} -result {{-2e-12 1e-12} {1e-12 -2e-12}}

test inversion-cross-2 {direct slopes of one sign are refused, either sign} -body {
    list [catch {quince::inversion::cross_check 1e-12 2e-12} first] $first \
        [catch {quince::inversion::cross_check -2e-12 -1e-12} second] $second
} -result {1 {the direct benches give the same slope sign either side of the answer (+1.000 ps below, +2.000 ps above)} 1 {the direct benches give the same slope sign either side of the answer (-2.000 ps below, -1.000 ps above)}}

test inversion-cross-3 {a slope just under 0.5 ps is refused, on either side} -body {
    list [catch {quince::inversion::cross_check -0.4999e-12 1e-12} first] $first \
        [catch {quince::inversion::cross_check -1e-12 0.4999e-12} second] $second
} -result {1 {the direct slope below the answer is -0.500 ps, smaller than the 0.5 ps that the check needs} 1 {the direct slope above the answer is +0.500 ps, smaller than the 0.5 ps that the check needs}}

test inversion-cross-4 {slopes of exactly 0.5 ps pass} -body {
    quince::inversion::cross_check -0.5e-12 0.5e-12
} -result {-0.5e-12 0.5e-12}

test inversion-cross-5 {a missing direct figure fails} -body {
    quince::inversion::cross_check "" 1e-12
} -returnCodes error -result {direct slope below the answer is not a number: ''}

test inversion-delay-1 {the delay is the ramp table's first row at effort 1, by output edge} -body {
    set tables [inversion_test::tables 3e-11 4e-11]
    list [quince::inversion::unit_delay $tables rise] [quince::inversion::unit_delay $tables fall]
} -result {3e-11 4e-11}

test inversion-delay-2 {tables without effort 1 fail} -body {
    quince::inversion::unit_delay [dict replace [inversion_test::tables 3e-11 4e-11] efforts {0 2 4}] rise
} -returnCodes error -result {the effort tables have no effort 1 among 0 2 4}

test inversion-delay-3 {a garbled delay fails} -body {
    set tables [inversion_test::tables 3e-11 4e-11]
    dict set tables ramp rise delay {{1e-11 x 9e-11} {2e-10 3e-10 4e-10}}
    quince::inversion::unit_delay $tables rise
} -returnCodes error -result {delay row 1 entry is not a number: 'x'}

test inversion-delay-4 {tables without a ramp table fail} -body {
    quince::inversion::unit_delay [dict remove [inversion_test::tables 3e-11 4e-11] ramp] fall
} -returnCodes error -result {effort tables have no ramp}

test inversion-delay-5 {the kit's figure is the mean of the rise and fall delays} -body {
    set delays {rise 3e-11 fall 5e-11}
    list [quince::inversion::figure_delay $delays rise] [quince::inversion::figure_delay $delays fall] \
        [format %.4g [quince::inversion::figure_delay $delays mean]]
} -result {3e-11 5e-11 4e-11}

test inversion-delay-6 {a missing edge fails the mean} -body {
    quince::inversion::figure_delay {rise 3e-11 fall {}} mean
} -returnCodes error -result {fall delay is not a number: ''}

test inversion-expected-1 {the window is sized from the nearest point, in either order} -body {
    set first {1.40 {rise 1e-10 fall 2e-10} 1.31 {rise 3e-10 fall 1e-10}}
    set second {1.31 {rise 3e-10 fall 1e-10} 1.40 {rise 1e-10 fall 2e-10}}
    list [quince::inversion::expected $first 1.22] [quince::inversion::expected $second 1.22] \
        [quince::inversion::expected $first 1.39] [quince::inversion::expected $second 1.39]
} -result {3e-10 3e-10 2e-10 2e-10}

test inversion-expected-2 {a tie goes to the slower point, in either order} -body {
    set first {1.40 {rise 1e-10 fall 2e-10} 1.30 {rise 3e-10 fall 1e-10}}
    set second {1.30 {rise 3e-10 fall 1e-10} 1.40 {rise 1e-10 fall 2e-10}}
    list [quince::inversion::expected $first 1.35] [quince::inversion::expected $second 1.35]
} -result {3e-10 3e-10}

test inversion-expected-3 {no point, a garbled or a zero delay fails} -body {
    list [catch {quince::inversion::expected {} 1.2} message] $message \
        [catch {quince::inversion::expected {1.4 {rise x fall 1e-10}} 1.2} message] $message \
        [catch {quince::inversion::expected {1.4 {rise 0 fall 0}} 1.2} message] $message
} -result {1 {no point to size the window at 1.2 V from} 1 {rise delay at 1.4 V is not a number: 'x'} 1 {delay 0 s at 1.4 V is not above zero}}

test inversion-expected-4 {each direct point is sized from the point run before it} -body {
    inversion_test::with_stubs {
        foreach vdd {1.40 1.31 1.22} {
            quince::inversion::measured sky130A tt $vdd -40
        }
        set at_122 [dict get $inversion_test::expected_by {1.22 -40}]
        set from_131 [tcl::mathfunc::max {*}[dict values [inversion_test::delays 1.31 -40]]]
    }
    expr {$at_122 == $from_131}
} -result 1

test inversion-answer-1 {rise and fall change sign at different supplies, each outside the fit's span} -body {
    inversion_test::with_stubs {
        set rise [quince::inversion::answer sky130A tt rise {-40 125} {0.9 2.145}]
        set fall [quince::inversion::answer sky130A tt fall {-40 125} {0.9 2.145}]
    }
    list [regexp {^output rise: slope sign changes at (\S+) V, outside the fit's span of 1\.4000 to 1\.9500 V, between (\S+) and (\S+) V, .* from direct benches, so the delay falls with temperature below it and rises above$} [inversion_test::head $rise] -> at low high] \
        [expr {$low <= 1.2 && 1.2 <= $high && $high - $low <= 0.005}] \
        [regexp {^output fall: slope sign changes at (\S+) V, outside .* from direct benches, so the delay falls with temperature below it and rises above$} [inversion_test::head $fall] -> fall_at] \
        [expr {abs($fall_at - 2.05) <= 0.0025}] \
        [string match "*, met" [inversion_test::check_line $rise]] [string match "*, met" [inversion_test::check_line $fall]]
} -result {1 1 1 1 1 1}

test inversion-answer-2 {the kit's figure changes sign inside the fit's span, answered by the fit} -body {
    inversion_test::with_stubs {
        set mean [quince::inversion::answer sky130A tt mean {-40 125} {0.9 2.145}]
        set benches [lsearch -all -inline -index 0 $inversion_test::calls bench]
    }
    list [regexp {^mean of rise and fall delay, the kit's figure: slope sign changes at (\S+) V, between \S+ and \S+ V, .* from the fit,} [inversion_test::head $mean] -> at] \
        [expr {abs($at - 1.625) <= 0.0025}] [lsort -unique [lmap call $benches {lindex $call 1}]]
} -match glob -result {1 1 {1.5* 1.7*}}

test inversion-answer-3 {an edge that never changes sign gives its slopes at both ends of the range} -body {
    inversion_test::with_stubs {
        set inversion_test::roots {rise 3.0 fall 2.05}
        set rise [quince::inversion::answer sky130A tt rise {-40 125} {0.9 2.145}]
    }
    inversion_test::head $rise
} -result {output rise: no sign change between 0.9000 and 2.1450 V, the slope (125 C less -40 C) is negative throughout, -34.650 ps at 0.9000 V, outside the fit's span of 1.4000 to 1.9500 V, and -14.108 ps at 2.1450 V, outside the fit's span of 1.4000 to 1.9500 V}

test inversion-answer-4 {every supply read is listed, with those outside the fit's span said so} -body {
    inversion_test::with_stubs {
        set rise [quince::inversion::answer sky130A tt rise {-40 125} {0.9 2.145}]
    }
    set lines [lrange [split $rise \n] 2 end]
    list [lsearch -inline $lines "  1.4000 V: * from the fit"] [lsearch -inline $lines "  1.3100 V: *"] \
        [llength [lsearch -all $lines "*outside the fit's span*"]] [llength [lsearch -all -not $lines "*outside the fit's span*"]]
} -result {{  1.4000 V: +3.300 ps from the fit} {  1.3100 V: +1.815 ps from direct benches, outside the fit's span of 1.4000 to 1.9500 V} 13 4}

test inversion-answer-5 {a slope under 0.5 ps a step from the answer leaves the check unmet, said so} -body {
    inversion_test::with_stubs {
        proc inversion_test::delays {vdd temp} {
            set slope [expr {$vdd < 1.625 ? ($vdd - 1.625) * 16.5e-12 : ($vdd - 1.625) * 5.5e-12}]
            return [dict create rise [expr {50e-12 + $slope * ($temp - 25) / 165.0}] fall 50e-12]
        }
        set rise [quince::inversion::answer sky130A tt rise {-40 125} {0.9 2.145}]
    }
    inversion_test::check_line $rise
} -cleanup {
    proc inversion_test::delays {vdd temp} {
        variable roots
        set result {}
        foreach edge {rise fall} {
            dict set result $edge [expr {50e-12 + ($vdd - [dict get $roots $edge]) * ($temp - 25) * 1e-13}]
        }
        return $result
    }
} -match glob -result {  check: direct benches give -1.4* ps at 1.5*, and +0.49* ps at 1.7*, not met, because the direct slope above the answer is +0.49* ps, smaller than the 0.5 ps that the check needs}

test inversion-answer-6 {the fit's extrapolation flags reach the output} -body {
    inversion_test::with_stubs {
        set inversion_test::flags {{temperature 150 C lies 25 C above the -40 to 125 C range of the unit grids}}
        set text [quince::command::inversion {-kit sky130A -temps {-40 150}}]
    }
    lsearch -inline [split $text \n] "extrapolated: *"
} -result {extrapolated: temperature 150 C lies 25 C above the -40 to 125 C range of the unit grids}

test inversion-answer-7 {a range that misses the fit's span fails} -body {
    inversion_test::with_stubs {
        quince::inversion::answer sky130A tt rise {-40 125} {0.9 1.3}
    }
} -returnCodes error -result {the supplies 0.9 to 1.3 V do not overlap the fit's span of 1.40 to 1.95 V}

test inversion-options-1 {half the nominal supply to the largest rated supply plus 10 %, a given range, and bad ranges} -body {
    list [quince::inversion::supply_range sky130A ""] [quince::inversion::supply_range sky130A {1.5 1.7}] \
        [catch {quince::inversion::supply_range sky130A {1.7 1.5}} message] $message \
        [catch {quince::inversion::supply_range sky130A {0 1.5}} message] $message
} -result {{0.9 2.145} {1.5 1.7} 1 {the lowest supply 1.7 V must lie below the highest 1.5 V} 1 {supply 0 V is not above zero}}

test inversion-options-2 {an unknown kit fails} -body {
    quince::inversion::supply_range nokit ""
} -returnCodes error -result {unknown kit nokit (known: sky130A, ihp-sg13g2, asap7)}

test inversion-options-3 {temperatures are sorted, and one given twice or garbled fails} -body {
    list [quince::inversion::temperatures {125 -40}] \
        [catch {quince::inversion::temperatures {25 25.0}} message] $message \
        [catch {quince::inversion::temperatures {-40 hot}} message] $message \
        [catch {quince::inversion::temperatures {-40}} message] $message
} -result {{-40 125} 1 {-temps needs two different temperatures, not 25 twice} 1 {temperature is not a number: 'hot'} 1 {-temps takes two temperatures, not '-40'}}

# the search reads the CI grid's fit, which make check's units part would
# measure later; its runs go to the project's cache for that part, whatever
# cache an earlier test file left set
namespace eval inversion_test {
    variable build [file join [file dirname [file dirname [file normalize [info script]]]] build]
    quince::engine::configure -cache [file join $build cache]
    lassign [quince::units::grid sky130A ci] vdds temps
    if {![file exists [quince::units::fit_path sky130A tt $vdds $temps [quince::units::slews sky130A] $build]]} {
        quince::units::measure sky130A tt $vdds $temps $build
    }
}

# The direct benches walk down from the fit's span at -40 C, each window
# sized from the point before it, as the search does. The rise delay at
# half the nominal supply lies past the end of the window that the grid's
# own rule would give the same deck even into 5 fF, above its load.
test inversion-low-1 {half the nominal supply at -40 C on sky130A} -body {
    set quince::inversion::runs {}
    set quince::inversion::memo {}
    foreach vdd [quince::inversion::walk_supplies 1.40 0.9 [quince::inversion::supply_step sky130A]] {
        set delays [quince::inversion::measured sky130A tt $vdd -40]
    }
    set context [quince::units::context sky130A tt 0.9 -40]
    set slew [expr {[lindex [quince::units::slews sky130A] 0] * [dict get $context time_scale]}]
    lassign [quince::sweep::window $context $slew [quince::sweep::ramp_share $context fall] 5e-15 {{drive 1 gate 0}}] step stop
    set quince::inversion::runs {}
    set quince::inversion::memo {}
    list [expr {[dict get $delays rise] > $stop}] [expr {[dict get $delays rise] > 20 * [dict get $delays fall]}]
} -result {1 1}

test inversion-direct-1 {a direct bench at a grid point gives the fit's delay for each edge within 0.1 ps} -body {
    set quince::inversion::memo {}
    set fitted [quince::inversion::fitted sky130A tt 1.80 25]
    set direct [quince::inversion::direct sky130A tt 1.80 25 [tcl::mathfunc::max {*}[dict values $fitted]]]
    set quince::inversion::memo {}
    lmap edge {rise fall} {expr {abs([dict get $direct $edge] - [dict get $fitted $edge]) < 0.1e-12}}
} -result {1 1}

# the whole search on sky130A, run once for the tests below
namespace eval inversion_test {
    variable kit ""
    proc kit_answer {figure} {
        variable kit
        if {$kit eq ""} {
            set quince::inversion::runs {}
            set quince::inversion::memo {}
            set kit [quince::command::inversion {-kit sky130A}]
        }
        set title [quince::inversion::title $figure]
        set start [lsearch -glob [split $kit \n] "$title: *"]
        if {$start < 0} {
            error "no line for $title"
        }
        return [lrange [split $kit \n] $start $start+1]
    }
}

test inversion-kit-1 {the kit's figure on sky130A is met by its check against direct benches} -body {
    lassign [inversion_test::kit_answer mean] head check
    string match "*, met" $check
} -result 1

test inversion-kit-2 {the fall edge on sky130A changes sign below the fit's span, and its check is met} -body {
    lassign [inversion_test::kit_answer fall] head check
    list [regexp {slope sign changes at (\S+) V, outside the fit's span} $head -> at] [expr {$at >= 0.9 && $at < 1.4}] \
        [string match "*, met" $check]
} -result {1 1 1}

test inversion-kit-3 {the rise edge on sky130A keeps a negative slope from 0.9 to 2.145 V} -body {
    lassign [inversion_test::kit_answer rise] head
    string match "output rise: no sign change between 0.9000 and 2.1450 V, the slope (125 C less -40 C) is negative throughout, *" $head
} -result 1

cleanupTests
namespace delete inversion_test
