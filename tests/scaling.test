package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

# buf_8 scaled from tt_025C_1v80 by the tapered-buffer model, against direct
# runs of the extracted cell at the scaled corner
namespace eval scaling_test {
    variable top [quince::root]
    variable build [file join $top build]
    variable cell sky130_fd_sc_hd__buf_8
    foreach name [list $cell sky130_fd_sc_hd__inv_1] {
        if {![file exists [file join $build extracted $name.spice]]} {
            quince::extract::cell sky130A $name $build
        }
    }
    variable scaled {}

    # the scaling reads the unit fit of the CI grid, which make check's
    # units part would measure later; its runs go to the project's cache
    # for that part, whatever cache an earlier test file left set
    quince::engine::configure -cache [file join $build cache]
    lassign [quince::units::grid sky130A ci] vdds temps
    if {![file exists [quince::units::fit_path sky130A tt $vdds $temps [quince::units::slews sky130A] $build]]} {
        quince::units::measure sky130A tt $vdds $temps $build
    }

    proc scaled {vdd temp} {
        variable scaled
        variable cell
        variable build
        set key [list $vdd $temp]
        if {![dict exists $scaled $key]} {
            dict set scaled $key [quince::scale::scaled sky130A $cell tt $vdd $temp "" $build]
        }
        return [dict get $scaled $key]
    }

    # the model's table, which a fallback after a missed check replaces
    # in the written cell
    proc table {result name} {
        set cell [expr {[dict exists $result model_cell] ? [dict get $result model_cell] : [dict get $result cell]}]
        foreach pin [dict get $cell pins] {
            if {[dict get $pin direction] ne "output"} {
                continue
            }
            foreach group [concat [dict get $pin timing] [dict get $pin internal_power]] {
                if {[dict exists $group tables $name]} {
                    return [dict get $group tables $name]
                }
            }
        }
        error "no table $name"
    }

    proc at {table slew load} {
        quince::sweep::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load
    }

    # direct runs of the cell at a corner, in Liberty units
    proc direct {vdd temp points} {
        variable cell
        variable build
        set context [quince::sweep::context sky130A $cell tt $vdd $temp "" $build]
        set chain [quince::discover::chain sky130A $cell [dict get $context netlist]]
        set logic [quince::discover::logic sky130A $cell [dict get $context netlist]]
        dict set context inputs [dict get $logic inputs]
        set arc [lindex [quince::discover::timing_arcs $logic] 0]
        quince::sweep::evaluate $context $arc [quince::scale::path sky130A $chain] 40 $points
    }

    # a scaled figure against a direct one: empty when within 5 % or 2 ps
    proc miss {label scaled direct} {
        if {[quince::sweep::excess $scaled $direct 5.0 0.002] > 1.0} {
            return [list [format "%s: %.4g against %.4g ns" $label $scaled $direct]]
        }
        return {}
    }

    variable names {cell_rise delay_rise cell_fall delay_fall rise_transition transition_rise fall_transition transition_fall}
}

# design review 1
test scaling-dr1-1 {buf_8 at 1.65 V, 100 C at slews 0.01, 1.7748 and 5 ns, every load, within 5 % or 2 ps} -body {
    set result [scaling_test::scaled 1.65 100]
    set loads [dict get [scaling_test::table $result cell_rise] index_2]
    set points {}
    foreach slew {0.01 1.77477 5} {
        foreach load $loads {
            lappend points [quince::sweep::key $slew $load]
        }
    }
    set direct [scaling_test::direct 1.65 100 $points]
    set misses {}
    foreach {name quantity} $scaling_test::names {
        set table [scaling_test::table $result $name]
        foreach point $points {
            lappend misses {*}[scaling_test::miss "$name at $point" [scaling_test::at $table {*}$point] \
                [dict get $direct $point $quantity]]
        }
    }
    set misses
} -result {}

test scaling-dr1-2 {buf_8's rise delay at 5 ns into 0.5 fF changes sign from the anchor to 1.65 V, 100 C} -body {
    set point [quince::sweep::key 5 0.0005]
    set anchor [scaling_test::at [scaling_test::table [dict create cell [dict get [scaling_test::scaled 1.65 100] anchor_cell]] cell_rise] 5 0.0005]
    set direct [dict get [scaling_test::direct 1.65 100 [list $point]] $point delay_rise]
    puts [format "buf_8 cell_rise at 5 ns, 0.5 fF: %.1f ps at 1.80 V 25 C, %.1f ps direct at 1.65 V 100 C" \
        [expr {$anchor * 1e3}] [expr {$direct * 1e3}]]
    expr {($anchor < 0) != ($direct < 0)}
} -result 1

test scaling-dr1-3 {buf_8's scaled rise delay at 5 ns into 0.5 fF at 1.65 V, 100 C within 5 % or 2 ps of a direct run} -body {
    set point [quince::sweep::key 5 0.0005]
    set scaled [scaling_test::at [scaling_test::table [scaling_test::scaled 1.65 100] cell_rise] 5 0.0005]
    set direct [dict get [scaling_test::direct 1.65 100 [list $point]] $point delay_rise]
    puts [format "buf_8 cell_rise at 5 ns, 0.5 fF at 1.65 V 100 C: %.1f ps scaled, %.1f ps direct" \
        [expr {$scaled * 1e3}] [expr {$direct * 1e3}]]
    scaling_test::miss "cell_rise at $point" $scaled $direct
} -result {}

# design review 2
test scaling-dr2-1 {buf_8's fall transition at 1.75 V, -10 C, 100 ps, 20 and 80 fF within 5 %} -body {
    set table [scaling_test::table [scaling_test::scaled 1.75 -10] fall_transition]
    set points {{0.1 0.02} {0.1 0.08}}
    set direct [scaling_test::direct 1.75 -10 $points]
    set misses {}
    foreach point $points {
        set scaled [scaling_test::at $table {*}$point]
        set measured [dict get $direct $point transition_fall]
        if {abs($scaled / $measured - 1) > 0.05} {
            lappend misses [format "%s: %.4g against %.4g ns" $point $scaled $measured]
        }
    }
    set misses
} -result {}

# design review 17
test scaling-dr17-1 {buf_8's fall transition into 1 pF at 1.65 V, 100 C at 10 ps and 1.5 ns within 5 %, with equation (7)'s line beside} -body {
    set result [scaling_test::scaled 1.65 100]
    set table [scaling_test::table $result fall_transition]
    set points [list [quince::sweep::key 0.01 1.0] [quince::sweep::key 1.5 1.0]]
    set direct [scaling_test::direct 1.65 100 $points]
    set anchor [dict create units [quince::units::fitted sky130A tt 1.80 25] context [dict get $result anchor_context]]
    set corner [dict create units [quince::units::fitted sky130A tt 1.65 100] context [dict get $result context]]
    set anchor_table [scaling_test::table [dict create cell [dict get $result anchor_cell]] fall_transition]
    set memo {}
    set misses {}
    foreach point $points {
        set scaled [scaling_test::at $table {*}$point]
        set measured [dict get $direct $point transition_fall]
        set single [dict create index_1 [lrange $point 0 0] index_2 [lrange $point 1 1] \
            values [list [list [scaling_test::at $anchor_table {*}$point]]]]
        set line [lindex [dict get [quince::scale::scaled_table fall_transition $single positive_unate {3 8} \
            $anchor $corner {1e-9 1e-12} memo line] values] 0 0]
        puts [format "fall_transition at %s: %.4g ns scaled (%+.2f %%), %.4g ns by equation (7)'s line (%+.2f %%), %.4g ns direct" \
            $point $scaled [expr {($scaled / $measured - 1) * 100}] $line [expr {($line / $measured - 1) * 100}] $measured]
        if {abs($scaled / $measured - 1) > 0.05} {
            lappend misses $point
        }
    }
    set misses
} -result {}

# design review 18
test scaling-dr18-1 {buf_8's fall transition at 1.65 V, 100 C, 5 ns, 0.5 fF within 5 %} -body {
    set table [scaling_test::table [scaling_test::scaled 1.65 100] fall_transition]
    set point [quince::sweep::key 5 0.0005]
    set measured [dict get [scaling_test::direct 1.65 100 [list $point]] $point transition_fall]
    set scaled [scaling_test::at $table 5 0.0005]
    expr {abs($scaled / $measured - 1) <= 0.05 ? "within" : [format "%.4g against %.4g ns" $scaled $measured]}
} -result within

test scaling-dr18-2 {buf_8's second stage reads the driven table at the first stage's transition} -body {
    set units [quince::units::efforts sky130A tt 1.65 100]
    set model [quince::taper::model $units {3 8} 0.5e-15 5e-9 fall]
    lassign [dict get $model stages] first second
    list [dict get $first table] [dict get $second table] [expr {[dict get $second slew] == [dict get $first transition]}]
} -result {gate_loaded driven 1}

# design review 22
test scaling-dr22-1 {buf_8's scaled power at 5 ns into 1 pF and 50 fF at both corners within 7 fJ, earlier rules beside} -body {
    set misses {}
    foreach {vdd temp} {1.65 100 1.75 -10} {
        set result [scaling_test::scaled $vdd $temp]
        set points [list [quince::sweep::key 5 1.0] [quince::sweep::key 5 0.05]]
        set direct [scaling_test::direct $vdd $temp $points]
        set anchor_units [quince::units::fitted sky130A tt 1.80 25]
        set corner_units [quince::units::fitted sky130A tt $vdd $temp]
        foreach {name edge} {rise_power rise fall_power fall} {
            set table [scaling_test::table $result $name]
            set anchor_table [scaling_test::table [dict create cell [dict get $result anchor_cell]] $name]
            foreach point $points {
                lassign $point slew load
                set scaled [scaling_test::at $table $slew $load]
                set anchor [scaling_test::at $anchor_table $slew $load]
                set measured [dict get $direct $point energy_$edge]

                # the whole-energy ratio, and the lines of Qi and Qe1
                set at_anchor [quince::taper::model $anchor_units {3 8} [expr {$load * 1e-12}] [expr {$slew * 1e-9}] $edge]
                set at_corner [quince::taper::model $corner_units {3 8} [expr {$load * 1e-12}] [expr {$slew * 1e-9}] $edge]
                set whole [expr {$anchor * [dict get $at_corner energy] / [dict get $at_anchor energy]}]
                set line_anchor [quince::taper::model $anchor_units {3 8} [expr {$load * 1e-12}] [expr {$slew * 1e-9}] $edge line]
                set line_corner [quince::taper::model $corner_units {3 8} [expr {$load * 1e-12}] [expr {$slew * 1e-9}] $edge line]
                set lines [expr {$anchor * [dict get $line_corner energy] / [dict get $line_anchor energy]}]
                puts [format "%s at %s V %s C, %s: scaled %.2f fJ, whole-energy ratio %.2f fJ, Qi and Qe1 lines %.2f fJ, direct %.2f fJ" \
                    $name $vdd $temp $point [expr {$scaled * 1e3}] [expr {$whole * 1e3}] [expr {$lines * 1e3}] [expr {$measured * 1e3}]]
                if {abs($scaled - $measured) * 1e3 > 7.0} {
                    lappend misses [format "%s %s %s: %.2f fJ off" $name $vdd $point [expr {($scaled - $measured) * 1e3}]]
                }
            }
        }
    }
    set misses
} -result {}

# the scaling rules on real unit figures
test scaling-anchor-1 {a table scaled from the anchor to the anchor is the anchor table} -body {
    set result [scaling_test::scaled 1.65 100]
    set anchor [dict create units [quince::units::efforts sky130A tt 1.80 25] context [dict get $result anchor_context]]
    set memo {}
    set differ {}
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set table [scaling_test::table [dict create cell [dict get $result anchor_cell]] $name]
        set same [quince::scale::scaled_table $name $table positive_unate {3 8} $anchor $anchor {1e-9 1e-12} memo]
        foreach row [dict get $table values] other [dict get $same values] {
            foreach value $row scaled $other {
                if {abs($value - $scaled) > 1e-5 * abs($value) + 1e-12} {
                    lappend differ "$name $value $scaled"
                }
            }
        }
    }
    lrange $differ 0 4
} -result {}

test scaling-edge-1 {a swapped edge is caught} -body {
    set result [scaling_test::scaled 1.65 100]
    set anchor [dict create units [quince::units::efforts sky130A tt 1.80 25] context [dict get $result anchor_context]]
    set table [scaling_test::table [dict create cell [dict get $result anchor_cell]] cell_rise]
    set memo {}
    quince::scale::scaled_table cell_rise $table negative_unate {3 8} $anchor $anchor {1e-9 1e-12} memo
} -returnCodes error -result {the model gives a fall output for cell_rise}

test scaling-points-1 {buf_8's largest load, an effort of about 258, is among the chain playback's points} -body {
    set table [scaling_test::table [scaling_test::scaled 1.65 100] cell_rise]
    set units [quince::units::efforts sky130A tt 1.80 25]
    set points [quince::gates::playback_points [dict get $table index_1] [dict get $table index_2] {}]
    set largest [lindex [dict get $table index_2] end]
    list [expr {[lsearch -index 1 $points [quince::sweep::key 0 $largest]] >= 0 || [llength [lsearch -all -inline -index 1 $points [lindex [quince::sweep::key 0 $largest] 1]]] > 0}] \
        [format %.0f [quince::taper::load_effort_qg [expr {$largest * 1e-12}] 1.80 8 [dict get $units Qg]]]
} -result {1 258}

test scaling-additive-1 {inv_1's energies take the model's change, the fall energy where it crosses zero and the rise energy where it does not} -body {
    set result [quince::scale::scaled sky130A sky130_fd_sc_hd__inv_1 tt 1.65 100 "" $scaling_test::build]
    set anchor_units [quince::units::fitted sky130A tt 1.80 25]
    set corner_units [quince::units::fitted sky130A tt 1.65 100]
    set found {}
    foreach {name edge} {fall_power rise rise_power fall} {
        set table [scaling_test::table $result $name]
        set anchor_table [scaling_test::table [dict create cell [dict get $result anchor_cell]] $name]
        set slew [lindex [dict get $table index_1] 8]
        set load [lindex [dict get $table index_2] 0]
        set at_anchor [dict get [quince::taper::model $anchor_units {1} [expr {$load * 1e-12}] [expr {$slew * 1e-9}] $edge] internal]
        set at_corner [dict get [quince::taper::model $corner_units {1} [expr {$load * 1e-12}] [expr {$slew * 1e-9}] $edge] internal]
        set anchor [lindex [dict get $anchor_table values] 8 0]
        set scaled [lindex [dict get $table values] 8 0]
        set shifted [expr {$anchor + ($at_corner - $at_anchor) / 1e-12}]
        set ratio [expr {$anchor * $at_corner / $at_anchor}]
        lappend found $name [expr {abs($scaled - $shifted) <= 1e-5 * abs($shifted) + 1e-9 ? "additive" :
            (abs($scaled - $ratio) <= 1e-5 * abs($ratio) + 1e-9 ? "ratio" : "neither")}] [expr {$at_anchor * $at_corner < 0}]
    }
    set found
} -result {fall_power additive 1 rise_power additive 0}

# pin limits at a scaled corner
test scaling-limits-1 {buf_8's limits at 1.65 V, 100 C are read from its scaled tables} -body {
    set result [scaling_test::scaled 1.65 100]
    set transitions {}
    foreach name {rise_transition fall_transition} {
        lappend transitions {*}[concat {*}[dict get [scaling_test::table $result $name] values]]
    }
    set found {}
    foreach cell [list [dict get $result cell] [dict get $result anchor_cell]] {
        set limits {}
        foreach pin [dict get $cell pins] {
            dict set limits [dict get $pin direction] [dict filter $pin key max_*]
        }
        lappend found $limits
    }
    lassign $found scaled anchor
    set slews [dict get [scaling_test::table $result cell_rise] index_1]
    list [expr {[dict get $scaled output max_transition] == [tcl::mathfunc::max {*}$transitions]}] \
        [expr {[dict get $scaled output max_transition] != [dict get $anchor output max_transition]}] \
        [expr {[dict get $scaled output max_capacitance] == [lindex [dict get [scaling_test::table $result cell_rise] index_2] end]}] \
        [expr {[dict get $scaled input max_transition] == [lindex $slews end]}]
} -result {1 1 1 1}

# leakage at a scaled corner
test scaling-leakage-1 {buf_8 at 1.65 V, 100 C carries the leakage of a direct leakage run there} -body {
    set result [scaling_test::scaled 1.65 100]
    set context [quince::sweep::context sky130A $scaling_test::cell tt 1.65 100 "" $scaling_test::build]
    dict set context inputs [dict get [quince::discover::logic sky130A $scaling_test::cell [dict get $context netlist]] inputs]
    set direct {}
    foreach state [quince::sweep::leakage $context] {
        dict set direct [dict get $state when] [dict get $state value]
    }
    set written {}
    foreach state [dict get $result cell leakage] {
        dict set written [dict get $state when] [dict get $state value]
    }
    set mean [expr {([dict get $direct A] + [dict get $direct !A]) / 2.0}]
    set picowatt [expr {[dict get $context leak_scale] / 1e-12}]
    puts [format "buf_8 leakage at 1.65 V, 100 C: %.2f pW with A low, %.2f pW with A high" \
        [expr {[dict get $written !A] * $picowatt}] [expr {[dict get $written A] * $picowatt}]]
    list [lsort [dict keys $written]] [expr {[dict get $written A] == [dict get $direct A]}] \
        [expr {[dict get $written !A] == [dict get $direct !A]}] [expr {[dict get $result cell cell_leakage_power] == $mean}]
} -result {{!A A} 1 1 1}

# A second deck with the input tied low and a single operating point, so
# that it shares no text and no cache entry with the leakage bench.
test scaling-leakage-2 {buf_8's leakage with A low at 1.65 V, 100 C is its supply current times VDD within 1e-6} -body {
    set result [scaling_test::scaled 1.65 100]
    set context [dict get $result context]
    set sources {}
    foreach port [dict get $context ports] {
        set net [string tolower $port]
        if {$port in [dict get $context power]} {
            lappend sources "vsupply_$net $net 0 1.65"
        } elseif {$port in [dict get $context ground] || $port eq "A"} {
            lappend sources "vtie_$net $net 0 0"
        }
    }
    set current [join [lmap port [dict get $context power] {string cat "i(vsupply_[string tolower $port])"}] +]
    set deck "* buf_8 supply current with A low, 1.65 V, 100 C
.include \"[dict get $context models]\"
.include \"[dict get $context netlist]\"
.option [dict get $context options]
.temp 100
[join $sources \n]
xcell [string tolower [dict get $context ports]] [dict get $context cell]
.control
op
let supply = -($current)
echo \"quince 0 begin\"
echo \"quince 0 supply \$&supply\"
quit
.endc
.end
"
    set job [dict create label "buf_8 operating point, A low" deck $deck expect {{0 supply}}]
    set supply [dict get [lindex [quince::engine::run [list $job]] 0] 0 supply]
    set expected [expr {$supply * 1.65 / [dict get $context leak_scale]}]
    set written [dict get [lsearch -exact -inline -index 1 [dict get $result cell leakage] !A] value]
    set picowatt [expr {[dict get $context leak_scale] / 1e-12}]
    puts [format "buf_8 leakage with A low at 1.65 V, 100 C: %.9g pW written, %.9g pW from the operating point" \
        [expr {$written * $picowatt}] [expr {$expected * $picowatt}]]
    expr {abs($written - $expected) <= 1e-6 * abs($expected) ? "within" : "$written against $expected"}
} -result within

# The model at every point of a 0.05 V by 15 C map over the CI grid's span,
# read from the fit alone, for buf_8's chain and a three-stage chain on
# buf_8's proven grid. The anchor entries are placeholders, because only
# the model's lookups can refuse.
namespace eval scaling_test {
    proc map_refusals {} {
        variable top
        variable build
        variable cell
        set grid [lindex [dict get [quince::grids::read [quince::grids::path sky130A $cell]] arcs] 0]
        set slews [dict get $grid index_1]
        set loads [dict get $grid index_2]
        set context [quince::sweep::context sky130A $cell tt 1.8 25 "" $build]
        set chain [quince::discover::chain sky130A $cell [dict get $context netlist]]
        set chains [list [lmap stage [dict get $chain stages] {dict get $stage k}] positive_unate {1 4 16} negative_unate]
        set values [lmap slew $slews {lmap load $loads {expr {0.1 + $slew}}}]
        set table [dict create index_1 $slews index_2 $loads values $values]
        set anchor [dict create units [quince::units::fitted sky130A tt 1.8 25] context $context]
        set scales [list [dict get $context time_scale] [dict get $context cap_scale]]
        lassign [quince::units::grid sky130A ci] vdds temps

        set refusals {}
        set corners 0
        set memo {}
        for {set vdd [lindex $vdds 0]} {$vdd <= [lindex $vdds end] + 1e-9} {set vdd [expr {$vdd + 0.05}]} {
            set vdd [format %.2f $vdd]
            for {set temp [lindex $temps 0]} {$temp <= [lindex $temps end]} {incr temp 15} {
                incr corners
                if {[catch {quince::units::fitted sky130A tt $vdd $temp} units]} {
                    lappend refusals "$vdd V $temp C fit: $units"
                    continue
                }
                set corner [dict create units $units context $context]
                foreach {sizes sense} $chains {
                    foreach mode {tables line} {
                        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                            if {[catch {quince::scale::scaled_table $name $table $sense $sizes $anchor $corner $scales memo $mode} message]} {
                                lappend refusals "$vdd V $temp C, sizes $sizes, $mode $name: $message"
                            }
                        }
                    }
                }
            }
        }
        return [list $corners $refusals]
    }
}

test scaling-map-1 {the fit and the model's lookups refuse no point of a 0.05 V by 15 C map over the CI grid} -body {
    lassign [scaling_test::map_refusals] corners refusals
    list $corners [llength $refusals] [lrange $refusals 0 2]
} -result {144 0 {}}

test scaling-map-2 {at 1.55 V, 50 C the fitted driven fall table arrives faster on its second row, and buf_8 reads it pooled} -body {
    set units [quince::units::fitted sky130A tt 1.55 50]
    set axis [dict get $units driven fall axis]
    set pooled [quince::taper::pooled [dict get $units driven fall] [dict get $units efforts]]
    set model [quince::taper::model $units {3 8} 1e-14 1e-11 fall]
    list [expr {[lindex $axis 1] < [lindex $axis 0]}] [expr {[llength $axis] - [llength [dict get $pooled axis]]}] \
        [dict get $model output_edge]
} -result {1 1 fall}

# design review 77
test scaling-dr77-1 {inv_1's scaled rise_transition at 1.55 V, 50 C, 0.282 ns and 6.54 fF within 5 % or 2 ps of a direct run} -body {
    set result [quince::scale::scaled sky130A sky130_fd_sc_hd__inv_1 tt 1.55 50 "" $scaling_test::build]
    set table [scaling_test::table $result rise_transition]
    set point [quince::sweep::key 0.282311 0.006542975]
    set context [dict get $result context]
    set chain [dict get $result chain]
    set logic [quince::discover::logic sky130A sky130_fd_sc_hd__inv_1 [dict get $context netlist]]
    set direct [quince::sweep::evaluate $context [lindex [quince::discover::timing_arcs $logic] 0] \
        [quince::scale::path sky130A $chain] 40 [list $point]]
    scaling_test::miss "inv_1 rise_transition" [scaling_test::at $table 0.282311 0.006542975] \
        [dict get $direct $point transition_rise]
} -result {}

# design review 11
test scaling-flags-1 {a corner inside the unit grid carries no flag} -body {
    dict get [scaling_test::scaled 1.65 100] flags
} -result {}

test scaling-flags-2 {a supply below the grid's span is flagged on stderr, in a Liberty comment and in the note} -body {
    set folder [file join $scaling_test::build tests scaling flags]
    file delete -force $folder
    set code [catch {exec [info nameofexecutable] [file join $scaling_test::top bin quince] scale -kit sky130A \
        -cell sky130_fd_sc_hd__inv_1 -vdd 1.35 -temp 25 -lib $folder 2>@1} output]
    set library [quince::read_file [file join $folder tt_025C_1v35 sky130_fd_sc_hd__inv_1.lib]]
    set note [quince::read_file [file join $folder tt_025C_1v35 sky130_fd_sc_hd__inv_1.d]]
    list $code [regexp {extrapolated: [^\n]*1.35} $output] [regexp {extrapolated: [^\n]*1.35} $library] \
        [regexp {# extrapolated yes} $note] [regexp {# extrapolated: [^\n]*1.35} $note]
} -result {0 1 1 1 1}

cleanupTests
