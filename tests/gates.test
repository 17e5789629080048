package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval gates_test {
    variable scratch [file join [quince::root] build tests gates]
    file delete -force $scratch
    file mkdir $scratch
}

test gates-ratio-1 {just past the factor fails, in both orders} -body {
    list [dict get [quince::gates::ratio q 1.2501 1.0 1.25] pass] [dict get [quince::gates::ratio q 1.0 1.2501 1.25] pass]
} -result {0 0}

test gates-ratio-2 {just inside the factor passes, in both orders} -body {
    list [dict get [quince::gates::ratio q 1.2499 1.0 1.25] pass] [dict get [quince::gates::ratio q 1.0 1.2499 1.25] pass]
} -result {1 1}

test gates-ratio-3 {a factor of two is caught} -body {
    dict get [quince::gates::ratio q 4.66e-15 2.33e-15 1.25] pass
} -result 0

test gates-ratio-4 {a garbled figure fails} -body {
    quince::gates::ratio q 1.0 abc 1.25
} -returnCodes error -result "gate q: 'abc' is not a number"

test gates-ratio-5 {a figure of the wrong sign fails rather than passing} -body {
    quince::gates::ratio q -1.0 -1.0 1.25
} -returnCodes error -result "gate q: -1.0 is not positive, so no ratio can be judged"

test gates-ratio-6 {a missing figure fails} -body {
    quince::gates::ratio q "" 1.0 1.25
} -returnCodes error -result "gate q: '' is not a number"

# design review 8
test gates-empty-1 {a corner with nothing to judge fails} -body {
    file mkdir [file join $gates_test::scratch tt_025C_1v80]
    quince::gates::run sky130A tt_025C_1v80 $gates_test::scratch
} -returnCodes error -result "corner tt_025C_1v80 has no chain cell in [file join $gates_test::scratch tt_025C_1v80], so the gates have nothing to judge"

test gates-empty-2 {a corner whose folder is missing fails} -body {
    quince::gates::run sky130A tt_100C_1v65 $gates_test::scratch
} -returnCodes error -match glob -result "corner tt_100C_1v65 has no chain cell *"

test gates-empty-3 {a note without its Liberty file counts for nothing} -body {
    set folder [file join $gates_test::scratch tt_025C_1v80]
    quince::write_file [file join $folder sky130_fd_sc_hd__buf_8.d] "x: y\n# digest 0\n"
    quince::gates::run sky130A tt_025C_1v80 $gates_test::scratch
} -returnCodes error -match glob -result "*nothing to judge"

test gates-empty-4 {chain cells without a merged library fail} -body {
    set folder [file join $gates_test::scratch tt_025C_1v80]
    quince::write_file [file join $folder sky130_fd_sc_hd__buf_8.lib] "library (x) { }\n"
    quince::gates::run sky130A tt_025C_1v80 $gates_test::scratch
} -returnCodes error -match glob -result "no merged library *"

test gates-format-1 {a miss is written as such and counted} -body {
    lassign [quince::gates::format_results [list [quince::gates::ratio a 1.0 1.1 1.25] [quince::gates::ratio b 1.0 2.0 1.25]]] missed text
    list $missed [regexp -all -line {^MISS} $text] [regexp -all -line {^pass} $text]
} -result {1 1 1}

test pending-1 {ordinary rows are read} -body {
    set path [file join $gates_test::scratch pending]
    quince::write_file $path "# a comment\n\nquince:cell:x  not built\nsky130:liberty:y/z/present  left out, 7 % slow\n"
    llength [quince::gates::pending $path]
} -result 2

test pending-2 {an own accuracy gate on the list fails} -body {
    set path [file join $gates_test::scratch pending]
    quince::write_file $path "quince:cell:x  not built\nquince:gate:chain-playback  misses\n"
    quince::gates::pending $path
} -returnCodes error -result "[file join $gates_test::scratch pending]:2: the accuracy gate chain-playback stands on the list"

test pending-3 {signoff's reference or arcs check on the list fails} -body {
    set path [file join $gates_test::scratch pending]
    set results {}
    foreach row {"sky130:reference  median 11 %" "sky130-scaled:arcs:buf_8  slow"} {
        quince::write_file $path "$row\n"
        lappend results [catch {quince::gates::pending $path}]
    }
    set results
} -result {1 1}

test pending-4 {a row without a reason fails} -body {
    set path [file join $gates_test::scratch pending]
    quince::write_file $path "quince:cell:x\n"
    quince::gates::pending $path
} -returnCodes error -result "[file join $gates_test::scratch pending]:1: row quince:cell:x gives no reason"

test pending-later-1 {quince pending prints the later release's three rows} -body {
    set text [quince::command::pending [list -file [file join [quince::root] signoff pending]]]
    lmap key {quince:later:sequential quince:later:sky130_fd_sc_hdll quince:later:sizing} {
        regexp -line "^$key  \\S" $text
    }
} -result {1 1 1}

test pending-5 {a missing list fails} -body {
    quince::gates::pending [file join $gates_test::scratch nothing]
} -returnCodes error -match glob -result "missing file *"

test unloaded-1 {a table taken to no load along its first two loads} -body {
    quince::gates::unloaded {index_1 {0.01 0.1} index_2 {0.001 0.003 0.01} values {{12.0 16.0 30.0} {20.0 25.0 40.0}}}
} -result 10.0

test unloaded-2 {loads that do not increase fail} -body {
    quince::gates::unloaded {index_1 {0.01 0.1} index_2 {0.003 0.003} values {{12.0 16.0} {20.0 25.0}}}
} -returnCodes error -result "loads do not increase: 0.003, 0.003"

test unloaded-3 {a garbled entry fails} -body {
    quince::gates::unloaded {index_1 {0.01} index_2 {0.001 0.003} values {{12.0 x}}}
} -returnCodes error -result "table entry is not a number: 'x'"


# the chain playback's points
test gates-points-1 {grid corners, middle, largest slew at the middle load and the last midpoints} -body {
    quince::gates::playback_points {0.01 0.1 1 5} {0.001 0.01 0.1} {}
} -result {{0.01 0.001} {0.01 0.1} {5 0.001} {5 0.1} {1 0.01} {5 0.01} {3 0.1} {5 0.055}}
test gates-points-2 {the anchor's worst midpoints are added once} -body {
    quince::gates::playback_points {0.01 0.1 1 5} {0.001 0.01 0.1} {{0.055 0.0055} {5 0.1}}
} -result {{0.01 0.001} {0.01 0.1} {5 0.001} {5 0.1} {1 0.01} {5 0.01} {3 0.1} {5 0.055} {0.055 0.0055}}
test gates-points-3 {a table of one load fails} -body {
    quince::gates::playback_points {0.01 0.1} {0.001} {}
} -returnCodes error -result {a table needs two points an axis, not 1}

test gates-worst-1 {worst midpoints read from a note, by table} -body {
    set note [file join $gates_test::scratch cell.d]
    quince::write_file $note "out/x.lib: a\n# worst midpoint A-X delay_rise slew 0.5 load 0.02\n# worst midpoint A-X transition_fall slew 1.2 load 0.3\n"
    quince::gates::worst_midpoints $note
} -result {cell_rise {{0.5 0.02}} fall_transition {{1.2 0.3}}}
test gates-worst-2 {an unknown table in a note fails} -body {
    set note [file join $gates_test::scratch cell.d]
    quince::write_file $note "# worst midpoint A-X energy_rise slew 0.5 load 0.02\n"
    quince::gates::worst_midpoints $note
} -returnCodes error -match glob -result {*unknown table energy_rise*}
test gates-worst-3 {a garbled figure in a note fails} -body {
    set note [file join $gates_test::scratch cell.d]
    quince::write_file $note "# worst midpoint A-X delay_rise slew 0.5x load 0.02\n"
    quince::gates::worst_midpoints $note
} -returnCodes error -match glob -result {*is not a number: '0.5x'}
test gates-scaled-1 {a note names the corner it was scaled from, or none} -body {
    set note [file join $gates_test::scratch cell.d]
    quince::write_file $note "# scaled from tt_025C_1v80\n"
    set first [quince::gates::scaled_from $note]
    quince::write_file $note "# digest abc\n"
    list $first [quince::gates::scaled_from $note]
} -result {tt_025C_1v80 {}}
test gates-playback-1 {a corner without a scaled chain cell has nothing to judge} -body {
    file mkdir [file join $gates_test::scratch tt_100C_1v65]
    quince::gates::playback sky130A tt_100C_1v65 $gates_test::scratch
} -returnCodes error -result "corner tt_100C_1v65 has no scaled chain cell in [file join $gates_test::scratch tt_100C_1v65], so the chain playback has nothing to judge"
test gates-percent-1 {a direct value of zero fails} -body {
    quince::gates::percent 1.0 0.0
} -returnCodes error -result {a direct value of zero cannot be judged in percent}

# chain energy, on synthetic tables and direct figures in pJ
namespace eval gates_test {
    variable power {index_1 {0.01 5} index_2 {0.0005 0.05 1.0} values {{0.010 0.020 0.100} {0.030 0.040 0.200}}}

    # a direct figure at every grid point of the table above, moved by the
    # given error in fJ at one point
    proc direct {edge slew load error} {
        variable power
        set values {}
        foreach s [dict get $power index_1] row [dict get $power values] {
            foreach l [dict get $power index_2] value $row {
                set figure $value
                if {$s == $slew && $l == $load} {
                    set figure [expr {$value - $error * 1e-3}]
                }
                dict set values [quince::sweep::key $s $l] energy_$edge $figure
            }
        }
        return $values
    }

    proc judge {cell direct {name rise_power}} {
        variable power
        set rows {}
        set points [quince::gates::energy_points $power 1e-12]
        quince::gates::energy_table $cell $name $power $points $direct {} 1e-12 7 rows
    }
}

test energy-bound-1 {an error just past 7 fJ misses, one just inside passes, in either sign} -body {
    set results {}
    foreach error {7.001 6.999 -7.001 -6.999} {
        lappend results [dict get [gates_test::judge buf [gates_test::direct rise 5 1.0 $error]] pass]
    }
    set results
} -result {0 1 0 1}

test energy-bound-2 {the figure judged is the table value less the direct one, in fJ} -body {
    set result [gates_test::judge buf [gates_test::direct rise 0.01 0.05 -3.5]]
    list [format %.3f [dict get $result value]] [dict get $result slew] [dict get $result load] [dict get $result pass]
} -result {3.500 0.01 0.05 1}

test energy-worst-1 {two points with unequal errors report the worse, in both orders} -body {
    set results {}
    foreach {first second} {2.0 5.0 5.0 2.0} {
        set direct [gates_test::direct fall 0.01 0.0005 $first]
        dict set direct [quince::sweep::key 5 1.0] energy_fall [expr {0.200 - $second * 1e-3}]
        set result [gates_test::judge buf $direct fall_power]
        lappend results [list [dict get $result slew] [dict get $result load] [format %.1f [dict get $result value]]]
    }
    set results
} -result {{5 1.0 5.0} {0.01 0.0005 5.0}}

test energy-worst-2 {two cells with unequal errors report the worse, in both orders} -body {
    set first [gates_test::judge buf_8 [gates_test::direct rise 5 1.0 7.5]]
    set second [gates_test::judge inv_1 [gates_test::direct rise 5 1.0 -3.0]]
    set results {}
    foreach pair [list [list $first $second] [list $second $first]] {
        set worst [quince::gates::energy_worst $pair]
        lappend results [dict get $worst cell] [dict get $worst pass]
        lassign [quince::gates::format_results $pair] missed
        lappend results $missed
    }
    set results
} -result {buf_8 0 1 buf_8 0 1}

test energy-worst-3 {no result to take the worst of fails} -body {
    quince::gates::energy_worst {}
} -returnCodes error -result {no chain energy result to take the worst of}

test energy-missing-1 {a missing direct energy figure fails} -body {
    set direct [gates_test::direct rise 5 1.0 0.0]
    dict unset direct [quince::sweep::key 5 0.05] energy_rise
    gates_test::judge buf $direct
} -returnCodes error -result {buf rise_power: the direct run gave no energy_rise at slew 5, load 0.05}

test energy-missing-2 {a direct figure of the other edge only fails} -body {
    gates_test::judge buf [gates_test::direct fall 5 1.0 0.0] rise_power
} -returnCodes error -result {buf rise_power: the direct run gave no energy_rise at slew 0.01, load 0.0005}

test energy-missing-3 {a garbled direct figure fails} -body {
    set direct [gates_test::direct rise 5 1.0 0.0]
    dict set direct [quince::sweep::key 0.01 1.0] energy_rise nan
    gates_test::judge buf $direct
} -returnCodes error -result {buf rise_power direct energy at slew 0.01, load 1.0 is not a number: 'nan'}

test energy-missing-4 {a garbled table entry fails} -body {
    set rows {}
    set table [dict replace $gates_test::power values {{0.010 0.020 x} {0.030 0.040 0.200}}]
    quince::gates::energy_table buf rise_power $table [quince::gates::energy_points $table 1e-12] \
        [gates_test::direct rise 5 1.0 0.0] {} 1e-12 7 rows
} -returnCodes error -result {table entry is not a number: 'x'}

test energy-missing-5 {a table that is not a power table fails} -body {
    gates_test::judge buf [gates_test::direct rise 5 1.0 0.0] cell_rise
} -returnCodes error -result {cell_rise is not a power table}

test energy-rules-1 {the earlier rules are printed beside each point and never judged} -body {
    set rows {}
    set points [quince::gates::energy_points $gates_test::power 1e-12]
    set rules [dict create [quince::sweep::key 5 1.0] {ratio 0.198 whole 0.250 line ""}]
    set result [quince::gates::energy_table buf rise_power $gates_test::power $points \
        [gates_test::direct rise 5 1.0 0.0] $rules 1e-12 7 rows]
    set row [lsearch -inline -index 2 [lsearch -all -inline -index 3 $rows 1000] 5]
    list [dict get $result pass] [lrange $row 8 14] [llength $rows]
} -result {1 {198.000 -2.000 250.000 +50.000 - - pass} 6}

test energy-loads-1 {the first load, and the loads nearest 50 fF and 1 pF of the table's own index} -body {
    quince::gates::energy_loads {0.0005 0.00232079 0.0303861 0.05 0.09551975 0.6546495 1.07722 5} 1e-12
} -result {{0.0005 {first load}} {0.05 {nearest 50 fF}} {1.07722 {nearest 1 pF}}}

test energy-loads-2 {unequal distances either side of a target pick the nearer, in both orders} -body {
    list [lindex [quince::gates::energy_loads {0.001 0.045 0.056 2.0} 1e-12] 1 0] \
        [lindex [quince::gates::energy_loads {0.001 0.044 0.055 2.0} 1e-12] 1 0]
} -result {0.045 0.055}

test energy-loads-3 {a table short of 1 pF says which load stands in, and a load is taken once} -body {
    quince::gates::energy_loads {0.0005 0.0254232 0.04665575 0.181284} 1e-12
} -result {{0.0005 {first load}} {0.04665575 {nearest 50 fF}} {0.181284 {nearest 1 pF (the table ends at 181.3 fF)}}}

test energy-loads-4 {a table whose loads end below 50 fF takes its last load for both} -body {
    quince::gates::energy_loads {0.001 0.01} 1e-12
} -result {{0.001 {first load}} {0.01 {nearest 50 fF (the table ends at 10 fF), nearest 1 pF (the table ends at 10 fF)}}}

test energy-loads-5 {loads read in fF scale by their unit} -body {
    lmap pair [quince::gates::energy_loads {0.5 40 60 900 1200} 1e-15] {lindex $pair 0}
} -result {0.5 40 900}

test energy-loads-6 {loads that do not increase, or a garbled load, fail} -body {
    list [catch {quince::gates::energy_loads {0.05 0.05} 1e-12} first] $first \
        [catch {quince::gates::energy_loads {0.01 x} 1e-12} second] $second
} -result {1 {energy table loads is not increasing: 0.05 0.05} 1 {energy table loads value is not a number: 'x'}}

test energy-points-1 {the first and last slew at each load} -body {
    lmap point [quince::gates::energy_points $gates_test::power 1e-12] {lrange $point 0 1}
} -result {{0.01 0.0005} {0.01 0.05} {0.01 1.0} {5 0.0005} {5 0.05} {5 1.0}}

test energy-kit-1 {a kit without a bound cannot run the gate} -body {
    quince::gates::energy_bound asap7
} -returnCodes error -result {kit asap7 has no chain-energy bound, so the chain energy gate cannot run}

test energy-kit-2 {an unknown kit fails} -body {
    quince::gates::energy_bound nokit
} -returnCodes error -result {unknown kit nokit (known: sky130A, ihp-sg13g2, asap7)}

test energy-kit-3 {the bound is one unit load at the anchor rounded down, just either side of 7 and 8 fJ} -body {
    set results {}
    foreach qg {3.9e-15 4.44e-15 3.88e-15 4.45e-15} {
        lappend results [catch {quince::gates::energy_bound_check 7 $qg 1.80}]
    }
    set results
} -result {0 0 1 1}

test energy-kit-4 {a garbled Qg fails} -body {
    quince::gates::energy_bound_check 7 abc 1.80
} -returnCodes error -result {anchor Qg is not a number: 'abc'}

test energy-empty-1 {a corner with no scaled chain cell has nothing to judge} -body {
    set folder [file join $gates_test::scratch energy tt_100C_1v65]
    file mkdir $folder
    quince::write_file [file join $folder sky130_fd_sc_hd__inv_1.d] "x: y\n# digest [string repeat 0 64]\n"
    quince::write_file [file join $folder sky130_fd_sc_hd__inv_1.lib] "library (x) { }\n"
    quince::gates::energy sky130A tt_100C_1v65 [file join $gates_test::scratch energy]
} -returnCodes error -result "corner tt_100C_1v65 has no scaled chain cell in [file join $gates_test::scratch energy tt_100C_1v65], so the chain energy gate has nothing to judge"

test energy-empty-2 {a missing corner folder has nothing to judge} -body {
    quince::gates::energy sky130A tt_n10C_1v75 [file join $gates_test::scratch energy]
} -returnCodes error -match glob -result "corner tt_n10C_1v75 has no scaled chain cell in *"

# buf_8 at 1.65 V, 100 C, the last slew and 1.07722 pF, rising output: the
# energy figure of the direct run against VDD times the same run's printed
# supply charge, less the leakage of each state over its part of the
# window, less C_L VDD^2
test energy-hand-1 {one direct energy figure against its printed charge} -body {
    set cell sky130_fd_sc_hd__buf_8
    if {![file exists [file join [quince::root] build extracted $cell.spice]]} {
        quince::extract::cell sky130A $cell build
    }
    set context [quince::sweep::context sky130A $cell tt 1.65 100]
    set chain [quince::discover::chain sky130A $cell [dict get $context netlist]]
    set logic [quince::discover::logic sky130A $cell [dict get $context netlist]]
    dict set context inputs [dict get $logic inputs]
    set arc [quince::sweep::edge_arc [lindex [quince::discover::timing_arcs $logic] 0] rise]
    set arc [dict merge $arc [quince::sweep::edge_currents $context $arc [quince::sweep::leak_currents $context]]]
    set point {5 1.07722}
    set job [quince::sweep::arc_job $context $arc [list $point] [quince::scale::path sky130A $chain]]
    set raw [dict get [lindex [quince::engine::run [list $job]] 0] 0]

    set vdd 1.65
    set load 1.07722e-12
    set start $quince::sweep::start
    set leak [expr {[dict get $arc initial_current] * ([dict get $raw tmid] - $start)
        + [dict get $arc final_current] * ([dict get $raw settle] - [dict get $raw tmid])}]
    set hand [expr {($vdd * ([dict get $raw charge] - $leak) - $load * $vdd * $vdd) * 1e15}]
    set figure [expr {[dict get [quince::sweep::point_figures $context $arc $point $raw] energy] * 1e3}]
    list [dict get $raw settled] [expr {$hand > 0}] [expr {abs($figure - $hand) <= 1e-6 * abs($hand)}]
} -result {1 1 1}

cleanupTests
namespace delete gates_test
