# Deliberate test bug: builds buf_8's Liberty from a copy of its extracted
# netlist in which every device of the output stage is twice as long, so
# that signoff's arcs check against the kit's own layout must fail.

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $top
lappend auto_path [file join $top lib]
package require quince

set cell sky130_fd_sc_hd__buf_8
set source [quince::kits::netlist sky130A $cell]
set chain [quince::discover::chain sky130A $cell $source]
set output [dict get $chain output]

# the output stage's devices are those with a terminal on the output port
set lines {}
set changed 0
foreach line [split [quince::read_file $source] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase {[xm]*} [lindex $words 0]] && [llength $words] > 5
            && ([string equal -nocase [lindex $words 1] $output] || [string equal -nocase [lindex $words 3] $output])} {
        if {[regsub -nocase {(\s)l=([0-9.eE+-]+)} $line "\\1l=[expr {2 * [lindex [regexp -inline -nocase {\sl=([0-9.eE+-]+)} $line] 1]}]" line]} {
            incr changed
        }
    }
    lappend lines $line
}
if {$changed == 0} {
    puts stderr "long_output_stage: no output-stage device found in $source"
    exit 1
}
set copy [file join build faults $cell.spice]
quince::write_file $copy [join $lines \n]
puts "long_output_stage: $changed devices of $cell made twice as long in $copy"

foreach command [list \
        [list bin/quince scale -kit sky130A -cell $cell -vdd 1.80 -temp 25 -lib out -netlist $copy] \
        [list bin/quince merge out/tt_025C_1v80]] {
    if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
        puts stderr "long_output_stage: [join $command] failed"
        exit 1
    }
}
