package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval sweep_test {
    # a figure of slew and load for the refinement rule, in ns
    proc evaluate {formula points} {
        set values {}
        foreach point $points {
            lassign $point s c
            dict set values $point [dict create delay [expr $formula]]
        }
        return $values
    }

    proc refine {slews loads formula} {
        quince::sweep::refine $slews $loads [list sweep_test::evaluate $formula] delay 1e-9
    }

    # a 3 by 3 table whose entries all differ
    variable slews {0.01 0.1 1.0}
    variable loads {0.001 0.01 0.1}
    variable table {{1.0 2.0 7.0} {3.0 5.0 11.0} {13.0 17.0 29.0}}
}

test interpolate-1 {off the grid in both axes, first intervals} -body {
    format %.6f [quince::sweep::interpolate $sweep_test::slews $sweep_test::loads $sweep_test::table 0.04 0.004]
} -result [format %.6f [expr {
    (1 - 1.0/3) * (1 - 1.0/3) * 1.0 + (1 - 1.0/3) * (1.0/3) * 2.0 +
    (1.0/3) * (1 - 1.0/3) * 3.0 + (1.0/3) * (1.0/3) * 5.0}]]

test interpolate-2 {off the grid in both axes, last interval of each} -body {
    format %.6f [quince::sweep::interpolate $sweep_test::slews $sweep_test::loads $sweep_test::table 0.55 0.07]
} -result [format %.6f [expr {
    0.5 * (1 - 2.0/3) * 5.0 + 0.5 * (2.0/3) * 11.0 + 0.5 * (1 - 2.0/3) * 17.0 + 0.5 * (2.0/3) * 29.0}]]

test interpolate-3 {the last interval in slew only, on a load of the grid} -body {
    format %.6f [quince::sweep::interpolate $sweep_test::slews $sweep_test::loads $sweep_test::table 0.82 0.01]
} -result [format %.6f [expr {0.8 * 17.0 + 0.2 * 5.0}]]

test interpolate-4 {grid points come back exactly} -body {
    lmap point {{0.01 0.001} {1.0 0.1} {0.1 0.01} {1.0 0.001}} {
        quince::sweep::interpolate $sweep_test::slews $sweep_test::loads $sweep_test::table {*}$point
    }
} -result {1.0 29.0 5.0 13.0}

test interpolate-5 {an index that does not increase fails} -body {
    quince::sweep::interpolate {0.1 0.1 1} $sweep_test::loads $sweep_test::table 0.5 0.01
} -returnCodes error -result "index is not increasing: 0.1 0.1 1"

test interpolate-6 {a garbled table entry fails} -body {
    quince::sweep::interpolate $sweep_test::slews $sweep_test::loads {{1 2 3} {4 x 6} {7 8 9}} 0.05 0.005
} -returnCodes error -result "table entry is not a number: 'x'"

test interpolate-7 {a one-point index fails} -body {
    quince::sweep::interpolate {0.1} {0.1} {{1}} 0.1 0.1
} -returnCodes error -result "an index needs two points at least, not 1"

test excess-1 {just past the bound and just inside it} -body {
    list [expr {[quince::sweep::excess 1.0251 1.0 2.5 0.001] > 1}] [expr {[quince::sweep::excess 1.0249 1.0 2.5 0.001] > 1}]
} -result {1 0}

test excess-2 {the absolute bound takes over for small values} -body {
    list [expr {[quince::sweep::excess 0.0101 0.009 2.5 0.001] > 1}] [expr {[quince::sweep::excess 0.0099 0.009 2.5 0.001] > 1}]
} -result {1 0}

# q = 1 + a s (1 - s) on s in 0..1 misses by a/4 at s = 0.5, which is
# 2.5 % of the direct value where a = 0.1026
test refine-1 {a midpoint just past half the bound adds one point} -body {
    set result [sweep_test::refine {0 1} {0 1} {1 + 0.1030 * $s * (1 - $s)}]
    list [dict get $result slews] [dict get $result loads] [dict get $result added]
} -result {{0 0.5 1} {0 1} {slew 1 load 0}}

test refine-2 {a midpoint just inside half the bound adds none} -body {
    set result [sweep_test::refine {0 1} {0 1} {1 + 0.1020 * $s * (1 - $s)}]
    list [dict get $result slews] [dict get $result added]
} -result {{0 1} {slew 0 load 0}}

test refine-3 {the worse of two intervals is split first} -body {
    set result [sweep_test::refine {0 1 2} {0 1} {$s < 1 ? 1 + 0.2 * $s * (1 - $s) : 1 + 0.4 * ($s - 1) * (2 - $s)}]
    lindex [dict get $result order] 0
} -result {slew 1.5}

test refine-4 {the same with the intervals swapped} -body {
    set result [sweep_test::refine {0 1 2} {0 1} {$s < 1 ? 1 + 0.4 * $s * (1 - $s) : 1 + 0.2 * ($s - 1) * (2 - $s)}]
    lindex [dict get $result order] 0
} -result {slew 0.5}

test refine-5 {curvature in load refines the load axis} -body {
    set result [sweep_test::refine {0 1} {0 1} {1 + 0.2 * $c * (1 - $c)}]
    list [dict get $result slews] [dict get $result loads]
} -result {{0 1} {0 0.5 1}}

test refine-6 {an axis stops at eight added points and the miss stays visible} -body {
    set result [sweep_test::refine {0 1} {0 1} {$s < 0.3 ? 1.0 : 2.0}]
    list [dict get $result added] [expr {[dict get $result worst excess] > 1}]
} -result {{slew 8 load 0} 1}

# two figures whose worst midpoints lie in different intervals, in both orders
namespace eval sweep_test {
    proc evaluate_two {first second points} {
        set values {}
        foreach point $points {
            lassign $point s c
            dict set values $point [dict create delay [expr $first] transition [expr $second]]
        }
        return $values
    }
}

test refine-8 {each figure keeps its own worst midpoint} -body {
    set result [quince::sweep::refine {0 1 2} {0 1} \
        [list sweep_test::evaluate_two {1 + 0.02 * $s * (2 - $s)} {1 + 0.02 * $c * (1 - $c)}] {delay transition} 1e-9]
    lmap quantity {delay transition} {
        set worst [dict get $result worst_by $quantity]
        list $quantity [dict get $worst slew] [dict get $worst load]
    }
} -result {{delay 0.5 0} {transition 0 0.5}}

test refine-9 {the same with the figures swapped} -body {
    set result [quince::sweep::refine {0 1 2} {0 1} \
        [list sweep_test::evaluate_two {1 + 0.02 * $c * (1 - $c)} {1 + 0.02 * $s * (2 - $s)}] {delay transition} 1e-9]
    lmap quantity {delay transition} {
        set worst [dict get $result worst_by $quantity]
        list $quantity [dict get $worst slew] [dict get $worst load]
    }
} -result {{delay 0 0.5} {transition 0.5 0}}

test refine-10 {a figure that interpolates exactly keeps the first midpoint judged, at no excess} -body {
    set result [quince::sweep::refine {0 1} {0 1} \
        [list sweep_test::evaluate_two {1.0} {1 + 0.02 * $s * (1 - $s)}] {delay transition} 1e-9]
    dict filter [dict get $result worst_by delay] key excess slew load
} -result {excess 0.0 slew 0 load 0.5}

test refine-11 {a refinement with no quantity to judge fails} -body {
    quince::sweep::refine {0 1} {0 1} [list sweep_test::evaluate {1.0}] {} 1e-9
} -returnCodes error -result {refinement has no quantity to judge}

test refine-7 {a point that the evaluation leaves out fails} -body {
    quince::sweep::refine {0 1} {0 1} {apply {{points} {return {}}}} delay 1e-9
} -returnCodes error -match glob -result "refinement got no value at *"

# what a leakage deck printed, read by state

namespace eval sweep_test {
    variable leak_job {label {nand2 leakage at tt 1.65 V 100 C} describe {0 !A&!B 1 !A&B 2 A&!B 3 A&B}}
}

test leak-read-1 {every state's current is read under its when string} -body {
    quince::sweep::leak_read $sweep_test::leak_job {0 {current 1e-11} 1 {current 2e-11} 2 {current 3e-11} 3 {current 4e-11}}
} -result {!A&!B 1e-11 !A&B 2e-11 A&!B 3e-11 A&B 4e-11}

test leak-read-2 {a state without a current fails in one line} -body {
    set code [catch {quince::sweep::leak_read $sweep_test::leak_job {0 {current 1e-11} 1 {current 2e-11} 3 {current 4e-11}}} message]
    list $code $message [llength [split $message \n]]
} -result {1 {nand2 leakage at tt 1.65 V 100 C: state A&!B gave no supply current} 1}

test leak-read-3 {a current that is not a number fails in one line} -body {
    set code [catch {quince::sweep::leak_read $sweep_test::leak_job {0 {current 1e-11} 1 {current nan} 2 {current 3e-11} 3 {current 4e-11}}} message]
    list $code $message [llength [split $message \n]]
} -result {1 {nand2 leakage at tt 1.65 V 100 C: the supply current in state !A&B is not a number: 'nan'} 1}

test leak-read-4 {a garbled current fails} -body {
    quince::sweep::leak_read $sweep_test::leak_job {0 {current 1e-11} 1 {current 2e-11} 2 {current 3e-11x} 3 {current 4e-11}}
} -returnCodes error -result {nand2 leakage at tt 1.65 V 100 C: the supply current in state A&!B is not a number: '3e-11x'}

cleanupTests
namespace delete sweep_test
