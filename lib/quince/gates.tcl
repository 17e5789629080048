namespace eval quince::gates {
    variable cross_factor 1.25

    variable energy_targets {50e-15 "50 fF" 1e-12 "1 pF"}
}

# two figures that must agree within a factor, both positive
proc quince::gates::ratio {name first second factor} {
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            quince::fail "gate $name: '$value' is not a number"
        }
        if {$value <= 0} {
            quince::fail "gate $name: $value is not positive, so no ratio can be judged"
        }
    }
    set ratio [expr {max($first / $second, $second / $first)}]
    return [dict create name $name first $first second $second value $ratio bound $factor \
        pass [expr {$ratio <= $factor}]]
}

# the chain cells written at a corner, from their notes
proc quince::gates::chain_cells {kit folder} {
    set cells {}
    foreach note [lsort [glob -nocomplain -directory $folder *.d]] {
        set cell [file rootname [file tail $note]]
        if {![file exists [file rootname $note].lib]} {
            continue
        }
        if {$cell eq [quince::kits::get $kit unit] || $cell in [quince::kits::get $kit chains]} {
            lappend cells $cell
        }
    }
    return $cells
}

proc quince::gates::pin_attribute {tree cell pin name} {
    foreach group [quince::liberty::groups [quince::liberty::cell $tree $cell] pin] {
        if {[lindex [dict get $group names] 0] eq $pin} {
            set value [quince::liberty::attribute $group $name]
            if {$value eq ""} {
                quince::fail "pin $pin of $cell has no $name"
            }
            return $value
        }
    }
    quince::fail "$cell has no pin $pin"
}

proc quince::gates::conditions {library} {
    set header [quince::liberty::header [quince::liberty::read $library]]
    return [list [dict get $header nom_voltage] [dict get $header nom_temperature]]
}

# a table of the cell's output pin, as index_1, index_2 and values
proc quince::gates::output_table {tree cell table} {
    foreach pin [quince::liberty::groups [quince::liberty::cell $tree $cell] pin] {
        if {[quince::liberty::attribute $pin direction] ne "output"} {
            continue
        }
        foreach group [concat [quince::liberty::groups $pin timing] [quince::liberty::groups $pin internal_power]] {
            foreach inner [quince::liberty::groups $group $table] {
                return [quince::liberty::table $tree $inner]
            }
        }
    }
    quince::fail "$cell has no $table table"
}

# a table's value at its first slew, extrapolated to no load along its
# first two loads
proc quince::gates::unloaded {table} {
    lassign [dict get $table index_2] first second
    lassign [lindex [dict get $table values] 0] near far
    foreach value [list $first $second $near $far] {
        quince::measure::number $value "table entry"
    }
    if {$second <= $first} {
        quince::fail "loads do not increase: $first, $second"
    }
    return [expr {$near - $first * ($far - $near) / ($second - $first)}]
}

# The cross-checks of the unit figures at one corner, each against a second
# simulation, at the first slew of the grid: Qe1 against the unit
# inverter's input capacitance times VDD, tfre1 and tde1 against a load of two unit
# inverters, tfri and tdi against the unit inverter's transition and delay
# tables taken to no load, Qi against its rise_power at the smallest load,
# and Vm against a slow transient ramp.
proc quince::gates::cross_checks {kit process vdd temp library} {
    variable cross_factor
    set unit [quince::kits::get $kit unit]
    set context [quince::units::context $kit $process $vdd $temp]
    set tree [quince::liberty::read $library]
    lassign [dict get [quince::liberty::header $tree] capacitive_load_unit] number unit_name
    set farad [expr {$number * [quince::sweep::unit_scale $unit_name capacitance]}]
    set second [quince::sweep::unit_scale [dict get [quince::liberty::header $tree] time_unit] time]

    set slews [dict get [output_table $tree $unit rise_transition] index_1]
    set row [lindex [quince::units::point $kit $process $vdd $temp [lrange $slews 0 0]] 0]
    quince::engine::phase "$unit Vm from a slow ramp"
    set ramp [quince::engine::run [list [quince::units::vm_job $context vm_ramp.sp]]]

    set capacitance [pin_attribute $tree $unit [dict get $context input] rise_capacitance]
    set results [list [ratio "Qe1 against Cin VDD" [dict get $row Qe1] [expr {$capacitance * $farad * $vdd}] $cross_factor]]
    foreach edge {rise fall} {
        lappend results [ratio "tfre1 $edge against two unit loads" \
            [dict get $row tfre1_$edge] [dict get $row tfre1_two_$edge] $cross_factor]
        lappend results [ratio "tde1 $edge against two unit loads" \
            [dict get $row tde1_$edge] [dict get $row tde1_two_$edge] $cross_factor]
        set transition [unloaded [output_table $tree $unit ${edge}_transition]]
        lappend results [ratio "tfri $edge against ${edge}_transition" \
            [dict get $row tfri_$edge] [expr {$transition * $second}] $cross_factor]
        set delay [unloaded [output_table $tree $unit cell_$edge]]
        lappend results [ratio "tdi $edge against cell_$edge" \
            [dict get $row tdi_$edge] [expr {$delay * $second}] $cross_factor]
    }
    set energy [lindex [dict get [output_table $tree $unit rise_power] values] 0 0]
    lappend results [ratio "Qi rise against rise_power over VDD" \
        [dict get $row Qi_rise] [expr {$energy * $farad / $vdd}] $cross_factor]
    lappend results [ratio "Vm against a slow ramp" [dict get $row Vm] [dict get [lindex $ramp 0] 0 vm] $cross_factor]
    return $results
}

# The points at which the chain playback judges one table: its four grid
# corners, the middle grid point, the largest slew at the middle load, the
# midpoints of its last interval in each axis, and the anchor
# refinement's worst midpoints of that table.
proc quince::gates::playback_points {slews loads extra} {
    foreach axis [list $slews $loads] {
        if {[llength $axis] < 2} {
            quince::fail "a table needs two points an axis, not [llength $axis]"
        }
    }
    set middle_slew [lindex $slews [expr {[llength $slews] / 2}]]
    set middle_load [lindex $loads [expr {[llength $loads] / 2}]]
    set last_slew [lindex $slews end]
    set last_load [lindex $loads end]
    set points [list \
        [list [lindex $slews 0] [lindex $loads 0]] [list [lindex $slews 0] $last_load] \
        [list $last_slew [lindex $loads 0]] [list $last_slew $last_load] \
        [list $middle_slew $middle_load] [list $last_slew $middle_load] \
        [list [quince::sweep::midpoint [lindex $slews end-1] $last_slew] $last_load] \
        [list $last_slew [quince::sweep::midpoint [lindex $loads end-1] $last_load]]]
    lappend points {*}$extra
    set unique {}
    foreach point $points {
        set key [quince::sweep::key {*}$point]
        if {$key ni $unique} {
            lappend unique $key
        }
    }
    return $unique
}

# The playback points of each timing table, and their union in the order
# first met, which is the order of the direct deck's points. quince scale
# checks itself with the same decks, so the gates find its runs cached.
proc quince::gates::playback_plan {tables worst} {
    set plan {}
    set points {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $tables $name]} {
            quince::fail "no $name table to play back"
        }
        set table [dict get $tables $name]
        set extra [expr {[dict exists $worst $name] ? [dict get $worst $name] : {}}]
        set chosen [playback_points [dict get $table index_1] [dict get $table index_2] $extra]
        dict set plan $name $chosen
        foreach point $chosen {
            if {$point ni $points} {
                lappend points $point
            }
        }
    }
    return [list $plan $points]
}

# the energy points of each power table, and their union in order
proc quince::gates::energy_plan {tables cap_scale} {
    set plan {}
    set points {}
    foreach name {rise_power fall_power} {
        if {![dict exists $tables $name]} {
            quince::fail "no $name table to judge"
        }
        set chosen [energy_points [dict get $tables $name] $cap_scale]
        dict set plan $name $chosen
        foreach entry $chosen {
            set point [lrange $entry 0 1]
            if {$point ni $points} {
                lappend points $point
            }
        }
    }
    return [list $plan $points]
}

# the anchor refinement's worst midpoints of each table, from a note
proc quince::gates::worst_midpoints {note} {
    set names {delay_rise cell_rise delay_fall cell_fall transition_rise rise_transition transition_fall fall_transition}
    set result {}
    foreach line [split [quince::read_file $note] \n] {
        if {[regexp {^# worst midpoint \S+ (\S+) slew (\S+) load (\S+)$} $line -> quantity slew load]} {
            if {![dict exists $names $quantity]} {
                quince::fail "$note: unknown table $quantity in \"$line\""
            }
            foreach value [list $slew $load] {
                quince::measure::number $value "$note: worst midpoint"
            }
            dict lappend result [dict get $names $quantity] [list $slew $load]
        }
    }
    return $result
}

# A scaled chain cell at a corner as the playback and energy gates read
# it, or nothing where the cell was not scaled
proc quince::gates::scaled_cell {kit corner lib cell} {
    set folder [file join $lib $corner]
    set anchor_corner [scaled_from [file join $folder $cell.d]]
    if {$anchor_corner eq ""} {
        return {}
    }
    set library [file join $folder $cell.lib]
    lassign [conditions $library] vdd temp
    set process [lindex [split $corner _] 0]
    set context [quince::sweep::context $kit $cell $process $vdd $temp "" build]
    set chain [quince::discover::chain $kit $cell [dict get $context netlist]]
    set logic [quince::discover::logic $kit $cell [dict get $context netlist]]
    dict set context inputs [dict get $logic inputs]
    return [dict create anchor_corner $anchor_corner library $library tree [quince::liberty::read $library] \
        vdd $vdd temp $temp process $process context $context chain $chain logic $logic \
        sizes [lmap stage [dict get $chain stages] {dict get $stage k}] \
        arc [lindex [quince::discover::timing_arcs $logic] 0]]
}

# the proven grid's recorded worst midpoints of each table, over its arcs
proc quince::gates::grid_midpoints {path} {
    set names {delay_rise cell_rise delay_fall cell_fall transition_rise rise_transition transition_fall fall_transition}
    set result {}
    foreach arc [dict get [quince::grids::read $path] arcs] {
        dict for {quantity worst} [dict get $arc worst] {
            if {![dict exists $names $quantity]} {
                quince::fail "$path: unknown table $quantity"
            }
            dict lappend result [dict get $names $quantity] [list [dict get $worst slew] [dict get $worst load]]
        }
    }
    return $result
}

# A chain arc that quince scale swept directly because its model missed
# the check fails the gate, naming the arc, so that no fallback at a CI
# corner hides a model miss.
proc quince::gates::fallbacks {kit folder gate} {
    set results {}
    foreach cell [chain_cells $kit $folder] {
        set note [quince::liberty::read_note [file join $folder $cell.d]]
        foreach made [dict get $note made] {
            if {[dict get $made kind] ne "fallback"} {
                continue
            }
            lappend results [dict create name "$gate $cell [dict get $made arc]" first "" second "" value "" bound "" \
                pass 0 line "swept directly after a model miss: [dict get $made text]"]
        }
    }
    return $results
}

# The anchor corner a note says its cell was scaled from, or nothing
proc quince::gates::scaled_from {note} {
    foreach line [split [quince::read_file $note] \n] {
        if {[regexp {^# scaled from (\S+)$} $line -> anchor]} {
            return $anchor
        }
    }
    return ""
}

# Scaled chain tables against direct runs at the corner, worst 5 % or
# 2 ps a table. Each point also gets the model alone and the model with
# equation (7)'s line in place of the effort tables, for the report.
proc quince::gates::playback {kit corner lib} {
    set folder [file join $lib $corner]
    set results [fallbacks $kit $folder "chain playback"]
    set rows {}
    set judged 0
    foreach cell [chain_cells $kit $folder] {
        set note [file join $folder $cell.d]
        set scaled [scaled_cell $kit $corner $lib $cell]
        if {![dict size $scaled]} {
            continue
        }
        dict with scaled {}
        set grid_path [quince::grids::path $kit $cell]
        set worst [expr {[file exists $grid_path] ? [grid_midpoints $grid_path] : [worst_midpoints $note]}]
        set time_scale [dict get $context time_scale]
        set cap_scale [dict get $context cap_scale]
        set absolute [expr {2e-12 / $time_scale}]

        set nominal [quince::kits::get $kit nominal]
        set anchor [dict create units [quince::units::fitted $kit $process [dict get $nominal vdd] [dict get $nominal temp]] \
            context [quince::sweep::context $kit $cell $process [dict get $nominal vdd] [dict get $nominal temp] "" build]]
        set at_corner [dict create units [quince::units::fitted $kit $process $vdd $temp] context $context]
        set anchor_tree [quince::liberty::read [file join $lib $anchor_corner $cell.lib]]

        set tables {}
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            dict set tables $name [output_table $tree $cell $name]
        }
        lassign [playback_plan $tables $worst] plan points
        dict for {name chosen} $plan {
            dict set tables $name points $chosen
        }
        set direct [quince::sweep::evaluate $context $arc [quince::scale::path $kit $chain] 40 $points]

        set memo {}
        dict for {name table} $tables {
            set quantity [quince::scale::quantity $name]
            set anchor_table [output_table $anchor_tree $cell $name]
            set worst_point ""
            foreach point [dict get $table points] {
                lassign $point slew load
                set predicted [quince::sweep::interpolate [dict get $table index_1] [dict get $table index_2] \
                    [dict get $table values] $slew $load]
                set measured [dict get $direct $point $quantity]
                set excess [quince::sweep::excess $predicted $measured 5.0 $absolute]

                # the model alone, and equation (7)'s line in place of the tables
                set output_edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
                set input_edge [quince::scale::input_edge [dict get $arc sense] $output_edge]
                set alone [quince::scale::model memo [dict get $at_corner units] $sizes \
                    [expr {$slew * $time_scale}] [expr {$load * $cap_scale}] $input_edge]
                set alone [expr {[dict get $alone [expr {[string match cell_* $name] ? "delay" : "transition"}]] / $time_scale}]
                set anchor_value [quince::sweep::interpolate [dict get $anchor_table index_1] [dict get $anchor_table index_2] \
                    [dict get $anchor_table values] $slew $load]
                set single [dict create index_1 [list $slew] index_2 [list $load] values [list [list $anchor_value]]]
                set line [lindex [dict get [quince::scale::scaled_table $name $single [dict get $arc sense] $sizes \
                    $anchor $at_corner [list $time_scale $cap_scale] memo line] values] 0 0]

                set ps [expr {$time_scale * 1e12}]
                lappend rows [list $cell $name [expr {$slew * $ps}] [expr {$load * $cap_scale * 1e15}] \
                    [expr {$measured * $ps}] [expr {$predicted * $ps}] [expr {$alone * $ps}] [expr {$line * $ps}] \
                    [percent $predicted $measured] [percent $alone $measured] [percent $line $measured]]
                if {$worst_point eq "" || $excess > [dict get $worst_point excess]} {
                    set worst_point [dict create excess $excess slew $slew load $load predicted $predicted measured $measured]
                }
                incr judged
            }
            dict with worst_point {
                lappend results [dict create name "chain playback $cell $name" first $predicted second $measured \
                    value $excess bound 1.0 pass [expr {$excess <= 1.0}] \
                    line [format "worst at slew %s, load %s: %.4g against %.4g, %+.2f %%, %.2f of 5 %% or 2 ps" \
                        $slew $load $predicted $measured [percent $predicted $measured] $excess]]
            }
        }
    }
    if {!$judged && ![llength $results]} {
        quince::fail "corner $corner has no scaled chain cell in $folder, so the chain playback has nothing to judge"
    }
    set text "cell\ttable\tslew_ps\tload_ff\tngspice_ps\tscaled_ps\tmodel_alone_ps\tline_scaled_ps\tscaled_pct\tmodel_alone_pct\tline_scaled_pct\n"
    foreach row $rows {
        append text [join [lmap value $row {expr {[string is double -strict $value] ? [format %.6g $value] : $value}}] \t]\n
    }
    quince::write_file [file join build gates playback-$corner.tsv] $text
    return $results
}

# chain energy

# The kit's chain-energy bound in fJ, one unit-inverter load's charge
# times VDD at the nominal corner, rounded down. Every run checks it
# against the anchor's own Qg.
proc quince::gates::energy_bound {kit} {
    if {![dict exists [quince::kits::get $kit] energy_bound]} {
        quince::fail "kit $kit has no chain-energy bound, so the chain energy gate cannot run"
    }
    return [quince::kits::get $kit energy_bound]
}

# the bound against one unit load at the anchor, Qg times VDD in fJ
proc quince::gates::energy_bound_check {bound qg vdd} {
    foreach {name value} [list Qg $qg vdd $vdd] {
        quince::measure::number $value "anchor $name"
    }
    set figure [expr {$qg * $vdd * 1e15}]
    if {floor($figure) != $bound} {
        quince::fail [format "the chain-energy bound of %s fJ is not one unit load at the anchor\
            (Qg %.4g fC times %s V is %.3f fJ)" $bound [expr {$qg * 1e15}] $vdd $figure]
    }
    return $figure
}

# The grid's first load and the loads of the table's own index nearest
# 50 fF and 1 pF, as {load label} pairs, a load taken twice only once.
proc quince::gates::energy_loads {loads cap_scale} {
    variable energy_targets
    quince::taper::increasing $loads "energy table loads"
    set labels [dict create [lindex $loads 0] [list "first load"]]
    set last [lindex $loads end]
    foreach {target name} $energy_targets {
        set best ""
        foreach load $loads {
            set distance [expr {abs($load * $cap_scale - $target)}]
            if {$best eq "" || $distance < $nearest} {
                set best $load
                set nearest $distance
            }
        }
        set label "nearest $name"
        if {$last * $cap_scale < $target} {
            append label [format " (the table ends at %.4g fF)" [expr {$last * $cap_scale * 1e15}]]
        }
        dict lappend labels $best $label
    }
    set result {}
    dict for {load names} $labels {
        lappend result [list $load [join $names ", "]]
    }
    return $result
}

# the first and last slew at each of the loads, as {slew load label}
proc quince::gates::energy_points {table cap_scale} {
    set slews [dict get $table index_1]
    quince::taper::increasing $slews "energy table slews"
    set points {}
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        foreach pair [energy_loads [dict get $table index_2] $cap_scale] {
            lappend points [list $slew {*}$pair]
        }
    }
    return $points
}

proc quince::gates::energy_edge {name} {
    if {![dict exists {rise_power rise fall_power fall} $name]} {
        quince::fail "$name is not a power table"
    }
    return [dict get {rise_power rise fall_power fall} $name]
}

# The three earlier rules at one point, in the Liberty energy unit: the
# anchor's entry times the ratio of the model's internal energies, and
# times the ratio of its whole energies, once with the effort tables and
# once with the lines of Qi and Qe1. A rule is left empty where a model
# energy that it divides by, or its internal energy at the corner, is not
# above zero.
proc quince::gates::energy_rules {anchor_table name sense sizes anchor_units corner_units slew load scales memoVar} {
    upvar 1 $memoVar memo
    lassign $scales time_scale cap_scale
    set edge [energy_edge $name]
    set input_edge [quince::scale::input_edge $sense $edge]
    set anchor_value [quince::sweep::interpolate [dict get $anchor_table index_1] [dict get $anchor_table index_2] \
        [dict get $anchor_table values] $slew $load]
    set slew_s [expr {$slew * $time_scale}]
    set load_f [expr {$load * $cap_scale}]
    set rules {}
    set at_anchor [quince::scale::model memo $anchor_units $sizes $slew_s $load_f $input_edge]
    set at_corner [quince::scale::model memo $corner_units $sizes $slew_s $load_f $input_edge]
    set value ""
    if {[dict get $at_anchor internal] > 0 && [dict get $at_corner internal] > 0} {
        set value [quince::taper::scale_energy $anchor_value [dict get $at_anchor internal] [dict get $at_corner internal]]
    }
    dict set rules ratio $value
    foreach {rule mode} {whole tables line line} {
        set at_anchor [quince::scale::model memo $anchor_units $sizes $slew_s $load_f $input_edge $mode]
        set at_corner [quince::scale::model memo $corner_units $sizes $slew_s $load_f $input_edge $mode]
        foreach figures [list $at_anchor $at_corner] {
            if {[dict get $figures output_edge] ne $edge} {
                quince::fail "the model gives a [dict get $figures output_edge] output for $name"
            }
        }
        set value ""
        if {[dict get $at_anchor energy] > 0} {
            set value [expr {$anchor_value * [dict get $at_corner energy] / [dict get $at_anchor energy]}]
        }
        dict set rules $rule $value
    }
    return $rules
}

# One power table against the direct runs at its points, judged by its
# worst point. Direct holds each point's figures as evaluate returns them,
# rules each point's earlier rules; every row printed goes into rows.
proc quince::gates::energy_table {cell name table points direct rules cap_scale bound rowsVar} {
    upvar 1 $rowsVar rows
    set edge [energy_edge $name]
    set fj [expr {$cap_scale * 1e15}]
    set worst ""
    foreach entry $points {
        lassign $entry slew load label
        set key [quince::sweep::key $slew $load]
        if {![dict exists $direct $key energy_$edge]} {
            quince::fail "$cell $name: the direct run gave no energy_$edge at slew $slew, load $load"
        }
        set measured [quince::measure::number [dict get $direct $key energy_$edge] \
            "$cell $name direct energy at slew $slew, load $load"]
        set predicted [quince::sweep::interpolate [dict get $table index_1] [dict get $table index_2] \
            [dict get $table values] $slew $load]
        set error [expr {($predicted - $measured) * $fj}]

        set earlier {}
        set text {}
        foreach rule {ratio whole line} title {"ratio of internal energies" "whole-energy ratio" "Qi and Qe1 lines"} {
            if {[dict exists $rules $key $rule] && [dict get $rules $key $rule] ne ""} {
                set value [expr {[dict get $rules $key $rule] * $fj}]
                set miss [expr {$value - $measured * $fj}]
                lappend earlier [format %.3f $value] [format %+.3f $miss]
                lappend text [format "%s %.2f fJ (%+.2f)" $title $value $miss]
            } else {
                lappend earlier - -
                lappend text "$title none"
            }
        }
        set pass [expr {abs($error) <= $bound}]
        lappend rows [list $cell $name [format %.6g $slew] [format %.6g [expr {$load * $fj}]] $label \
            [format %.3f [expr {$measured * $fj}]] [format %.3f [expr {$predicted * $fj}]] [format %+.3f $error] \
            {*}$earlier [expr {$pass ? "pass" : "MISS"}]]
        if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
            set worst [dict create slew $slew load $load label $label predicted $predicted measured $measured \
                error $error earlier [join $text ", "]]
        }
    }
    if {$worst eq ""} {
        quince::fail "$cell $name has no point to judge"
    }
    dict with worst {
        set size [expr {abs($error)}]
        return [dict create name "chain energy $cell $name" first $predicted second $measured \
            value $size bound $bound pass [expr {$size <= $bound}] cell $cell table $name slew $slew load $load \
            line [format "worst at slew %s, load %s as %s: %.2f fJ against %.2f fJ, %+.2f fJ of %s fJ; %s" \
                $slew $load $label [expr {$predicted * $fj}] [expr {$measured * $fj}] $error $bound $earlier]]
    }
}

# the result that misses by most
proc quince::gates::energy_worst {results} {
    set worst ""
    foreach result $results {
        if {$worst eq "" || [dict get $result value] > [dict get $worst value]} {
            set worst $result
        }
    }
    if {$worst eq ""} {
        quince::fail "no chain energy result to take the worst of"
    }
    return $worst
}

# Scaled power tables of every chain cell against direct runs at the
# corner, at the first and last slew of the grid and three loads, both
# output edges, with the earlier rules printed beside each point.
proc quince::gates::energy {kit corner lib} {
    set bound [energy_bound $kit]
    set folder [file join $lib $corner]
    set nominal [quince::kits::get $kit nominal]
    set results {}
    set missed [fallbacks $kit $folder "chain energy"]
    set rows {}
    foreach cell [chain_cells $kit $folder] {
        set scaled [scaled_cell $kit $corner $lib $cell]
        if {![dict size $scaled]} {
            continue
        }
        dict with scaled {}
        set scales [list [dict get $context time_scale] [dict get $context cap_scale]]
        set anchor_units [quince::units::fitted $kit $process [dict get $nominal vdd] [dict get $nominal temp]]
        set corner_units [quince::units::fitted $kit $process $vdd $temp]
        energy_bound_check $bound [dict get $anchor_units Qg] [dict get $nominal vdd]
        set anchor_tree [quince::liberty::read [file join $lib $anchor_corner $cell.lib]]

        set tables {}
        foreach name {rise_power fall_power} {
            dict set tables $name [output_table $tree $cell $name]
        }
        lassign [energy_plan $tables [dict get $context cap_scale]] plan points
        dict for {name chosen} $plan {
            dict set tables $name [list [dict get $tables $name] $chosen]
        }
        set direct [quince::sweep::evaluate $context $arc [quince::scale::path $kit $chain] 40 $points]

        set memo {}
        dict for {name pair} $tables {
            lassign $pair table chosen
            set anchor_table [output_table $anchor_tree $cell $name]
            set rules {}
            foreach entry $chosen {
                lassign $entry slew load
                dict set rules [quince::sweep::key $slew $load] [energy_rules $anchor_table $name [dict get $arc sense] \
                    $sizes $anchor_units $corner_units $slew $load $scales memo]
            }
            lappend results [energy_table $cell $name $table $chosen $direct $rules [dict get $context cap_scale] $bound rows]
        }
    }
    if {![llength $results]} {
        if {[llength $missed]} {
            return $missed
        }
        quince::fail "corner $corner has no scaled chain cell in $folder, so the chain energy gate has nothing to judge"
    }

    set text "cell\ttable\tslew\tload_ff\tload_taken\tngspice_fj\tscaled_fj\tscaled_err_fj\tinternal_ratio_fj\tinternal_ratio_err_fj\twhole_ratio_fj\twhole_ratio_err_fj\tline_fj\tline_err_fj\tverdict\n"
    foreach row $rows {
        append text [join $row \t]\n
    }
    set worst [energy_worst $results]
    append text "# worst [dict get $worst name] [dict get $worst line]\n"
    quince::write_file [file join build gates energy-$corner.tsv] $text
    return [concat $missed $results]
}

proc quince::gates::percent {value reference} {
    if {$reference == 0} {
        quince::fail "a direct value of zero cannot be judged in percent"
    }
    return [expr {100.0 * ($value - $reference) / abs($reference)}]
}

proc quince::gates::run {kit corner lib} {
    set folder [file join $lib $corner]
    set library [file join $lib $corner.lib]
    set cells [chain_cells $kit $folder]
    if {![llength $cells]} {
        quince::fail "corner $corner has no chain cell in $folder, so the gates have nothing to judge"
    }
    if {![file exists $library]} {
        quince::fail "no merged library $library"
    }
    lassign [conditions $library] vdd temp
    set process [lindex [split $corner _] 0]

    # the unit cross-checks at the anchor; the unit fit playback, the chain
    # playback and the chain energy where scaled
    set scaled [llength [fallbacks $kit $folder "chain playback"]]
    foreach cell $cells {
        if {[scaled_from [file join $folder $cell.d]] ne ""} {
            set scaled 1
        }
    }
    if {$scaled} {
        set results [concat [quince::units::playback $kit $process $vdd $temp] \
            [playback $kit $corner $lib] [energy $kit $corner $lib]]
    } else {
        set results [cross_checks $kit $process $vdd $temp $library]
    }
    if {![llength $results]} {
        quince::fail "no gate ran at $corner"
    }
    return $results
}

proc quince::gates::format_results {results} {
    set lines {}
    set missed 0
    foreach result $results {
        set verdict [expr {[dict get $result pass] ? "pass" : "MISS"}]
        if {![dict get $result pass]} {
            incr missed
        }
        if {[dict exists $result line]} {
            lappend lines [format "%-4s %-40s %s" $verdict [dict get $result name] [dict get $result line]]
            continue
        }
        lappend lines [format "%-4s %-40s %.4g against %.4g, ratio %.3f, bound %.2f" $verdict \
            [dict get $result name] [dict get $result first] [dict get $result second] \
            [dict get $result value] [dict get $result bound]]
    }
    return [list $missed [join $lines \n]]
}

proc quince::command::gates {argv} {
    set options [quince::options $argv {kit "" corner "" lib "" jobs 2 cache build/cache} {kit corner lib}]
    quince::kits::simulated [dict get $options kit]
    quince::engine::from_options $options
    set results [quince::gates::run [dict get $options kit] [dict get $options corner] [dict get $options lib]]
    lassign [quince::gates::format_results $results] missed text
    if {$missed} {
        quince::fail "$missed gates missed at [dict get $options corner]\n$text"
    }
    return "$text\n([quince::engine::summary])"
}

# The pending list, printed; an accuracy gate (own gates keyed
# quince:gate:..., signoff's arcs and reference) may never stand on it.
proc quince::gates::pending {path} {
    set rows {}
    set number 0
    foreach line [split [quince::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set key [lindex [split $line] 0]
        set reason [string trim [string range $line [string length $key] end]]
        if {$reason eq ""} {
            quince::fail "$path:$number: row $key gives no reason"
        }
        set parts [split $key :]
        if {[lindex $parts 0] eq "quince" && [lindex $parts 1] eq "gate"} {
            quince::fail "$path:$number: the accuracy gate [join [lrange $parts 2 end] :] stands on the list"
        }
        if {[lindex $parts 0] ne "quince" && [lindex $parts 1] in {arcs reference}} {
            quince::fail "$path:$number: signoff's accuracy check [lindex $parts 1] stands on the list"
        }
        lappend rows $line
    }
    return $rows
}

proc quince::command::pending {argv} {
    set options [quince::options $argv {file signoff/pending jobs 2 cache build/cache}]
    set rows [quince::gates::pending [dict get $options file]]
    return "[llength $rows] rows are not met yet:\n[join $rows \n]"
}
