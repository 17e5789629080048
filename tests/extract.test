package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

set extract_cases [file join [quince::root] tests cases extract]
set extract_scratch [file join [quince::root] build tests extract]
file delete -force $extract_scratch
file mkdir $extract_scratch

proc extract_case {name} {
    return [file join $::extract_cases $name.spice]
}

# the error of a script that must fail, with a mark when it spans lines
proc extract_failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {[string first \n $message] >= 0} {
        return "several lines: $message"
    }
    return $message
}

# signoff's extraction of both cells, run once in a copy of signoff/,
# because signoff extract writes build/extracted under the folder it runs in
proc extract_signoff {cell} {
    set folder [file join $::extract_scratch signoff]
    if {![file exists [file join $folder build extracted sky130_fd_sc_hd__inv_1.spice]]} {
        file delete -force $folder
        file mkdir [file join $folder signoff]
        foreach name {sky130.toml sky130.limits.toml} {
            file copy [file join [quince::root] signoff $name] [file join $folder signoff $name]
        }
        set log [file join $folder signoff.log]
        set command {cd "$1" && signoff extract signoff/sky130.toml sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1}
        if {[catch {exec sh -c $command sh $folder >& $log}]} {
            error "signoff extract failed: [lindex [split [string trim [quince::read_file $log]] \n] end] (log $log)"
        }
    }
    return [file join $folder build extracted $cell.spice]
}

test extract-tools {magic and signoff are installed} -body {
    list [expr {[auto_execok magic] ne ""}] [expr {[auto_execok signoff] ne ""}]
} -result {1 1}

# against signoff

foreach cell {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1} {
    test extract-signoff-$cell "$cell agrees with signoff's extraction" -body {
        set ours [quince::extract::cell sky130A $cell [file join $extract_scratch build]]
        quince::extract::compare $ours [extract_signoff $cell]
    } -result {}
}

test extract-ports {buf_8 keeps the kit's port order and plain net names} -body {
    set text [quince::read_file [file join $extract_scratch build extracted sky130_fd_sc_hd__buf_8.spice]]
    list [regexp -line -inline {^\.subckt .*$} $text] [regexp {[#/]} $text]
} -result {{{.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X}} 0}

test extract-ports-case {the kit's port order is found without regard to the cell name's case} -body {
    set spice [quince::kits::path sky130A spice]
    list [quince::extract::ports $spice SKY130_FD_SC_HD__BUF_8 sky130A] [quince::extract::ports $spice sky130_fd_sc_hd__buf_8]
} -result {{A VGND VNB VPB VPWR X} {A VGND VNB VPB VPWR X}}

# comparison

test extract-compare-same {the reference agrees with itself} -body {
    quince::extract::compare [extract_case reference] [extract_case reference]
} -result {}

test extract-compare-renamed {another net name, card order and value notation agree, both ways} -body {
    list [quince::extract::compare [extract_case renamed] [extract_case reference]] \
        [quince::extract::compare [extract_case reference] [extract_case renamed]]
} -result {{} {}}

test extract-compare-kit-units {sizes written as the kit's SPICE writes them agree with Magic's, both ways} -body {
    list [quince::extract::compare [extract_case kit_units] [extract_case reference]] \
        [quince::extract::compare [extract_case reference] [extract_case kit_units]]
} -result {{} {}}

foreach name {cap_above_inside cap_below_inside} {
    test extract-compare-$name "$name agrees in both orders" -body {
        list [quince::extract::compare [extract_case $name] [extract_case reference]] \
            [quince::extract::compare [extract_case reference] [extract_case $name]]
    } -result {{} {}}
}

test extract-compare-cap_above_past {1.01 % above fails in both orders} -body {
    list [quince::extract::compare [extract_case cap_above_past] [extract_case reference]] \
        [quince::extract::compare [extract_case reference] [extract_case cap_above_past]]
} -result {{{net mid: 1.0101 fF against 1 fF (+1.01 %)}} {{net mid: 1 fF against 1.0101 fF (-1.00 %)}}}

test extract-compare-cap_below_past {1.02 % below fails in both orders} -body {
    list [quince::extract::compare [extract_case cap_below_past] [extract_case reference]] \
        [quince::extract::compare [extract_case reference] [extract_case cap_below_past]]
} -result {{{net mid: 0.9899 fF against 1 fF (-1.01 %)}} {{net mid: 1 fF against 0.9899 fF (+1.02 %)}}}

test extract-compare-tolerance {a wider tolerance takes the case that fails at 1 %} -body {
    quince::extract::compare [extract_case cap_above_past] [extract_case reference] 0.0102
} -result {}

test extract-compare-missing-device {a missing device fails} -body {
    quince::extract::compare [extract_case missing_device] [extract_case reference]
} -result {{device sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1 g=mid b=VPB sd=VPWR,Y: 0 in ours, 1 in theirs}}

test extract-compare-missing-device-theirs {a device missing from theirs fails} -body {
    quince::extract::compare [extract_case reference] [extract_case missing_device]
} -result {{device sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1 g=mid b=VPB sd=VPWR,Y: 1 in ours, 0 in theirs}}

test extract-compare-width {a changed W fails} -body {
    quince::extract::compare [extract_case wider_device] [extract_case reference]
} -result {{device sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 g=mid b=VNB sd=VGND,Y: 0 in ours, 1 in theirs} {device sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 m=1 g=mid b=VNB sd=VGND,Y: 1 in ours, 0 in theirs}}

test extract-compare-model {a changed model fails} -body {
    llength [quince::extract::compare [extract_case other_model] [extract_case reference]]
} -result 2

test extract-compare-extra-net {a net that theirs lacks fails} -body {
    quince::extract::compare [extract_case extra_net] [extract_case reference]
} -result {{net spare of ours has no counterpart} {net mid: 1.1 fF against 1 fF (+10.00 %)}}

test extract-compare-missing-file {a missing file fails} -body {
    extract_failure {quince::extract::compare [file join $extract_cases absent.spice] [extract_case reference]}
} -match glob -result {missing netlist */absent.spice}

test extract-compare-missing-theirs {a missing reference fails} -body {
    extract_failure {quince::extract::compare [extract_case reference] [file join $extract_cases absent.spice]}
} -match glob -result {missing netlist */absent.spice}

test extract-compare-garbled-capacitor {a word after a capacitor's value fails} -body {
    extract_failure {quince::extract::compare [extract_case garbled_capacitor] [extract_case reference]}
} -match glob -result {*garbled_capacitor.spice:8: cannot read capacitor: C1 mid Y 0.4f fF}

test extract-compare-garbled-size {a length that is no number fails} -body {
    extract_failure {quince::extract::compare [extract_case reference] [extract_case garbled_size]}
} -match glob -result {*garbled_size.spice:4: cannot evaluate 0.1.5}

test extract-compare-garbled-parameter {a device parameter that is no number fails} -body {
    extract_failure {quince::extract::compare [extract_case garbled_parameter] [extract_case reference]}
} -match glob -result {*garbled_parameter.spice:5: cannot read parameter ad=0.1.69}

test extract-compare-two-values {a capacitor with two values fails} -body {
    extract_failure {quince::extract::compare [extract_case reference] [extract_case two_values]}
} -match glob -result {*two_values.spice:8: C1 has two values}

test extract-compare-capacitor-parameter {a capacitor with a parameter fails} -body {
    extract_failure {quince::extract::compare [extract_case capacitor_parameter] [extract_case reference]}
} -match glob -result {*capacitor_parameter.spice:8: cannot read capacitor: C1 mid Y 0.4f m=2}

test extract-compare-instance {an instance of a subcircuit that is no kit device fails} -body {
    extract_failure {quince::extract::compare [extract_case instance] [extract_case reference]}
} -match glob -result {*instance.spice:5: cannot read: X2 Y mid VGND VNB tiny_driver w=0.65 l=0.15}

test extract-compare-m-card {a transistor on an M card fails} -body {
    extract_failure {quince::extract::compare [extract_case reference] [extract_case m_card]}
} -match glob -result {*m_card.spice:5: cannot read: M2 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}

test extract-compare-resistor {a resistor card fails} -body {
    extract_failure {quince::extract::compare [extract_case resistor] [extract_case reference]}
} -match glob -result {*resistor.spice:9: cannot read: R2 A VGND 10}

test extract-compare-cell-case {the cell name is matched without regard to case, both ways} -body {
    list [quince::extract::compare [extract_case cell_case] [extract_case reference]] \
        [quince::extract::compare [extract_case reference] [extract_case cell_case]]
} -result {{} {}}

test extract-compare-other-cell {a reference without the cell fails} -body {
    extract_failure {quince::extract::compare [extract_case reference] [extract_case other_cell]}
} -match glob -result {no subcircuit tiny in *other_cell.spice}

test extract-compare-empty {a netlist with no subcircuit fails} -body {
    extract_failure {quince::extract::compare [extract_case empty] [extract_case reference]}
} -match glob -result {*empty.spice holds 0 subcircuits, not one}

test extract-compare-two-cells {ours must hold one cell, theirs may hold more} -body {
    list [extract_failure {quince::extract::compare [extract_case two_cells] [extract_case reference]}] \
        [quince::extract::compare [extract_case reference] [extract_case two_cells]]
} -match glob -result {{*two_cells.spice holds 2 subcircuits, not one} {}}

test extract-compare-unterminated {a subcircuit without .ends fails} -body {
    extract_failure {quince::extract::compare [extract_case unterminated] [extract_case reference]}
} -match glob -result {*unterminated.spice:2: .subckt tiny has no .ends}

test extract-compare-bad-tolerance {a tolerance that is no number fails} -body {
    extract_failure {quince::extract::compare [extract_case reference] [extract_case reference] 1%}
} -result {tolerance 1% is not a number of at least 0}

# net names

test extract-plain {magic's names become plain identifiers} -body {
    lmap name {a_27_47# x1/n VGND} {quince::extract::plain $name}
} -result {a_27_47 x1_n VGND}

test extract-clean {a raw magic netlist is written with plain names} -body {
    set text [quince::extract::clean [extract_case magic_names] tiny tiny.gds]
    list [regexp {[#/]} $text] [lindex [split $text \n] 3] [lindex [split $text \n] 5]
} -result {0 {X1 a_27_47 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15} {X3 Y x1_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15}}

test extract-clean-collision {two nets that become one name fail} -body {
    extract_failure {quince::extract::clean [extract_case magic_collision] tiny tiny.gds}
} -result {nets a_27_47# and a_27_47 of tiny both become a_27_47}

test extract-clean-case {two nets that differ only in case fail} -body {
    extract_failure {quince::extract::clean [extract_case magic_case] tiny tiny.gds}
} -result {nets Y and y of tiny both become y}

test extract-clean-resistor {a resistor in magic's netlist fails} -body {
    extract_failure {quince::extract::clean [extract_case magic_resistor] tiny tiny.gds}
} -match glob -result {*magic_resistor.spice:5: cannot read: R0 A a_27_47# 12.5}

# failed extractions

test extract-unknown-cell {a cell that is not in the kit fails with one line} -body {
    extract_failure {quince::extract::cell sky130A sky130_fd_sc_hd__nosuch_1 [file join $extract_scratch build]}
} -match glob -result {no subcircuit sky130_fd_sc_hd__nosuch_1 in */sky130_fd_sc_hd.spice}

test extract-not-in-gds {magic fails with one line naming its log for a cell that is not in the GDS} -body {
    extract_failure {
        quince::extract::magic [quince::kits::path sky130A gds] [quince::kits::path sky130A magicrc] \
            sky130_fd_sc_hd__nosuch_1 {A VGND VNB VPB VPWR Y} [file join $extract_scratch nosuch]
    }
} -match glob -result {extraction of sky130_fd_sc_hd__nosuch_1 failed: no cell sky130_fd_sc_hd__nosuch_1 in sky130_fd_sc_hd.gds (log */nosuch/magic.log)}

test extract-unknown-kit {an unknown kit fails} -body {
    extract_failure {quince::extract::cell nokit sky130_fd_sc_hd__inv_1 [file join $extract_scratch build]}
} -match glob -result {unknown kit nokit (known: *)}

test extract-magic-fails {a failing magic leaves the earlier netlist in place} -setup {
    set bin [file join $extract_scratch bin]
    file mkdir $bin
    quince::write_file [file join $bin magic] "#!/bin/sh\necho 'no licence for this run'\nexit 1\n"
    file attributes [file join $bin magic] -permissions 0755
    set path $env(PATH)
    set env(PATH) $bin:$path
    set earlier [file join $extract_scratch build extracted sky130_fd_sc_hd__inv_1.spice]
    set before [quince::read_file $earlier]
} -body {
    list [extract_failure {quince::extract::cell sky130A sky130_fd_sc_hd__inv_1 [file join $extract_scratch build]}] \
        [expr {[quince::read_file $earlier] eq $before}]
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs(magic)
} -match glob -result {{extraction of sky130_fd_sc_hd__inv_1 failed: magic exited abnormally (log */extract/sky130_fd_sc_hd__inv_1/magic.log)} 1}

# command

test extract-command-options {the command needs -cell} -body {
    extract_failure {quince::command::extract {-kit sky130A}}
} -result {option -cell is required}

test extract-command {quince extract writes build/extracted under the folder it runs in} -setup {
    set here [pwd]
    set folder [file join $extract_scratch command]
    file mkdir $folder
    cd $folder
} -body {
    set path [quince::command::extract {-kit sky130A -cell sky130_fd_sc_hd__inv_1 -jobs 2 -cache build/cache}]
    list [expr {$path eq [file join $folder build extracted sky130_fd_sc_hd__inv_1.spice]}] \
        [quince::extract::compare $path [extract_signoff sky130_fd_sc_hd__inv_1]]
} -cleanup {
    cd $here
} -result {1 {}}


test extract-order-1 {capacitors in any order give the same cleaned netlist} -body {
    set folder [file join [quince::root] build tests extract-order]
    file mkdir $folder
    set first [file join $folder first.spice]
    set second [file join $folder second.spice]
    quince::write_file $first ".subckt cell A Y VGND VPWR\nX0 Y A VGND VGND nfet w=1 l=0.15\nC0 A Y 0.1f\nC1 VGND Y 0.2f\nC2 A VPWR 0.3f\n.ends\n"
    quince::write_file $second ".subckt cell A Y VGND VPWR\nX0 Y A VGND VGND nfet w=1 l=0.15\nC0 A VPWR 0.3f\nC1 Y A 0.1f\nC2 Y VGND 0.2f\n.ends\n"
    set one [quince::extract::clean $first cell layout.gds]
    set two [quince::extract::clean $second cell layout.gds]
    list [expr {$one eq $two}] [lrange [split $one \n] 3 5]
} -result {1 {{C0 A VPWR 0.3f} {C1 A Y 0.1f} {C2 VGND Y 0.2f}}}

cleanupTests
