package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval inversion_test {
    variable calls {}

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

    # Synthetic figures: the rise delay at effort 1 turns from falling
    # with temperature to rising with it at 1.6 V, the fall delay never does.
    proc source {kit process vdd temp} {
        variable calls
        lappend calls [list $vdd $temp]
        set rise [expr {20e-12 + ($vdd - 1.6) * ($temp - 25) * 1e-13}]
        set fall [expr {20e-12 - ($temp - 25) * 1e-14}]
        return [tables $rise $fall]
    }

    proc bench {kit process vdd temp edge} {
        return [unit_delay [source $kit $process $vdd $temp] $edge]
    }

    proc unit_delay {tables edge} {
        quince::inversion::unit_delay $tables $edge
    }

    proc with_stubs {script} {
        variable calls {}
        set saved [list $quince::inversion::source $quince::inversion::bench]
        set quince::inversion::source inversion_test::source
        set quince::inversion::bench inversion_test::bench
        set quince::inversion::memo {}
        try {
            uplevel 1 $script
        } finally {
            lassign $saved quince::inversion::source quince::inversion::bench
            set quince::inversion::memo {}
        }
    }
}

# 1.40 to 1.95 V in eight halvings is a bracket of 0.55 / 256 V
test inversion-search-1 {a crossing near the low end is bracketed to a 256th of the range} -body {
    set found [quince::inversion::search {inversion_test::line 1.401} 1.40 1.95 8]
    list [dict get $found crossing] [expr {[dict get $found low] <= 1.401 && 1.401 <= [dict get $found high]}] \
        [format %.6f [expr {[dict get $found high] - [dict get $found low]}]] \
        [expr {[dict get $found slope_low] < 0 && [dict get $found slope_high] > 0}]
} -result {1 1 0.002148 1}

test inversion-search-2 {a crossing near the high end, with the slope falling through zero} -body {
    set found [quince::inversion::search [list apply {{vdd} {expr {(1.949 - $vdd) * 1e-11}}}] 1.40 1.95 8]
    list [dict get $found crossing] [expr {[dict get $found low] <= 1.949 && 1.949 <= [dict get $found high]}] \
        [expr {[dict get $found slope_low] > 0 && [dict get $found slope_high] < 0}] \
        [expr {abs([dict get $found supply] - 1.949) <= 0.55 / 512}]
} -result {1 1 1 1}

test inversion-search-3 {the slope is asked at both ends and at eight midpoints, no more} -body {
    set inversion_test::calls {}
    quince::inversion::search {inversion_test::line 1.7} 1.40 1.95 8
    list [llength $inversion_test::calls] [lrange $inversion_test::calls 0 2]
} -result {10 {1.40 1.95 1.675}}

test inversion-search-4 {a slope positive at both ends says so, with no midpoint asked} -body {
    set inversion_test::calls {}
    set found [quince::inversion::search {inversion_test::line 1.2} 1.40 1.95 8]
    list [dict get $found crossing] [dict get $found sign] [llength $inversion_test::calls]
} -result {0 1 2}

test inversion-search-5 {a slope negative at both ends says so} -body {
    set found [quince::inversion::search {inversion_test::line 2.1} 1.40 1.95 8]
    list [dict get $found crossing] [dict get $found sign] [dict get $found low] [dict get $found high]
} -result {0 -1 1.40 1.95}

test inversion-search-6 {a garbled slope fails} -body {
    quince::inversion::search {inversion_test::constant abc} 1.40 1.95 8
} -returnCodes error -result {slope at 1.40 V is not a number: 'abc'}

test inversion-search-7 {a garbled slope at a midpoint fails} -body {
    quince::inversion::search [list apply {{vdd} {
        if {$vdd < 1.6} {return -1e-12}
        if {$vdd > 1.9} {return 1e-12}
        return NaN
    }}] 1.40 1.95 8
} -returnCodes error -result {slope at 1.675 V is not a number: 'NaN'}

test inversion-search-8 {a range given the wrong way round fails} -body {
    quince::inversion::search {inversion_test::line 1.7} 1.95 1.40 8
} -returnCodes error -result {the lowest supply 1.95 V must lie below the highest 1.40 V}

test inversion-cross-1 {unit bench slopes of opposite sign pass, in both orders} -body {
    list [quince::inversion::cross_check -2e-13 1e-13] [quince::inversion::cross_check 1e-13 -2e-13]
} -result {{-2e-13 1e-13} {1e-13 -2e-13}}

test inversion-cross-2 {unit bench slopes of one sign fail, either sign} -body {
    list [catch {quince::inversion::cross_check 1e-13 2e-13} first] $first \
        [catch {quince::inversion::cross_check -2e-13 -1e-13} second] $second
} -result {1 {the unit benches give the same slope sign either side of the crossing (+0.100 ps below, +0.200 ps above)} 1 {the unit benches give the same slope sign either side of the crossing (-0.200 ps below, -0.100 ps above)}}

test inversion-cross-3 {a missing bench figure fails} -body {
    quince::inversion::cross_check "" 1e-13
} -returnCodes error -result {unit bench slope below the crossing is not a number: ''}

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

test inversion-edge-1 {one line an edge: the rise crossing at 1.6 V, the fall slope negative throughout} -body {
    inversion_test::with_stubs {
        set rise [quince::inversion::edge sky130A tt rise 1.40 1.95 {-40 125}]
        set fall [quince::inversion::edge sky130A tt fall 1.40 1.95 {-40 125}]
    }
    list [regexp {^output rise: slope sign changes at 1\.60[0-9]* V, between (\S+) and (\S+) V} $rise -> low high] \
        [expr {$low <= 1.6 && 1.6 <= $high}] [string match "*falls with temperature below it and rises above" $rise] $fall
} -result {1 1 1 {output fall: no sign change between 1.40 and 1.95 V, the slope (125 C less -40 C) is negative at both ends (-1.650 ps and -1.650 ps)}}

test inversion-edge-2 {each supply and temperature is measured once over both edges} -body {
    inversion_test::with_stubs {
        quince::inversion::figures sky130A tt 1.40 125
        quince::inversion::figures sky130A tt 1.4 125
        set count [llength $inversion_test::calls]
    }
    set count
} -result 1

test inversion-edge-3 {a cross-check of one sign fails the edge} -body {
    inversion_test::with_stubs {
        set quince::inversion::bench [list apply {{kit process vdd temp edge} {expr {$temp * 1e-13}}}]
        quince::inversion::edge sky130A tt rise 1.40 1.95 {-40 125}
    }
} -returnCodes error -match glob -result {the unit benches give the same slope sign either side of the crossing*}

test inversion-options-1 {the kit's range, a given range, and bad ranges} -body {
    list [quince::inversion::supply_range sky130A ""] [quince::inversion::supply_range sky130A {1.5 1.7}] \
        [catch {quince::inversion::supply_range sky130A {1.7 1.5}} message] $message \
        [catch {quince::inversion::supply_range sky130A {0 1.5}} message] $message
} -result {{1.4 1.95} {1.5 1.7} 1 {the lowest supply 1.7 V must lie below the highest 1.5 V} 1 {supply 0 V is not above zero}}

test inversion-options-2 {a kit without a range needs one given, an unknown kit fails} -body {
    list [catch {quince::inversion::supply_range ihp-sg13g2 ""} message] $message \
        [catch {quince::inversion::supply_range nokit ""} message] $message
} -result {1 {kit ihp-sg13g2 has no supply range for the inversion search, so -vdd "LOW HIGH" must be given} 1 {unknown kit nokit (known: sky130A, ihp-sg13g2, asap7)}}

test inversion-options-3 {temperatures are sorted, and one given twice or garbled fails} -body {
    list [quince::inversion::temperatures {125 -40}] \
        [catch {quince::inversion::temperatures {25 25.0}} message] $message \
        [catch {quince::inversion::temperatures {-40 hot}} message] $message \
        [catch {quince::inversion::temperatures {-40}} message] $message
} -result {{-40 125} 1 {-temps needs two different temperatures, not 25 twice} 1 {temperature is not a number: 'hot'} 1 {-temps takes two temperatures, not '-40'}}

cleanupTests
namespace delete inversion_test
