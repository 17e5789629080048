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

cleanupTests
namespace delete units_test
