package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval grids_test {
    variable top [quince::root]
    variable build [file join $top build]
    variable scratch [file join $build tests grids]
    file delete -force $scratch
    file mkdir $scratch
    foreach cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {
        if {![file exists [file join $build extracted $cell.spice]]} {
            quince::extract::cell sky130A $cell $build
        }
    }

    # a copy of a committed grid under the scratch folder, with the worst
    # midpoint of each named arc set to an excess of half the arc bound
    proc copy {cell {excesses {}}} {
        variable top
        variable scratch
        set grid [quince::grids::read [file join $top grids sky130A $cell.tcl]]
        set arcs {}
        foreach arc [dict get $grid arcs] {
            set name "[dict get $arc input]-[dict get $arc output]"
            if {[dict exists $excesses $name]} {
                dict set arc worst delay_rise excess [dict get $excesses $name]
            }
            lappend arcs $arc
        }
        dict set grid arcs $arcs
        set path [file join $scratch sky130A $cell.tcl]
        quince::write_file $path [quince::grids::format $grid]
        return $path
    }

    proc with_grids {script} {
        variable scratch
        set quince::grids::folder $scratch
        set code [catch {uplevel 1 $script} result options]
        set quince::grids::folder ""
        return -options $options $result
    }

    proc characterise {cell} {
        variable build
        quince::scale::characterise sky130A $cell tt 1.80 25 "" $build
    }

    proc arcs {result} {
        set names {}
        foreach pin [dict get $result cell pins] {
            if {[dict get $pin direction] eq "output"} {
                foreach group [dict get $pin timing] {
                    lappend names [dict get $group related_pin]
                }
            }
        }
        return $names
    }
}

# grid files
test grids-read-1 {every committed grid reads back} -body {
    lmap cell {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {
        llength [dict get [quince::grids::read [file join $grids_test::top grids sky130A $cell.tcl]] arcs]
    }
} -result {1 1 2}

test grids-read-2 {a vector that does not increase is refused with the path} -body {
    set path [grids_test::copy sky130_fd_sc_hd__inv_1]
    set text [quince::read_file $path]
    regsub {index_1 .0.01 0.0230506} $text "index_1 \{0.01 0.01" text
    quince::write_file $path $text
    quince::grids::read $path
} -returnCodes error -result "[file join $grids_test::scratch sky130A sky130_fd_sc_hd__inv_1.tcl]: arc A-Y index_1 is not increasing at 0.01"

test grids-read-3 {a missing digest is refused with the path} -body {
    set path [grids_test::copy sky130_fd_sc_hd__inv_1]
    set text [quince::read_file $path]
    regsub {digest [0-9a-f]+} $text {digest none} text
    quince::write_file $path $text
    quince::grids::read $path
} -returnCodes error -result "[file join $grids_test::scratch sky130A sky130_fd_sc_hd__inv_1.tcl]: arc A-Y has no sha256 digest"

test grids-read-4 {a missing file is refused} -body {
    quince::grids::read [file join $grids_test::scratch none.tcl]
} -returnCodes error -result "no proven grid at [file join $grids_test::scratch none.tcl]"

test grids-read-5 {a garbled file is refused} -body {
    set path [file join $grids_test::scratch garbled.tcl]
    quince::write_file $path "cell \{unbalanced\n"
    quince::grids::read $path
} -returnCodes error -match glob -result "*garbled.tcl is not a grid file"

test grids-read-6 {a grid file with a quantity's worst midpoint left out is refused} -body {
    set path [grids_test::copy sky130_fd_sc_hd__inv_1]
    set text [quince::read_file $path]
    regsub {\n *transition_fall \{[^\n]*\}} $text {} text
    quince::write_file $path $text
    quince::grids::read $path
} -returnCodes error -result "[file join $grids_test::scratch sky130A sky130_fd_sc_hd__inv_1.tcl]: arc A-Y has no worst midpoint of transition_fall"

test grids-read-7 {a grid file with a garbled worst excess is refused} -body {
    set path [grids_test::copy sky130_fd_sc_hd__inv_1]
    set text [quince::read_file $path]
    regsub {(delay_fall \{excess )[0-9.]+} $text {\1x} text
    quince::write_file $path $text
    quince::grids::read $path
} -returnCodes error -result "[file join $grids_test::scratch sky130A sky130_fd_sc_hd__inv_1.tcl]: arc A-Y: the worst midpoint's excess of delay_fall is not a number: 'x'"

test grids-read-8 {a grid file with a worst midpoint that has no load is refused} -body {
    set path [grids_test::copy sky130_fd_sc_hd__inv_1]
    set text [quince::read_file $path]
    regsub {(delay_rise \{[^\n]*) load [0-9.e-]+} $text {\1} text
    quince::write_file $path $text
    quince::grids::read $path
} -returnCodes error -result "[file join $grids_test::scratch sky130A sky130_fd_sc_hd__inv_1.tcl]: arc A-Y: the worst midpoint of delay_rise has no load"

test grids-read-9 {a grid file with a worst midpoint of an unknown quantity is refused} -body {
    set path [grids_test::copy sky130_fd_sc_hd__inv_1]
    set text [quince::read_file $path]
    regsub {delay_rise \{} $text "energy_rise \{excess 0.1 slew 1 load 1\}\n            delay_rise \{" text
    quince::write_file $path $text
    quince::grids::read $path
} -returnCodes error -result "[file join $grids_test::scratch sky130A sky130_fd_sc_hd__inv_1.tcl]: arc A-Y records a worst midpoint of an unknown quantity energy_rise"

# the grid file entry that quince refine writes for an arc
namespace eval grids_test {
    proc refinement {worst_by} {
        return [dict create input A output Y when {} index_1 {0.01 0.5 1.5} index_2 {0.0005 0.01 0.1} \
            digest [string repeat a 64] worst_by $worst_by]
    }

    variable inside {
        delay_rise {excess 0.99 slew 0.255 load 0.00525}
        delay_fall {excess 0.99 slew 1.0 load 0.055}
        transition_rise {excess 0.99 slew 0.255 load 0.055}
        transition_fall {excess 0.99 slew 1.0 load 0.00525}
    }
}

test grids-refine-1 {an arc whose quantity has no worst midpoint is not written, and the cell, arc and quantity are named} -body {
    quince::grids::entry sky130_fd_sc_hd__inv_1 [grids_test::refinement [dict remove $grids_test::inside transition_rise]]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 arc A-Y has no worst midpoint of transition_rise}

test grids-refine-2 {a bare excess of 0.0 with no midpoint is not written} -body {
    set worst_by $grids_test::inside
    dict set worst_by delay_fall {excess 0.0}
    quince::grids::entry sky130_fd_sc_hd__inv_1 [grids_test::refinement $worst_by]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 arc A-Y: the worst midpoint of delay_fall has no slew}

test grids-refine-3 {a worst midpoint whose slew is not a number is not written} -body {
    set worst_by $grids_test::inside
    dict set worst_by transition_fall slew fast
    quince::grids::entry sky130_fd_sc_hd__inv_1 [grids_test::refinement $worst_by]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 arc A-Y: the worst midpoint's slew of transition_fall is not a number: 'fast'}

test grids-refine-4 {a side state is named with the arc} -body {
    set refinement [grids_test::refinement [dict remove $grids_test::inside delay_rise]]
    dict set refinement when B
    quince::grids::entry sky130_fd_sc_hd__nand2_1 $refinement
} -returnCodes error -result {sky130_fd_sc_hd__nand2_1 arc A-Y when B has no worst midpoint of delay_rise}

test grids-refine-5 {worst midpoints at 0.99 of the bound are written and read back} -body {
    set grid [dict create cell sky130_fd_sc_hd__inv_1 kit sky130A corner tt_025C_1v80 generator test commit abc date 2026-12-20 \
        arcs [list [quince::grids::entry sky130_fd_sc_hd__inv_1 [grids_test::refinement $grids_test::inside]]]]
    set path [file join $grids_test::scratch inside.tcl]
    quince::write_file $path [quince::grids::format $grid]
    dict create {*}[dict get [lindex [dict get [quince::grids::read $path] arcs] 0] worst]
} -result {delay_rise {excess 0.9900 percent 2.475 slew 0.255 load 0.00525} delay_fall {excess 0.9900 percent 2.475 slew 1 load 0.055} transition_rise {excess 0.9900 percent 2.475 slew 0.255 load 0.055} transition_fall {excess 0.9900 percent 2.475 slew 1 load 0.00525}}

# design review 14
test grids-miss-1 {an excess just past twice the half bound misses, just inside does not} -body {
    list [lindex [quince::grids::misses {worst {delay_rise {excess 2.0001 slew 1 load 1}}}] 0] \
        [lindex [quince::grids::misses {worst {delay_rise {excess 1.9999 slew 1 load 1}}}] 0]
} -result {1 0}

test grids-miss-5 {the worst of two quantities is found in either order} -body {
    list [quince::grids::misses {worst {delay_rise {excess 0.4 slew 1 load 1} delay_fall {excess 0.7 slew 1 load 1}}}] \
        [quince::grids::misses {worst {delay_fall {excess 0.7 slew 1 load 1} delay_rise {excess 0.4 slew 1 load 1}}}]
} -result {{0 0.7 delay_fall} {0 0.7 delay_fall}}

test grids-miss-6 {worst midpoints of exactly zero name their quantity} -body {
    quince::grids::misses {worst {delay_rise {excess 0.0 slew 1 load 1} delay_fall {excess 0.0 slew 1 load 1}}}
} -result {0 0.0 delay_rise}

test grids-miss-7 {an arc with no worst midpoint fails} -body {
    quince::grids::misses {input A output Y when {} worst {}}
} -returnCodes error -result {arc A-Y has no worst midpoint}

test grids-miss-2 {a grid whose only arc misses leaves inv_1 unwritten, and says why} -body {
    grids_test::copy sky130_fd_sc_hd__inv_1 {A-Y 2.0001}
    grids_test::with_grids {grids_test::characterise sky130_fd_sc_hd__inv_1}
} -returnCodes error -match glob -result {sky130_fd_sc_hd__inv_1 is not written: every arc is left out (sky130_fd_sc_hd__inv_1 arc A-Y left out: its proven worst midpoint (delay_rise) is 5.00 % of the value, past 5 % or 2 ps)}

test grids-miss-3 {just inside the bound the arc is written} -body {
    grids_test::copy sky130_fd_sc_hd__inv_1 {A-Y 1.9999}
    grids_test::arcs [grids_test::with_grids {grids_test::characterise sky130_fd_sc_hd__inv_1}]
} -result A

test grids-miss-4 {of nand2_1's arcs exactly the one that misses is left out} -body {
    grids_test::copy sky130_fd_sc_hd__nand2_1 {A-Y 2.01 B-Y 1.99}
    set first [grids_test::with_grids {grids_test::characterise sky130_fd_sc_hd__nand2_1}]
    grids_test::copy sky130_fd_sc_hd__nand2_1 {A-Y 1.99 B-Y 2.01}
    set second [grids_test::with_grids {grids_test::characterise sky130_fd_sc_hd__nand2_1}]
    list [grids_test::arcs $first] [llength [dict get $first left_out]] [grids_test::arcs $second] [llength [dict get $second left_out]]
} -result {B 1 A 1}

# design review 13
test grids-check-1 {a CI cell with no grid file fails the grid step} -body {
    file delete -force [file join $grids_test::scratch sky130A]
    grids_test::with_grids {quince::command::grids {-kit sky130A -cells sky130_fd_sc_hd__inv_1}}
} -returnCodes error -result "no proven grid at [file join $grids_test::scratch sky130A sky130_fd_sc_hd__inv_1.tcl]"

test grids-check-2 {a CI cell with its grid passes the grid step} -body {
    grids_test::copy sky130_fd_sc_hd__inv_1
    grids_test::with_grids {quince::command::grids {-kit sky130A -cells sky130_fd_sc_hd__inv_1}}
} -match glob -result {sky130_fd_sc_hd__inv_1 A-Y: 12 x 15 points, worst midpoint *}

test grids-check-3 {a grid proven on other inputs fails the grid step} -body {
    set path [grids_test::copy sky130_fd_sc_hd__inv_1]
    set text [quince::read_file $path]
    regsub {digest [0-9a-f]+} $text "digest [string repeat 0 64]" text
    quince::write_file $path $text
    grids_test::with_grids {quince::command::grids {-kit sky130A -cells sky130_fd_sc_hd__inv_1}}
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: arc A-Y was proven on other inputs than its sweep reads now (run make grids)}

# design review 16
test grids-digest-1 {a file named by an osdi line of the .spiceinit changes the key and the digest} -body {
    set library [file join $grids_test::scratch device.osdi]
    quince::write_file $library "first"
    set deck "* deck\nv1 a 0 1\n.end\n"
    set saved $quince::engine::spiceinit
    set quince::engine::spiceinit "$saved\nosdi $library"
    set before [list [quince::engine::key $deck $grids_test::scratch] [quince::engine::digest $deck $grids_test::scratch]]
    after 1100
    quince::write_file $library "second"
    set after [list [quince::engine::key $deck $grids_test::scratch] [quince::engine::digest $deck $grids_test::scratch]]
    set quince::engine::spiceinit $saved
    list [expr {[lindex $before 0] ne [lindex $after 0]}] [expr {[lindex $before 1] ne [lindex $after 1]}]
} -result {1 1}

test grids-digest-2 {a changed ngspice version line changes the digest} -body {
    set deck "* deck\nv1 a 0 1\n.end\n"
    set first [quince::engine::digest $deck $grids_test::scratch]
    set saved [quince::engine::version]
    set quince::engine::version "$saved, another build"
    set second [quince::engine::digest $deck $grids_test::scratch]
    set quince::engine::version $saved
    expr {$first ne $second}
} -result 1

test grids-digest-3 {the digest names no path, so two folders agree} -body {
    set one [file join $grids_test::scratch one]
    set two [file join $grids_test::scratch two]
    foreach folder [list $one $two] {
        quince::write_file [file join $folder models.spice] "* models\n.param x=1\n"
    }
    set first [quince::engine::digest ".include \"[file join $one models.spice]\"\nv1 a 0 1\n" $one]
    set second [quince::engine::digest ".include \"[file join $two models.spice]\"\nv1 a 0 1\n" $two]
    list [expr {$first eq $second}] \
        [expr {[quince::engine::key ".include \"[file join $one models.spice]\"\n" $one] eq [quince::engine::key ".include \"[file join $two models.spice]\"\n" $two]}]
} -result {1 0}

test grids-digest-4 {clones whose paths sort on either side of a kit file, and whose model files name their own paths, agree} -body {
    set common [file join $grids_test::scratch m common.spice]
    quince::write_file $common "* kit models\n.param y=2\n"
    set digests {}
    foreach name {a z} {
        set folder [file join $grids_test::scratch $name]
        quince::write_file [file join $folder param.spice] "* parameters\n.param x=1\n"
        quince::write_file [file join $folder models.spice] ".include \"[file join $folder param.spice]\"\n.lib \"$common\" tt\n"
        lappend digests [quince::engine::digest ".include \"[file join $folder models.spice]\"\nv1 a 0 1\n" $folder]
    }
    quince::write_file [file join $grids_test::scratch z param.spice] "* parameters\n.param x=13\n"
    set changed [quince::engine::digest ".include \"[file join $grids_test::scratch z models.spice]\"\nv1 a 0 1\n" \
        [file join $grids_test::scratch z]]
    list [expr {[lindex $digests 0] eq [lindex $digests 1]}] [expr {$changed ne [lindex $digests 1]}]
} -result {1 1}

test grids-digest-5 {an include card keeps its section and drops its file name} -body {
    list [quince::engine::path_free {.lib "/x/y/sky130.lib.spice" tt}] [quince::engine::path_free {.INCLUDE /x/models.spice}] \
        [quince::engine::path_free {osdi '/x/a b.osdi'}] [quince::engine::path_free {v1 a 0 1}]
} -result {{.lib tt} .include osdi {v1 a 0 1}}

# design review 15
test grids-playback-1 {the chain playback takes its worst midpoints from the grid file} -body {
    set grid [quince::grids::read [file join $grids_test::top grids sky130A sky130_fd_sc_hd__inv_1.tcl]]
    set arc [lindex [dict get $grid arcs] 0]
    dict set arc worst {
        delay_rise {excess 0.5 slew 0.3 load 0.011}
        delay_fall {excess 0.6 slew 0.4 load 0.012}
        transition_rise {excess 0.7 slew 0.5 load 0.013}
        transition_fall {excess 0.8 slew 0.6 load 0.014}
    }
    dict set grid arcs [list $arc]
    set path [file join $grids_test::scratch known.tcl]
    quince::write_file $path [quince::grids::format $grid]
    quince::gates::grid_midpoints $path
} -result {cell_rise {{0.3 0.011}} cell_fall {{0.4 0.012}} rise_transition {{0.5 0.013}} fall_transition {{0.6 0.014}}}

file delete -force $grids_test::scratch
cleanupTests
