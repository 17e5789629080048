# Writes sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_8 from the sky130A
# SPICE netlist to the file named by the argument, with every device of
# buf_8's output stage (a terminal on X) at twice its channel length.

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top lib]
package require quince

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh buf_8_long_output.tcl OUTPUT"
    exit 1
}
set source [quince::kits::path sky130A spice]
set wanted {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_8}

set lines [list "* sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_8 from the sky130A SPICE netlist, buf_8's output stage at twice its length, written by tests/cases/buf_8_long_output.tcl"]
set cell ""
set changed 0
foreach line [split [quince::read_file $source] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] in $wanted} {
        set cell [lindex $words 1]
    }
    if {$cell eq ""} {
        continue
    }
    if {$cell eq "sky130_fd_sc_hd__buf_8" && "X" in [list [lindex $words 1] [lindex $words 3]]
            && [regexp {^(.*\sl=)([0-9.]+)u(.*)$} $line -> head length tail]} {
        set line $head[expr {2 * $length}]u$tail
        incr changed
    }
    lappend lines $line
    if {[string equal -nocase [lindex $words 0] .ends]} {
        set cell ""
    }
}
if {$changed != 16} {
    puts stderr "buf_8_long_output: changed $changed devices of buf_8's output stage, expected 16"
    exit 1
}
quince::write_file [lindex $argv 0] [join $lines \n]\n
