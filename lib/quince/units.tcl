package require sha256

namespace eval quince::units {
    variable vm_step 0.0005
    variable columns {
        vdd temp slew Qi Qe1 Qi_rise Qi_fall Qe1_rise Qe1_fall
        tfri_rise tfri_fall tfre1_rise tfre1_fall tdi_rise tdi_fall tde1_rise tde1_fall
        tfre1_two_rise tfre1_two_fall tde1_two_rise tde1_two_fall Vm
    }

    # effort tables
    variable efforts {0 1 4 16 64 256}
    variable table_count 5
    variable added_factor 3.0
    variable added_limit 6
    variable point_columns {point vdd temp process Qg gate_rise gate_fall gate_spread Vm leakage_0 leakage_1}
    variable entry_columns {entry vdd temp table edge row effort axis slew transition delay charge}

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
# edge, at every slew; driven puts a unit inverter before it
proc quince::units::bench_job {context edge loads slews {driven 0}} {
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
        lassign [quince::sweep::window $context $slew_s $ramp_share $load_f {{drive 1 gate 0}}] step stop
        append body [quince::sweep::point_text $context $index $edge_info $slew_s 0 $step $stop]
        foreach name $quince::sweep::point_names {
            lappend expect [list $index $name]
        }
        dict set describe $index "slew $slew"
        incr index
    }

    set how [expr {$driven ? "driven through a unit inverter" : "ramp input"}]
    set title "$unit with $loads unit loads, output $edge, $how, at [dict get $context process] $vdd V [dict get $context temp] C"
    set fields [list %TITLE% $title %MODELS% [dict get $context models] \
        %NETLIST% [dict get $context netlist] %OPTIONS% [dict get $context options] \
        %TEMP% [dict get $context temp] %VDD% $vdd %RAMP_SHARE% $ramp_share %START% $start \
        %SUPPLIES% [quince::sweep::supplies $context] \
        %RAMP_NET% [expr {$driven ? "ramp" : $in}] %FROM% $from %TO% $to %DRIVER% $driver_line \
        %DUT_PORTS% [quince::sweep::port_list $context [quince::sweep::plain_map $context]] \
        %CELL% $unit %LOADS% [join $lines \n] %POINTS% $body]
    return [dict create label $title deck [quince::sweep::fill [quince::sweep::template unit.sp] $fields] \
        expect $expect describe $describe edge $edge_info]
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
proc quince::units::effort_job {context edge points Qg currents driven} {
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
        lassign [quince::sweep::window $context $slew_s $ramp_share $load $path] step stop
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
    set fields [list %TITLE% $title %MODELS% [dict get $context models] \
        %NETLIST% [dict get $context netlist] %OPTIONS% [dict get $context options] \
        %TEMP% [dict get $context temp] %VDD% $vdd %RAMP_SHARE% $ramp_share %START% $quince::sweep::start \
        %SUPPLIES% [quince::sweep::supplies $context] \
        %RAMP_NET% [expr {$driven ? "ramp" : $in}] %FROM% $from %TO% $to %DRIVER% $driver_line \
        %DUT_PORTS% [quince::sweep::port_list $context [quince::sweep::plain_map $context]] \
        %CELL% $unit %LOADS% "cload $out 0 {cl}" %POINTS% $body]
    return [dict create label $title deck [quince::sweep::fill [quince::sweep::template unit.sp] $fields] \
        expect $expect describe $describe edge $edge_info points $points driven $driven]
}

# Runs effort decks and returns, for each, the figures of its points keyed
# by slew and effort.
proc quince::units::effort_run {context jobs} {
    set results [quince::engine::run $jobs]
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
proc quince::units::effort_rows {context figures slews driven} {
    variable efforts
    set rows {}
    foreach slew $slews {
        set slew_s [quince::sweep::number [expr {$slew * [dict get $context time_scale]}]]
        set row [dict create axis $slew_s slew $slew_s]
        set drivers {}
        foreach effort $efforts {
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
# stage of the kit's chain cells.
proc quince::units::efforts {kit process vdd temp {build build}} {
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
    set unloaded {}
    set charges {}
    foreach edge {rise fall} job [lrange $jobs 0 1] result [lrange $results 0 1] {
        set input_edge [dict get {rise fall fall rise} $edge]
        set ramp_share [quince::sweep::ramp_share $context $input_edge]
        foreach slew $slews {
            set raw [dict get $result [lsearch -exact $grid $slew]]
            if {[catch {edge_figures $context [dict get $job edge] $raw} measured]} {
                quince::fail "unloaded unit bench, output $edge, slew $slew: $measured"
            }
            dict set unloaded $edge [list $slew 0] $measured

            # the window must hold the whole ramp, or part of the gate's charge is lost
            set ramp_end [expr {$quince::sweep::start + $slew * $time_scale / $ramp_share}]
            if {[dict get $raw settle] < $ramp_end} {
                quince::fail "unloaded unit bench, output $edge, slew $slew: the charge window ends before the input ramp"
            }
            set charge [dict get $raw input]
            dict lappend charges $input_edge [expr {$input_edge eq "rise" ? $charge : -$charge}]
        }
    }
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
    quince::engine::phase "$unit effort tables at $corner"
    lassign [effort_run $context $jobs] ramp_rise ramp_fall driven_rise driven_fall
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
    foreach edge {rise fall} {
        dict set driven $edge [effort_table [dict get $driven $edge]]
    }

    set leakage {}
    foreach level {0 1} {
        dict set leakage $level [dict get $currents [quince::sweep::state $context [list [dict get $context input] $level]]]
    }
    return [dict create vdd [dict get $context vdd] temp [dict get $context temp] process $process \
        efforts $efforts Qg $Qg gate [dict get $gate gate] gate_spread [dict get $gate gate_spread] \
        Vm $Vm leakage $leakage ramp $ramp driven $driven]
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
    set text "# effort tables of the $kit unit inverter, written by quince units\n"
    append text "# volts, degrees C, seconds, coulombs and amperes, effort h as a load of h Qg / VDD\n"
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
        foreach table {ramp driven} {
            foreach edge {rise fall} {
                set entries [dict get $point $table $edge]
                set row 0
                foreach axis [dict get $entries axis] slew [dict get $entries slew] \
                    transitions [dict get $entries transition] delays [dict get $entries delay] \
                    charges [dict get $entries charge] {
                    foreach effort [dict get $point efforts] transition $transitions delay $delays charge $charges {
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
        if {$table ni {ramp driven} || $edge ni {rise fall}} {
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

    set efforts [lsort -real -unique [lmap key [dict keys $entries] {lindex $key 3}]]
    set result [dict create vdd [dict get $point vdd] temp [dict get $point temp] process [dict get $point process] \
        efforts $efforts Qg [dict get $point Qg] \
        gate [dict create rise [dict get $point gate_rise] fall [dict get $point gate_fall]] \
        gate_spread [dict get $point gate_spread] Vm [dict get $point Vm] \
        leakage [dict create 0 [dict get $point leakage_0] 1 [dict get $point leakage_1]]]
    foreach table {ramp driven} {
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

proc quince::units::table_path {kit process vdds temps slews {build build}} {
    return [file join $build units $kit [grid_name $process $vdds $temps $slews].tsv]
}

proc quince::units::effort_path {kit process vdds temps slews {build build}} {
    return [file rootname [table_path $kit $process $vdds $temps $slews $build]].effort.tsv
}

# the unit table and the effort tables of a grid
proc quince::units::measure {kit process vdds temps {build build}} {
    set slews [slews $kit]
    set path [table_path $kit $process $vdds $temps $slews $build]
    set rows {}
    set points {}
    foreach vdd $vdds {
        foreach temp $temps {
            lappend rows {*}[point $kit $process $vdd $temp $slews $build]
            lappend points [efforts $kit $process $vdd $temp $build]
        }
    }
    quince::write_file $path [format_table $kit $rows]
    quince::write_file [effort_path $kit $process $vdds $temps $slews $build] [format_efforts $kit $points]
    return $path
}

proc quince::command::units {argv} {
    set options [quince::options $argv {kit "" vdd "" temp "" process "" jobs 2 cache build/cache} {kit vdd temp}]
    quince::engine::from_options $options
    set kit [dict get $options kit]
    set process [dict get $options process]
    if {$process eq ""} {
        set process [dict get [quince::kits::get $kit nominal] process]
    }
    lassign [quince::kits::conditions [dict get $options vdd] [dict get $options temp]] vdds temps
    quince::kits::section $kit $process
    quince::writable [file join build units $kit]
    set path [quince::units::measure $kit $process $vdds $temps]
    set efforts [quince::units::effort_path $kit $process $vdds $temps [quince::units::slews $kit]]
    return "wrote $path and $efforts ([quince::engine::summary])"
}
