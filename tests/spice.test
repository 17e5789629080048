package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval spice_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases spice]
    variable scratch [file join [quince::root] build tests spice]
    file delete -force $scratch
    file mkdir $scratch

    proc write_case {name text} {
        variable scratch
        set path [file join $scratch $name]
        quince::write_file $path $text
        return $path
    }

    proc device {path cell name {kit ""}} {
        foreach device [dict get [quince::spice::subckt $path $cell $kit] devices] {
            if {[dict get $device name] eq $name} {
                return $device
            }
        }
        error "no device $name in $cell"
    }

    proc sizes {device} {
        lmap key {w l m nf width} {format %.6g [dict get $device $key]}
    }

    # scale suffixes
    test spice-number-1 {every scale suffix} -body {
        lmap text {1f 1p 1n 1u 1m 1k 1meg 1g 1t 1a} {format %.3g [quince::spice::number $text]}
    } -result {1e-15 1e-12 1e-09 1e-06 0.001 1e+03 1e+06 1e+09 1e+12 1e-18}
    test spice-number-2 {suffixes ignore case, and M is milli} -body {
        lmap text {2MEG 2Meg 2M 3U 4K 1mil} {format %.3g [quince::spice::number $text]}
    } -result {2e+06 2e+06 0.002 3e-06 4e+03 2.54e-05}
    test spice-number-3 {exponents with suffixes, as the kit writes them} -body {
        lmap text {1e+06u 650000u .5n -2.5e-3k 10fF 1.8V} {format %.4g [quince::spice::number $text]}
    } -result {1 0.65 5e-10 -2.5 1e-14 1.8}
    test spice-number-4 {a garbled number fails} -body {
        quince::spice::number 0.6.5u
    } -returnCodes error -result {not a number: 0.6.5u}
    test spice-number-5 {a number without digits fails} -body {
        quince::spice::number u
    } -returnCodes error -result {not a number: u}

    # sizes
    test spice-size-1 {effective width is W times m} -body {
        sizes [device $cases/sizes.spice multiplied M1]
    } -result {2 0.15 3 1 6}
    test spice-size-2 {nf never multiplies W} -body {
        sizes [device $cases/sizes.spice fingered M1]
    } -result {2 0.15 1 2 2}
    test spice-size-3 {expressions, quoted values and spaces around =} -body {
        list [sizes [device $cases/sizes.spice expressions M1]] [sizes [device $cases/sizes.spice expressions M2]]
    } -result {{1 0.15 2 1 2} {1.5 0.15 1 1 1.5}}
    test spice-size-4 {a subcircuit parameter gives its default} -body {
        sizes [device $cases/sizes.spice parameterised M1]
    } -result {3 0.15 1 1 3}
    test spice-size-5 {types from .model cards, binned names included} -body {
        list [dict get [device $cases/sizes.spice expressions M1] type] [dict get [device $cases/sizes.spice expressions M2] type]
    } -result {nmos pmos}
    test spice-size-6 {.option scale applies to W and L} -body {
        sizes [device $cases/scaled.spice scaled M1]
    } -result {0.65 0.15 2 1 1.3}
    test spice-size-7 {the kit's SPICE cards give microns} -body {
        list [sizes [device $cases/kitcards.spice spice_cards X0 sky130A]] [sizes [device $cases/kitcards.spice spice_cards X1 sky130A]]
    } -result {{0.65 0.15 1 1 0.65} {1 0.15 1 1 1}}
    test spice-size-8 {the kit's CDL cards give the same microns, with m} -body {
        list [sizes [device $cases/kitcards.spice cdl_cards MMIN1 sky130A]] [sizes [device $cases/kitcards.spice cdl_cards MMIP1 sky130A]]
    } -result {{0.65 0.15 3 1 1.95} {1 0.15 3 1 3}}
    test spice-size-9 {kit device subcircuits are typed from the kit table} -body {
        set cell [quince::spice::subckt $cases/kitcards.spice spice_cards sky130A]
        list [lmap device [dict get $cell devices] {dict get $device type}] \
            [lmap resistor [dict get $cell resistors] {dict get $resistor name}] \
            [lmap diode [dict get $cell diodes] {dict get $diode name}] [llength [dict get $cell instances]]
    } -result {{nmos pmos} XR0 XD0 0}
    test spice-size-10 {an unknown device model fails} -body {
        quince::spice::read [write_case untyped.spice ".subckt untyped d g s b\nM1 d g s b mystery w=1u l=1u\n.ends\n"]
    } -returnCodes error -match glob -result {*untyped.spice:2: cannot tell whether model mystery is nmos or pmos}
    test spice-size-11 {a transistor without a length fails} -body {
        quince::spice::read [write_case nolength.spice ".subckt nolength d g s b\nM1 d g s b nch w=1u\n.ends\n.model nch nmos\n"]
    } -returnCodes error -match glob -result {*nolength.spice:2: transistor M1 has no l}
    test spice-size-12 {an unknown parameter fails} -body {
        quince::spice::read [write_case noparam.spice ".subckt noparam d g s b\nM1 d g s b nch w={wq*2} l=1u\n.ends\n.model nch nmos\n"]
    } -returnCodes error -match glob -result {*noparam.spice:2: unknown parameter wq}

    # continuation and comments
    test spice-card-1 {continued port list, comments and names compared without case} -body {
        set cell [quince::spice::subckt $cases/continued.cdl WRAPPED]
        list [dict get $cell name] [dict get $cell ports] \
            [lmap device [dict get $cell devices] {list [dict get $device d] [dict get $device g] [dict get $device s] [sizes $device]}]
    } -result {Wrapped {IN OUT VDD VSS} {{OUT IN VSS {0.5 0.15 1 1 0.5}} {OUT IN VDD {1 0.15 1 1 1}}}}
    test spice-card-2 {resistors and capacitors are kept} -body {
        set cell [quince::spice::subckt $cases/continued.cdl wrapped]
        list [lmap resistor [dict get $cell resistors] {list [dict get $resistor nets] [dict get $resistor value] [dict get $resistor model]}] \
            [lmap capacitor [dict get $cell capacitors] {list [dict get $capacitor nets] [dict get $capacitor value]}]
    } -result {{{{OUT tap} 10.0 {}} {{tap OUT} {} short} {{OUT {n$1}} 5.0 {}}} {{{OUT VSS} 2e-15}}}
    test spice-card-3 {CDL instances with a slash} -body {
        set cell [quince::spice::subckt $cases/continued.cdl outer]
        lmap instance [dict get $cell instances] {list [dict get $instance nets] [dict get $instance subckt] [dict get $instance m]}
    } -result {{{a mid vdd vss} wrapped 1.0} {{mid y vdd vss} Wrapped 2.0}}
    test spice-card-4 {a garbled line fails with its file and line} -body {
        quince::spice::read $cases/garbled.spice
    } -returnCodes error -result "$cases/garbled.spice:5: cannot read Q1 y a vss npn"
    test spice-card-5 {a transistor with three nets fails} -body {
        quince::spice::read [write_case threenets.spice "* three nets\n.subckt threenets d g s\nM1 d g s nch w=1u l=1u\n.ends\n"]
    } -returnCodes error -match glob -result {*threenets.spice:3: M1 needs four nets (d g s b) and a model}
    test spice-card-6 {a continuation line without a card fails} -body {
        quince::spice::read [write_case orphan.spice "* nothing before\n+ w=1u\n"]
    } -returnCodes error -match glob -result {*orphan.spice:2: continuation line without a card}
    test spice-card-7 {an element outside .subckt fails} -body {
        quince::spice::read [write_case outside.spice "M1 d g s b nch w=1u l=1u\n"]
    } -returnCodes error -match glob -result {*outside.spice:1: M1 outside .subckt}
    test spice-card-8 {.ends naming another subcircuit fails} -body {
        quince::spice::read [write_case wrongends.spice ".subckt first a\n.ends second\n"]
    } -returnCodes error -match glob -result {*wrongends.spice:2: .ends second closes .subckt first}
    test spice-card-9 {a subcircuit without .ends fails} -body {
        quince::spice::read [write_case noends.spice "\n.subckt open a\nR1 a b 1k\n"]
    } -returnCodes error -match glob -result {*noends.spice:2: .subckt open has no .ends}
    test spice-card-10 {an unbalanced brace fails} -body {
        quince::spice::read [write_case brace.spice ".subckt brace d g s b\nM1 d g s b nch w=\{1u l=1u\n.ends\n"]
    } -returnCodes error -match glob -result {*brace.spice:2: unbalanced braces or quotes}
    test spice-card-11 {an unsupported control card fails} -body {
        quince::spice::read [write_case control.spice ".subckt control a\n.ends\n.tran 1n 10n\n"]
    } -returnCodes error -match glob -result {*control.spice:3: unsupported card .tran}
    test spice-card-12 {a subcircuit defined twice fails} -body {
        quince::spice::read [write_case twice.spice ".subckt twice a\n.ends\n.SUBCKT TWICE a\n.ENDS\n"]
    } -returnCodes error -match glob -result {*twice.spice:4: .subckt TWICE is defined twice (first at *twice.spice:1)}
    test spice-card-13 {.end stops the reading} -body {
        dict keys [quince::spice::read [write_case ended.spice ".subckt ended a\n.ends\n.end\nthis is not read\n"]]
    } -result ended

    test spice-card-14 {a capacitor with two values or a resistor with two models fails} -body {
        list [catch {quince::spice::read [write_case twovalues.spice ".subckt twovalues a b\nC1 a b 1f 2f\n.ends\n"]} message] $message \
            [catch {quince::spice::read [write_case twomodels.spice ".subckt twomodels a b\nR1 a b short open\n.ends\n"]} message] $message
    } -match glob -result {1 {*twovalues.spice:2: C1 has two values} 1 {*twomodels.spice:2: R1 has two models}}

    # .include and .lib
    test spice-include-1 {.include is followed relative to the including file} -body {
        lmap device [dict get [quince::spice::subckt $cases/top.spice inner] devices] {list [dict get $device type] [dict get $device w]}
    } -result {{nmos 1.0} {pmos 2.0}}
    test spice-include-2 {.lib takes only its own section} -body {
        lmap device [dict get [quince::spice::subckt $cases/top.spice corner] devices] {dict get $device w}
    } -result 4.0
    test spice-include-3 {a missing include fails with file and line} -body {
        quince::spice::read [write_case missing.spice "* first\n.include nowhere.spice\n"]
    } -returnCodes error -match glob -result {*missing.spice:2: missing file */nowhere.spice}
    test spice-include-4 {a missing .lib section fails} -body {
        write_case sections.spice ".lib slow\n.endl\n"
        quince::spice::read [write_case nosection.spice ".lib sections.spice typical\n"]
    } -returnCodes error -match glob -result {*nosection.spice:1: no section typical in */sections.spice}
    test spice-include-5 {a file including itself fails} -body {
        quince::spice::read [write_case itself.spice "* loops\n.include itself.spice\n"]
    } -returnCodes error -match glob -result {*itself.spice:2: */itself.spice includes itself}

    # lookup and memo
    test spice-subckt-1 {a cell not in the netlist fails with one line} -body {
        quince::spice::subckt $cases/top.spice sky130_fd_sc_hd__buf_8
    } -returnCodes error -result "no subcircuit sky130_fd_sc_hd__buf_8 in $cases/top.spice"
    test spice-subckt-2 {a missing netlist fails} -body {
        quince::spice::read $cases/absent.spice
    } -returnCodes error -result "missing netlist $cases/absent.spice"
    test spice-subckt-3 {a changed file is read again} -body {
        set path [write_case changed.spice ".subckt changed d g s b\nM1 d g s b nch w=1u l=1u\n.ends\n.model nch nmos\n"]
        set first [dict get [device $path changed M1] w]
        quince::write_file $path ".subckt changed d g s b\nM1 d g s b nch w=22u l=1u\n.ends\n.model nch nmos\n"
        file mtime $path [expr {[file mtime $path] + 5}]
        list $first [dict get [device $path changed M1] w]
    } -result {1.0 22.0}
    test spice-subckt-4 {a changed include is read again} -body {
        set inner [write_case changed_inner.spice ".subckt leaf d g s b\nM1 d g s b nch w=1u l=1u\n.ends\n"]
        set path [write_case changed_top.spice ".include changed_inner.spice\n.model nch nmos\n"]
        set first [dict get [device $path leaf M1] w]
        quince::write_file $inner ".subckt leaf d g s b\nM1 d g s b nch w=3u l=1u\n.ends\n"
        file mtime $inner [expr {[file mtime $inner] + 5}]
        list $first [dict get [device $path leaf M1] w]
    } -result {1.0 3.0}

    # the kit's own netlists, whole
    proc kit_counts {key pattern} {
        set path [quince::kits::path sky130A $key]
        set subckts 0
        set transistors 0
        foreach line [split [quince::read_file $path] \n] {
            if {[regexp -nocase {^\.subckt\s} $line]} {
                incr subckts
            } elseif {[regexp -nocase $pattern $line]} {
                incr transistors
            }
        }
        set cells [quince::spice::read $path sky130A]
        set devices 0
        dict for {name cell} $cells {
            incr devices [llength [dict get $cell devices]]
        }
        list [expr {$subckts == [dict size $cells]}] [expr {$transistors == $devices}] [expr {$subckts > 400}]
    }
    test spice-kit-1 {the kit's SPICE netlist parses whole} -body {
        kit_counts spice {^X\S*\s.*\ssky130_fd_pr__(special_)?[np]fet_}
    } -result {1 1 1}
    test spice-kit-2 {the kit's CDL netlist parses whole} -body {
        kit_counts cdl {^M\S*\s.*\s(special_)?[np]fet_}
    } -result {1 1 1}
    proc kit_lengths {key} {
        set lengths {}
        dict for {name cell} [quince::spice::read [quince::kits::path sky130A $key] sky130A] {
            foreach device [dict get $cell devices] {
                dict set lengths [format %.6g [dict get $device l]] 1
            }
        }
        lsort -real [dict keys $lengths]
    }
    test spice-kit-5 {both netlists give the same lengths, the shortest 0.15 um} -body {
        set first [kit_lengths spice]
        list [expr {$first eq [kit_lengths cdl]}] [lindex $first 0]
    } -result {1 0.15}
    test spice-kit-3 {buf_8 from the SPICE and the CDL} -body {
        lmap key {spice cdl} {
            set cell [quince::spice::subckt [quince::kits::path sky130A $key] sky130_fd_sc_hd__buf_8 sky130A]
            set totals {}
            foreach device [dict get $cell devices] {
                dict incr totals [dict get $device type]/[format %.6g [dict get $device w]]/[format %.6g [dict get $device l]] [expr {int([dict get $device m])}]
            }
            lsort -stride 2 $totals
        }
    } -result {{nmos/0.65/0.15 11 pmos/1/0.15 11} {nmos/0.65/0.15 11 pmos/1/0.15 11}}
    test spice-kit-4 {a second read of the kit's netlist comes from the memo} -body {
        set path [quince::kits::path sky130A spice]
        quince::spice::read $path sky130A
        expr {[lindex [time {quince::spice::read $path sky130A}] 0] < 50000}
    } -result 1

    file delete -force $scratch
}

cleanupTests
