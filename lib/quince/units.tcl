package require sha256
package require math::interpolate

namespace eval quince::units {
    variable vm_step 0.0005
    variable columns {
        vdd temp slew Qi Qe1 Qi_rise Qi_fall Qe1_rise Qe1_fall
        tfri_rise tfri_fall tfre1_rise tfre1_fall tdi_rise tdi_fall tde1_rise tde1_fall
        tfre1_two_rise tfre1_two_fall tde1_two_rise tde1_two_fall Vm
    }

    # effort tables
    variable efforts {0 1 4 16 64 256}
    variable gate_efforts {0 1 4 16}
    variable table_count 5
    variable added_factor 3.0
    variable added_limit 6
    variable point_columns {point vdd temp process Qg gate_rise gate_fall gate_spread Vm leakage_0 leakage_1}
    variable entry_columns {entry vdd temp table edge row effort axis slew transition delay charge}
    variable tables {ramp driven gate_loaded}

    # Unit grids, supplies in V by temperatures in C. The CI grid is read
    # from its proof (grids/KIT/units.tcl), which starts from ci_start and
    # may add lines to it. sky130A's CI grid carries the release grid's
    # five temperatures: without 85 C the fitted fall delay of the ramp
    # table at 5 ns and one unit load came out 13.28 ps against 10.22 ps at
    # 1.65 V, 100 C, and without 0 C the fitted leakage with the input low
    # came out 1.57 times the measured one at 1.75 V, -10 C, where the
    # written leakage then missed signoff's 1.35.
    variable grids {
        sky130A {
            ci_start {{1.40 1.50 1.60 1.80 1.90 1.95} {-40 0 25 85 125}}
            release {{1.40 1.50 1.60 1.70 1.80 1.90 1.95} {-40 0 25 85 125}}
        }
        ihp-sg13g2 {
            ci_start {{1.08 1.14 1.20 1.26 1.32} {-40 25 125}}
            release {{1.08 1.14 1.20 1.26 1.32} {-40 0 25 85 125}}
        }
        asap7 {
            ci_start {{0.55 0.60 0.65 0.70 0.75 0.80} {-40 25 125}}
            release {{0.55 0.60 0.65 0.70 0.75 0.80} {-40 0 25 85 125}}
        }
    }
    variable temp_range {-40 125}

    # unit fit
    variable unit_charges {Qi Qe1 Qi_rise Qi_fall Qe1_rise Qe1_fall}
    variable forms {linear log delay}
    variable loaded {}
    variable playback_percent 5.0
    variable playback_floor 2e-12

    # the driver's output edge, timed after each point of a driven deck
    variable driver_measures {meas tran driver_low when v(%IN%)=%LOW% %EDGE%=1
meas tran driver_high when v(%IN%)=%HIGH% %EDGE%=1
echo "quince %POINT% driver_low $&driver_low"
echo "quince %POINT% driver_high $&driver_high"
}
}

# The unit benches run at every input slew of the kit's grid, which is the
# union of the slew indexes of the unit inverter and the kit's chain cells
# in the nominal Liberty.
proc quince::units::slews {kit} {
    set tree [quince::liberty::read [quince::kits::liberty $kit [quince::kits::nominal $kit]]]
    set slews {}
    foreach cell [concat [quince::kits::get $kit unit] [quince::kits::get $kit chains]] {
        set vectors [quince::liberty::index_vectors $tree $cell]
        lappend slews {*}[dict get $vectors index_1]
    }
    set unique {}
    foreach slew [lsort -real $slews] {
        if {![llength $unique] || abs($slew - [lindex $unique end]) > 1e-6 * $slew} {
            lappend unique [format %.10g $slew]
        }
    }
    return $unique
}

proc quince::units::context {kit process vdd temp {build build}} {
    set unit [quince::kits::get $kit unit]
    set context [quince::sweep::context $kit $unit $process $vdd $temp "" $build]
    set pins [dict get $context pins]
    if {[llength $pins] != 2} {
        quince::fail "unit inverter $unit has pins $pins, not one input and one output"
    }
    set chain [quince::discover::chain $kit $unit [dict get $context netlist]]
    if {![dict size $chain] || [dict get $chain n] != 1} {
        quince::fail "unit inverter $unit is not a single inverter"
    }
    dict set context input [dict get $chain input]
    dict set context output [dict get $chain output]
    dict set context inputs [list [dict get $chain input]]
    return $context
}

# one bench: the unit inverter with a number of unit loads, for one output
# edge, at every slew; driven puts a unit inverter before it, and an
# expected delay sizes the windows from it
proc quince::units::bench_job {context edge loads slews {driven 0} {expected 0}} {
    set vdd [dict get $context vdd]
    set unit [dict get $context cell]
    set input [dict get $context input]
    set output [dict get $context output]
    set in [quince::sweep::net $input]
    set out [quince::sweep::net $output]
    set input_edge [dict get {rise fall fall rise} $edge]
    set ramp_edge [expr {$driven ? $edge : $input_edge}]
    set from [expr {$ramp_edge eq "rise" ? 0 : $vdd}]
    set to [expr {$ramp_edge eq "rise" ? $vdd : 0}]
    set currents [quince::sweep::leak_currents $context]
    set edge_info [dict merge [dict create in $in out $out input_edge $input_edge output_edge $edge] \
        [quince::sweep::edge_currents $context [dict create input $input input_edge $input_edge side {}] $currents]]

    set load {}
    set driver {}
    foreach port [dict get $context ports] {
        set net [quince::sweep::net $port]
        if {$port in [dict get $context power]} {
            dict set load $port load_vpwr
            dict set driver $port load_vpwr
        } elseif {$port in [dict get $context ground]} {
            dict set load $port $net
            dict set driver $port $net
        } elseif {$port eq $input} {
            dict set driver $port ramp
        } else {
            dict set driver $port $in
        }
    }
    set lines {}
    for {set k 1} {$k <= $loads} {incr k} {
        set map $load
        dict set map $input $out
        dict set map $output load_out$k
        lappend lines "xload$k [quince::sweep::port_list $context $map] $unit"
    }
    set driver_line [expr {$driven ? "xdriver [quince::sweep::port_list $context $driver] $unit" : ""}]

    set ramp_share [quince::sweep::ramp_share $context $ramp_edge]
    set start $quince::sweep::start
    set body ""
    set expect {}
    set describe {}
    set index 0
    foreach slew $slews {
        set slew_s [expr {$slew * [dict get $context time_scale]}]
        set load_f [expr {($loads + 2 * $driven) * 3e-15}]
        lassign [quince::sweep::window $context $slew_s $ramp_share $load_f {{drive 1 gate 0}} 0 $expected] step stop
        append body [quince::sweep::point_text $context $index $edge_info $slew_s 0 $step $stop]
        foreach name $quince::sweep::point_names {
            lappend expect [list $index $name]
        }
        dict set describe $index "slew $slew"
        incr index
    }

    set how [expr {$driven ? "driven through a unit inverter" : "ramp input"}]
    set title "$unit with $loads unit loads, output $edge, $how, at [dict get $context process] $vdd V [dict get $context temp] C"
    set deck [unit_deck $context $title $ramp_share $driven $in $from $to $driver_line [join $lines \n] $body]
    return [dict create label $title deck $deck expect $expect describe $describe edge $edge_info]
}

# decks/unit.sp filled for one bench: the unit inverter fed by the ramp or
# through a driving unit inverter, with its loads and points
proc quince::units::unit_deck {context title ramp_share driven in from to driver_line loads body} {
    set fields [list %TITLE% $title %MODELS% [dict get $context models] \
        %NETLIST% [dict get $context netlist] %OPTIONS% [dict get $context options] \
        %TEMP% [dict get $context temp] %VDD% [dict get $context vdd] %RAMP_SHARE% $ramp_share \
        %START% $quince::sweep::start %SUPPLIES% [quince::sweep::supplies $context] \
        %RAMP_NET% [expr {$driven ? "ramp" : $in}] %FROM% $from %TO% $to %DRIVER% $driver_line \
        %DUT_PORTS% [quince::sweep::port_list $context [quince::sweep::plain_map $context]] \
        %CELL% [dict get $context cell] %LOADS% $loads %POINTS% $body]
    return [quince::sweep::fill [quince::sweep::template unit.sp] $fields]
}

# the switching threshold from a DC sweep, or again from a 10 us ramp
proc quince::units::vm_job {context {template vm.sp}} {
    variable vm_step
    set how [dict get {vm.sp "" vm_ramp.sp " from a slow ramp"} $template]
    set title "[dict get $context cell] switching threshold$how at [dict get $context process] [dict get $context vdd] V [dict get $context temp] C"
    set fields [list %TITLE% $title %MODELS% [dict get $context models] \
        %NETLIST% [dict get $context netlist] %OPTIONS% [dict get $context options] \
        %TEMP% [dict get $context temp] \
        %SUPPLIES% [quince::sweep::supplies $context [dict get $context vdd]] \
        %IN% [quince::sweep::net [dict get $context input]] \
        %OUT% [quince::sweep::net [dict get $context output]] \
        %DUT_PORTS% [quince::sweep::port_list $context [quince::sweep::plain_map $context]] \
        %CELL% [dict get $context cell] %VDD% [dict get $context vdd] %STEP% $vm_step \
        %RAMP% 1e-05 %RAMP_STEP% 1e-09]
    return [dict create label $title deck [quince::sweep::fill [quince::sweep::template $template] $fields] \
        expect {{0 vm}}]
}

# charge of one edge less leakage, and its times, from what a bench printed
proc quince::units::edge_figures {context edge raw} {
    return [dict create \
        charge [quince::sweep::window_charge $raw [dict get $edge initial_current] [dict get $edge final_current]] \
        transition [quince::sweep::transition $context $raw] delay [dict get $raw delay]]
}

# Unit figures at one supply and temperature, one dict for each slew. Times
# are in seconds, charges in coulombs; each time and charge is kept for
# both output edges, and Qi and Qe1 are also given per cycle.
proc quince::units::point {kit process vdd temp slews {build build} {driven 0}} {
    set context [context $kit $process $vdd $temp $build]
    set jobs {}
    set shape {}
    foreach loads {0 1 2} {
        foreach edge {rise fall} {
            lappend jobs [bench_job $context $edge $loads $slews $driven]
            lappend shape [list $loads $edge]
        }
    }
    lappend jobs [vm_job $context]
    quince::engine::phase "[dict get $context cell] unit benches[expr {$driven ? " driven" : ""}] at [quince::sweep::corner_text $context]"
    set results [quince::engine::run $jobs]
    set vm [dict get [lindex $results end] 0 vm]

    set figures {}
    set index 0
    foreach slew $slews {
        set row [dict create vdd $vdd temp $temp slew $slew Vm $vm]
        set bench {}
        foreach part $shape result [lrange $results 0 end-1] job [lrange $jobs 0 end-1] {
            lassign $part loads edge
            if {[catch {edge_figures $context [dict get $job edge] [dict get $result $index]} measured]} {
                quince::fail "unit bench with $loads loads, output $edge, slew $slew: $measured"
            }
            dict set bench $loads $edge $measured
        }
        foreach edge {rise fall} {
            set zero [dict get $bench 0 $edge]
            set one [dict get $bench 1 $edge]
            set two [dict get $bench 2 $edge]
            dict set row Qi_$edge [dict get $zero charge]
            dict set row Qe1_$edge [expr {[dict get $one charge] - [dict get $zero charge]}]
            dict set row tfri_$edge [dict get $zero transition]
            dict set row tfre1_$edge [expr {[dict get $one transition] - [dict get $zero transition]}]
            dict set row tdi_$edge [dict get $zero delay]
            dict set row tde1_$edge [expr {[dict get $one delay] - [dict get $zero delay]}]
            dict set row tfre1_two_$edge [expr {([dict get $two transition] - [dict get $zero transition]) / 2.0}]
            dict set row tde1_two_$edge [expr {([dict get $two delay] - [dict get $zero delay]) / 2.0}]
        }
        dict set row Qi [expr {[dict get $row Qi_rise] + [dict get $row Qi_fall]}]
        dict set row Qe1 [expr {[dict get $row Qe1_rise] + [dict get $row Qe1_fall]}]
        lappend figures $row
        incr index
    }
    return $figures
}

# Five slews of the kit's grid, those nearest in logarithm to equal steps
# between the grid's ends.
proc quince::units::table_slews {grid} {
    variable table_count
    set values {}
    foreach slew $grid {
        quince::measure::number $slew "grid slew"
        if {$slew <= 0} {
            quince::fail "grid slew $slew is not above zero"
        }
        lappend values $slew
    }
    set values [lsort -real -unique $values]
    if {[llength $values] < $table_count} {
        quince::fail "a grid of [llength $values] slews is too short for $table_count table slews"
    }
    set low [expr {log([lindex $values 0])}]
    set high [expr {log([lindex $values end])}]
    set chosen {}
    for {set i 0} {$i < $table_count} {incr i} {
        set target [expr {$low + ($high - $low) * $i / ($table_count - 1.0)}]
        set best ""
        foreach slew $values {
            if {$slew in $chosen} {
                continue
            }
            set distance [expr {abs(log($slew) - $target)}]
            if {$best eq "" || $distance < $nearest} {
                set best $slew
                set nearest $distance
            }
        }
        lappend chosen $best
    }
    return [lsort -real $chosen]
}

proc quince::units::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Qg and its spread from the gate charges of every table slew, keyed by
# the input edge
proc quince::units::gate_figures {charges} {
    set all {}
    set gate {}
    foreach edge {rise fall} {
        if {![dict exists $charges $edge] || ![llength [dict get $charges $edge]]} {
            quince::fail "no gate charge on a $edge input"
        }
        foreach charge [dict get $charges $edge] {
            quince::measure::number $charge "gate charge on a $edge input"
            if {$charge <= 0} {
                quince::fail "gate charge $charge C on a $edge input is not above zero"
            }
        }
        dict set gate $edge [mean [dict get $charges $edge]]
        lappend all {*}[dict get $charges $edge]
    }
    set Qg [mean $all]
    set spread [expr {([tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]) / $Qg}]
    return [dict create Qg $Qg gate $gate gate_spread $spread]
}

# a row of a table at effort h, linear between the efforts around it and
# along the last two past either end
proc quince::units::at_effort {efforts row effort} {
    set count [llength $efforts]
    if {$count < 2 || [llength $row] != $count} {
        quince::fail "a row of [llength $row] entries does not fit [llength $efforts] efforts"
    }
    set index 0
    while {$index < $count - 2 && $effort > [lindex $efforts $index+1]} {
        incr index
    }
    lassign [lrange $efforts $index $index+1] x0 x1
    lassign [lrange $row $index $index+1] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($effort - $x0) / double($x1 - $x0)}]
}

# first-stage efforts k2/k1 of the kit's chain cells of two stages or more,
# each extracted first where the kit is characterised on extractions
proc quince::units::first_ratios {kit {build build}} {
    set ratios {}
    foreach cell [quince::kits::get $kit chains] {
        if {[quince::kits::get $kit netlist] eq "extracted" && ![file exists [file join $build extracted $cell.spice]]} {
            quince::extract::cell $kit $cell $build
        }
        set chain [quince::discover::chain $kit $cell [quince::kits::netlist $kit $cell $build]]
        if {![dict size $chain] || [dict get $chain n] < 2} {
            continue
        }
        lassign [dict get $chain stages] first second
        lappend ratios [expr {[dict get $second k] / double([dict get $first k])}]
    }
    if {![llength $ratios]} {
        quince::fail "kit $kit has no chain cell of two stages, so the driven table has no reach to cover"
    }
    return $ratios
}

# The transition the driven table must pass: the largest first-stage
# output transition of the chain cells at the ramp table's last slew, on
# either output edge.
proc quince::units::driven_target {ramp efforts ratios} {
    set target ""
    foreach ratio $ratios {
        foreach edge {rise fall} {
            set value [at_effort $efforts [lindex [dict get $ramp $edge transition] end] $ratio]
            if {$target eq "" || $value > $target} {
                set target $value
            }
        }
    }
    if {$target eq ""} {
        quince::fail "no first-stage effort to read the driven table's reach at"
    }
    return $target
}

# the least of the two edges' last axis values
proc quince::units::reach {rows} {
    set reach ""
    foreach edge {rise fall} {
        set axis [dict get [lindex [dict get $rows $edge] end] axis]
        if {$reach eq "" || $axis < $reach} {
            set reach $axis
        }
    }
    return $reach
}

# Ramps three times the last are added to the driven table until its last
# axis value on both edges exceeds the target. Rows are kept by output edge,
# and measure takes a list of slews and returns their rows.
proc quince::units::extend_driven {slews rows target measure} {
    variable added_factor
    variable added_limit
    set added 0
    while {[set reach [reach $rows]] <= $target} {
        if {$added == $added_limit} {
            quince::fail [format "the driven table reaches %.4g s after %d added ramps (last slew %.4g s), short of the %.4g s of the chain's first stage" \
                $reach $added [dict get [lindex [dict get $rows rise] end] slew] $target]
        }
        set slew [quince::sweep::number [expr {[lindex $slews end] * $added_factor}]]
        lappend slews $slew
        set more [{*}$measure [list $slew]]
        foreach edge {rise fall} {
            dict lappend rows $edge {*}[dict get $more $edge]
        }
        incr added
    }
    return $rows
}

# One deck for one output edge over points of slew and effort h, with a
# load capacitor of h Qg / VDD. Driven puts a unit inverter with a supply of
# its own before the one under test, and times its output edge too.
proc quince::units::effort_job {context edge points Qg currents driven {expected 0}} {
    variable driver_measures
    set vdd [dict get $context vdd]
    set unit [dict get $context cell]
    set input [dict get $context input]
    set in [quince::sweep::net $input]
    set out [quince::sweep::net [dict get $context output]]
    set input_edge [dict get {rise fall fall rise} $edge]
    set ramp_edge [expr {$driven ? $edge : $input_edge}]
    set from [expr {$ramp_edge eq "rise" ? 0 : $vdd}]
    set to [expr {$ramp_edge eq "rise" ? $vdd : 0}]
    set edge_info [dict merge [dict create in $in out $out input_edge $input_edge output_edge $edge] \
        [quince::sweep::edge_currents $context [dict create input $input input_edge $input_edge side {}] $currents]]

    set driver_line ""
    set path {{drive 1 gate 0}}
    if {$driven} {
        set map {}
        foreach port [dict get $context ports] {
            if {$port in [dict get $context power]} {
                dict set map $port load_vpwr
            } elseif {$port in [dict get $context ground]} {
                dict set map $port [quince::sweep::net $port]
            } elseif {$port eq $input} {
                dict set map $port ramp
            } else {
                dict set map $port $in
            }
        }
        set driver_line "xdriver [quince::sweep::port_list $context $map] $unit"
        set path {{drive 1 gate 1} {drive 1 gate 0}}
    }

    set ramp_share [quince::sweep::ramp_share $context $ramp_edge]
    set names $quince::sweep::point_names
    if {$driven} {
        lappend names driver_low driver_high
    }
    set body ""
    set expect {}
    set describe {}
    set index 0
    foreach point $points {
        lassign $point slew effort
        set slew_s [expr {$slew * [dict get $context time_scale]}]
        set load [expr {$effort * $Qg / $vdd}]
        lassign [quince::sweep::window $context $slew_s $ramp_share $load $path 0 $expected] step stop
        append body [quince::sweep::point_text $context $index $edge_info $slew_s $load $step $stop]
        if {$driven} {
            append body [quince::sweep::fill $driver_measures [list %POINT% $index %IN% $in %EDGE% $input_edge \
                %LOW% [expr {[quince::sweep::threshold $context slew_lower_threshold_pct_$input_edge] * $vdd}] \
                %HIGH% [expr {[quince::sweep::threshold $context slew_upper_threshold_pct_$input_edge] * $vdd}]]]
        }
        foreach name $names {
            lappend expect [list $index $name]
        }
        dict set describe $index "slew $slew, effort $effort"
        incr index
    }

    set how [expr {$driven ? "driven through a unit inverter" : "ramp input"}]
    set title "$unit effort table, output $edge, $how, at [quince::sweep::corner_text $context]"
    set deck [unit_deck $context $title $ramp_share $driven $in $from $to $driver_line "cload $out 0 {cl}" $body]
    return [dict create label $title deck $deck expect $expect describe $describe edge $edge_info points $points driven $driven]
}

# Runs effort decks and returns, for each, the figures of its points keyed
# by slew and effort.
proc quince::units::effort_run {context jobs} {
    return [effort_figures $context $jobs [quince::engine::run $jobs]]
}

proc quince::units::effort_figures {context jobs results} {
    set all {}
    foreach job $jobs result $results {
        set figures {}
        set index 0
        foreach point [dict get $job points] {
            set raw [dict get $result $index]
            if {[catch {edge_figures $context [dict get $job edge] $raw} measured]} {
                quince::fail "[dict get $job label]: [dict get $job describe $index]: $measured"
            }
            if {[dict get $job driven]} {
                dict set measured driver [quince::sweep::transition $context \
                    [dict create tlow [dict get $raw driver_low] thigh [dict get $raw driver_high]]]
            }
            dict set figures $point $measured
            incr index
        }
        lappend all $figures
    }
    return $all
}

# the rows of one edge, at every slew given; a driven row's axis is the
# mean of its driver transitions
proc quince::units::effort_rows {context figures slews driven {columns ""}} {
    variable efforts
    if {$columns eq ""} {
        set columns $efforts
    }
    set rows {}
    foreach slew $slews {
        set slew_s [quince::sweep::number [expr {$slew * [dict get $context time_scale]}]]
        set row [dict create axis $slew_s slew $slew_s]
        set drivers {}
        foreach effort $columns {
            set measured [dict get $figures [list $slew $effort]]
            foreach name {transition delay charge} {
                dict lappend row $name [dict get $measured $name]
            }
            if {$driven} {
                lappend drivers [dict get $measured driver]
            }
        }
        if {$driven} {
            dict set row axis [mean $drivers]
        }
        lappend rows $row
    }
    return $rows
}

proc quince::units::effort_table {rows} {
    set table {}
    foreach name {axis slew transition delay charge} {
        dict set table $name [lmap row $rows {dict get $row $name}]
    }
    return $table
}

# The effort tables of one supply and temperature, in SI units. Qg comes
# from the unit benches' own unloaded decks at the table's slews, so those
# runs are shared with the unit table. The loaded and driven runs follow,
# then driven rows at longer ramps until the driven table covers the first
# stage of the kit's chain cells. A grid asks for the driven rows that any
# of its points needed (more, slews in s), so that every point has the same
# rows to fit.
proc quince::units::efforts {kit process vdd temp {build build} {more {}}} {
    variable efforts
    set context [context $kit $process $vdd $temp $build]
    set unit [dict get $context cell]
    set corner [quince::sweep::corner_text $context]
    set time_scale [dict get $context time_scale]
    set grid [slews $kit]
    set slews [table_slews $grid]
    set ratios [first_ratios $kit $build]
    set currents [quince::sweep::leak_currents $context]

    # unloaded ramp runs and Vm
    set jobs [list [bench_job $context rise 0 $grid] [bench_job $context fall 0 $grid] [vm_job $context]]
    quince::engine::phase "$unit gate charge at $corner"
    set results [quince::engine::run $jobs]
    set Vm [dict get [lindex $results end] 0 vm]
    lassign [unloaded_figures $context [lrange $jobs 0 1] [lrange $results 0 1] $grid $slews] unloaded charges
    set gate [gate_figures $charges]
    set Qg [dict get $gate Qg]

    # loaded ramp runs and the driven table's first rows
    set loaded {}
    set driven_points {}
    foreach slew $slews {
        foreach effort $efforts {
            if {$effort != 0} {
                lappend loaded [list $slew $effort]
            }
            lappend driven_points [list $slew $effort]
        }
    }
    set jobs {}
    foreach driven {0 1} points [list $loaded $driven_points] {
        foreach edge {rise fall} {
            lappend jobs [effort_job $context $edge $points $Qg $currents $driven]
        }
    }
    set gate_jobs [gate_jobs $context $grid $slews]
    quince::engine::phase "$unit effort tables at $corner"
    set results [quince::engine::run [concat $jobs [dict values $gate_jobs]]]
    set count [llength $jobs]
    lassign [effort_figures $context $jobs [lrange $results 0 $count-1]] ramp_rise ramp_fall driven_rise driven_fall
    set gate_loaded [gate_table $context $unloaded $gate_jobs [lrange $results $count end] $grid $slews]
    set ramp {}
    set driven {}
    foreach edge {rise fall} {
        set figures [dict merge [dict get $unloaded $edge] [set ramp_$edge]]
        dict set ramp $edge [effort_table [effort_rows $context $figures $slews 0]]
        dict set driven $edge [effort_rows $context [set driven_$edge] $slews 1]
    }

    # longer ramps until the driven table covers the chains' first stages
    set target [driven_target $ramp $efforts $ratios]
    set driven [extend_driven $slews $driven $target \
        [list quince::units::driven_more $context $Qg $currents]]
    set missing [missing_slews [lmap row [dict get $driven rise] {dict get $row slew}] $more]
    if {[llength $missing]} {
        set added [driven_more $context $Qg $currents \
            [lmap slew $missing {quince::sweep::number [expr {$slew / $time_scale}]}]]
        foreach edge {rise fall} {
            dict set driven $edge [lsort -command quince::units::by_slew \
                [concat [dict get $driven $edge] [dict get $added $edge]]]
        }
    }
    foreach edge {rise fall} {
        dict set driven $edge [effort_table [dict get $driven $edge]]
    }

    set leakage {}
    foreach level {0 1} {
        dict set leakage $level [dict get $currents [quince::sweep::state $context [list [dict get $context input] $level]]]
    }
    return [dict create vdd [dict get $context vdd] temp [dict get $context temp] process $process \
        efforts $efforts Qg $Qg gate [dict get $gate gate] gate_spread [dict get $gate gate_spread] \
        Vm $Vm leakage $leakage ramp $ramp driven $driven gate_loaded $gate_loaded]
}

# The unloaded benches of both output edges, rise first, run at the grid's
# slews: their figures at the table's slews, keyed by edge and {slew 0},
# and their gate charges keyed by the input edge.
proc quince::units::unloaded_figures {context jobs results grid slews} {
    set time_scale [dict get $context time_scale]
    set unloaded {}
    set charges {}
    foreach edge {rise fall} job $jobs result $results {
        set input_edge [dict get {rise fall fall rise} $edge]
        set ramp_share [quince::sweep::ramp_share $context $input_edge]
        foreach slew $slews {
            set raw [dict get $result [lsearch -exact $grid $slew]]
            if {[catch {edge_figures $context [dict get $job edge] $raw} measured]} {
                quince::fail "unloaded unit bench at [quince::sweep::corner_text $context], output $edge, slew $slew: $measured"
            }
            dict set unloaded $edge [list $slew 0] $measured

            # the window must hold the whole ramp, or part of the gate's charge is lost
            set ramp_end [expr {$quince::sweep::start + $slew * $time_scale / $ramp_share}]
            if {[dict get $raw settle] < $ramp_end} {
                quince::fail "unloaded unit bench at [quince::sweep::corner_text $context], output $edge, slew $slew: the charge window ends before the input ramp"
            }
            set charge [dict get $raw input]
            dict lappend charges $input_edge [expr {$input_edge eq "rise" ? $charge : -$charge}]
        }
    }
    return [list $unloaded $charges]
}

# Ramp benches loaded by unit inverters, one deck an edge and load, keyed
# by both. One load runs at every slew of the kit's grid so that its decks
# are the unit table's own and come from the cache. No load is the unloaded
# bench that efforts has already run.
proc quince::units::gate_jobs {context grid slews} {
    variable gate_efforts
    set jobs {}
    foreach edge {rise fall} {
        foreach loads $gate_efforts {
            if {$loads == 0} {
                continue
            }
            dict set jobs [list $edge $loads] [bench_job $context $edge $loads [expr {$loads == 1 ? $grid : $slews}]]
        }
    }
    return $jobs
}

# The gate-loaded table by output edge, from the unloaded figures (keyed by
# edge, then slew and effort 0) and the results of gate_jobs.
proc quince::units::gate_table {context unloaded jobs results grid slews} {
    variable gate_efforts
    set figures $unloaded
    foreach key [dict keys $jobs] result $results {
        lassign $key edge loads
        set job [dict get $jobs $key]
        foreach slew $slews {
            set index [lsearch -exact [expr {$loads == 1 ? $grid : $slews}] $slew]
            if {$index < 0 || ![dict exists $result $index]} {
                quince::fail "[dict get $job label]: no point at slew $slew"
            }
            if {[catch {edge_figures $context [dict get $job edge] [dict get $result $index]} measured]} {
                quince::fail "[dict get $job label]: slew $slew: $measured"
            }
            dict set figures $edge [list $slew $loads] $measured
        }
    }
    set table [dict create efforts $gate_efforts]
    foreach edge {rise fall} {
        dict set table $edge [effort_table [effort_rows $context [dict get $figures $edge] $slews 0 $gate_efforts]]
    }
    return $table
}

# the slews of wanted that are not among have, within a part in 1e9
proc quince::units::missing_slews {have wanted} {
    set missing {}
    foreach slew $wanted {
        quince::measure::number $slew "driven slew"
        set found 0
        foreach known [concat $have $missing] {
            if {abs($known - $slew) <= 1e-9 * abs($slew)} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend missing $slew
        }
    }
    return [lsort -real $missing]
}

proc quince::units::by_slew {first second} {
    set a [dict get $first slew]
    set b [dict get $second slew]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# driven rows at further slews, for extend_driven
proc quince::units::driven_more {context Qg currents slews} {
    variable efforts
    set points {}
    foreach slew $slews {
        foreach effort $efforts {
            lappend points [list $slew $effort]
        }
    }
    set jobs [lmap edge {rise fall} {effort_job $context $edge $points $Qg $currents 1}]
    quince::engine::phase "[dict get $context cell] driven effort table at slew [join $slews {, }],\
        [quince::sweep::corner_text $context]"
    set rows {}
    foreach edge {rise fall} figures [effort_run $context $jobs] {
        dict set rows $edge [effort_rows $context $figures $slews 1]
    }
    return $rows
}

proc quince::units::grid_name {process vdds temps slews} {
    set text "vdd $vdds\ntemp $temps\nslew $slews\n"
    set digest [string range [::sha2::sha256 -hex $text] 0 11]
    return $process-$digest
}

proc quince::units::format_table {kit rows} {
    variable columns
    set text "# unit inverter figures of $kit, written by quince units\n"
    append text "# volts, degrees C, input slew in the Liberty time unit, charges in C, times in s\n"
    foreach flag [temp_flags [lmap row $rows {dict get $row temp}]] {
        append text "# extrapolated: $flag\n"
    }
    append text [join $columns \t]\n
    foreach row $rows {
        set line {}
        foreach column $columns {
            set value [dict get $row $column]
            if {$column ni {vdd temp slew}} {
                set value [format %.6e $value]
            }
            lappend line $value
        }
        append text [join $line \t]\n
    }
    return $text
}

proc quince::units::read_table {path} {
    variable columns
    set rows {}
    set header {}
    set number 0
    foreach line [split [quince::read_file $path] \n] {
        incr number
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            if {[join $header] ne [join $columns]} {
                quince::fail "$path:$number: unexpected columns"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            quince::fail "$path:$number: [llength $fields] fields where [llength $header] are named"
        }
        set row {}
        foreach name $header value $fields {
            dict set row $name [quince::measure::number $value "$path:$number $name"]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        quince::fail "$path holds no unit figures"
    }
    return $rows
}

proc quince::units::figure {value} {
    return [format %.10g $value]
}

# Effort tables of a grid, one entry row per supply, temperature, table,
# output edge, row and effort, and one point row per supply and temperature.
proc quince::units::format_efforts {kit points} {
    variable point_columns
    variable entry_columns
    variable tables
    set text "# effort tables of the $kit unit inverter, written by quince units\n"
    append text "# volts, degrees C, seconds, coulombs and amperes, effort h as a load of h Qg / VDD (h unit inverters on gate_loaded)\n"
    append text "# gate charges by input edge, leakage by input level, tables by output edge\n"
    append text [join $point_columns \t]\n
    foreach point $points {
        set line [list point [dict get $point vdd] [dict get $point temp] [dict get $point process]]
        foreach value [list [dict get $point Qg] [dict get $point gate rise] [dict get $point gate fall] \
            [dict get $point gate_spread] [dict get $point Vm] [dict get $point leakage 0] [dict get $point leakage 1]] {
            lappend line [figure $value]
        }
        append text [join $line \t]\n
    }
    append text [join $entry_columns \t]\n
    foreach point $points {
        foreach table $tables {
            set efforts [dict get $point {*}[expr {$table eq "gate_loaded" ? {gate_loaded efforts} : "efforts"}]]
            foreach edge {rise fall} {
                set entries [dict get $point $table $edge]
                set row 0
                foreach axis [dict get $entries axis] slew [dict get $entries slew] \
                    transitions [dict get $entries transition] delays [dict get $entries delay] \
                    charges [dict get $entries charge] {
                    foreach effort $efforts transition $transitions delay $delays charge $charges {
                        set line [list entry [dict get $point vdd] [dict get $point temp] $table $edge $row $effort]
                        foreach value [list $axis $slew $transition $delay $charge] {
                            lappend line [figure $value]
                        }
                        append text [join $line \t]\n
                    }
                    incr row
                }
            }
        }
    }
    return $text
}

proc quince::units::same_condition {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}]
}

# The effort tables of one supply and temperature from a written file, as
# efforts returns them.
proc quince::units::read_efforts {path vdd temp} {
    variable point_columns
    variable entry_columns
    variable tables
    if {![file isfile $path]} {
        quince::fail "no effort tables at $path"
    }
    set headers [dict create point $point_columns entry $entry_columns]
    set seen {}
    set point {}
    set entries {}
    set number 0
    foreach line [split [quince::read_file $path] \n] {
        incr number
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [split $line \t]
        set kind [lindex $fields 0]
        if {![dict exists $headers $kind]} {
            quince::fail "$path:$number: a row of kind '$kind', where point and entry are known"
        }
        if {[lindex $fields 1] eq "vdd"} {
            if {$fields ne [dict get $headers $kind]} {
                quince::fail "$path:$number: unexpected columns [join $fields { }] (expected [join [dict get $headers $kind] { }])"
            }
            dict set seen $kind 1
            continue
        }
        if {![dict exists $seen $kind]} {
            quince::fail "$path:$number: a $kind row before its column names"
        }
        set names [dict get $headers $kind]
        if {[llength $fields] != [llength $names]} {
            quince::fail "$path:$number: [llength $fields] fields where [llength $names] are named"
        }
        set row {}
        foreach name $names value $fields {
            if {$name ni {point entry process table edge}} {
                quince::measure::number $value "$path:$number $name"
            }
            dict set row $name $value
        }
        if {![same_condition [dict get $row vdd] $vdd] || ![same_condition [dict get $row temp] $temp]} {
            continue
        }
        if {$kind eq "point"} {
            if {[dict size $point]} {
                quince::fail "$path:$number: a second point row at $vdd V $temp C"
            }
            set point $row
            continue
        }
        set table [dict get $row table]
        set edge [dict get $row edge]
        if {$table ni $tables || $edge ni {rise fall}} {
            quince::fail "$path:$number: no table '$table' with edge '$edge'"
        }
        if {![string is integer -strict [dict get $row row]] || [dict get $row row] < 0} {
            quince::fail "$path:$number: row [dict get $row row] is not a row number"
        }
        set key [list $table $edge [dict get $row row] [dict get $row effort]]
        if {[dict exists $entries $key]} {
            quince::fail "$path:$number: a second $key entry"
        }
        dict set entries $key $row
    }
    if {![dict size $point]} {
        quince::fail "$path holds no effort tables at $vdd V $temp C"
    }

    # each table's efforts, the ramp and driven tables sharing theirs
    set columns_of {}
    foreach key [dict keys $entries] {
        dict lappend columns_of [expr {[lindex $key 0] eq "gate_loaded" ? "gate_loaded" : "ramp"}] [lindex $key 3]
    }
    foreach name {ramp gate_loaded} {
        if {![dict exists $columns_of $name]} {
            quince::fail "$path holds no $name table at $vdd V $temp C"
        }
        dict set columns_of $name [lsort -real -unique [dict get $columns_of $name]]
    }
    set efforts [dict get $columns_of ramp]
    set result [dict create vdd [dict get $point vdd] temp [dict get $point temp] process [dict get $point process] \
        efforts $efforts Qg [dict get $point Qg] \
        gate [dict create rise [dict get $point gate_rise] fall [dict get $point gate_fall]] \
        gate_spread [dict get $point gate_spread] Vm [dict get $point Vm] \
        leakage [dict create 0 [dict get $point leakage_0] 1 [dict get $point leakage_1]]]
    foreach table $tables {
        set efforts [dict get $columns_of [expr {$table eq "gate_loaded" ? "gate_loaded" : "ramp"}]]
        if {$table eq "gate_loaded"} {
            dict set result gate_loaded efforts $efforts
        }
        foreach edge {rise fall} {
            set count 0
            while {[dict exists $entries [list $table $edge $count [lindex $efforts 0]]]} {
                incr count
            }
            if {!$count} {
                quince::fail "$path holds no $table $edge table at $vdd V $temp C"
            }
            set columns {}
            for {set row 0} {$row < $count} {incr row} {
                set lines {}
                foreach effort $efforts {
                    set key [list $table $edge $row $effort]
                    if {![dict exists $entries $key]} {
                        quince::fail "$path holds no $table $edge entry at row $row, effort $effort, $vdd V $temp C"
                    }
                    set entry [dict get $entries $key]
                    foreach name {axis slew} {
                        if {[dict exists $lines $name] && [dict get $lines $name] != [dict get $entry $name]} {
                            quince::fail "$path: the $table $edge row $row has more than one $name at $vdd V $temp C"
                        }
                        dict set lines $name [dict get $entry $name]
                    }
                    foreach name {transition delay charge} {
                        dict lappend lines $name [dict get $entry $name]
                    }
                }
                foreach name {axis slew transition delay charge} {
                    dict lappend columns $name [dict get $lines $name]
                }
            }
            foreach key [dict keys $entries] {
                lassign $key name side row
                if {$name eq $table && $side eq $edge && $row >= $count} {
                    quince::fail "$path holds no $table $edge entry at row $count, effort [lindex $efforts 0], $vdd V $temp C"
                }
            }
            dict set result $table $edge $columns
        }
    }
    return $result
}

# unit grids

# supplies and temperatures of a set of points, each in rising order
proc quince::units::axes {vdds temps} {
    foreach what {supplies temperatures} values [list $vdds $temps] {
        if {[catch {llength $values}]} {
            quince::fail "the $what '$values' are not a list"
        }
    }
    lassign [quince::kits::conditions $vdds $temps] vdds temps
    return [list [lsort -real $vdds] [lsort -real $temps]]
}

proc quince::units::fits {vdds temps} {
    return [expr {[llength $vdds] >= 3 && [llength $temps] >= 3}]
}

# A spline needs three points, so a grid of fewer supplies or temperatures
# is refused before any run.
proc quince::units::grid_axes {vdds temps} {
    lassign [axes $vdds $temps] vdds temps
    if {![fits $vdds $temps]} {
        quince::fail "a unit grid needs three supplies and three temperatures at least, because a spline needs three points, not [llength $vdds] and [llength $temps]"
    }
    return [list $vdds $temps]
}

# a named grid of the kit, or a list of supplies and a list of
# temperatures; ci is the proven grid of the kit's proof file
proc quince::units::grid {kit grid {build build}} {
    variable grids
    quince::kits::get $kit
    if {$grid eq "ci"} {
        return [quince::proof::lines $kit $build]
    }
    if {$grid eq "release"} {
        if {![dict exists $grids $kit $grid]} {
            quince::fail "kit $kit has no $grid unit grid"
        }
        set grid [dict get $grids $kit $grid]
    }
    if {[catch {llength $grid} count] || $count != 2} {
        quince::fail "a unit grid is ci, release or a list of supplies and a list of temperatures, not '$grid'"
    }
    return [grid_axes {*}$grid]
}

# a grid option of the form ci, release or "SUPPLIES/TEMPERATURES"
proc quince::units::grid_option {kit option text} {
    if {$text in {ci release}} {
        return [grid $kit $text]
    }
    if {![regexp {^([^/]+)/([^/]+)$} $text -> vdds temps]} {
        quince::fail "-$option takes ci, release or \"SUPPLIES/TEMPERATURES\", not $text"
    }
    return [grid_axes $vdds $temps]
}

proc quince::units::fit_path {kit process vdds temps slews {build build}} {
    return [file rootname [table_path $kit $process $vdds $temps $slews $build]].fit
}

proc quince::units::holdout_path {kit process vdds temps slews {build build}} {
    return [file rootname [table_path $kit $process $vdds $temps $slews $build]].holdout.txt
}

# figures of the fit

proc quince::units::shape_forms {efforts gate_efforts rows unit_slews} {
    variable unit_charges
    variable tables
    set forms [dict create Vm linear Qg linear {gate rise} linear {gate fall} linear gate_spread linear \
        {leakage 0} log {leakage 1} log]
    foreach table $tables {
        set columns [llength [expr {$table eq "gate_loaded" ? $gate_efforts : $efforts}]]
        foreach edge {rise fall} {
            set count [llength [dict get $rows $table $edge]]
            for {set row 0} {$row < $count} {incr row} {
                if {$table eq "driven"} {
                    dict set forms [list $table $edge axis $row] log
                }
                for {set column 0} {$column < $columns} {incr column} {
                    dict set forms [list $table $edge transition $row $column] log
                    dict set forms [list $table $edge delay $row $column] delay
                    dict set forms [list $table $edge charge $row $column] linear
                }
            }
        }
    }
    foreach slew $unit_slews {
        foreach name $unit_charges {
            dict set forms [list unit $name $slew] linear
        }
    }
    return $forms
}

proc quince::units::describe {fit key} {
    switch -- [lindex $key 0] {
        ramp - driven - gate_loaded {
            lassign $key table edge quantity row column
            set efforts [dict get $fit [expr {$table eq "gate_loaded" ? "gate_efforts" : "efforts"}]]
            set slew [lindex [dict get $fit rows $table $edge] $row]
            set text "$table $edge $quantity at slew [format %.4g [expr {$slew * 1e9}]] ns"
            if {$quantity ne "axis"} {
                append text ", effort [lindex $efforts $column]"
            }
            return $text
        }
        unit {
            return "[lindex $key 1] at table slew [lindex $key 2]"
        }
        default {
            return $key
        }
    }
}

proc quince::units::figure_value {point key} {
    switch -- [lindex $key 0] {
        ramp - driven - gate_loaded {
            lassign $key table edge quantity row column
            set value [lindex [dict get $point $table $edge $quantity] $row]
            if {$quantity ne "axis"} {
                set value [lindex $value $column]
            }
        }
        unit {
            lassign $key - name slew
            set value [dict get $point unit $slew $name]
        }
        default {
            set value [dict get $point {*}$key]
        }
    }
    return $value
}

proc quince::units::condition_text {vdd temp} {
    return "[quince::sweep::number $vdd] V [quince::sweep::number $temp] C"
}

# The fit's data from the effort tables of every grid point, each with its
# unit charges by slew under the key unit. Values run supply by supply, and
# temperature by temperature within a supply.
proc quince::units::build_fit {points ramp_share} {
    variable tables
    if {![llength $points]} {
        quince::fail "a unit fit needs grid points, and none were given"
    }
    set vdds {}
    set temps {}
    foreach point $points {
        foreach name {vdd temp} {
            set value [quince::sweep::number [quince::measure::number [dict get $point $name] "grid point $name"]]
            if {$value ni [set ${name}s]} {
                lappend ${name}s $value
            }
        }
    }
    lassign [grid_axes $vdds $temps] vdds temps
    set ordered {}
    foreach vdd $vdds {
        foreach temp $temps {
            set found {}
            foreach point $points {
                if {[same_condition [dict get $point vdd] $vdd] && [same_condition [dict get $point temp] $temp]} {
                    lappend found $point
                }
            }
            if {[llength $found] != 1} {
                quince::fail "the unit grid has [llength $found] points at [condition_text $vdd $temp], where one is needed"
            }
            lappend ordered [lindex $found 0]
        }
    }

    set first [lindex $ordered 0]
    set efforts [dict get $first efforts]
    foreach point $ordered {
        if {![dict exists $point gate_loaded efforts]} {
            quince::fail "the unit grid has no gate-loaded table at [condition_text [dict get $point vdd] [dict get $point temp]]"
        }
    }
    set gate_efforts [dict get $first gate_loaded efforts]
    set rows {}
    foreach table $tables {
        foreach edge {rise fall} {
            dict set rows $table $edge [dict get $first $table $edge slew]
        }
    }
    set unit_slews [expr {[dict exists $first unit] ? [dict keys [dict get $first unit]] : {}}]
    foreach point $ordered {
        set where [condition_text [dict get $point vdd] [dict get $point temp]]
        if {[dict get $point efforts] ne $efforts} {
            quince::fail "efforts [dict get $point efforts] at $where differ from $efforts at the grid's first point"
        }
        if {[dict get $point gate_loaded efforts] ne $gate_efforts} {
            quince::fail "gate-loaded efforts [dict get $point gate_loaded efforts] at $where differ from $gate_efforts at the grid's first point"
        }
        if {[dict get $point process] ne [dict get $first process]} {
            quince::fail "process [dict get $point process] at $where differs from [dict get $first process]"
        }
        foreach table $tables {
            foreach edge {rise fall} {
                set slews [dict get $point $table $edge slew]
                set known [dict get $rows $table $edge]
                if {[llength $slews] != [llength $known]
                        || [llength [missing_slews $known $slews]] || [llength [missing_slews $slews $known]]} {
                    quince::fail "the $table $edge table has rows at slews $slews at $where and $known at the grid's first point"
                }
            }
        }
        set here [expr {[dict exists $point unit] ? [dict keys [dict get $point unit]] : {}}]
        if {$here ne $unit_slews} {
            quince::fail "unit charges at slews $here at $where and $unit_slews at the grid's first point"
        }
    }

    set fit [dict create process [dict get $first process] vdds $vdds temps $temps efforts $efforts \
        gate_efforts $gate_efforts rows $rows ramp_share $ramp_share]
    set forms [shape_forms $efforts $gate_efforts $rows $unit_slews]
    set figures {}
    dict for {key form} $forms {
        set values {}
        foreach point $ordered {
            set where [condition_text [dict get $point vdd] [dict get $point temp]]
            if {[catch {figure_value $point $key} value]} {
                set value ""
            }
            lappend values [quince::measure::number $value "the [describe $fit $key] at $where"]
        }
        dict set figures $key $values
    }
    dict set fit forms $forms
    dict set fit figures $figures
    return $fit
}

# spline data

# input ramp's travel to Vm before a delay, over the row's slew on the ramp
# and gate-loaded tables and over the driver's transition on the driven table
proc quince::units::travel {fit key axis vm vdd} {
    set input_edge [dict get {rise fall fall rise} [lindex $key 1]]
    return [quince::taper::ramp_travel $axis [dict get $fit ramp_share $input_edge] $vm $vdd $input_edge]
}

proc quince::units::axis_key {key} {
    lassign $key table edge quantity row
    return [list $table $edge axis $row]
}

# A delay is fitted as its response after the ramp's travel to Vm, which
# stays positive where the delay itself crosses zero at slow slews.
proc quince::units::transform {fit key index} {
    set value [lindex [dict get $fit figures $key] $index]
    set form [dict get $fit forms $key]
    if {$form eq "linear"} {
        return $value
    }
    set temps [dict get $fit temps]
    set vdd [lindex [dict get $fit vdds] [expr {$index / [llength $temps]}]]
    set where [condition_text $vdd [lindex $temps [expr {$index % [llength $temps]}]]]
    if {$form eq "delay"} {
        set vm [lindex [dict get $fit figures Vm] $index]
        if {[lindex $key 0] ne "driven"} {
            set axis [lindex [dict get $fit rows {*}[lrange $key 0 1]] [lindex $key 3]]
        } else {
            set axis [lindex [dict get $fit figures [axis_key $key]] $index]
        }
        set response [expr {$value - [travel $fit $key $axis $vm $vdd]}]
        if {$response <= 0} {
            quince::fail [format "the %s at %s has a response of %.4g ps after the ramp's travel to Vm, which is not above zero, so it cannot be fitted" \
                [describe $fit $key] $where [expr {$response * 1e12}]]
        }
        return [expr {log($response)}]
    }
    if {$value <= 0} {
        quince::fail "the [describe $fit $key] at $where is $value, not above zero, so its logarithm cannot be fitted"
    }
    return [expr {log($value)}]
}

# supply splines at each grid temperature
proc quince::units::prepare {fit} {
    set vdds [dict get $fit vdds]
    set temps [dict get $fit temps]
    set count [llength $temps]
    set splines {}
    dict for {key form} [dict get $fit forms] {
        set columns {}
        for {set column 0} {$column < $count} {incr column} {
            set values {}
            for {set line 0} {$line < [llength $vdds]} {incr line} {
                lappend values [transform $fit $key [expr {$line * $count + $column}]]
            }
            lappend columns [math::interpolate::prepare-cubic-splines $vdds $values]
        }
        dict set splines $key $columns
    }
    dict set fit splines $splines
    return $fit
}

# Past either end the spline goes on as a straight line with its own slope
# at that end. A natural spline has no curvature at its ends, so the line
# joins it without a step in value, slope or curvature, where a line through
# the last two points would put a kink at the grid's edge.
proc quince::units::spline_value {coefficients x} {
    lassign $coefficients cubic square linear constant xs
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first} {
        return [expr {[lindex $constant 0] + [lindex $linear 0] * ($x - $first)}]
    }
    if {$x > $last} {
        set step [expr {$last - [lindex $xs end-1]}]
        set slope [expr {[lindex $linear end-1] + 2.0 * [lindex $square end-1] * $step
            + 3.0 * [lindex $cubic end-1] * $step * $step}]
        return [expr {[lindex $constant end] + $slope * ($x - $last)}]
    }
    return [math::interpolate::interp-cubic-splines $coefficients $x]
}

# every figure at one supply and temperature: the supply splines at vdd,
# then a natural spline in temperature through those values
proc quince::units::evaluate {fit vdd temp} {
    quince::measure::number $vdd supply
    quince::measure::number $temp temperature
    if {$vdd <= 0} {
        quince::fail "supply $vdd V is not above zero"
    }
    set temps [dict get $fit temps]
    set fitted {}
    set delays {}
    dict for {key columns} [dict get $fit splines] {
        set values [lmap coefficients $columns {spline_value $coefficients $vdd}]
        set value [spline_value [math::interpolate::prepare-cubic-splines $temps $values] $temp]
        switch -- [dict get $fit forms $key] {
            linear {
                dict set fitted $key $value
            }
            log {
                dict set fitted $key [expr {exp($value)}]
            }
            delay {
                dict set delays $key [expr {exp($value)}]
            }
        }
    }
    set vm [dict get $fitted Vm]
    dict for {key response} $delays {
        if {[lindex $key 0] ne "driven"} {
            set axis [lindex [dict get $fit rows {*}[lrange $key 0 1]] [lindex $key 3]]
        } else {
            set axis [dict get $fitted [axis_key $key]]
        }
        dict set fitted $key [expr {$response + [travel $fit $key $axis $vm $vdd]}]
    }
    return $fitted
}

# plain sentences for a point outside the grid or the kits' temperature range
proc quince::units::flags {vdds temps vdd temp} {
    set flags {}
    foreach what {supply temperature} value [list $vdd $temp] axis [list $vdds $temps] unit {V C} {
        set low [lindex $axis 0]
        set high [lindex $axis end]
        set span "the unit grid's [expr {$what eq "supply" ? "supplies" : "temperatures"}] of $low to $high $unit"
        if {$value < $low} {
            lappend flags "$what $value $unit lies [format %.4g [expr {$low - $value}]] $unit below $span, so the unit figures are extrapolated linearly from the fit's end"
        } elseif {$value > $high} {
            lappend flags "$what $value $unit lies [format %.4g [expr {$value - $high}]] $unit above $span, so the unit figures are extrapolated linearly from the fit's end"
        }
    }
    set flag [temp_flag $temp]
    if {$flag ne ""} {
        lappend flags $flag
    }
    return $flags
}

# a sentence for a temperature outside the kits' range, empty inside it
proc quince::units::temp_flag {temp} {
    variable temp_range
    quince::measure::number $temp temperature
    lassign $temp_range low high
    if {$temp < $low} {
        return "temperature $temp C lies [format %.4g [expr {$low - $temp}]] C below the $low to $high C range of the unit grids"
    }
    if {$temp > $high} {
        return "temperature $temp C lies [format %.4g [expr {$temp - $high}]] C above the $low to $high C range of the unit grids"
    }
    return ""
}

proc quince::units::temp_flags {temps} {
    foreach temp $temps {
        quince::measure::number $temp temperature
    }
    set flags {}
    foreach temp [lsort -real -unique $temps] {
        set flag [temp_flag $temp]
        if {$flag ne ""} {
            lappend flags $flag
        }
    }
    return $flags
}

# fitted figures in the form that efforts gives, with the flags
proc quince::units::assemble {fit vdd temp values} {
    set result [dict create vdd $vdd temp $temp process [dict get $fit process] efforts [dict get $fit efforts] \
        Qg [dict get $values Qg] gate [dict create rise [dict get $values {gate rise}] fall [dict get $values {gate fall}]] \
        gate_spread [dict get $values gate_spread] Vm [dict get $values Vm] \
        leakage [dict create 0 [dict get $values {leakage 0}] 1 [dict get $values {leakage 1}]]]
    dict set result gate_loaded efforts [dict get $fit gate_efforts]
    foreach table {ramp driven gate_loaded} {
        set columns [llength [dict get $fit [expr {$table eq "gate_loaded" ? "gate_efforts" : "efforts"}]]]
        foreach edge {rise fall} {
            set slews [dict get $fit rows $table $edge]
            set axis $slews
            if {$table eq "driven"} {
                set axis {}
                for {set row 0} {$row < [llength $slews]} {incr row} {
                    lappend axis [dict get $values [list $table $edge axis $row]]
                }
            }
            set entries [dict create axis $axis slew $slews]
            foreach quantity {transition delay charge} {
                set lines {}
                for {set row 0} {$row < [llength $slews]} {incr row} {
                    set line {}
                    for {set column 0} {$column < $columns} {incr column} {
                        lappend line [dict get $values [list $table $edge $quantity $row $column]]
                    }
                    lappend lines $line
                }
                dict set entries $quantity $lines
            }
            dict set result $table $edge $entries
        }
    }
    dict set result flags [flags [dict get $fit vdds] [dict get $fit temps] $vdd $temp]
    return $result
}

# fit file

# the shortest text that reads back as the same double
proc quince::units::exact {value} {
    return [expr {double($value)}]
}

proc quince::units::format_fit {fit} {
    set text "# unit fit of the [dict get $fit kit] unit inverter, written by [dict get $fit command]\n"
    append text "# natural cubic splines in supply at each grid temperature, then in temperature through those values\n"
    append text "# form log is fitted as ln(value), delay as ln(delay - ramp travel to Vm), linear as the value\n"
    foreach flag [temp_flags [dict get $fit temps]] {
        append text "# extrapolated: $flag\n"
    }
    foreach name {grid command kit process} {
        append text "$name\t[dict get $fit $name]\n"
    }
    append text "vdd\t[join [dict get $fit vdds] \t]\n"
    append text "temp\t[join [dict get $fit temps] \t]\n"
    append text "efforts\t[join [dict get $fit efforts] \t]\n"
    append text "gate_efforts\t[join [dict get $fit gate_efforts] \t]\n"
    append text "ramp_share\trise\t[exact [dict get $fit ramp_share rise]]\tfall\t[exact [dict get $fit ramp_share fall]]\n"
    foreach table {ramp driven gate_loaded} {
        foreach edge {rise fall} {
            append text "rows\t$table\t$edge\t[join [lmap slew [dict get $fit rows $table $edge] {exact $slew}] \t]\n"
        }
    }
    dict for {key values} [dict get $fit figures] {
        append text "figure\t$key\t[dict get $fit forms $key]\t[join [lmap value $values {exact $value}] \t]\n"
    }
    return $text
}

proc quince::units::read_fit {path} {
    variable forms
    variable tables
    if {![file isfile $path]} {
        quince::fail "no unit fit at $path"
    }
    set fit {}
    set rows {}
    set figures {}
    set kinds {}
    set number 0
    foreach line [split [quince::read_file $path] \n] {
        incr number
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [split $line \t]
        set kind [lindex $fields 0]
        set rest [lrange $fields 1 end]
        switch -- $kind {
            grid - command - kit - process {
                if {[llength $rest] != 1 || [lindex $rest 0] eq ""} {
                    quince::fail "$path:$number: $kind takes one field"
                }
                dict set fit $kind [lindex $rest 0]
            }
            vdd - temp - efforts - gate_efforts {
                foreach value $rest {
                    quince::measure::number $value "$path:$number $kind"
                }
                dict set fit [dict get {vdd vdds temp temps efforts efforts gate_efforts gate_efforts} $kind] $rest
            }
            ramp_share {
                if {[llength $rest] != 4 || [lindex $rest 0] ne "rise" || [lindex $rest 2] ne "fall"} {
                    quince::fail "$path:$number: ramp_share takes rise and fall values"
                }
                foreach {edge value} $rest {
                    dict set fit ramp_share $edge [quince::measure::number $value "$path:$number ramp_share"]
                }
            }
            rows {
                lassign $rest table edge
                if {$table ni $tables || $edge ni {rise fall}} {
                    quince::fail "$path:$number: no table '$table' with edge '$edge'"
                }
                set slews [lrange $rest 2 end]
                foreach value $slews {
                    quince::measure::number $value "$path:$number $table $edge row slew"
                }
                dict set rows $table $edge $slews
            }
            figure {
                lassign $rest key form
                if {$form ni $forms} {
                    quince::fail "$path:$number: figure $key has form '$form', where [join $forms {, }] are known"
                }
                if {[dict exists $figures $key]} {
                    quince::fail "$path:$number: a second figure $key"
                }
                set values [lrange $rest 2 end]
                foreach value $values {
                    quince::measure::number $value "$path:$number $key"
                }
                dict set figures $key [list $form $values]
            }
            default {
                quince::fail "$path:$number: a line of kind '$kind'"
            }
        }
        dict set kinds $kind 1
    }
    foreach kind {grid command kit process vdd temp efforts ramp_share rows figure} {
        if {![dict exists $kinds $kind]} {
            quince::fail "$path holds no $kind line"
        }
    }

    # a fit from before the gate-loaded table is refused, not read without it
    if {![dict exists $kinds gate_efforts]} {
        quince::fail "$path holds no gate-loaded table (run quince units again)"
    }
    lassign [grid_axes [dict get $fit vdds] [dict get $fit temps]] vdds temps
    if {$vdds ne [dict get $fit vdds] || $temps ne [dict get $fit temps]} {
        quince::fail "$path: the grid's supplies and temperatures are not in rising order"
    }
    foreach table $tables {
        foreach edge {rise fall} {
            if {![dict exists $rows $table $edge]} {
                quince::fail "$path holds no rows of the $table $edge table"
            }
        }
    }
    dict set fit rows $rows

    # every figure the shape needs, with its form and one value a grid point
    set unit_slews {}
    foreach key [dict keys $figures] {
        if {[lindex $key 0] eq "unit" && [lindex $key 2] ni $unit_slews} {
            lappend unit_slews [lindex $key 2]
        }
    }
    set expected [shape_forms [dict get $fit efforts] [dict get $fit gate_efforts] $rows $unit_slews]
    set count [expr {[llength $vdds] * [llength $temps]}]
    set values {}
    dict for {key form} $expected {
        if {![dict exists $figures $key]} {
            quince::fail "$path holds no figure $key"
        }
        lassign [dict get $figures $key] found list
        if {$found ne $form} {
            quince::fail "$path: figure $key has form $found, not $form"
        }
        if {[llength $list] != $count} {
            quince::fail "$path: figure $key has [llength $list] values for $count grid points"
        }
        dict set values $key $list
    }
    foreach key [dict keys $figures] {
        if {![dict exists $expected $key]} {
            quince::fail "$path: figure $key does not belong to the tables' shape"
        }
    }
    dict set fit forms $expected
    dict set fit figures $values
    return $fit
}

# a file's prepared fit, kept while the file is unchanged
proc quince::units::load_fit {path} {
    variable loaded
    if {![file isfile $path]} {
        quince::fail "no unit fit at $path"
    }
    set stamp [list [file size $path] [file mtime $path]]
    if {![dict exists $loaded $path] || [lindex [dict get $loaded $path] 0] ne $stamp} {
        dict set loaded $path [list $stamp [prepare [read_fit $path]]]
    }
    return [lindex [dict get $loaded $path] 1]
}

proc quince::units::grid_fit {kit process grid build} {
    lassign [grid $kit $grid $build] vdds temps
    set path [fit_path $kit $process $vdds $temps [slews $kit] $build]
    if {![file isfile $path]} {
        set how [expr {$grid eq "ci" ? "-grid ci" : "-vdd \"$vdds\" -temp \"$temps\""}]
        quince::fail "no unit fit at $path (run quince units -kit $kit -process $process $how)"
    }
    set fit [load_fit $path]
    if {[dict get $fit kit] ne $kit || [dict get $fit process] ne $process} {
        quince::fail "$path holds the fit of [dict get $fit kit] [dict get $fit process], not $kit $process"
    }
    return $fit
}

# The effort tables at any supply and temperature from the grid's fit, in
# the form efforts gives, with flags for a point off the grid.
proc quince::units::fitted {kit process vdd temp {grid ci} {build build}} {
    set fit [grid_fit $kit $process $grid $build]
    return [assemble $fit $vdd $temp [evaluate $fit $vdd $temp]]
}

# Qi and Qe1 by slew from the grid's fit, per cycle and by output edge
proc quince::units::fitted_charges {kit process vdd temp {grid ci} {build build}} {
    variable unit_charges
    set fit [grid_fit $kit $process $grid $build]
    set values [evaluate $fit $vdd $temp]
    set rows {}
    foreach key [dict keys $values] {
        if {[lindex $key 0] eq "unit"} {
            dict set rows [lindex $key 2] [lindex $key 1] [dict get $values $key]
        }
    }
    return [dict create rows $rows flags [flags [dict get $fit vdds] [dict get $fit temps] $vdd $temp]]
}

# hold-out report

# the report line a figure's error goes into, and the error's unit
proc quince::units::holdout_group {key} {
    switch -- [lindex $key 0] {
        ramp - driven - gate_loaded {
            lassign $key table edge quantity
            return [list "$table $edge $quantity" [expr {$quantity eq "charge" ? "fC" : "%"}]]
        }
        unit {
            return [list [lindex $key 1] fC]
        }
        Vm {
            return {Vm mV}
        }
        Qg {
            return {Qg fC}
        }
        gate {
            return [list "gate charge, [lindex $key 1] input" fC]
        }
        leakage {
            return [list "leakage at input [lindex $key 1]" %]
        }
        default {
            return {}
        }
    }
}

proc quince::units::error_in {unit fitted measured} {
    switch -- $unit {
        % {
            if {$measured == 0} {
                quince::fail "a measured zero cannot take an error in percent"
            }
            return [expr {100.0 * ($fitted - $measured) / abs($measured)}]
        }
        fC {
            return [expr {($fitted - $measured) * 1e15}]
        }
        mV {
            return [expr {($fitted - $measured) * 1e3}]
        }
    }
    quince::fail "no error unit '$unit'"
}

# the worse of two entries by the size of their error, the first on a tie
proc quince::units::worse {first second {name error}} {
    if {$first eq "" || abs([dict get $second $name]) > abs([dict get $first $name])} {
        return $second
    }
    return $first
}

# the fit without one supply line (axis vdds) or temperature line (temps)
proc quince::units::drop_line {fit axis index} {
    set vdds [dict get $fit vdds]
    set temps [dict get $fit temps]
    set kept {}
    for {set line 0} {$line < [llength $vdds]} {incr line} {
        for {set column 0} {$column < [llength $temps]} {incr column} {
            if {[expr {$axis eq "vdds" ? $line : $column}] != $index} {
                lappend kept [expr {$line * [llength $temps] + $column}]
            }
        }
    }
    set figures {}
    dict for {key values} [dict get $fit figures] {
        dict set figures $key [lmap place $kept {lindex $values $place}]
    }
    dict set fit $axis [lreplace [dict get $fit $axis] $index $index]
    dict set fit figures $figures
    return $fit
}

# The fit is refitted with each interior line of an axis left out, where
# three lines stay, and its figures are compared with the measured ones on
# the dropped line. The worst error of each figure is kept.
proc quince::units::holdout {fit} {
    set dropped {vdds {} temps {}}
    set worst {}
    set count [llength [dict get $fit temps]]
    foreach axis {vdds temps} {
        set values [dict get $fit $axis]
        if {[llength $values] < 4} {
            continue
        }
        for {set index 1} {$index < [llength $values] - 1} {incr index} {
            dict lappend dropped $axis [lindex $values $index]
            set refit [prepare [drop_line $fit $axis $index]]
            set others [dict get $fit [expr {$axis eq "vdds" ? "temps" : "vdds"}]]
            for {set other 0} {$other < [llength $others]} {incr other} {
                if {$axis eq "vdds"} {
                    set vdd [lindex $values $index]
                    set temp [lindex $others $other]
                    set place [expr {$index * $count + $other}]
                } else {
                    set vdd [lindex $others $other]
                    set temp [lindex $values $index]
                    set place [expr {$other * $count + $index}]
                }
                set fitted [evaluate $refit $vdd $temp]
                dict for {key measured} [dict get $fit figures] {
                    set group [holdout_group $key]
                    if {![llength $group]} {
                        continue
                    }
                    lassign $group name unit
                    set value [lindex $measured $place]
                    set entry [dict create error [error_in $unit [dict get $fitted $key] $value] unit $unit \
                        fitted [dict get $fitted $key] measured $value \
                        where "[describe $fit $key] at [condition_text $vdd $temp]"]
                    dict set worst $name [worse [expr {[dict exists $worst $name] ? [dict get $worst $name] : ""}] $entry]
                }
            }
        }
    }
    return [dict create dropped $dropped worst $worst]
}

proc quince::units::format_holdout {fit result} {
    set vdds [dict get $fit vdds]
    set temps [dict get $fit temps]
    set text "hold-out of the unit fit of [dict get $fit kit] [dict get $fit process], grid [dict get $fit grid]\n"
    append text "supplies [join $vdds { }] V, temperatures [join $temps { }] C\n"
    append text "This refit is a report and not a gate, because leaving a line out doubles a gap that the grid itself does not have. The gate is the unit grid's proof, which make grids writes to grids/[dict get $fit kit]/units.tcl: the fit played back against direct unit benches at the centre of every cell of the CI grid.\n"
    foreach axis {vdds temps} what {supply temperature} plural {supplies temperatures} unit {V C} {
        set lines [dict get $result dropped $axis]
        if {[llength $lines]} {
            append text "$what lines left out in turn: [join $lines { }] $unit\n"
        } elseif {$axis eq "temps"} {
            append text "No temperature line can be left out of a grid of [llength $temps] temperatures, because a spline needs three points. The unit fit playback at the scaled corners, which lie off the grid in temperature, is this axis's check.\n"
        } else {
            append text "No supply line can be left out of a grid of [llength $vdds] supplies, because a spline needs three points. The unit fit playback at the scaled corners is this axis's check.\n"
        }
    }
    if {![dict size [dict get $result worst]]} {
        return $text
    }
    append text "figure\tunit\tworst error\tfitted\tmeasured\tat\n"
    dict for {name entry} [dict get $result worst] {
        set scale [dict get {% 1e12 fC 1e15 mV 1e3} [dict get $entry unit]]
        if {[string match "leakage*" $name]} {
            set scale 1e12
        }
        append text [join [list $name [dict get $entry unit] [format %+.4g [dict get $entry error]] \
            [format %.6g [expr {[dict get $entry fitted] * $scale}]] [format %.6g [expr {[dict get $entry measured] * $scale}]] \
            [dict get $entry where]] \t]\n
    }
    append text "times are given in ps, leakage in pA, charges in fC and Vm in mV\n"
    return $text
}

# unit fit playback

# The fitted and measured entries of the effort tables, paired by table,
# edge, quantity, slew and effort, as {table edge quantity slew effort
# fitted measured}. The driven table's axis pairs with an empty effort.
# Complete asks the measured tables for every row that the fit holds too.
proc quince::units::table_pairs {fitted measured {complete 0}} {
    variable tables
    foreach side {fitted measured} {
        foreach name [concat efforts $tables] {
            if {[catch {dict exists [set $side] $name} present] || !$present} {
                quince::fail "the $side figures have no $name"
            }
        }
    }
    foreach path {efforts {gate_loaded efforts}} {
        foreach side {fitted measured} {
            if {![dict exists [set $side] {*}$path]} {
                quince::fail "the $side figures have no [join $path]"
            }
        }
        if {[dict get $fitted {*}$path] ne [dict get $measured {*}$path]} {
            quince::fail "the fitted [join $path] [dict get $fitted {*}$path] are not the measured [dict get $measured {*}$path]"
        }
    }
    set pairs {}
    foreach table $tables {
        set efforts [dict get $measured {*}[expr {$table eq "gate_loaded" ? {gate_loaded efforts} : "efforts"}]]
        foreach edge {rise fall} {
            foreach side {fitted measured} {
                foreach name {axis slew transition delay charge} {
                    if {![dict exists [set $side] $table $edge $name]} {
                        quince::fail "the $side $table $edge table has no $name"
                    }
                }
            }
            set fitted_slews [dict get $fitted $table $edge slew]
            set measured_slews [dict get $measured $table $edge slew]
            if {$complete} {
                foreach slew [missing_slews $measured_slews $fitted_slews] {
                    quince::fail "the measured $table $edge table has no row at slew $slew s, which the fit holds"
                }
            }
            set index 0
            foreach slew $measured_slews {
                set row -1
                for {set place 0} {$place < [llength $fitted_slews]} {incr place} {
                    if {abs([lindex $fitted_slews $place] - $slew) <= 1e-9 * abs($slew)} {
                        set row $place
                        break
                    }
                }
                if {$row < 0} {
                    quince::fail "the fitted $table $edge table has no row at slew $slew s, which the measured one holds"
                }
                if {$table eq "driven"} {
                    lappend pairs [list $table $edge axis $slew "" \
                        [lindex [dict get $fitted $table $edge axis] $row] [lindex [dict get $measured $table $edge axis] $index]]
                }
                foreach quantity {transition delay charge} {
                    set fitted_row [lindex [dict get $fitted $table $edge $quantity] $row]
                    set measured_row [lindex [dict get $measured $table $edge $quantity] $index]
                    if {[llength $fitted_row] != [llength $efforts] || [llength $measured_row] != [llength $efforts]} {
                        quince::fail "the $table $edge $quantity at slew $slew s has [llength $fitted_row] fitted and [llength $measured_row] measured entries for [llength $efforts] efforts"
                    }
                    foreach effort $efforts first $fitted_row second $measured_row {
                        lappend pairs [list $table $edge $quantity $slew $effort $first $second]
                    }
                }
                incr index
            }
        }
    }
    return $pairs
}

# The fitted tables against tables measured directly at the same point.
# Transitions, delays and the driven table's axis are judged against 5 %
# or 2 ps. Charges are reported only, because the chain energy gate judges
# them.
proc quince::units::playback_compare {fitted measured} {
    variable playback_percent
    variable playback_floor
    set worst {}
    set order {}
    set judged 0
    foreach pair [table_pairs $fitted $measured] {
        lassign $pair table edge quantity slew effort first second
        quince::measure::number $first "fitted $table $edge $quantity"
        quince::measure::number $second "measured $table $edge $quantity"
        set where "slew [format %.4g [expr {$slew * 1e9}]] ns[expr {$effort eq "" ? "" : ", effort $effort"}]"
        if {$quantity eq "charge"} {
            set entry [dict create error [expr {($first - $second) * 1e15}] first $first second $second where $where]
        } else {
            set entry [dict create error [quince::sweep::excess $first $second $playback_percent $playback_floor] \
                first $first second $second where $where]
            incr judged
        }
        set key [list $table $edge $quantity]
        if {$key ni $order} {
            lappend order $key
        }
        dict set worst $key [worse [expr {[dict exists $worst $key] ? [dict get $worst $key] : ""}] $entry]
    }
    if {!$judged} {
        quince::fail "the unit fit playback has nothing to judge"
    }

    # one result a table, edge and quantity, the axis first
    set results {}
    foreach key [lsort -command quince::units::playback_order $order] {
        lassign $key table edge quantity
        set name "unit fit $table $edge $quantity"
        dict with worst $key {
            if {$quantity eq "charge"} {
                lappend results [dict create name $name first $first second $second value $error bound "" \
                    pass 1 judged 0 line [format "reported, not judged here: worst at %s, %.4g against %.4g fC, %+.3f fC" \
                        $where [expr {$first * 1e15}] [expr {$second * 1e15}] $error]]
            } else {
                set percent [expr {$second == 0 ? 0.0 : 100.0 * ($first - $second) / abs($second)}]
                lappend results [dict create name $name first $first second $second value $error bound 1.0 \
                    pass [expr {$error <= 1.0}] judged 1 \
                    line [format "worst at %s: %.4g against %.4g ps, %+.2f %%, %.2f of 5 %% or 2 ps" \
                        $where [expr {$first * 1e12}] [expr {$second * 1e12}] $percent $error]]
            }
        }
    }
    return $results
}

# results in the order of the tables, then edges, then the axis,
# transition, delay and charge
proc quince::units::playback_order {first second} {
    variable tables
    set rank {}
    foreach key [list $first $second] {
        lassign $key table edge quantity
        lappend rank [expr {[lsearch $tables $table] * 100 + [lsearch {rise fall} $edge] * 10 \
            + [lsearch {axis transition delay charge} $quantity]}]
    }
    lassign $rank a b
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# the fit at one point against the effort tables measured there
proc quince::units::playback {kit process vdd temp {grid ci} {build build}} {
    set fitted [fitted $kit $process $vdd $temp $grid $build]
    set measured [efforts $kit $process $vdd $temp $build]
    return [playback_compare $fitted $measured]
}

proc quince::units::table_path {kit process vdds temps slews {build build}} {
    return [file join $build units $kit [grid_name $process $vdds $temps $slews].tsv]
}

proc quince::units::effort_path {kit process vdds temps slews {build build}} {
    return [file rootname [table_path $kit $process $vdds $temps $slews $build]].effort.tsv
}

# the unit charges of one point's rows, by slew
proc quince::units::charges_by_slew {rows} {
    variable unit_charges
    set charges {}
    foreach row $rows {
        foreach name $unit_charges {
            dict set charges [dict get $row slew] $name [dict get $row $name]
        }
    }
    return $charges
}

# the driven slews that any point of a grid has, in s
proc quince::units::driven_union {points} {
    set union {}
    foreach point $points {
        lappend union {*}[missing_slews $union [dict get $point driven rise slew]]
    }
    return [lsort -real $union]
}

# The unit table, the effort tables, the fit and its hold-out report of a
# grid. A point whose driven table stopped short of the grid's longest
# ramps is given those rows too, so that every row is fitted over the
# whole grid.
proc quince::units::measure {kit process vdds temps {build build} {command ""}} {
    lassign [grid_axes $vdds $temps] vdds temps
    set slews [slews $kit]
    set path [table_path $kit $process $vdds $temps $slews $build]
    set rows {}
    set charges {}
    set points {}
    foreach vdd $vdds {
        foreach temp $temps {
            set figures [point $kit $process $vdd $temp $slews $build]
            lappend rows {*}$figures
            lappend charges [charges_by_slew $figures]
            lappend points [efforts $kit $process $vdd $temp $build]
        }
    }

    # the same driven rows at every point
    set union [driven_union $points]
    set index 0
    foreach vdd $vdds {
        foreach temp $temps {
            set point [lindex $points $index]
            if {[llength [missing_slews [dict get $point driven rise slew] $union]]} {
                lset points $index [efforts $kit $process $vdd $temp $build $union]
            }
            incr index
        }
    }
    quince::write_file $path [format_table $kit $rows]
    set effort_path [effort_path $kit $process $vdds $temps $slews $build]
    quince::write_file $effort_path [format_efforts $kit $points]

    # fit and hold-out
    set context [context $kit $process [lindex $vdds 0] [lindex $temps 0] $build]
    set shares [dict create rise [quince::sweep::ramp_share $context rise] fall [quince::sweep::ramp_share $context fall]]
    set fit [build_fit [lmap point $points unit $charges {dict set point unit $unit}] $shares]
    if {$command eq ""} {
        set command "quince units -kit $kit -process $process -vdd \"$vdds\" -temp \"$temps\""
    }
    dict set fit kit $kit
    dict set fit grid [grid_name $process $vdds $temps $slews]
    dict set fit command $command
    set fit_path [fit_path $kit $process $vdds $temps $slews $build]
    quince::write_file $fit_path [format_fit $fit]
    set holdout [format_holdout $fit [holdout [prepare $fit]]]
    set holdout_path [holdout_path $kit $process $vdds $temps $slews $build]
    quince::write_file $holdout_path $holdout
    return [dict create table $path efforts $effort_path fit $fit_path holdout $holdout_path report $holdout rows $rows]
}

# The unit table of any set of points, with the effort tables, fit and
# hold-out of measure where the set is a grid that a spline can fit. The
# effort tables are left out with the fit, because only the fit reads them
# and they hold most of a point's runs.
proc quince::units::measure_points {kit process vdds temps {build build} {command ""}} {
    lassign [axes $vdds $temps] vdds temps
    if {[fits $vdds $temps]} {
        set written [measure $kit $process $vdds $temps $build $command]
        dict set written files [list [dict get $written table] [dict get $written efforts] \
            [dict get $written fit] [dict get $written holdout]]
        return $written
    }

    set slews [slews $kit]
    set rows {}
    foreach vdd $vdds {
        foreach temp $temps {
            lappend rows {*}[point $kit $process $vdd $temp $slews $build]
        }
    }
    set path [table_path $kit $process $vdds $temps $slews $build]
    quince::write_file $path [format_table $kit $rows]
    set supplies [expr {[llength $vdds] == 1 ? "1 supply" : "[llength $vdds] supplies"}]
    set temperatures [expr {[llength $temps] == 1 ? "1 temperature" : "[llength $temps] temperatures"}]
    set report "No effort tables, unit fit or hold-out report were written, because a fit needs three supplies and three temperatures at least (a spline needs three points), and these points have $supplies and $temperatures.\n"
    return [dict create table $path report $report rows $rows files [list $path]]
}

# One line a point at the least slew of its rows, charges in fC and times
# in ps. The rows give slews in the Liberty time unit of time_scale seconds.
proc quince::units::format_points {rows time_scale} {
    set names {Qi Qe1 tfri_rise tfri_fall tfre1_rise tfre1_fall}
    set least {}
    foreach row $rows {
        foreach name [concat vdd temp slew $names] {
            quince::measure::number [dict get $row $name] "unit figure $name"
        }
        set key [list [dict get $row vdd] [dict get $row temp]]
        if {![dict exists $least $key] || [dict get $row slew] < [dict get $least $key slew]} {
            dict set least $key $row
        }
    }
    if {![dict size $least]} {
        quince::fail "no unit figures to print"
    }

    set lines [list [list "vdd (V)" "temp (C)" "slew (ps)" "Qi (fC)" "Qe1 (fC)" \
        "tfri_rise (ps)" "tfri_fall (ps)" "tfre1_rise (ps)" "tfre1_fall (ps)"]]
    foreach key [lsort -real -index 0 [lsort -real -index 1 [dict keys $least]]] {
        set row [dict get $least $key]
        set line [list [quince::sweep::number [dict get $row vdd]] [quince::sweep::number [dict get $row temp]] \
            [format %.1f [expr {[dict get $row slew] * $time_scale * 1e12}]]]
        foreach name $names {
            if {[string match Q* $name]} {
                lappend line [format %.3f [expr {[dict get $row $name] * 1e15}]]
            } else {
                lappend line [format %.2f [expr {[dict get $row $name] * 1e12}]]
            }
        }
        lappend lines $line
    }

    # right-aligned under the header
    set widths {}
    foreach field [lindex $lines 0] {
        lappend widths [string length $field]
    }
    foreach line $lines {
        set index 0
        foreach field $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
            incr index
        }
    }
    set text ""
    foreach line $lines {
        append text [join [lmap field $line width $widths {format %*s $width $field}] "  "]\n
    }
    return $text
}

proc quince::command::units {argv} {
    set options [quince::options $argv {kit "" grid "" vdd "" temp "" process "" jobs 2 cache build/cache} {kit}]
    quince::kits::simulated [dict get $options kit]
    quince::engine::from_options $options
    set kit [dict get $options kit]
    set process [dict get $options process]
    if {$process eq ""} {
        set process [dict get [quince::kits::get $kit nominal] process]
    }
    quince::kits::section $kit $process
    set command ""
    if {[dict get $options grid] ne ""} {
        if {[dict get $options vdd] ne "" || [dict get $options temp] ne ""} {
            quince::fail "-grid takes the place of -vdd and -temp"
        }
        lassign [quince::units::grid $kit [dict get $options grid]] vdds temps
        set command "quince units -kit $kit -process $process -grid [dict get $options grid]"
    } else {
        foreach name {vdd temp} {
            if {[dict get $options $name] eq ""} {
                quince::fail "option -$name is required, or -grid"
            }
        }
        lassign [quince::units::axes [dict get $options vdd] [dict get $options temp]] vdds temps
    }
    foreach flag [quince::units::temp_flags $temps] {
        puts stderr "quince: extrapolated: $flag"
    }
    quince::writable [file join build units $kit]
    set written [quince::units::measure_points $kit $process $vdds $temps build $command]

    set files [dict get $written files]
    set listed [join [lrange $files 0 end-1] ", "]
    if {$listed ne ""} {
        append listed " and "
    }
    append listed [lindex $files end]
    set context [quince::units::context $kit $process [lindex $vdds 0] [lindex $temps 0]]
    set points [quince::units::format_points [dict get $written rows] [dict get $context time_scale]]
    return "$points[dict get $written report]wrote $listed ([quince::engine::summary])"
}
