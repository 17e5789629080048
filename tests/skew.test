package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

# clkinv_1, a chain of one skewed stage, at a scaled corner
namespace eval skew_test {
    variable top [quince::root]
    variable build [file join $top build]
    variable scratch [file join $build tests skew]
    variable cell sky130_fd_sc_hd__clkinv_1
    file delete -force $scratch
    file mkdir $scratch
    foreach name [list $cell sky130_fd_sc_hd__inv_1] {
        if {![file exists [file join $build extracted $name.spice]]} {
            quince::extract::cell sky130A $name $build
        }
    }
    variable captured ""

    # stderr passes through and is kept, for a command run in this interpreter
    proc capture {subcommand handle args} {
        variable captured
        switch -- $subcommand {
            initialize {return {initialize finalize write}}
            finalize {return}
            write {
                append captured [lindex $args 0]
                return [lindex $args 0]
            }
        }
    }
}

test skew-message-1 {the message names every skewed stage and the sizes by output edge of every stage} -body {
    set chain [quince::discover::chain sky130A skewed [file join $skew_test::top tests cases discover chains.spice]]
    quince::scale::skew_message skewed $chain tt_100C_1v65
} -result {skewed is skewed against sky130_fd_sc_hd__inv_1 at stage 2 (k by output edge rise 1 6, fall 1 2), so it is swept directly at tt_100C_1v65}

test skew-scaled-1 {the scaling refuses a skewed chain before any run} -body {
    set before [dict get [quince::engine::statistics] processes]
    set code [catch {quince::scale::scaled sky130A $skew_test::cell tt 1.65 100 "" $skew_test::build} message]
    list $code $message [expr {[dict get [quince::engine::statistics] processes] - $before}]
} -result {1 {sky130_fd_sc_hd__clkinv_1 is skewed against the unit inverter at stage 1, and skewed chains are not scaled} 0}

# The runs go to the project's cache, so a second make check sweeps
# nothing. The command sets the engine's cache for this interpreter, which
# later test files share, so the test gives it back.
test skew-command-1 {clkinv_1 at 1.65 V, 100 C is swept directly on its grid, and stderr, the Liberty and the note say why} -setup {
    set saved_cache $quince::engine::cache
    set skew_test::captured ""
    chan push stderr skew_test::capture
} -cleanup {
    chan pop stderr
    quince::engine::configure -cache $saved_cache
} -body {
    set folder [file join $skew_test::scratch lib]
    set before [dict get [quince::engine::statistics] points]
    set started [clock milliseconds]
    set result [quince::command::scale [list -kit sky130A -cell $skew_test::cell -vdd 1.65 -temp 100 -lib $folder \
        -jobs 2 -cache [file join $skew_test::build cache]]]
    puts [format "%s: %d ngspice runs in %.1f s" $skew_test::cell \
        [expr {[dict get [quince::engine::statistics] points] - $before}] [expr {([clock milliseconds] - $started) / 1000.0}]]
    set line "sky130_fd_sc_hd__clkinv_1 is skewed against sky130_fd_sc_hd__inv_1 at stage 1\
        (k by output edge rise 1.68, fall 0.646), so it is swept directly at tt_100C_1v65"
    set library [quince::read_file [file join $folder tt_100C_1v65 $skew_test::cell.lib]]
    set note [quince::read_file [file join $folder tt_100C_1v65 $skew_test::cell.d]]
    list [string match "wrote * table entries from *" $result] \
        [llength [lsearch -all -exact [split $skew_test::captured \n] "quince: $line"]] \
        [expr {[string first "/* $line */" $library] >= 0}] \
        [regexp {cell *\( *"?sky130_fd_sc_hd__clkinv_1"? *\)} $library] \
        [regexp -line {^# scaled from} $note] [regexp -line {^# skewed: swept directly at tt_100C_1v65$} $note] \
        [regexp -line {^# arc A-Y: [0-9]+ runs on its proven grid of 11 x 12 points} $note]
} -result {1 1 1 1 0 1 1}

cleanupTests
namespace delete skew_test
