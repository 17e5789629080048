package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

# A scaled table of ns and pJ whose corners all differ, and direct runs
# that give the table's own bilinear value except at points moved by a
# factor.
namespace eval selfcheck_test {
    variable scratch [file join [quince::root] build tests selfcheck]
    file delete -force $scratch
    file mkdir $scratch

    variable context {time_scale 1e-9 cap_scale 1e-12}
    variable slews {0.01 0.1 1 5}
    variable loads {0.0005 0.01 0.05 1}
    variable values {
        {0.020 0.031 0.075 1.10}
        {0.045 0.060 0.101 1.14}
        {0.150 0.168 0.210 1.27}
        {0.480 0.497 0.545 1.62}
    }
    variable moved {}
    variable calls {}

    proc tables {} {
        variable slews
        variable loads
        variable values
        set tables {}
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set tables $name [dict create index_1 $slews index_2 $loads values $values]
        }
        return $tables
    }

    # a direct run: each figure the table's value, divided by its factor
    # where one is given for that figure and point
    proc evaluate {context arc path chunk points} {
        variable slews
        variable loads
        variable values
        variable moved
        variable calls
        lappend calls $points
        set result {}
        foreach point $points {
            lassign $point slew load
            set value [quince::sweep::interpolate $slews $loads $values $slew $load]
            foreach quantity {delay_rise delay_fall transition_rise transition_fall energy_rise energy_fall} {
                set figure $value
                if {[dict exists $moved [list $quantity {*}$point]]} {
                    set figure [expr {$value / [dict get $moved [list $quantity {*}$point]]}]
                }
                dict set result [quince::sweep::key $slew $load] $quantity $figure
            }
        }
        return $result
    }

    proc checks {moves} {
        variable context
        variable moved
        variable calls {}
        set moved $moves
        return [quince::scale::check $context {} {} [tables] {} 7 selfcheck_test::evaluate]
    }

    proc made {moves} {
        dict get [quince::scale::verdict [checks $moves]] made
    }

    proc failing {args} {
        error "ngspice ended with exit 1 on deck arc.sp"
    }
}

test selfcheck-bound-1 {a timing point 1.0101 of the bound past it is swept, one 0.9901 inside is kept} -body {
    list [selfcheck_test::made {{delay_rise 5 1} 1.050505}] [selfcheck_test::made {{delay_rise 5 1} 1.049505}]
} -result {fallback scaled}

test selfcheck-bound-2 {the 2 ps floor: a point 2.02 ps off is swept, one 1.98 ps off is kept} -body {
    set low [expr {0.020 / (0.020 - 0.00202)}]
    set inside [expr {0.020 / (0.020 - 0.00198)}]
    list [selfcheck_test::made [list {transition_fall 0.01 0.0005} $low]] \
        [selfcheck_test::made [list {transition_fall 0.01 0.0005} $inside]]
} -result {fallback scaled}

test selfcheck-energy-1 {an energy point 7.07 fJ off is swept, one 6.93 fJ off is kept} -body {
    set past [expr {1.62 / (1.62 - 0.00707)}]
    set inside [expr {1.62 / (1.62 - 0.00693)}]
    list [selfcheck_test::made [list {energy_fall 5 1} $past]] [selfcheck_test::made [list {energy_fall 5 1} $inside]]
} -result {fallback scaled}

test selfcheck-energy-2 {energy is judged at the first and last slew of the first load and the loads nearest 50 fF and 1 pF} -body {
    lsort -unique [lmap check [selfcheck_test::checks {}] {
        expr {[dict get $check kind] eq "energy" ? "[dict get $check slew] [dict get $check load]" : [continue]}
    }]
} -result {{0.01 0.0005} {0.01 0.05} {0.01 1} {5 0.0005} {5 0.05} {5 1}}

test selfcheck-worst-1 {two points with unequal misses give the larger as the worst, in both orders} -body {
    set first [quince::scale::verdict [selfcheck_test::checks {{delay_rise 5 1} 1.2 {delay_fall 0.01 1} 1.1}]]
    set second [quince::scale::verdict [selfcheck_test::checks {{delay_rise 5 1} 1.1 {delay_fall 0.01 1} 1.2}]]
    list [dict get $first worst table] [dict get $first worst slew] [dict get $second worst table] [dict get $second worst slew]
} -result {cell_rise 5 cell_fall 0.01}

test selfcheck-arcs-1 {of two arcs with unequal misses, in both orders, exactly the one past the bound is swept} -body {
    set missing [selfcheck_test::checks {{delay_rise 5 1} 1.0506}]
    set kept [selfcheck_test::checks {{delay_rise 5 1} 1.0494}]
    list [quince::scale::fallbacks [list A-X $missing B-X $kept]] [quince::scale::fallbacks [list B-X $kept A-X $missing]]
} -result {A-X A-X}

test selfcheck-run-1 {a direct run that fails fails the check} -body {
    quince::scale::check $selfcheck_test::context {} {} [selfcheck_test::tables] {} 7 selfcheck_test::failing
} -returnCodes error -result {ngspice ended with exit 1 on deck arc.sp}

test selfcheck-run-2 {a direct run without a figure at a point fails} -body {
    quince::scale::check $selfcheck_test::context {} {} [selfcheck_test::tables] {} 7 {apply {{context arc path chunk points} {
        return [dict create {0.01 0.0005} {delay_rise 1e-11}]
    }}}
} -returnCodes error -result {the direct run gave no delay_rise at slew 0.01, load 1}

test selfcheck-run-3 {a garbled direct figure fails} -body {
    quince::scale::check $selfcheck_test::context {} {} [selfcheck_test::tables] {} 7 {apply {{context arc path chunk points} {
        set result {}
        foreach point $points {
            foreach quantity {delay_rise delay_fall transition_rise transition_fall energy_rise energy_fall} {
                dict set result $point $quantity 0.5x
            }
        }
        return $result
    }}}
} -returnCodes error -match glob -result {*is not a number: '0.5x'}

test selfcheck-run-4 {a check without points fails} -body {
    quince::scale::verdict {}
} -returnCodes error -result {the check has no point to judge}

test selfcheck-decks-1 {the check runs the gates' own playback points, then their energy points} -body {
    selfcheck_test::checks {}
    set tables [selfcheck_test::tables]
    list [expr {[lindex $selfcheck_test::calls 0] eq [lindex [quince::gates::playback_plan $tables {}] 1]}] \
        [expr {[lindex $selfcheck_test::calls 1] eq [lindex [quince::gates::energy_plan $tables 1e-12] 1]}] \
        [llength $selfcheck_test::calls]
} -result {1 1 2}

test selfcheck-decks-2 {the anchor proof's worst midpoints join the playback points} -body {
    set worst {cell_rise {{0.55 0.03}}}
    set points [lindex [quince::gates::playback_plan [selfcheck_test::tables] $worst] 1]
    expr {{0.55 0.03} in $points}
} -result 1

# the gates at a corner whose chain cell fell back

namespace eval selfcheck_test {
    proc fallback_corner {name} {
        variable scratch
        set folder [file join $scratch $name tt_110C_1v90]
        file mkdir $folder
        set cell sky130_fd_sc_hd__buf_8
        quince::write_file [file join $folder $cell.lib] "library (x) { }\n"
        quince::write_file [file join $folder $cell.d] "[file join $folder $cell.lib]: lib/quince/scale.tcl\n# digest [string repeat 0 64]\n# extrapolated no\n# made fallback A-X: the model missed at cell_rise at slew 5, load 0.0005: 9.5 against 19.2 ps, -50.52 %, 10.10 of 5 % or 2 ps, so the arc was swept directly at tt_110C_1v90\n"
        return [file join $scratch $name]
    }
}

test selfcheck-gates-1 {a note with one fallback line fails the chain playback, naming the arc} -body {
    set results [quince::gates::playback sky130A tt_110C_1v90 [selfcheck_test::fallback_corner playback]]
    lassign [quince::gates::format_results $results] missed text
    list $missed [string match "MISS chain playback sky130_fd_sc_hd__buf_8 A-X *swept directly after a model miss*" $text]
} -result {1 1}

test selfcheck-gates-2 {a note with one fallback line fails the chain energy gate} -body {
    set results [quince::gates::energy sky130A tt_110C_1v90 [selfcheck_test::fallback_corner energy]]
    lassign [quince::gates::format_results $results] missed text
    list $missed [string match "MISS chain energy sky130_fd_sc_hd__buf_8 A-X *" $text]
} -result {1 1}

# one note line an arc

test selfcheck-made-1 {non-chain, skewed and anchor arcs each get their line} -body {
    set result {refinements {{input A output Y when B} {input B output Y when {}}}}
    list [quince::scale::made_lines $result 0 0 "" tt_110C_1v90 tt_025C_1v80] \
        [quince::scale::made_lines $result 0 1 "skewed" tt_110C_1v90 tt_025C_1v80] \
        [lindex [quince::scale::made_lines $result 0 1 "" tt_025C_1v80 tt_025C_1v80] 0]
} -result {{{made non-chain A-Y when B: swept directly at tt_110C_1v90} {made non-chain B-Y: swept directly at tt_110C_1v90}} {{made skewed A-Y when B: swept directly at tt_110C_1v90} {made skewed B-Y: swept directly at tt_110C_1v90}} {made anchor A-Y when B: swept directly at tt_025C_1v80}}

test selfcheck-made-2 {a scaled arc's line gives the check's worst point, a fallback's the model's miss} -body {
    set kept [quince::scale::verdict [selfcheck_test::checks {{delay_rise 5 1} 1.02}]]
    set missed [quince::scale::verdict [selfcheck_test::checks {{delay_rise 5 1} 1.2}]]
    set result [dict create made [list [dict merge {arc A-X checks {1 2}} $kept] [dict merge {arc B-X checks {1}} $missed]]]
    set lines [quince::scale::made_lines $result 1 1 "" tt_110C_1v90 tt_025C_1v80]
    list [string match "made scaled A-X: from tt_025C_1v80, worst of 2 check points cell_rise at slew 5, load 1: 1620 against 1588 ps, +2.00 %, 0.40 of 5 % or 2 ps" [lindex $lines 0]] \
        [string match "made fallback B-X: the model missed at cell_rise at slew 5, load 1: 1620 against 1350 ps, +20.00 %, 4.00 of 5 % or 2 ps, so the arc was swept directly at tt_110C_1v90" [lindex $lines 1]]
} -result {1 1}

namespace delete selfcheck_test
cleanupTests
