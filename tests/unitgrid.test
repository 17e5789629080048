package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval unitgrid_test {
    variable top [quince::root]
    variable build [file join $top build]
    variable scratch [file join $build tests unitgrid]
    file delete -force $scratch
    file mkdir $scratch
    foreach cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_8} {
        if {![file exists [file join $build extracted $cell.spice]]} {
            quince::extract::cell sky130A $cell $build
        }
    }
    quince::engine::configure -cache [file join $build cache]

    variable judge {percent 5.0 floor 2e-12 charge 0.35e-15 ramp_share {rise 0.6 fall 0.6} travel_slew 5e-09}
    variable commands {
        measure unitgrid_test::measure fitted unitgrid_test::fitted direct unitgrid_test::direct log unitgrid_test::log
    }

    # Misses of the synthetic fit. Each names an axis and an open interval
    # of it, the entry it changes and by what factor or offset, and whether
    # a line inside the interval removes it.
    variable misses {}
}

# Effort tables of a made-up point: every time 100 ps, every charge 1 fC,
# Qg 4 fC and Vm at 0.45 VDD. The gate-loaded table has efforts of its own.
proc unitgrid_test::point {vdd temp} {
    set point [dict create vdd $vdd temp $temp efforts {0 1 4} Qg 4e-15 gate {rise 4e-15 fall 4e-15} \
        Vm [expr {0.45 * $vdd}]]
    set times [lrepeat 2 [lrepeat 3 1e-10]]
    set charges [lrepeat 2 [lrepeat 3 1e-15]]
    foreach table {ramp driven} {
        foreach edge {rise fall} {
            dict set point $table $edge [dict create axis {1e-11 5e-09} slew {1e-11 5e-09} \
                transition $times delay $times charge $charges]
        }
    }
    dict set point gate_loaded efforts {0 1 4 16}
    foreach edge {rise fall} {
        dict set point gate_loaded $edge [dict create axis {1e-11 5e-09} slew {1e-11 5e-09} \
            transition [lrepeat 2 [lrepeat 4 1e-10]] delay [lrepeat 2 [lrepeat 4 1e-10]] charge [lrepeat 2 [lrepeat 4 1e-15]]]
    }
    return $point
}

proc unitgrid_test::measure {vdds temps} {
    return [list $vdds $temps]
}

proc unitgrid_test::direct {fit vdd temp} {
    return [point $vdd $temp]
}

proc unitgrid_test::log {text} {
}

proc unitgrid_test::inside {value low high} {
    return [expr {$value > $low && $value < $high}]
}

proc unitgrid_test::fitted {fit vdd temp} {
    variable misses
    set point [point $vdd $temp]
    lassign $fit vdds temps
    foreach miss $misses {
        set axis [dict get $miss axis]
        set value [expr {$axis eq "supplies" ? $vdd : $temp}]
        set lines [expr {$axis eq "supplies" ? $vdds : $temps}]
        if {![inside $value {*}[dict get $miss interval]]} {
            continue
        }
        if {[dict exists $miss region]} {
            set other [expr {$axis eq "supplies" ? $temp : $vdd}]
            if {![inside $other {*}[dict get $miss region]]} {
                continue
            }
        }
        set removed 0
        foreach line $lines {
            if {[dict get $miss removable] && [inside $line {*}[dict get $miss interval]]} {
                set removed 1
            }
        }
        if {$removed} {
            continue
        }
        lassign [dict get $miss entry] table edge quantity row column
        set rows [dict get $point $table $edge $quantity]
        set value [lindex $rows $row $column]
        if {[dict exists $miss factor]} {
            set value [expr {$value * [dict get $miss factor]}]
        } else {
            set value [expr {$value + [dict get $miss offset]}]
        }
        lset rows $row $column $value
        dict set point $table $edge $quantity $rows
    }
    return $point
}

proc unitgrid_test::miss {axis low high args} {
    return [dict merge [dict create axis $axis interval [list $low $high] removable 1 entry {ramp rise delay 0 1}] $args]
}

proc unitgrid_test::prove {misses {vdds {1.4 1.5 1.6}} {temps {-40 25 125}}} {
    variable judge
    variable commands
    set unitgrid_test::misses $misses
    return [quince::proof::prove $vdds $temps $judge $commands]
}

proc unitgrid_test::one_line {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no failure"
    }
    if {[string first \n $message] >= 0} {
        error "a message of more than one line: $message"
    }
    return $message
}

# proof loop, design review rows 27 and 28
test unitgrid-line-1 {a centre just past the bound adds a line through it} -body {
    dict get [unitgrid_test::prove [list [unitgrid_test::miss supplies 1.4 1.5 factor 1.0501]]] added
} -result {supplies 1.45 temperatures {}}

test unitgrid-line-2 {a centre just inside the bound adds no line} -body {
    dict get [unitgrid_test::prove [list [unitgrid_test::miss supplies 1.4 1.5 factor 1.0499]]] added
} -result {supplies {} temperatures {}}

test unitgrid-axis-1 {a miss that lies in temperature on a three-temperature grid adds a temperature line} -body {
    dict get [unitgrid_test::prove [list [unitgrid_test::miss temperatures 25 125 factor 1.08]]] added
} -result {supplies {} temperatures 75}

test unitgrid-axis-2 {a tie between the edge midpoints adds a supply line} -body {
    dict get [unitgrid_test::prove [list [unitgrid_test::miss supplies 1.4 1.5 factor 1.08 region {25 125}]]] added
} -result {supplies 1.45 temperatures {}}

test unitgrid-worst-1 {of two cells with unequal misses the larger gets the first line, in either order} -body {
    lmap factors {{1.06 1.07} {1.07 1.06}} {
        lassign $factors first second
        dict get [unitgrid_test::prove [list [unitgrid_test::miss supplies 1.4 1.5 factor $first] \
            [unitgrid_test::miss supplies 1.5 1.6 factor $second]]] added supplies
    }
} -result {{1.55 1.45} {1.45 1.55}}

test unitgrid-cap-1 {a fifth line in one axis fails and names the cell and its error} -body {
    unitgrid_test::one_line {unitgrid_test::prove [list [unitgrid_test::miss supplies 1.4 1.5 factor 1.06 removable 0]]}
} -result {the unit grid needs a fifth added supply line, past the limit of 4: the cell of 1.4 to 1.40625 V by -40 to 25 C misses at its centre (1.403125 V, -7.5 C) by 1.200 of its bound, ramp delay, output rise, slew 0.01 ns, effort 1: 106 ps fitted against 100 ps measured}

test unitgrid-charge-1 {a charge just inside 0.35 fC adds no line} -body {
    dict get [unitgrid_test::prove [list [unitgrid_test::miss supplies 1.4 1.5 entry {driven fall charge 1 2} offset 0.3499e-15]]] added
} -result {supplies {} temperatures {}}

test unitgrid-charge-2 {a charge just past 0.35 fC adds a line} -body {
    dict get [unitgrid_test::prove [list [unitgrid_test::miss supplies 1.4 1.5 entry {driven fall charge 1 2} offset 0.3501e-15]]] added
} -result {supplies 1.45 temperatures {}}

test unitgrid-gate-1 {a gate-loaded time just past 5 % adds a line} -body {
    dict get [unitgrid_test::prove [list [unitgrid_test::miss supplies 1.4 1.5 entry {gate_loaded rise delay 1 3} factor 1.0501]]] added
} -result {supplies 1.45 temperatures {}}

test unitgrid-gate-2 {a gate-loaded charge just past 0.35 fC adds a line} -body {
    dict get [unitgrid_test::prove [list [unitgrid_test::miss temperatures 25 125 entry {gate_loaded fall charge 0 2} offset 0.3501e-15]]] added
} -result {supplies {} temperatures 75}

test unitgrid-gate-3 {a gate-loaded time just inside 5 % adds no line} -body {
    dict get [unitgrid_test::prove [list [unitgrid_test::miss supplies 1.4 1.5 entry {gate_loaded fall transition 0 3} factor 1.0499]]] added
} -result {supplies {} temperatures {}}

# comparison
test unitgrid-compare-1 {the worst entry names its figure, edge, slew and effort} -body {
    set measured [unitgrid_test::point 1.45 -7.5]
    set fitted $measured
    dict set fitted driven fall charge {{1e-15 1e-15 1e-15} {1e-15 1e-15 1.5e-15}}
    set worst [quince::proof::compare $unitgrid_test::judge $fitted $measured]
    list [dict get $worst figure] [dict get $worst edge] [dict get $worst slew] [dict get $worst effort] \
        [format %.4f [dict get $worst excess]]
} -result {{driven charge} fall 5e-09 4 1.4286}

test unitgrid-compare-2 {Vm is judged through its ramp travel at the largest table slew} -body {
    set measured [unitgrid_test::point 1.5 25]
    set fitted $measured
    dict set fitted Vm [expr {[dict get $measured Vm] + 0.002 * 1.5}]
    set worst [quince::proof::compare $unitgrid_test::judge $fitted $measured]
    list [dict get $worst figure] [format %.4f [dict get $worst excess]]
} -result {{Vm travel} 0.8000}

test unitgrid-compare-4 {the worst entry of the gate-loaded table names its figure and effort} -body {
    set measured [unitgrid_test::point 1.45 -7.5]
    set fitted $measured
    dict set fitted gate_loaded rise delay {{1e-10 1e-10 1e-10 1e-10} {1e-10 1e-10 1e-10 1.07e-10}}
    set worst [quince::proof::compare $unitgrid_test::judge $fitted $measured]
    list [dict get $worst figure] [dict get $worst edge] [dict get $worst slew] [dict get $worst effort] \
        [format %.4f [dict get $worst excess]]
} -result {{gate_loaded delay} rise 5e-09 16 1.4000}

test unitgrid-compare-5 {a fit without the gate-loaded table fails} -body {
    set measured [unitgrid_test::point 1.5 25]
    unitgrid_test::one_line {quince::proof::compare $unitgrid_test::judge [dict remove $measured gate_loaded] $measured}
} -result {the fitted figures have no gate_loaded}

test unitgrid-compare-3 {a measured row that the fit lacks fails} -body {
    set measured [unitgrid_test::point 1.5 25]
    set fitted $measured
    dict set fitted ramp rise slew {1e-11 1.5e-09}
    unitgrid_test::one_line {quince::proof::compare $unitgrid_test::judge $fitted $measured}
} -result {the measured ramp rise table has no row at slew 1.5e-09 s, which the fit holds}

# charge bound
test unitgrid-bound-1 {sky130A's charge bound is 7 fJ over 1.80 V over buf_8's 3 + 8} -body {
    set bound [quince::proof::charge_bound sky130A $unitgrid_test::build]
    format "%.4f fC, %s, %g" [expr {[dict get $bound charge] * 1e15}] [dict get $bound cell] [dict get $bound size]
} -result {0.3535 fC, sky130_fd_sc_hd__buf_8, 11}

test unitgrid-bound-2 {a kit without a chain-energy bound is refused} -body {
    unitgrid_test::one_line {quince::proof::charge_bound ihp-sg13g2}
} -result {kit ihp-sg13g2 has no chain-energy bound, so the unit grid's charges have no bound to be proven against}

# proof file
namespace eval unitgrid_test {
    variable committed [file join $top grids sky130A units.tcl]
    variable copy [file join $scratch sky130A units.tcl]
}

# the committed proof under the scratch folder, edited by a script that
# takes its text in the variable text
proc unitgrid_test::edited {script} {
    variable committed
    variable copy
    set text [quince::read_file $committed]
    eval $script
    quince::write_file $copy $text
    return $copy
}

proc unitgrid_test::ci_grid {} {
    variable scratch
    variable build
    set quince::proof::folder $scratch
    set code [catch {quince::units::grid sky130A ci $build} result options]
    set quince::proof::folder ""
    return -options $options $result
}

test unitgrid-file-1 {the CI grid is the committed proof's lines} -body {
    set proof [quince::proof::load $unitgrid_test::committed]
    expr {[quince::units::grid sky130A ci $unitgrid_test::build] eq [list [dict get $proof supplies] [dict get $proof temperatures]]}
} -result 1

test unitgrid-file-2 {a missing proof fails with its path} -body {
    file delete $unitgrid_test::copy
    unitgrid_test::one_line unitgrid_test::ci_grid
} -result "no unit grid proof at $unitgrid_test::copy (run make grids)"

test unitgrid-file-3 {a proof that is not a dict fails with its path} -body {
    unitgrid_test::edited {append text "cells \{\n"}
    unitgrid_test::one_line unitgrid_test::ci_grid
} -result "$unitgrid_test::copy is not a unit grid proof"

test unitgrid-file-4 {a proof without its digest fails with its path} -body {
    unitgrid_test::edited {regsub -line {^digest .*$} $text "" text}
    unitgrid_test::one_line unitgrid_test::ci_grid
} -result "$unitgrid_test::copy has no digest"

test unitgrid-file-5 {a proven line that is not a number fails with its path} -body {
    unitgrid_test::edited {regsub -line {^supplies .1\.4 } $text "supplies \{1.4x " text}
    unitgrid_test::one_line unitgrid_test::ci_grid
} -result "$unitgrid_test::copy: a proven supply line is not a number: '1.4x'"

test unitgrid-file-6 {proven lines that do not increase fail with the path} -body {
    unitgrid_test::edited {regsub -line {^temperatures .-40 0 } $text "temperatures \{-40 -40 " text}
    unitgrid_test::one_line unitgrid_test::ci_grid
} -result "$unitgrid_test::copy: the proven temperature lines do not increase at -40"

test unitgrid-file-7 {a digest that is not a sha256 fails with its path} -body {
    unitgrid_test::edited {regsub -line {^digest .*$} $text "digest none" text}
    unitgrid_test::one_line unitgrid_test::ci_grid
} -result "$unitgrid_test::copy has no sha256 digest"

test unitgrid-file-8 {a proof on other inputs fails with its path} -body {
    unitgrid_test::edited {regsub -line {^digest .*$} $text "digest [string repeat 0 64]" text}
    unitgrid_test::one_line unitgrid_test::ci_grid
} -result "$unitgrid_test::copy was proven on other inputs than the unit decks read now (run make grids)"

test unitgrid-file-9 {a proof from other starting lines fails with its path} -body {
    unitgrid_test::edited {regsub -all {1\.9 } $text {1.85 } text}
    unitgrid_test::one_line unitgrid_test::ci_grid
} -match glob -result "$unitgrid_test::copy was proven from 1.4 1.5 1.6 1.8 1.85 1.95 V by * C, not from the CI lines of sky130A, 1.4 1.5 1.6 1.8 1.9 1.95 V by * C (run make grids)"

test unitgrid-file-10 {a proof that records a cell past its bound fails with its path} -body {
    unitgrid_test::edited {regsub {excess [0-9.]+} $text {excess 1.0001} text}
    unitgrid_test::one_line unitgrid_test::ci_grid
} -match glob -result "$unitgrid_test::copy records the cell of * past its bound (1.0001)"

test unitgrid-file-11 {quince grids gives the unit grid's lines and worst cell} -body {
    lindex [split [quince::command::grids {-kit sky130A -cells sky130_fd_sc_hd__inv_1}] \n] end
} -match glob -result {unit grid of sky130A: * supplies by * temperatures (* V by * C), *, worst cell * at * of its bound (*)}

# digest of the unit decks
proc unitgrid_test::digest {} {
    variable build
    lassign [quince::proof::start sky130A] vdds temps
    return [quince::proof::digest sky130A tt $vdds $temps $build]
}

# the digest with deck templates read from a copy of decks/, unit.sp
# changed by a string map
proc unitgrid_test::copied_digest {map} {
    variable top
    variable scratch
    set folder [file join $scratch decks]
    file delete -force $folder
    file copy [file join $top decks] $folder
    set path [file join $folder unit.sp]
    quince::write_file $path [string map $map [quince::read_file $path]]
    set quince::sweep::decks $folder
    set code [catch {digest} result options]
    set quince::sweep::decks ""
    return -options $options $result
}

test unitgrid-digest-1 {the same inputs give the same digest} -body {
    expr {[unitgrid_test::digest] eq [unitgrid_test::digest]}
} -result 1

test unitgrid-digest-2 {templates read from an unchanged copy of decks/ give the same digest} -body {
    expr {[unitgrid_test::copied_digest {}] eq [unitgrid_test::digest]}
} -result 1

test unitgrid-digest-3 {a unit deck template with one changed character changes the digest} -body {
    expr {[unitgrid_test::copied_digest {"vload load_vpwr" "vLoad load_vpwr"}] ne [unitgrid_test::digest]}
} -result 1

test unitgrid-digest-5 {the digest covers the gate-loaded decks} -body {
    set kept $quince::units::gate_efforts
    set quince::units::gate_efforts {0 1 4 32}
    set code [catch {unitgrid_test::digest} other]
    set quince::units::gate_efforts $kept
    list $code [expr {$other ne [unitgrid_test::digest]}]
} -result {0 1}

test unitgrid-digest-4 {the committed proof's digest is that of the decks' inputs now} -body {
    expr {[dict get [quince::proof::load $unitgrid_test::committed] digest] eq [unitgrid_test::digest]}
} -result 1

# commands
test unitgrid-units-1 {quince units takes the CI grid by name, and not with supplies besides} -body {
    unitgrid_test::one_line {quince::command::units {-kit sky130A -grid ci -vdd 1.8}}
} -result {-grid takes the place of -vdd and -temp}

file delete -force $unitgrid_test::scratch
cleanupTests
namespace delete unitgrid_test
