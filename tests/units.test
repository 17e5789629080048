package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval units_test {
    variable scratch [file join [quince::root] build tests units]
    file delete -force $scratch
    file mkdir $scratch

    proc row {vdd temp slew} {
        set row {}
        foreach column $quince::units::columns {
            dict set row $column 1e-15
        }
        return [dict merge $row [dict create vdd $vdd temp $temp slew $slew]]
    }
}

test units-table-1 {a written table reads back} -body {
    set path [file join $units_test::scratch table.tsv]
    quince::write_file $path [quince::units::format_table sky130A [list [units_test::row 1.8 25 0.01] [units_test::row 1.8 25 5]]]
    set rows [quince::units::read_table $path]
    list [llength $rows] [dict get [lindex $rows 1] slew] [dict get [lindex $rows 0] Qe1]
} -result {2 5 1.000000e-15}

test units-table-2 {a garbled figure fails with its line} -body {
    set path [file join $units_test::scratch table.tsv]
    set text [quince::units::format_table sky130A [list [units_test::row 1.8 25 0.01]]]
    quince::write_file $path [string map {1.000000e-15 abc} $text]
    quince::units::read_table $path
} -returnCodes error -match glob -result "*table.tsv:4 * is not a number: 'abc'"

test units-table-3 {a short row fails} -body {
    set path [file join $units_test::scratch table.tsv]
    quince::write_file $path "[join $quince::units::columns \t]\n1.8\t25\n"
    quince::units::read_table $path
} -returnCodes error -match glob -result "*table.tsv:2: 2 fields where * are named"

test units-table-4 {a table without figures fails} -body {
    set path [file join $units_test::scratch table.tsv]
    quince::write_file $path "[join $quince::units::columns \t]\n"
    quince::units::read_table $path
} -returnCodes error -match glob -result "* holds no unit figures"

test units-table-5 {a table with a row at 150 C says so in a comment and reads back} -body {
    set path [file join $units_test::scratch table.tsv]
    quince::write_file $path [quince::units::format_table sky130A [list [units_test::row 1.8 25 0.01] [units_test::row 1.8 150 0.01]]]
    set flags [regexp -all -inline -line {^# extrapolated: .*$} [quince::read_file $path]]
    list $flags [lmap row [quince::units::read_table $path] {dict get $row temp}]
} -result {{{# extrapolated: temperature 150 C lies 25 C above the -40 to 125 C range of the unit grids}} {25 150}}

test units-table-6 {a table from -40 to 125 C has no extrapolated line} -body {
    set text [quince::units::format_table sky130A [list [units_test::row 1.8 -40 0.01] [units_test::row 1.8 125 0.01]]]
    regexp {extrapolated} $text
} -result 0

test units-grid-1 {the table's name follows its grid} -body {
    set first [quince::units::grid_name tt {1.8} {25} {0.01 5}]
    set second [quince::units::grid_name tt {1.8} {25 100} {0.01 5}]
    list [string match tt-* $first] [expr {$first ne $second}]
} -result {1 1}

test units-slews-1 {the kit's slew grid joins the unit inverter's and buf_8's indexes} -body {
    set slews [quince::units::slews sky130A]
    list [llength $slews] [lindex $slews 0] [lindex $slews end]
} -result {13 0.01 5}

test units-kit-1 {an unknown kit fails listing the known ones} -body {
    quince::units::slews nokit
} -returnCodes error -result "unknown kit nokit (known: sky130A, ihp-sg13g2, asap7)"

test unit-scale-1 {Liberty units read as SI factors} -body {
    lmap text {1ns 1ps pf ff 1nW 1mA 1kohm 1V} {format %.0e [quince::sweep::unit_scale $text unit]}
} -result {1e-09 1e-12 1e-12 1e-15 1e-09 1e-03 1e+03 1e+00}

test unit-scale-2 {a unit that is not one fails} -body {
    quince::sweep::unit_scale 1parsec time
} -returnCodes error -result "cannot read the time unit '1parsec'"

# effort tables

test effort-slews-1 {the ramp table takes five slews of the sky130A grid} -body {
    quince::units::table_slews [quince::units::slews sky130A]
} -result {0.01 0.0531329 0.223607 1.5 5}

test effort-slews-2 {five slews are taken from a grid of exactly five, in any order} -body {
    quince::units::table_slews {5 0.01 1.5 0.2 0.05}
} -result {0.01 0.05 0.2 1.5 5}

test effort-slews-3 {a grid of four slews fails} -body {
    quince::units::table_slews {0.01 0.1 1 5}
} -returnCodes error -result {a grid of 4 slews is too short for 5 table slews}

test effort-slews-4 {a garbled or zero slew fails} -body {
    list [catch {quince::units::table_slews {0.01 fast 0.2 1 5}} first] $first \
        [catch {quince::units::table_slews {0 0.01 0.2 1 5}} second] $second
} -result {1 {grid slew is not a number: 'fast'} 1 {grid slew 0 is not above zero}}

test effort-gate-1 {Qg is the mean of every slew and edge, its spread the range over the mean} -body {
    set figures [quince::units::gate_figures {rise {4.0e-15 4.4e-15} fall {4.2e-15 4.2e-15}}]
    list [format %.4g [dict get $figures Qg]] [format %.4g [dict get $figures gate rise]] \
        [format %.4g [dict get $figures gate fall]] [format %.4g [dict get $figures gate_spread]]
} -result {4.2e-15 4.2e-15 4.2e-15 0.09524}

test effort-gate-2 {the spread is the same with the largest and least charges in the other order} -body {
    set first [quince::units::gate_figures {rise {4.4e-15 4.0e-15} fall {4.2e-15 4.2e-15}}]
    set second [quince::units::gate_figures {rise {4.2e-15 4.2e-15} fall {4.0e-15 4.4e-15}}]
    list [format %.4g [dict get $first gate_spread]] [format %.4g [dict get $second gate_spread]]
} -result {0.09524 0.09524}

test effort-gate-3 {a missing edge, a charge of zero and a garbled charge fail} -body {
    list [catch {quince::units::gate_figures {rise {4e-15}}} first] $first \
        [catch {quince::units::gate_figures {rise {4e-15} fall {0}}} second] $second \
        [catch {quince::units::gate_figures {rise {4e-15} fall {x}}} third] $third
} -result {1 {no gate charge on a fall input} 1 {gate charge 0 C on a fall input is not above zero} 1 {gate charge on a fall input is not a number: 'x'}}

test effort-interpolate-1 {a row is read linearly between the efforts around h and past the last} -body {
    set efforts {0 1 4 16 64 256}
    set row {1.0 2.0 5.0 17.0 65.0 257.0}
    lmap effort {0.5 2.6666666666666665 4 300} {format %.6g [quince::units::at_effort $efforts $row $effort]}
} -result {1.5 3.66667 5 301}

test effort-interpolate-2 {a row that does not fit the efforts fails} -body {
    quince::units::at_effort {0 1 4} {1.0 2.0} 2
} -returnCodes error -result {a row of 2 entries does not fit 3 efforts}

proc units_test::ramp {rise fall} {
    return [dict create rise [dict create transition [list {0 0 0} [list 1.0 $rise [expr {$rise + 3.0}]]]] \
        fall [dict create transition [list {0 0 0} [list 1.0 $fall [expr {$fall + 3.0}]]]]]
}

test effort-target-1 {the target is the larger first-stage transition of the two edges, in either order} -body {
    list [quince::units::driven_target [units_test::ramp 2.0 3.0] {0 1 4} {2.5}] \
        [quince::units::driven_target [units_test::ramp 3.0 2.0] {0 1 4} {2.5}]
} -result {4.5 4.5}

test effort-target-2 {the target is the largest over the chain cells} -body {
    quince::units::driven_target [units_test::ramp 2.0 2.0] {0 1 4} {1.5 3.5}
} -result 4.5

test effort-target-3 {no chain cell fails} -body {
    quince::units::driven_target [units_test::ramp 2.0 2.0] {0 1 4} {}
} -returnCodes error -result {no first-stage effort to read the driven table's reach at}

# the fake driven rows reach the slew over ten on the rise table and over
# twenty on the fall table
proc units_test::driven {slews} {
    set rows {}
    foreach slew $slews {
        dict lappend rows rise [dict create slew $slew axis [expr {$slew / 10.0}]]
        dict lappend rows fall [dict create slew $slew axis [expr {$slew / 20.0}]]
    }
    return $rows
}

proc units_test::extend {target} {
    set slews {1 5}
    set rows [quince::units::extend_driven $slews [driven $slews] $target units_test::driven]
    lmap row [dict get $rows fall] {dict get $row slew}
}

test effort-extend-1 {a table that reaches past the target gains no row} -body {
    units_test::extend 0.24
} -result {1 5}

test effort-extend-2 {a last axis equal to the target is not past it, and the lesser edge counts} -body {
    units_test::extend 0.25
} -result {1 5 15}

test effort-extend-3 {the sixth added ramp that passes the target is kept} -body {
    units_test::extend [expr {3645.0 / 20.0 * 0.999}]
} -result {1 5 15 45 135 405 1215 3645}

# a failure's message, which must be one line
proc units_test::one_line {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no failure"
    }
    if {[string first \n $message] >= 0} {
        error "a message of more than one line: $message"
    }
    return $message
}

test effort-extend-4 {a target just past the sixth added ramp fails in one line} -body {
    units_test::one_line {units_test::extend [expr {3645.0 / 20.0 * 1.001}]}
} -result {the driven table reaches 182.2 s after 6 added ramps (last slew 3645 s), short of the 182.4 s of the chain's first stage}

# a point of made-up figures with short numbers, written and read again
proc units_test::effort_point {vdd temp} {
    set tables {}
    foreach table {ramp driven} axis {{1e-11 5e-09} {1.5e-11 6e-09}} {
        foreach edge {rise fall} {
            dict set tables $table $edge [dict create axis $axis slew {1e-11 5e-09} \
                transition {{1.5e-11 4e-11 1.2e-10} {3.5e-10 4.7e-10 7.1e-10}} \
                delay {{2e-11 4e-11 9.4e-11} {-3.5e-10 -2e-10 7.8e-11}} \
                charge {{3.7e-15 8.3e-15 2.1e-14} {9.6e-15 1.3e-14 2.5e-14}}]
        }
    }
    dict set tables gate_loaded efforts {0 1 4 16}
    foreach edge {rise fall} {
        dict set tables gate_loaded $edge [dict create axis {1e-11 5e-09} slew {1e-11 5e-09} \
            transition {{1.5e-11 4.1e-11 1.3e-10 4.6e-10} {3.5e-10 4.8e-10 7.4e-10 1.1e-09}} \
            delay {{2e-11 4.1e-11 9.9e-11 3.1e-10} {-3.5e-10 -1.9e-10 8.3e-11 4.2e-10}} \
            charge {{3.7e-15 8.4e-15 2.2e-14 7.3e-14} {9.6e-15 1.4e-14 2.6e-14 7.7e-14}}]
    }
    return [dict merge [dict create vdd $vdd temp $temp process tt efforts {0 1 4} Qg 4.36e-15 \
        gate {rise 4.3612e-15 fall 4.3611e-15} gate_spread 0.00026 Vm 0.797 leakage {0 1.15e-13 1 1.5e-12}] $tables]
}

proc units_test::effort_file {} {
    variable scratch
    set path [file join $scratch tt.effort.tsv]
    quince::write_file $path [quince::units::format_efforts sky130A \
        [list [effort_point 1.8 25] [effort_point 1.6 -40]]]
    return $path
}

proc units_test::edit {path from to} {
    set text [quince::read_file $path]
    set index [string first $from $text]
    if {$index < 0} {
        error "no '$from' in $path"
    }
    quince::write_file $path [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
}

test effort-file-1 {effort tables read back as written, at each point} -body {
    set path [units_test::effort_file]
    list [expr {[quince::units::read_efforts $path 1.80 25.0] eq [units_test::effort_point 1.8 25]}] \
        [expr {[quince::units::read_efforts $path 1.6 -40] eq [units_test::effort_point 1.6 -40]}]
} -result {1 1}

test effort-file-2 {a missing file fails in one line} -body {
    units_test::one_line {quince::units::read_efforts [file join $units_test::scratch none.effort.tsv] 1.8 25}
} -match glob -result {no effort tables at */none.effort.tsv}

test effort-file-3 {a point that is not in the file fails in one line} -body {
    units_test::one_line {quince::units::read_efforts [units_test::effort_file] 1.8 125}
} -match glob -result {*tt.effort.tsv holds no effort tables at 1.8 V 125 C}

test effort-file-4 {a missing entry fails in one line} -body {
    set path [units_test::effort_file]
    units_test::edit $path "entry\t1.8\t25\tdriven\tfall\t1\t4\t6e-09\t5e-09\t7.1e-10\t7.8e-11\t2.5e-14\n" ""
    units_test::one_line {quince::units::read_efforts $path 1.8 25}
} -match glob -result {*tt.effort.tsv holds no driven fall entry at row 1, effort 4, 1.8 V 25 C}

test effort-file-5 {a garbled number fails in one line} -body {
    set path [units_test::effort_file]
    units_test::edit $path "\t4.7e-10\t" "\t4.7e-1O\t"
    units_test::one_line {quince::units::read_efforts $path 1.8 25}
} -match glob -result {*tt.effort.tsv:* transition is not a number: '4.7e-1O'}

test effort-file-6 {an unexpected column fails in one line} -body {
    set path [units_test::effort_file]
    units_test::edit $path "\tdelay\tcharge" "\tdelay\tenergy"
    units_test::one_line {quince::units::read_efforts $path 1.8 25}
} -match glob -result {*tt.effort.tsv:*: unexpected columns entry vdd temp table edge row effort axis slew transition delay energy (expected * charge)}

test effort-file-7 {a short point row fails in one line} -body {
    set path [units_test::effort_file]
    units_test::edit $path "\t0.797\t1.15e-13\t1.5e-12\n" "\t0.797\n"
    units_test::one_line {quince::units::read_efforts $path 1.8 25}
} -match glob -result {*tt.effort.tsv:5: 9 fields where 11 are named}

test effort-kit-1 {effort tables of an unknown kit fail before any run} -body {
    set before [dict get [quince::engine::statistics] processes]
    list [catch {quince::units::efforts nokit tt 1.8 25} message] $message \
        [expr {[dict get [quince::engine::statistics] processes] - $before}]
} -result {1 {unknown kit nokit (known: sky130A, ihp-sg13g2, asap7)} 0}

# unit fit

# A natural spline in supply on the grid's supplies, cubic up to 1.6 V and
# again after it, with no curvature at 1.4 and 1.95 V, so a natural spline
# through its values on the grid is the function itself. The same holds in
# temperature on -40, 25 and 125 C.
namespace eval units_test {
    variable vdds {1.4 1.5 1.6 1.8 1.9 1.95}
    variable temps {-40 25 125}
    variable share 0.6
}

proc units_test::in_supply {vdd} {
    set knee [expr {max(0.0, $vdd - 1.6)}]
    return [expr {pow($vdd - 1.4, 3) - 0.55 / 0.35 * pow($knee, 3)}]
}

proc units_test::in_supply_slope {vdd} {
    set knee [expr {max(0.0, $vdd - 1.6)}]
    return [expr {3.0 * pow($vdd - 1.4, 2) - 3.0 * 0.55 / 0.35 * pow($knee, 2)}]
}

proc units_test::in_temp {temp} {
    set u [expr {($temp + 40) / 100.0}]
    set knee [expr {max(0.0, $u - 0.65)}]
    return [expr {pow($u, 3) - 1.65 * pow($knee, 3)}]
}

proc units_test::in_temp_slope {temp} {
    set u [expr {($temp + 40) / 100.0}]
    set knee [expr {max(0.0, $u - 0.65)}]
    return [expr {(3.0 * pow($u, 2) - 3.0 * 1.65 * pow($knee, 2)) / 100.0}]
}

proc units_test::surface {vdd temp} {
    set f [in_supply $vdd]
    set g [in_temp $temp]
    return [expr {0.3 + 2.0 * $f + 0.5 * $g + 1.5 * $f * $g}]
}

proc units_test::vm {vdd temp} {
    return [expr {0.44 * $vdd + 0.0004 * $temp}]
}

# Every figure of a made-up grid point from the surface: times as its
# exponential, delays as that after the ramp's travel to Vm, charges and
# Vm as plain values. The 5 ns row's fall delays come out negative.
proc units_test::fit_point {vdd temp {shape units_test::surface}} {
    variable share
    set value [{*}$shape $vdd $temp]
    set vm [vm $vdd $temp]
    set slews {1e-11 5e-09}
    set point [dict create vdd $vdd temp $temp process tt efforts {0 1 4} \
        Qg [expr {(4.0 + $value) * 1e-15}] \
        gate [dict create rise [expr {(4.1 + $value) * 1e-15}] fall [expr {(3.9 + $value) * 1e-15}]] \
        gate_spread [expr {(1.0 + $value) * 1e-4}] Vm $vm \
        leakage [dict create 0 [expr {1e-13 * exp($value)}] 1 [expr {1e-12 * exp(0.5 * $value)}]]]
    dict set point gate_loaded efforts {0 1 4 16}
    foreach table {ramp driven gate_loaded} columns {{0 1 2} {0 1 2} {0 1 2 3}} lift {0.0 0.0 0.05} {
        foreach edge {rise fall} shift {0.0 0.25} {
            set input_edge [dict get {rise fall fall rise} $edge]
            set axis $slews
            if {$table eq "driven"} {
                set axis [lmap slew $slews {expr {$slew * 0.8 * exp(0.1 * $value)}}]
            }
            set entries [dict create axis $axis slew $slews]
            foreach quantity {transition delay charge} {
                set lines {}
                set row 0
                foreach slew $axis {
                    set line {}
                    foreach column $columns {
                        set offset [expr {$lift + $shift + 0.1 * $row + 0.2 * $column}]
                        switch $quantity {
                            transition {
                                lappend line [expr {2e-11 * exp($value + $offset)}]
                            }
                            delay {
                                set travel [quince::taper::ramp_travel $slew $share $vm $vdd $input_edge]
                                lappend line [expr {1e-11 * exp($value + $offset) + $travel}]
                            }
                            charge {
                                lappend line [expr {1e-15 * ($value + $offset - 1.0)}]
                            }
                        }
                    }
                    lappend lines $line
                    incr row
                }
                dict set entries $quantity $lines
            }
            dict set point $table $edge $entries
        }
    }
    set unit {}
    foreach slew {0.01 5} {
        foreach name $quince::units::unit_charges offset {0 1 2 3 4 5} {
            dict set unit $slew $name [expr {($value + $offset) * 1e-15}]
        }
    }
    dict set point unit $unit
    return $point
}

proc units_test::fit {{vdds ""} {temps ""} {shape units_test::surface}} {
    variable share
    if {$vdds eq ""} {
        set vdds $units_test::vdds
    }
    if {$temps eq ""} {
        set temps $units_test::temps
    }
    set points {}
    foreach vdd $vdds {
        foreach temp $temps {
            lappend points [fit_point $vdd $temp $shape]
        }
    }
    set fit [quince::units::build_fit $points [dict create rise $share fall $share]]
    dict set fit kit sky130A
    dict set fit grid tt-test
    dict set fit command "units.test"
    return $fit
}

# the largest relative difference of two dicts' figures, as fitted
proc units_test::largest_difference {fit values truth} {
    set largest 0.0
    dict for {key value} $values {
        set expected [quince::units::figure_value $truth $key]
        set scale [expr {max(abs($expected), [string match *charge* $key] || [lindex $key 0] eq "unit" ? 1e-15 : 0.0)}]
        set largest [expr {max($largest, abs($value - $expected) / $scale)}]
    }
    return $largest
}

# design review 20
test fit-spline-1 {the fit gives a natural spline surface off the grid in both axes and in the last intervals} -body {
    set fit [quince::units::prepare [units_test::fit]]
    set corners [lmap vdd {1.4 1.95} {lmap temp {-40 125} {format %.6f [units_test::surface $vdd $temp]}}]
    set distinct [llength [lsort -unique [concat {*}$corners]]]
    set largest 0.0
    foreach point {{1.45 0} {1.925 100} {1.55 -10} {1.7 60} {1.925 -30}} {
        lassign $point vdd temp
        set values [quince::units::evaluate $fit $vdd $temp]
        set largest [expr {max($largest, [units_test::largest_difference $fit $values [units_test::fit_point $vdd $temp]])}]
    }
    list $distinct [expr {$largest < 1e-9}] [llength [dict keys [dict get $fit forms]]]
} -result {4 1 143}

test fit-spline-2 {past the grid the fit goes on along the natural spline's end slope} -body {
    set fit [quince::units::prepare [units_test::fit]]
    set key {ramp rise charge 1 2}
    set offset [expr {0.1 + 0.2 * 2 - 1.0}]
    set results {}
    foreach {vdd temp edge_vdd edge_temp} {2.0 25 1.95 25 1.3 125 1.4 125 1.8 130 1.8 125 1.8 -50 1.8 -40} {
        set value [dict get [quince::units::evaluate $fit $vdd $temp] $key]
        set f [units_test::in_supply $edge_vdd]
        set g [units_test::in_temp $edge_temp]
        set slope_v [expr {(2.0 + 1.5 * $g) * [units_test::in_supply_slope $edge_vdd]}]
        set slope_t [expr {(0.5 + 1.5 * $f) * [units_test::in_temp_slope $edge_temp]}]
        set line [expr {[units_test::surface $edge_vdd $edge_temp] + $offset
            + $slope_v * ($vdd - $edge_vdd) + $slope_t * ($temp - $edge_temp)}]
        lappend results [expr {abs($value * 1e15 - $line) < 1e-9}]
    }
    set results
} -result {1 1 1 1}

test fit-spline-3 {at a grid point the fit gives its figures back} -body {
    set fit [quince::units::prepare [units_test::fit]]
    set values [quince::units::evaluate $fit 1.6 25]
    expr {[units_test::largest_difference $fit $values [units_test::fit_point 1.6 25]] < 1e-12}
} -result 1

test fit-response-1 {a delay below zero at the 5 ns row is fitted through a positive response} -body {
    set fit [units_test::fit]
    set key {ramp fall delay 1 0}
    set index [expr {2 * 3 + 1}]
    set delay [lindex [dict get $fit figures $key] $index]
    set vm [lindex [dict get $fit figures Vm] $index]
    set travel [quince::taper::ramp_travel 5e-09 0.6 $vm 1.6 rise]
    set response [expr {exp([quince::units::transform $fit $key $index])}]
    set back [dict get [quince::units::evaluate [quince::units::prepare $fit] 1.6 25] $key]
    list [expr {$delay < 0}] [expr {$response > 0}] [expr {abs($response - ($delay - $travel)) < 1e-9 * $response}] \
        [expr {abs($back - $delay) < 1e-9 * abs($delay)}]
} -result {1 1 1 1}

test fit-response-2 {a delay whose response is not above zero fails in one line naming it} -body {
    set fit [units_test::fit]
    set key {ramp fall delay 1 0}
    set index [expr {2 * 3 + 1}]
    set vm [lindex [dict get $fit figures Vm] $index]
    set travel [quince::taper::ramp_travel 5e-09 0.6 $vm 1.6 rise]
    dict set fit figures $key [lreplace [dict get $fit figures $key] $index $index [expr {$travel - 1e-12}]]
    units_test::one_line {quince::units::prepare $fit}
} -result {the ramp fall delay at slew 5 ns, effort 0 at 1.6 V 25 C has a response of -1 ps after the ramp's travel to Vm, which is not above zero, so it cannot be fitted}

test fit-log-1 {a transition of zero fails in one line naming it} -body {
    set fit [units_test::fit]
    set key {driven rise axis 0}
    dict set fit figures $key [lreplace [dict get $fit figures $key] 4 4 0.0]
    units_test::one_line {quince::units::prepare $fit}
} -result {the driven rise axis at slew 0.01 ns at 1.5 V 25 C is 0.0, not above zero, so its logarithm cannot be fitted}

test fit-rows-1 {points whose driven tables have other rows are refused} -body {
    set points {}
    foreach vdd {1.4 1.6 1.8} {
        foreach temp {-40 25 125} {
            set point [units_test::fit_point $vdd $temp]
            if {$vdd == 1.6 && $temp == 25} {
                dict set point driven fall slew {1e-11 1.5e-08}
            }
            lappend points $point
        }
    }
    units_test::one_line {quince::units::build_fit $points {rise 0.6 fall 0.6}}
} -result {the driven fall table has rows at slews 1e-11 1.5e-08 at 1.6 V 25 C and 1e-11 5e-09 at the grid's first point}

test fit-rows-2 {a grid missing one point is refused} -body {
    set points {}
    foreach vdd {1.4 1.6 1.8} {
        foreach temp {-40 25 125} {
            if {$vdd != 1.8 || $temp != 125} {
                lappend points [units_test::fit_point $vdd $temp]
            }
        }
    }
    units_test::one_line {quince::units::build_fit $points {rise 0.6 fall 0.6}}
} -result {the unit grid has 0 points at 1.8 V 125 C, where one is needed}

test fit-union-1 {the driven rows of a grid are the union of its points' rows} -body {
    set points [list [dict create driven {rise {slew {1e-11 5e-09}}}] [dict create driven {rise {slew {1e-11 5e-09 1.5e-08}}}] \
        [dict create driven {rise {slew {1e-11 5.000000000001e-09}}}]]
    list [quince::units::driven_union $points] [quince::units::missing_slews {1e-11 5e-09} {1.5e-08 4.5e-08 5e-09}]
} -result {{1e-11 5e-09 1.5e-08} {1.5e-08 4.5e-08}}

# fit file

test fit-file-1 {a written fit reads back with every figure} -body {
    set fit [units_test::fit]
    set path [file join $units_test::scratch tt.fit]
    quince::write_file $path [quince::units::format_fit $fit]
    set back [quince::units::read_fit $path]
    set same 1
    dict for {key values} [dict get $fit figures] {
        foreach first [dict get $back figures $key] second $values {
            if {$first != $second} {
                set same 0
            }
        }
    }
    list $same [dict get $back grid] [dict get $back command] [dict get $back vdds] [dict get $back rows driven rise]
} -result {1 tt-test units.test {1.4 1.5 1.6 1.8 1.9 1.95} {1e-11 5e-9}}

proc units_test::fit_file {} {
    set path [file join $units_test::scratch tt.fit]
    quince::write_file $path [quince::units::format_fit [units_test::fit]]
    return $path
}

test fit-file-2 {a missing figure fails in one line} -body {
    set path [units_test::fit_file]
    set text [quince::read_file $path]
    regsub -line {^figure\tdriven fall delay 1 2\t.*\n} $text "" text
    quince::write_file $path $text
    units_test::one_line {quince::units::read_fit $path}
} -match glob -result {*tt.fit holds no figure driven fall delay 1 2}

test fit-file-3 {a garbled value fails in one line} -body {
    set path [units_test::fit_file]
    set text [quince::read_file $path]
    regsub -line {^(figure\tVm\tlinear\t[^\t]+\t)[^\t]+} $text {\1O.61} text
    quince::write_file $path $text
    units_test::one_line {quince::units::read_fit $path}
} -match glob -result {*tt.fit:* Vm is not a number: 'O.61'}

test fit-file-4 {a figure short of a value fails in one line} -body {
    set path [units_test::fit_file]
    set text [quince::read_file $path]
    regsub -line {^(figure\tQg\tlinear.*)\t[^\t]+$} $text {\1} text
    quince::write_file $path $text
    units_test::one_line {quince::units::read_fit $path}
} -match glob -result {*tt.fit: figure Qg has 17 values for 18 grid points}

test fit-file-5 {a missing fit fails in one line naming the command that writes it} -body {
    units_test::one_line {quince::units::fitted sky130A tt 1.65 100 {{1.2 1.3 1.4} {-40 25 125}} $units_test::scratch}
} -match glob -result {no unit fit at *.fit (run quince units -kit sky130A -process tt -vdd "1.2 1.3 1.4" -temp "-40 25 125")}

test fit-file-6 {a fit file without its grid line fails} -body {
    set path [units_test::fit_file]
    set text [quince::read_file $path]
    regsub -line {^grid\t.*\n} $text "" text
    quince::write_file $path $text
    units_test::one_line {quince::units::read_fit $path}
} -match glob -result {*tt.fit holds no grid line}

test fit-file-7 {a fit through 150 C says so in a comment and reads back with every figure} -body {
    set fit [units_test::fit {1.4 1.6 1.8} {-40 25 150}]
    set path [file join $units_test::scratch hot.fit]
    quince::write_file $path [quince::units::format_fit $fit]
    set back [quince::units::read_fit $path]
    set same 1
    dict for {key values} [dict get $fit figures] {
        foreach first [dict get $back figures $key] second $values {
            if {$first != $second} {
                set same 0
            }
        }
    }
    list [regexp -all -inline -line {^# extrapolated: .*$} [quince::read_file $path]] $same [dict get $back temps]
} -result {{{# extrapolated: temperature 150 C lies 25 C above the -40 to 125 C range of the unit grids}} 1 {-40 25 150}}

test fit-file-8 {a fit from -40 to 125 C has no extrapolated line} -body {
    regexp {extrapolated} [quince::units::format_fit [units_test::fit {1.4 1.6 1.8} {-40 25 125}]]
} -result 0

test fit-gate-1 {a fit file without the gate-loaded table is refused in one line} -body {
    set path [units_test::fit_file]
    set text [quince::read_file $path]
    regsub -all -line {^(gate_efforts|rows\tgate_loaded|figure\tgate_loaded )[^\n]*\n} $text "" text
    quince::write_file $path $text
    units_test::one_line {quince::units::read_fit $path}
} -match glob -result {*tt.fit holds no gate-loaded table (run quince units again)}

test fit-gate-2 {a fit file short of one gate-loaded figure is refused in one line} -body {
    set path [units_test::fit_file]
    set text [quince::read_file $path]
    regsub -line {^figure\tgate_loaded rise delay 1 3\t.*\n} $text "" text
    quince::write_file $path $text
    units_test::one_line {quince::units::read_fit $path}
} -match glob -result {*tt.fit holds no figure gate_loaded rise delay 1 3}

test fit-gate-3 {a grid point without the gate-loaded table is refused before the fit} -body {
    set points {}
    foreach vdd {1.4 1.6 1.8} {
        foreach temp {-40 25 125} {
            set point [units_test::fit_point $vdd $temp]
            if {$vdd == 1.6 && $temp == 25} {
                set point [dict remove $point gate_loaded]
            }
            lappend points $point
        }
    }
    units_test::one_line {quince::units::build_fit $points {rise 0.6 fall 0.6}}
} -result {the unit grid has no gate-loaded table at 1.6 V 25 C}

# the largest relative difference of a gate-loaded table against the truth
proc units_test::gate_difference {fitted truth} {
    set largest 0.0
    foreach edge {rise fall} {
        foreach quantity {axis slew transition delay charge} {
            foreach first [concat {*}[dict get $fitted gate_loaded $edge $quantity]] \
                second [concat {*}[dict get $truth gate_loaded $edge $quantity]] {
                set scale [expr {$quantity eq "charge" ? 1e-15 : abs($second)}]
                set largest [expr {max($largest, abs($first - $second) / $scale)}]
            }
        }
    }
    return $largest
}

test fit-gate-4 {the fit plays the gate-loaded table back exactly at a grid point} -body {
    set fit [quince::units::prepare [units_test::fit]]
    set fitted [quince::units::assemble $fit 1.6 25 [quince::units::evaluate $fit 1.6 25]]
    set truth [units_test::fit_point 1.6 25]
    list [dict get $fitted gate_loaded efforts] [expr {[units_test::gate_difference $fitted $truth] < 1e-12}]
} -result {{0 1 4 16} 1}

test fit-gate-5 {the fit gives the gate-loaded table off the grid in both axes} -body {
    set fit [quince::units::prepare [units_test::fit]]
    set fitted [quince::units::assemble $fit 1.7 60 [quince::units::evaluate $fit 1.7 60]]
    expr {[units_test::gate_difference $fitted [units_test::fit_point 1.7 60]] < 1e-9}
} -result 1

# design review 11
proc units_test::flagged {vdds temps points} {
    lmap point $points {llength [quince::units::flags $vdds $temps {*}$point]}
}

test fit-flags-1 {a point just past either end of the grid's supplies or temperatures is flagged} -body {
    units_test::flagged $units_test::vdds {0 25 100} {{1.3999 25} {1.9501 25} {1.8 -0.01} {1.8 100.01}}
} -result {1 1 1 1}

test fit-flags-2 {a point just inside the grid is not flagged} -body {
    units_test::flagged $units_test::vdds {0 25 100} {{1.4001 25} {1.9499 25} {1.8 0.01} {1.8 99.99} {1.4 0} {1.95 100}}
} -result {0 0 0 0 0 0}

test fit-flags-3 {a point just past -40 or 125 C is flagged inside a wider grid, one just inside is not} -body {
    units_test::flagged $units_test::vdds {-55 25 150} {{1.8 -40.01} {1.8 125.01} {1.8 -39.99} {1.8 124.99}}
} -result {1 1 0 0}

test fit-flags-4 {a flag names what lies outside and by how much} -body {
    join [quince::units::flags $units_test::vdds $units_test::temps 1.8 130] \n
} -result {temperature 130 C lies 5 C above the unit grid's temperatures of -40 to 125 C, so the unit figures are extrapolated linearly from the fit's end
temperature 130 C lies 5 C above the -40 to 125 C range of the unit grids}

test fit-flags-5 {the fitted tables carry the flags, and none inside the grid} -body {
    set fit [quince::units::prepare [units_test::fit]]
    set inside [quince::units::assemble $fit 1.65 100 [quince::units::evaluate $fit 1.65 100]]
    set outside [quince::units::assemble $fit 1.35 100 [quince::units::evaluate $fit 1.35 100]]
    list [dict get $inside flags] [llength [dict get $outside flags]] [llength [dict get $outside driven fall axis]]
} -result {{} 1 2}

test fit-flags-6 {-40 and 125 C are inside the kits' range, -40.1 and 125.1 C are flagged} -body {
    lmap temp {-40 125 -40.1 125.1} {quince::units::temp_flag $temp}
} -result {{} {} {temperature -40.1 C lies 0.1 C below the -40 to 125 C range of the unit grids} {temperature 125.1 C lies 0.1 C above the -40 to 125 C range of the unit grids}}

test fit-flags-7 {a garbled or empty temperature fails in one line} -body {
    list [units_test::one_line {quince::units::temp_flag hot}] [units_test::one_line {quince::units::temp_flags {25 {}}}]
} -result {{temperature is not a number: 'hot'} {temperature is not a number: ''}}

test fit-grid-1 {a one-temperature grid to fit and a two-supply grid option are refused in one line before any run} -body {
    set before [dict get [quince::engine::statistics] processes]
    set first [units_test::one_line {quince::units::measure sky130A tt {1.6 1.8 1.95} {25}}]
    set second [units_test::one_line {quince::units::grid_option sky130A units {1.6 1.8/-40 25 125}}]
    list $first $second [expr {[dict get [quince::engine::statistics] processes] - $before}]
} -result {{a unit grid needs three supplies and three temperatures at least, because a spline needs three points, not 3 and 1} {a unit grid needs three supplies and three temperatures at least, because a spline needs three points, not 2 and 3} 0}

test fit-grid-2 {the kits' grids read as sorted supplies and temperatures} -body {
    list [quince::units::grid sky130A ci] [lindex [quince::units::grid sky130A release] 1] \
        [quince::units::grid asap7 {{0.8 0.7 0.6} {125 -40 25}}]
} -result {{{1.4 1.5 1.6 1.8 1.9 1.95} {-40 0 25 85 125}} {-40 0 25 85 125} {{0.6 0.7 0.8} {-40 25 125}}}

test fit-grid-3 {a grid given twice a value or of an unknown kit fails} -body {
    list [catch {quince::units::grid sky130A {{1.6 1.60 1.8} {-40 25 125}}} first] $first \
        [catch {quince::units::grid nokit ci} second] $second
} -result {1 {supply 1.6 is given twice} 1 {unknown kit nokit (known: sky130A, ihp-sg13g2, asap7)}}

# hold-out report

# figures that vary in supply as a quartic and linearly in temperature, so
# a temperature spline is exact and the supply spline is not
proc units_test::quartic {vdd temp} {
    return [expr {10.0 * pow($vdd - 1.4, 4) + 0.002 * $temp}]
}

# a natural spline through three points, written out with its one inner
# second derivative
proc units_test::three_point {xs ys x} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    set h0 [expr {$x1 - $x0}]
    set h1 [expr {$x2 - $x1}]
    set m [expr {3.0 * (($y2 - $y1) / $h1 - ($y1 - $y0) / $h0) / ($h0 + $h1)}]
    if {$x <= $x1} {
        return [expr {$m * pow($x - $x0, 3) / (6.0 * $h0) + $y0 / $h0 * ($x1 - $x) + ($y1 / $h0 - $m * $h0 / 6.0) * ($x - $x0)}]
    }
    return [expr {$m * pow($x2 - $x, 3) / (6.0 * $h1) + ($y1 / $h1 - $m * $h1 / 6.0) * ($x2 - $x) + $y2 / $h1 * ($x - $x1)}]
}

test fit-holdout-1 {the hold-out error of Qg and of a transition is that of the written-out spline at the dropped line} -body {
    set vdds {1.4 1.6 1.8 1.95}
    set fit [units_test::fit $vdds {-40 25 125} units_test::quartic]
    set result [quince::units::holdout [quince::units::prepare $fit]]
    set qg {}
    set transition {}
    foreach dropped {1.6 1.8} {
        set kept [lsearch -all -inline -not -exact $vdds $dropped]
        set spline [units_test::three_point $kept [lmap vdd $kept {units_test::quartic $vdd 0}] $dropped]
        set exact [units_test::quartic $dropped 0]
        lappend qg [expr {$spline - $exact}]
        lappend transition [expr {100.0 * (exp($spline - $exact) - 1.0)}]
    }
    set worst_qg [expr {abs([lindex $qg 0]) >= abs([lindex $qg 1]) ? [lindex $qg 0] : [lindex $qg 1]}]
    set worst_transition [expr {abs([lindex $transition 0]) >= abs([lindex $transition 1]) ? [lindex $transition 0] : [lindex $transition 1]}]
    set got_qg [dict get $result worst Qg error]
    set got_transition [dict get $result worst {ramp rise transition} error]
    puts [format "hold-out Qg %.6g fC against %.6g, transition %.6g %% against %.6g" $got_qg $worst_qg $got_transition $worst_transition]
    list [dict get $result dropped] [expr {abs($got_qg - $worst_qg) < 1e-9}] \
        [expr {abs($got_transition - $worst_transition) < 1e-9}] [expr {abs($worst_qg) > 1e-3}]
} -result {{vdds {1.6 1.8} temps {}} 1 1 1}

test fit-holdout-2 {a grid of five temperatures leaves its interior temperature lines out, with the written-out error} -body {
    set temps {-40 0 25 85 125}
    set shape {apply {{vdd temp} {expr {0.1 * $vdd + 1e-6 * pow($temp + 40, 3)}}}}
    set fit [units_test::fit {1.4 1.6 1.8} $temps $shape]
    set result [quince::units::holdout [quince::units::prepare $fit]]
    set errors {}
    foreach dropped {0 25 85} {
        set kept [lsearch -all -inline -not -exact $temps $dropped]
        set ys [lmap temp $kept {expr {1e-6 * pow($temp + 40, 3)}}]
        set coefficients [math::interpolate::prepare-cubic-splines $kept $ys]
        lappend errors [expr {[math::interpolate::interp-cubic-splines $coefficients $dropped] - 1e-6 * pow($dropped + 40, 3)}]
    }
    set worst 0.0
    foreach error $errors {
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    list [dict get $result dropped] [expr {abs([dict get $result worst Vm error] / 1e3) < 1e-12}] \
        [expr {abs([dict get $result worst Qg error] - $worst) < 1e-9}]
} -result {{vdds {} temps {0 25 85}} 1 1}

test fit-holdout-3 {on three temperatures the report says no temperature line can be left out and names the playback} -body {
    set fit [units_test::fit {1.4 1.6 1.8 1.95} {-40 25 125} units_test::quartic]
    set text [quince::units::format_holdout $fit [quince::units::holdout [quince::units::prepare $fit]]]
    list [string match "*No temperature line can be left out of a grid of 3 temperatures, because a spline needs three points. The unit fit playback at the scaled corners*" $text] \
        [string match "*supply lines left out in turn: 1.6 1.8 V*" $text] [regexp -line {^Qg\tfC\t[-+]} $text]
} -result {1 1 1}

test fit-holdout-4 {the report says it is not a gate and names the unit grid's proof} -body {
    set fit [units_test::fit {1.4 1.6 1.8 1.95} {-40 25 125} units_test::quartic]
    set text [quince::units::format_holdout $fit [quince::units::holdout [quince::units::prepare $fit]]]
    string match "*This refit is a report and not a gate*The gate is the unit grid's proof, which make grids writes to grids/sky130A/units.tcl*" $text
} -result 1

test fit-gate-6 {the hold-out reports the gate-loaded table's figures} -body {
    set fit [units_test::fit {1.4 1.6 1.8 1.95} {-40 25 125} units_test::quartic]
    set result [quince::units::holdout [quince::units::prepare $fit]]
    lmap name {{gate_loaded rise transition} {gate_loaded fall delay} {gate_loaded rise charge}} {
        dict get $result worst $name unit
    }
} -result {% % fC}

test fit-worse-1 {the worse of two errors is kept in either order, and the first on a tie} -body {
    set small {error -0.4 where a}
    set large {error 0.5 where b}
    list [dict get [quince::units::worse $small $large] where] [dict get [quince::units::worse $large $small] where] \
        [dict get [quince::units::worse {error 0.5 where c} $large] where] [dict get [quince::units::worse "" $small] where]
} -result {b b c a}

# unit fit playback

proc units_test::playback_point {} {
    return [units_test::fit_point 1.65 100]
}

# one entry of a table set to a value, with the bound at measured
proc units_test::set_entry {point table edge quantity row column value} {
    set lines [dict get $point $table $edge $quantity]
    lset lines $row $column $value
    dict set point $table $edge $quantity $lines
    return $point
}

proc units_test::judged {results name} {
    foreach result $results {
        if {[dict get $result name] eq $name} {
            return $result
        }
    }
    error "no result $name"
}

test fit-playback-1 {an error just past 5 % misses and one just inside passes} -body {
    set measured [units_test::set_entry [units_test::playback_point] ramp rise transition 0 1 100e-12]
    set results {}
    foreach fitted_value {105.01e-12 104.99e-12 94.99e-12 95.01e-12} {
        set fitted [units_test::set_entry $measured ramp rise transition 0 1 $fitted_value]
        lappend results [dict get [units_test::judged [quince::units::playback_compare $fitted $measured] "unit fit ramp rise transition"] pass]
    }
    set results
} -result {0 1 0 1}

test fit-playback-2 {an error just past 2 ps on a short delay misses and one just inside passes} -body {
    set measured [units_test::set_entry [units_test::playback_point] driven fall delay 1 0 20e-12]
    set results {}
    foreach fitted_value {22.01e-12 21.99e-12 17.99e-12 18.01e-12} {
        set fitted [units_test::set_entry $measured driven fall delay 1 0 $fitted_value]
        lappend results [dict get [units_test::judged [quince::units::playback_compare $fitted $measured] "unit fit driven fall delay"] pass]
    }
    set results
} -result {0 1 0 1}

test fit-playback-3 {of two rows with unequal errors the worse is reported, in either order} -body {
    set measured [units_test::playback_point]
    set results {}
    foreach {first second} {1.04 1.045 1.045 1.04} {
        set fitted $measured
        foreach row {0 1} factor [list $first $second] {
            set value [lindex [dict get $measured ramp fall transition] $row 2]
            set fitted [units_test::set_entry $fitted ramp fall transition $row 2 [expr {$value * $factor}]]
        }
        set result [units_test::judged [quince::units::playback_compare $fitted $measured] "unit fit ramp fall transition"]
        lappend results [format %.2f [dict get $result value]] [lindex [dict get $result line] 3]
    }
    set results
} -result {0.90 5 0.90 0.01}

test fit-playback-4 {every table, edge and time gets a judged result, and charges are reported} -body {
    set measured [units_test::playback_point]
    set results [quince::units::playback_compare $measured $measured]
    list [llength $results] [llength [lsearch -all [lmap result $results {dict get $result judged}] 1]] \
        [lindex [quince::gates::format_results $results] 0]
} -result {20 14 0}

test fit-playback-5 {a missing figure, a short row and a garbled entry fail} -body {
    set measured [units_test::playback_point]
    set fitted [dict remove $measured driven]
    set short $measured
    dict set short ramp rise delay [list [lrange [lindex [dict get $measured ramp rise delay] 0] 0 1] [lindex [dict get $measured ramp rise delay] 1]]
    set garbled [units_test::set_entry $measured ramp fall charge 1 1 fast]
    list [units_test::one_line {quince::units::playback_compare $fitted $measured}] \
        [units_test::one_line {quince::units::playback_compare $short $measured}] \
        [units_test::one_line {quince::units::playback_compare $garbled $measured}]
} -result {{the fitted figures have no driven} {the ramp rise delay at slew 1e-11 s has 2 fitted and 3 measured entries for 3 efforts} {fitted ramp fall charge is not a number: 'fast'}}

test fit-playback-6 {a measured row the fit lacks fails, and empty tables have nothing to judge} -body {
    set measured [units_test::playback_point]
    set fitted $measured
    dict set fitted driven rise slew {1e-11 1.5e-08}
    set empty $measured
    foreach table {ramp driven gate_loaded} {
        foreach edge {rise fall} {
            dict set empty $table $edge {axis {} slew {} transition {} delay {} charge {}}
        }
    }
    list [units_test::one_line {quince::units::playback_compare $fitted $measured}] \
        [units_test::one_line {quince::units::playback_compare $empty $empty}]
} -result {{the fitted driven rise table has no row at slew 5e-09 s, which the measured one holds} {the unit fit playback has nothing to judge}}

cleanupTests
namespace delete units_test
