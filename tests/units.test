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

cleanupTests
namespace delete units_test
