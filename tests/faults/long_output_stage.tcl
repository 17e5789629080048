# Deliberate test bug: builds buf_8's Liberty from a copy of its extracted
# netlist in which every device of the output stage is twice as long, so
# that signoff's arcs check, which simulates the kit's own layout, is
# expected to fail. The copy is swept on buf_8's proven grid, whose digest
# it cannot match because its netlist differs on purpose.

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $top
lappend auto_path [file join $top lib]
package require quince
source [file join $top tests faults long_output.tcl]

set cell sky130_fd_sc_hd__buf_8
set source [quince::kits::netlist sky130A $cell]
set chain [quince::discover::chain sky130A $cell $source]
set output [dict get $chain output]

# the output stage is every device with its drain or source on the output
set copy [file join build faults $cell.spice]
if {[catch {long_output $source $cell $output $copy} changed]} {
    puts stderr "long_output_stage: $changed"
    exit 1
}
puts "long_output_stage: [llength $changed] devices of $cell made twice as long in $copy"

set cells [exec make -s --no-print-directory cells]
foreach command [list \
        [list bin/quince scale -kit sky130A -cell $cell -vdd 1.80 -temp 25 -lib out -netlist $copy -digests ignore] \
        [list bin/quince merge out/tt_025C_1v80 -cells $cells]] {
    if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
        puts stderr "long_output_stage: [join $command] failed"
        exit 1
    }
}
