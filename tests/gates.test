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

cleanupTests
namespace delete gates_test
