package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval unitpoints_test {
    variable top [quince::root]
    variable build [file join $top build]
    variable scratch [file join $build tests unitpoints]
    file delete -force $scratch
    file mkdir $scratch
    variable unit sky130_fd_sc_hd__inv_1
    variable runs {}

    if {![file exists [file join $build extracted $unit.spice]]} {
        quince::extract::cell sky130A $unit $build
    }

    # bin/quince units at one point, run once from the top of the project
    # so that it writes to build/units and uses build/cache
    proc run {vdd temp} {
        variable top
        variable runs
        variable scratch
        set key [list $vdd $temp]
        if {![dict exists $runs $key]} {
            set errors [file join $scratch stderr.txt]
            set here [pwd]
            cd $top
            set status [catch {exec tclsh [file join $top bin quince] units -kit sky130A -vdd $vdd -temp $temp \
                -jobs 2 -cache build/cache 2> $errors} output]
            cd $here
            if {$status} {
                error "quince units at $vdd V $temp C failed: $output"
            }
            dict set runs $key [dict create output $output errors [quince::read_file $errors]]
        }
        return [dict get $runs $key]
    }

    proc table {vdd temp} {
        variable build
        lassign [quince::units::axes $vdd $temp] vdds temps
        return [quince::units::table_path sky130A tt $vdds $temps [quince::units::slews sky130A] $build]
    }

    # the printed line of a point as a dict by the header's column names
    proc printed {output vdd temp} {
        set lines [split $output \n]
        set names [regexp -all -inline {\S+ \([^)]*\)} [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == [llength $names] && [lindex $fields 0] == $vdd && [lindex $fields 1] == $temp} {
                set row {}
                foreach name $names field $fields {
                    dict set row [lindex $name 0] $field
                }
                return $row
            }
        }
        error "no printed line at $vdd V $temp C in: $output"
    }

    # the table's row at the least slew
    proc least_row {path} {
        set least ""
        foreach row [quince::units::read_table $path] {
            if {$least eq "" || [dict get $row slew] < [dict get $least slew]} {
                set least $row
            }
        }
        return $least
    }

    proc one_line {script} {
        if {![catch {uplevel 1 $script} message]} {
            error "no failure"
        }
        if {[string first \n $message] >= 0} {
            error "a message of more than one line: $message"
        }
        return $message
    }

    # unit figures with every printed one unequal, the rest at 1 fC or 1 ps
    proc row {vdd temp slew {offset 0.0}} {
        set printed {Qi 5.1234e-15 Qe1 2.5e-15 tfri_rise 1.2345e-11 tfri_fall 9.87e-12 tfre1_rise 2.2e-11 tfre1_fall 1.7e-11}
        set row [dict create vdd $vdd temp $temp slew $slew]
        foreach name $quince::units::columns {
            if {$name in {vdd temp slew}} {
                continue
            }
            if {[dict exists $printed $name]} {
                dict set row $name [expr {[dict get $printed $name] + $offset}]
            } else {
                dict set row $name [expr {[string match Q* $name] ? 1e-15 : 1e-12}]
            }
        }
        return $row
    }

    # made-up unit figures for the points whose benches are not run
    proc fake_point {kit process vdd temp slews args} {
        lmap slew $slews {row $vdd $temp $slew}
    }
}

# printed table

test unitpoints-print-1 {a point prints at its least slew in fC and ps under a header, each figure in its own column} -body {
    quince::units::format_points [list [unitpoints_test::row 1.8 25 0.01]] 1e-9
} -result {vdd (V)  temp (C)  slew (ps)  Qi (fC)  Qe1 (fC)  tfri_rise (ps)  tfri_fall (ps)  tfre1_rise (ps)  tfre1_fall (ps)
    1.8        25       10.0    5.123     2.500           12.35            9.87            22.00            17.00
}

test unitpoints-print-2 {of two slews the least is printed, in either order} -body {
    set fast [unitpoints_test::row 1.8 25 0.01]
    set slow [unitpoints_test::row 1.8 25 5 1e-12]
    lmap rows [list [list $fast $slow] [list $slow $fast]] {
        lindex [split [quince::units::format_points $rows 1e-9] \n] 1
    }
} -result {{    1.8        25       10.0    5.123     2.500           12.35            9.87            22.00            17.00} {    1.8        25       10.0    5.123     2.500           12.35            9.87            22.00            17.00}}

test unitpoints-print-3 {points print one line each, by supply and then temperature} -body {
    set rows [list [unitpoints_test::row 1.8 125 0.01] [unitpoints_test::row 1.6 150 0.01] [unitpoints_test::row 1.8 -40 0.01]]
    lmap line [lrange [split [quince::units::format_points $rows 1e-9] \n] 1 end-1] {lrange $line 0 1}
} -result {{1.6 150} {1.8 -40} {1.8 125}}

test unitpoints-print-4 {a garbled figure or no figure at all fails in one line} -body {
    set row [unitpoints_test::row 1.8 25 0.01]
    dict set row tfre1_fall fast
    list [unitpoints_test::one_line {quince::units::format_points [list $row] 1e-9}] \
        [unitpoints_test::one_line {quince::units::format_points {} 1e-9}]
} -result {{unit figure tfre1_fall is not a number: 'fast'} {no unit figures to print}}

# points too few for a fit

namespace eval unitpoints_test {
    variable few {}

    # a two by three set with the unit benches replaced by made-up figures
    proc few {} {
        variable few
        variable scratch
        if {$few eq ""} {
            set before [dict get [quince::engine::statistics] processes]
            rename ::quince::units::point ::quince::units::point_under_test
            proc ::quince::units::point {args} {
                ::unitpoints_test::fake_point {*}$args
            }
            set status [catch {quince::units::measure_points sky130A tt {1.6 1.8} {-40 25 125} $scratch} written]
            rename ::quince::units::point {}
            rename ::quince::units::point_under_test ::quince::units::point
            if {$status} {
                error $written
            }
            dict set written processes [expr {[dict get [quince::engine::statistics] processes] - $before}]
            set few $written
        }
        return $few
    }
}

test unitpoints-few-1 {two supplies by three temperatures say that no fit was written and why} -body {
    dict get [unitpoints_test::few] report
} -result {No effort tables, unit fit or hold-out report were written, because a fit needs three supplies and three temperatures at least (a spline needs three points), and these points have 2 supplies and 3 temperatures.
}

test unitpoints-few-2 {two supplies by three temperatures write no fit, hold-out or effort tables} -body {
    unitpoints_test::few
    set slews [quince::units::slews sky130A]
    set paths [list [quince::units::fit_path sky130A tt {1.6 1.8} {-40 25 125} $slews $unitpoints_test::scratch] \
        [quince::units::holdout_path sky130A tt {1.6 1.8} {-40 25 125} $slews $unitpoints_test::scratch] \
        [quince::units::effort_path sky130A tt {1.6 1.8} {-40 25 125} $slews $unitpoints_test::scratch]]
    lmap path $paths {file exists $path}
} -result {0 0 0}

test unitpoints-few-3 {two supplies by three temperatures write the table of every point and slew} -body {
    set written [unitpoints_test::few]
    set rows [quince::units::read_table [dict get $written table]]
    list [dict get $written files] [llength $rows] [lsort -unique [lmap row $rows {dict get $row vdd}]] \
        [dict get $written processes]
} -match glob -result {*/units/sky130A/tt-*.tsv 78 {1.6 1.8} 0}

test unitpoints-fits-1 {three by three fits, two by three and three by two do not} -body {
    list [quince::units::fits {1.6 1.7 1.8} {-40 25 125}] [quince::units::fits {1.6 1.8} {-40 25 125}] \
        [quince::units::fits {1.6 1.7 1.8} {-40 25}]
} -result {1 0 0}

test unitpoints-fits-2 {three by three goes to the fit with its sorted grid and lists its four files} -body {
    rename ::quince::units::measure ::quince::units::measure_under_test
    proc ::quince::units::measure {kit process vdds temps build command} {
        dict create table $vdds/$temps.tsv efforts e.tsv fit f.fit holdout h.txt report "" rows {}
    }
    set status [catch {quince::units::measure_points sky130A tt {1.8 1.6 1.7} {125 -40 25} $unitpoints_test::scratch} written]
    rename ::quince::units::measure {}
    rename ::quince::units::measure_under_test ::quince::units::measure
    if {$status} {
        error $written
    }
    dict get $written files
} -result {{1.6 1.7 1.8/-40 25 125.tsv} e.tsv f.fit h.txt}

# garbled options

proc unitpoints_test::refused {options} {
    set before [dict get [quince::engine::statistics] processes]
    set message [one_line {quince::command::units [concat -kit sky130A $options]}]
    list $message [expr {[dict get [quince::engine::statistics] processes] - $before}]
}

test unitpoints-option-1 {a supply of abc fails in one line before any run} -body {
    unitpoints_test::refused {-vdd abc -temp 25}
} -result {{supply abc is not a number} 0}

test unitpoints-option-2 {a temperature of abc fails in one line before any run} -body {
    unitpoints_test::refused {-vdd 1.8 -temp abc}
} -result {{temperature abc is not a number} 0}

test unitpoints-option-3 {an empty supply fails in one line before any run} -body {
    unitpoints_test::refused {-vdd {} -temp 25}
} -result {{option -vdd is required, or -grid} 0}

test unitpoints-option-4 {a blank temperature fails in one line before any run} -body {
    unitpoints_test::refused {-vdd 1.8 -temp { }}
} -result {{no temperature given} 0}

test unitpoints-option-5 {a supply list with an open brace fails in one line before any run} -body {
    lassign [unitpoints_test::refused [list -vdd "\{1.8" -temp 25]] message processes
    list [expr {$message eq "the supplies '\{1.8' are not a list"}] $processes
} -result {1 0}

# one point measured

test unitpoints-point-1 {1.80 V 25 C prints the table's Qi, Qe1, tfri and tfre1 at its least slew} -body {
    set run [unitpoints_test::run 1.80 25]
    set printed [unitpoints_test::printed [dict get $run output] 1.8 25]
    set row [unitpoints_test::least_row [unitpoints_test::table 1.80 25]]
    set results {}
    foreach {name scale half} {Qi 1e15 0.0005 Qe1 1e15 0.0005 tfri_rise 1e12 0.005 tfri_fall 1e12 0.005 tfre1_rise 1e12 0.005 tfre1_fall 1e12 0.005} {
        set table [expr {[dict get $row $name] * $scale}]
        puts [format "1.80 V 25 C %s printed %s, table %.6g" $name [dict get $printed $name] $table]
        lappend results [expr {abs([dict get $printed $name] - $table) <= $half * 1.0001}]
    }
    set results
} -result {1 1 1 1 1 1}

# Qi within its printed rounding, so fC against pC fails, and the rise and
# fall figures far enough apart that a swapped pair fails point-1
test unitpoints-point-2 {the printed Qi is the table's in fC, and tfri and tfre1 differ by edge} -body {
    set run [unitpoints_test::run 1.80 25]
    set printed [unitpoints_test::printed [dict get $run output] 1.8 25]
    set row [unitpoints_test::least_row [unitpoints_test::table 1.80 25]]
    list [expr {abs([dict get $printed Qi] * 1e-15 - [dict get $row Qi]) <= 0.0005e-15}] \
        [expr {abs([dict get $row tfri_rise] - [dict get $row tfri_fall]) > 0.01e-12}] \
        [expr {abs([dict get $row tfre1_rise] - [dict get $row tfre1_fall]) > 0.01e-12}]
} -result {1 1 1}

test unitpoints-point-3 {a single point says that no fit was written and writes none} -body {
    set run [unitpoints_test::run 1.80 25]
    set fit [quince::units::fit_path sky130A tt 1.8 25 [quince::units::slews sky130A] $unitpoints_test::build]
    list [string match "*No effort tables, unit fit or hold-out report were written,*these points have 1 supply and 1 temperature.*" [dict get $run output]] \
        [file exists $fit]
} -result {1 0}

test unitpoints-point-4 {a point at 25 C is flagged neither on stderr nor in the table} -body {
    set run [unitpoints_test::run 1.80 25]
    list [regexp {extrapolated} [dict get $run errors]] [regexp {extrapolated} [quince::read_file [unitpoints_test::table 1.80 25]]]
} -result {0 0}

# one point outside the kits' range

test unitpoints-hot-1 {a point at 150 C is flagged on stderr} -body {
    set run [unitpoints_test::run 1.80 150]
    regexp -all -inline -line {^quince: extrapolated: .*$} [dict get $run errors]
} -result {{quince: extrapolated: temperature 150 C lies 25 C above the -40 to 125 C range of the unit grids}}

test unitpoints-hot-2 {a point at 150 C is flagged in its table, which reads back} -body {
    unitpoints_test::run 1.80 150
    set path [unitpoints_test::table 1.80 150]
    list [regexp -all -inline -line {^# extrapolated: .*$} [quince::read_file $path]] \
        [lsort -unique [lmap row [quince::units::read_table $path] {dict get $row temp}]]
} -result {{{# extrapolated: temperature 150 C lies 25 C above the -40 to 125 C range of the unit grids}} 150}

cleanupTests
namespace delete unitpoints_test
