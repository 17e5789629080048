namespace eval quince::scale {
    variable chunk 40
}

proc quince::scale::commit {} {
    if {[catch {exec git -C [quince::root] rev-parse --short=12 HEAD 2>/dev/null} hash]} {
        return unknown
    }
    if {![catch {exec git -C [quince::root] status --porcelain --untracked-files=no 2>/dev/null} changes] && $changes ne ""} {
        append hash +changes
    }
    return $hash
}

# The chain's stages as simulation windows see them: each stage's drive in
# unit inverters by W/L and the next stage's gate by W*L. A stage drawn
# long is weaker and heavier than equation (5)'s size says.
proc quince::scale::path {kit chain} {
    set unit [quince::kits::get $kit unit]
    set reference [lindex [dict get [quince::discover::chain $kit $unit [quince::kits::netlist $kit $unit]] stages] 0]
    set unit_strength [strength $reference]
    set unit_area [expr {([dict get $reference wp] + [dict get $reference wn]) * [tcl::mathfunc::max {*}[dict get $reference l]]}]
    set stages [dict get $chain stages]
    set path {}
    foreach stage $stages next [lrange $stages 1 end] {
        set gate 0.0
        if {$next ne ""} {
            set gate [expr {([dict get $next wp] + [dict get $next wn]) * [tcl::mathfunc::max {*}[dict get $next l]] / $unit_area}]
        }
        lappend path [dict create drive [expr {[strength $stage] / $unit_strength}] gate $gate]
    }
    return $path
}

# The stages of a cell that is not a chain, as simulation windows see
# them. Each stage's drive is that of its slowest conducting series path
# over the final states of every arc's edges, the sum of W_unit / W over
# its devices (each against the unit inverter's device of its type), and
# its gate load is the gate area it drives in unit inverters.
proc quince::scale::cell_path {kit cell netlist logic} {
    set unit [quince::kits::get $kit unit]
    set reference [lindex [dict get [quince::discover::chain $kit $unit [quince::kits::netlist $kit $unit]] stages] 0]
    set unit_width [dict create pmos [dict get $reference wp] nmos [dict get $reference wn]]
    set unit_area [expr {([dict get $reference wp] + [dict get $reference wn]) * [tcl::mathfunc::max {*}[dict get $reference l]]}]
    set circuit [quince::discover::netlist $kit $cell $netlist]
    set devices [dict get $circuit devices]
    set rails [concat [dict get $circuit power] [dict get $circuit ground]]

    # the input vectors after every edge of every arc
    set vectors {}
    foreach arc [quince::discover::timing_arcs $logic] {
        foreach level {0 1} {
            set values [dict merge [dict get $arc side] [list [dict get $arc input] $level]]
            lappend vectors [quince::discover::levels $logic $values]
        }
    }

    set path {}
    foreach net [dict get $logic order] {
        set slowest 0.0
        foreach values $vectors {
            foreach series [series_paths $devices $net $rails] {
                set on 1
                set sum 0.0
                foreach index $series {
                    set device [lindex $devices $index]
                    set gate [dict get $device g]
                    set level [expr {$gate in [dict get $circuit power] ? 1 : ($gate in [dict get $circuit ground] ? 0 : [dict get $values $gate])}]
                    if {$level ni {0 1} || $level != ([dict get $device type] eq "nmos")} {
                        set on 0
                        break
                    }
                    set sum [expr {$sum + [dict get $unit_width [dict get $device type]] / [dict get $device width]}]
                }
                if {$on && $sum > $slowest} {
                    set slowest $sum
                }
            }
        }
        if {$slowest <= 0} {
            quince::fail "$cell: net $net has no conducting path to a rail after any arc's edge"
        }
        set gate 0.0
        foreach device $devices {
            if {[dict get $device g] eq $net} {
                set gate [expr {$gate + [dict get $device width] * [dict get $device l] / $unit_area}]
            }
        }
        lappend path [dict create drive [expr {1.0 / $slowest}] gate $gate]
    }
    return $path
}

# The stack hold of each arc and output edge: an edge whose final state
# leaves a stack's inner node joined to the output through a conducting
# transistor, with no conducting path of its own to a rail, charges that
# node below threshold long after the output has switched.
proc quince::scale::holds {kit cell netlist logic arc} {
    set circuit [quince::discover::netlist $kit $cell $netlist]
    set devices [dict get $circuit devices]
    set power [dict get $circuit power]
    set ground [dict get $circuit ground]
    set rails [concat $power $ground]
    set outputs [dict get $logic order]
    set hold [dict get [quince::kits::simulation $kit] stack_hold]
    set result {}
    foreach level {0 1} {
        set values [quince::discover::levels $logic [dict merge [dict get $arc side] [list [dict get $arc input] $level]]]
        set on {}
        foreach device $devices {
            set gate [dict get $device g]
            set value [expr {$gate in $power ? 1 : ($gate in $ground ? 0 : [dict get $values $gate])}]
            if {$value in {0 1} && $value == ([dict get $device type] eq "nmos")} {
                lappend on [list [dict get $device s] [dict get $device d]]
            }
        }
        set hanging 0
        foreach net [inner_nets $devices $rails $outputs [dict keys $values]] {
            if {[joined $on $net $outputs] && ![joined $on $net $rails $outputs]} {
                set hanging 1
            }
        }
        set output_level [dict get $values [dict get $arc output]]
        set edge [expr {$output_level ? "rise" : "fall"}]
        dict set result hold_$edge [expr {$hanging ? $hold : 0}]
    }
    return $result
}

# nets of the channels that are neither rails, stage outputs nor inputs
proc quince::scale::inner_nets {devices rails outputs known} {
    set nets {}
    foreach device $devices {
        foreach terminal {s d} {
            set net [dict get $device $terminal]
            if {$net ni $rails && $net ni $outputs && $net ni $known && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# whether conducting channels join a net to any of the targets, not
# passing the nets to avoid
proc quince::scale::joined {channels net targets {avoid {}}} {
    set seen [list $net]
    set queue [list $net]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        foreach channel $channels {
            lassign $channel first second
            foreach {from to} [list $first $second $second $first] {
                if {$from ne $current || $to in $seen} {
                    continue
                }
                if {$to in $targets} {
                    return 1
                }
                if {$to in $avoid} {
                    continue
                }
                lappend seen $to
                lappend queue $to
            }
        }
    }
    return 0
}

# the simple channel paths from a net to any rail, as lists of device indices
proc quince::scale::series_paths {devices net rails {visited {}}} {
    set result {}
    set index 0
    foreach device $devices {
        foreach {from to} [list [dict get $device s] [dict get $device d] [dict get $device d] [dict get $device s]] {
            if {$from ne $net || $index in $visited} {
                continue
            }
            if {$to in $rails} {
                lappend result [list $index]
            } elseif {[llength $visited] < 8} {
                foreach rest [series_paths $devices $to $rails [concat $visited $index]] {
                    lappend result [concat [list $index] $rest]
                }
            }
        }
        incr index
    }
    return $result
}

proc quince::scale::strength {stage} {
    return [expr {([dict get $stage wp] + [dict get $stage wn]) / [tcl::mathfunc::max {*}[dict get $stage l]]}]
}

# the kit's header with this corner's conditions
proc quince::scale::header {kit corner process vdd temp} {
    set nominal [quince::kits::nominal $kit]
    set header [quince::liberty::header [quince::liberty::read [quince::kits::liberty $kit $nominal]]]
    set nominal_vdd [dict get [quince::kits::get $kit nominal] vdd]
    set map {}
    dict for {name level} [dict get $header voltage_map] {
        dict set map $name [expr {abs($level - $nominal_vdd) < 1e-9 ? $vdd : $level}]
    }
    dict set header voltage_map $map
    dict set header nom_voltage $vdd
    dict set header nom_temperature $temp
    dict set header nom_process 1
    dict set header operating_conditions [dict create $corner [dict create process 1 voltage $vdd temperature $temp]]
    dict set header default_operating_conditions $corner
    dict set header name quince_[quince::kits::get $kit library]__$corner
    return $header
}

proc quince::scale::pg_pins {kit context} {
    set types [quince::kits::get $kit pg_types]
    set pins {}
    foreach port [concat [dict get $context power] [dict get $context ground]] {
        if {![dict exists $types $port]} {
            quince::fail "kit $kit gives no pg_type for $port"
        }
        lappend pins [dict create name $port pg_type [dict get $types $port] voltage_name $port]
    }
    return $pins
}

# The rails of a signal pin by the kit's pg types: an input takes the
# cell's primary power and ground, an output those that the stage driving
# it reaches in the netlist.
proc quince::scale::pin_rails {kit context pin direction} {
    set types [quince::kits::get $kit pg_types]
    if {$direction eq "input"} {
        set reached [dict create power [dict get $context power] ground [dict get $context ground]]
    } else {
        set reached [quince::discover::driving_rails $kit [dict get $context cell] [dict get $context netlist] $pin]
    }
    set rails {}
    foreach {side type key} {power primary_power related_power_pin ground primary_ground related_ground_pin} {
        set found {}
        foreach port [dict get $reached $side] {
            dict for {name pg_type} $types {
                if {[string equal -nocase $name $port] && $pg_type eq $type} {
                    lappend found $name
                }
            }
        }
        if {[llength $found] != 1} {
            quince::fail "[dict get $context cell] pin $pin reaches [llength $found] $type rails in the netlist, not one (its stage reaches [join [dict get $reached $side] {, }])"
        }
        dict set rails $key [lindex $found 0]
    }
    return $rails
}

# The largest load of the output's own tables, which is as far as the
# written model was characterised.
proc quince::scale::largest_load {timing} {
    set largest ""
    foreach arc $timing {
        dict for {name table} [dict get $arc tables] {
            if {[dict exists $table index_2]} {
                set last [lindex [dict get $table index_2] end]
                if {$largest eq "" || $last > $largest} {
                    set largest $last
                }
            }
        }
    }
    if {$largest eq ""} {
        quince::fail "an output has no table with a load index"
    }
    return $largest
}

# An input's max_transition. Where its arcs end their slew axes at
# different slews the least is taken, so that no table that reads the pin
# is extrapolated.
proc quince::scale::last_slew {pin groups} {
    set least ""
    foreach group $groups {
        if {[dict get $group related_pin] ne $pin} {
            continue
        }
        dict for {name table} [dict get $group tables] {
            if {![dict exists $table index_1] || ![llength [dict get $table index_1]]} {
                quince::fail "input $pin: its $name table has no slew index"
            }
            set last [quince::measure::number [lindex [dict get $table index_1] end] "the last slew of $pin's $name table"]
            if {$least eq "" || $last < $least} {
                set least $last
            }
        }
    }
    if {$least eq ""} {
        quince::fail "input $pin has no table that reads it"
    }
    return $least
}

# an output's max_transition, the largest entry of its transition tables
proc quince::scale::largest_transition {timing} {
    set largest ""
    foreach arc $timing {
        foreach name {rise_transition fall_transition} {
            if {![dict exists $arc tables $name]} {
                continue
            }
            set table [dict get $arc tables $name]
            if {![dict exists $table values] || ![llength [concat {*}[dict get $table values]]]} {
                quince::fail "a $name table of [dict get $arc related_pin] has no values"
            }
            foreach value [concat {*}[dict get $table values]] {
                quince::measure::number $value "a $name entry of [dict get $arc related_pin]"
                if {$largest eq "" || $value > $largest} {
                    set largest $value
                }
            }
        }
    }
    if {$largest eq ""} {
        quince::fail "an output has no transition table"
    }
    return $largest
}

# Direct characterisation of one cell at one corner: NLDM tables on the kit
# cell's own index vectors with points added by the refinement rule,
# internal energy from the same runs, input capacitance, and leakage.
# A cell's context, discovered logic, arcs (with their stack holds) and
# the stages that size its simulation windows
proc quince::scale::arcs_and_path {kit cell process vdd temp netlist build} {
    set context [quince::sweep::context $kit $cell $process $vdd $temp $netlist $build]
    set chain [quince::discover::chain $kit $cell [dict get $context netlist]]
    set discovered [quince::discover::logic $kit $cell [dict get $context netlist]]
    if {[llength [dict get $discovered outputs]] != 1} {
        quince::fail "$cell has outputs [join [dict get $discovered outputs] {, }], and only cells of one output are characterised yet"
    }
    set output [lindex [dict get $discovered outputs] 0]
    if {[dict get $discovered pins $output three_state] ne ""} {
        quince::fail "$cell has a three-state output, whose enable and disable sweeps are not built yet"
    }
    if {[dict size $chain] && ([dict get $chain output] ne $output || [dict get $discovered inputs] ne [list [dict get $chain input]])} {
        quince::fail "$cell: discovery finds inputs [dict get $discovered inputs] and outputs [dict get $discovered outputs],\
            not the chain's [dict get $chain input] and [dict get $chain output]"
    }
    dict set context inputs [dict get $discovered inputs]
    set arcs {}
    foreach arc [quince::discover::timing_arcs $discovered] {
        if {![dict size $chain]} {
            set arc [dict merge $arc [holds $kit $cell [dict get $context netlist] $discovered $arc]]
        }
        lappend arcs $arc
    }
    if {[dict size $chain]} {
        set path [path $kit $chain]
    } else {
        set path [cell_path $kit $cell [dict get $context netlist] $discovered]
    }
    return [dict create context $context chain $chain discovered $discovered output $output \
        function [dict get $discovered pins $output function] arcs $arcs path $path]
}

# Direct characterisation of one cell at one corner. Each arc is swept on
# its proven grid (grids/KIT/CELL.tcl) at every point and edge, and a cell
# with no proven grid is refined inline on the kit cell's own vectors.
# The mode refine always refines; digests ignore takes a grid proven on
# other inputs, which only a fault build may do.
proc quince::scale::characterise {kit cell process vdd temp netlist build {mode grid} {digests check}} {
    variable chunk
    set setup [arcs_and_path $kit $cell $process $vdd $temp $netlist $build]
    dict with setup {}
    set logic [dict create function $function arcs $arcs]

    # rails before any run, so a cell that cannot be written costs nothing
    set rails [pin_rails $kit $context $output output]
    set input_rails {}
    foreach pin [dict get $context inputs] {
        dict set input_rails $pin [pin_rails $kit $context $pin input]
    }

    set vectors [quince::liberty::index_vectors \
        [quince::liberty::read [quince::kits::liberty $kit [quince::kits::nominal $kit]]] $cell]
    set slews [dict get $vectors index_1]
    set loads [dict get $vectors index_2]

    set proven {}
    set grid_path [quince::grids::path $kit $cell]
    if {$mode eq "grid"} {
        if {[file exists $grid_path]} {
            set proven [quince::grids::read $grid_path]
        } else {
            puts stderr "quince: $cell has no proven grid at [quince::display_path $grid_path], so it is refined inline"
        }
    }

    set timing {}
    set power {}
    set refinements {}
    set capacitance {}
    set left_out {}
    foreach arc [dict get $logic arcs] {
        set evaluate [list quince::sweep::evaluate $context $arc $path $chunk]
        set quantities $quince::grids::quantities
        set name "[dict get $arc input]-[dict get $arc output][expr {[dict get $arc when] eq "" ? "" : " when [dict get $arc when]"}]"
        set entry [expr {[dict size $proven] ? [quince::grids::arc $proven $arc] : {}}]
        if {[dict size $proven] && ![dict size $entry]} {
            quince::fail "the proven grid of $cell holds no arc $name (run make grids)"
        }
        if {[dict size $entry]} {
            if {$digests eq "check"} {
                # a grid is proven at the kit's nominal corner and swept at any
                set nominal [quince::kits::get $kit nominal]
                set proof_context $context
                if {$vdd != [dict get $nominal vdd] || $temp != [dict get $nominal temp]} {
                    set proof_context [dict get [arcs_and_path $kit $cell $process [dict get $nominal vdd] \
                        [dict get $nominal temp] $netlist $build] context]
                }
                set digest [quince::grids::digest $proof_context $arc $path [dict get $entry index_1] [dict get $entry index_2]]
                if {$digest ne [dict get $entry digest]} {
                    quince::fail "the grid of $cell arc $name was proven on other inputs than its sweep reads now (run make grids)"
                }
            }
            lassign [quince::grids::misses $entry] miss worst where
            if {$miss} {
                set text [format "%s arc %s left out: its proven worst midpoint (%s) is %.2f %% of the value, past 5 %% or 2 ps" \
                    $cell $name $where [expr {$worst * $quince::sweep::refine_percent}]]
                puts stderr "quince: $text"
                lappend left_out $text

                # the input's capacitance still comes from the arc's first point
                set first [quince::sweep::key [lindex [dict get $entry index_1] 0] [lindex [dict get $entry index_2] 0]]
                set values [dict get [{*}$evaluate [list $first]] $first]
                set rise [dict get $values capacitance_rise]
                set fall [dict get $values capacitance_fall]
                if {![dict exists $capacitance [dict get $arc input]]} {
                    dict set capacitance [dict get $arc input] [expr {[dict get $arc sense] eq "positive_unate" ? [list $rise $fall] : [list $fall $rise]}]
                }
                continue
            }
            set points {}
            foreach slew [dict get $entry index_1] {
                foreach load [dict get $entry index_2] {
                    lappend points [quince::sweep::key $slew $load]
                }
            }
            set result [{*}$evaluate $points]
            foreach point $points {
                if {![dict exists $result $point]} {
                    quince::fail "$cell arc $name got no value at slew [lindex $point 0], load [lindex $point 1]"
                }
            }
            set tables {}
            foreach quantity [dict keys [dict get $result [quince::sweep::key [lindex [dict get $entry index_1] 0] [lindex [dict get $entry index_2] 0]]]] {
                dict set tables $quantity [lmap slew [dict get $entry index_1] {
                    lmap load [dict get $entry index_2] {dict get $result [quince::sweep::key $slew $load] $quantity}
                }]
            }
            set worst_by {}
            dict for {quantity figures} [dict get $entry worst] {
                dict set worst_by $quantity $figures
            }
            set result [dict create slews [dict get $entry index_1] loads [dict get $entry index_2] tables $tables \
                added {slew 0 load 0} worst [dict create excess $worst quantity $where] worst_by $worst_by \
                runs [expr {2 * [llength [dict get $entry index_1]] * [llength [dict get $entry index_2]]}] grid proven]
        } else {
            set result [quince::sweep::refine $slews $loads $evaluate $quantities [dict get $context time_scale]]
            dict set result grid refined
            dict set result digest [quince::grids::digest $context $arc $path [dict get $result slews] [dict get $result loads]]
        }
        set tables [dict get $result tables]
        set grid [dict create index_1 [dict get $result slews] index_2 [dict get $result loads]]
        set name_map {cell_rise delay_rise cell_fall delay_fall rise_transition transition_rise fall_transition transition_fall}
        set timing_tables {}
        foreach {liberty ours} $name_map {
            dict set timing_tables $liberty [dict merge $grid [dict create values [dict get $tables $ours]]]
        }
        lappend timing [dict create related_pin [dict get $arc input] timing_sense [dict get $arc sense] \
            timing_type [dict get $arc timing_type] when [dict get $arc when] sdf_cond "" \
            tables $timing_tables]
        lappend power [dict create related_pin [dict get $arc input] when [dict get $arc when] tables [dict create \
            rise_power [dict merge $grid [dict create values [dict get $tables energy_rise]]] \
            fall_power [dict merge $grid [dict create values [dict get $tables energy_fall]]]]]
        quince::grids::check_worst "$cell arc $name" [dict get $result worst_by]
        lappend refinements [dict create arc "[dict get $arc input]-[dict get $arc output]" \
            input [dict get $arc input] output [dict get $arc output] when [dict get $arc when] \
            index_1 [dict get $result slews] index_2 [dict get $result loads] grid [dict get $result grid] \
            digest [expr {[dict exists $result digest] ? [dict get $result digest] : ""}] \
            added [dict get $result added] worst [dict get $result worst] worst_by [dict get $result worst_by] runs [dict get $result runs]]

        # capacitance by input edge at the first grid point
        set first [lindex [dict get $tables capacitance_rise] 0 0]
        set second [lindex [dict get $tables capacitance_fall] 0 0]
        if {[dict get $arc sense] eq "positive_unate"} {
            dict set capacitance [dict get $arc input] [list $first $second]
        } else {
            dict set capacitance [dict get $arc input] [list $second $first]
        }
    }

    if {![llength $timing]} {
        quince::fail "$cell is not written: every arc is left out ([join $left_out {; }])"
    }
    lassign [state_groups $timing $power] timing power

    # an input whose every arc was left out is read by no table and has no limit
    set read [lsort -unique [lmap group $timing {dict get $group related_pin}]]
    set pins {}
    foreach pin [dict get $context inputs] {
        lassign [dict get $capacitance $pin] rise fall
        set entry [dict merge [dict create name $pin direction input capacitance [expr {($rise + $fall) / 2.0}] \
            rise_capacitance $rise fall_capacitance $fall] [dict get $input_rails $pin]]
        if {$pin in $read} {
            dict set entry max_transition [last_slew $pin [concat $timing $power]]
        }
        lappend pins $entry
    }
    lappend pins [dict merge [dict create name $output direction output function [dict get $logic function] \
        three_state "" max_capacitance [largest_load $timing] max_transition [largest_transition $timing] \
        timing $timing internal_power $power] $rails]
    lassign [leakage $context [dict get $rails related_power_pin]] leakage average

    set cell_dict [dict create name $cell area [quince::liberty::lef_area [quince::kits::path $kit lef] $cell] \
        pg_pins [pg_pins $kit $context] pins $pins leakage $leakage cell_leakage_power $average]
    return [dict create cell $cell_dict context $context refinements $refinements chain $chain left_out $left_out]
}

# leakage_power groups of every input state at the context's corner, and
# their mean
proc quince::scale::leakage {context power_pin} {
    set states {}
    set total 0.0
    foreach state [quince::sweep::leakage $context] {
        lappend states [dict merge $state [dict create related_pg_pin $power_pin]]
        set total [expr {$total + [dict get $state value]}]
    }
    return [list $states [expr {$total / [llength $states]}]]
}

# The model of a chain at one table point, both output edges kept apart,
# memoised by corner, chain, slew, load and edge because every table reads it
proc quince::scale::model {memoVar units sizes slew load input_edge {mode tables}} {
    upvar 1 $memoVar memo
    set corner [list [dict get $units vdd] [dict get $units temp]]
    set key [list {*}$corner $sizes $slew $load $input_edge $mode]
    if {![dict exists $memo $key]} {
        if {![dict exists $memo $corner]} {
            dict set memo $corner [quince::taper::prepare $units]
        }
        dict set memo $key [quince::taper::model [dict get $memo $corner] $sizes $load $slew $input_edge $mode]
    }
    return [dict get $memo $key]
}

# A pin that sensitises the output in one side state gets one group with
# no when. A pin of several states gets a group for each, with its when
# and sdf_cond, and a default group without when that carries the slowest
# state's tables, which is what an STA takes when it knows no state.
proc quince::scale::state_groups {timing power} {
    set pins {}
    foreach group $timing {
        dict lappend pins [dict get $group related_pin] $group
    }
    set timing_result {}
    set power_result {}
    dict for {pin groups} $pins {
        set powers [lmap group $power {expr {[dict get $group related_pin] eq $pin ? $group : [continue]}}]
        if {[llength $groups] == 1} {
            lappend timing_result [dict replace [lindex $groups 0] when "" sdf_cond ""]
            lappend power_result [dict replace [lindex $powers 0] when ""]
            continue
        }
        set slowest ""
        set index 0
        foreach group $groups {
            set delays [concat {*}[dict get $group tables cell_rise values] {*}[dict get $group tables cell_fall values]]
            set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
            if {$slowest eq "" || $mean > [lindex $slowest 1]} {
                set slowest [list $index $mean]
            }
            lappend timing_result [dict replace $group sdf_cond [sdf_condition [dict get $group when]]]
            lappend power_result [lindex $powers $index]
            incr index
        }
        lappend timing_result [dict replace [lindex $groups [lindex $slowest 0]] when "" sdf_cond ""]
        lappend power_result [dict replace [lindex $powers [lindex $slowest 0]] when ""]
    }
    return [list $timing_result $power_result]
}

# a when string of input levels in SDF's condition syntax
proc quince::scale::sdf_condition {when} {
    set terms {}
    foreach literal [split $when &] {
        if {[string index $literal 0] eq "!"} {
            lappend terms "[string range $literal 1 end] == 1'b0"
        } else {
            lappend terms "$literal == 1'b1"
        }
    }
    return [join $terms " && "]
}

# the input edge that gives an output edge through an arc
proc quince::scale::input_edge {sense output_edge} {
    switch -- $sense {
        positive_unate {return $output_edge}
        negative_unate {return [dict get {rise fall fall rise} $output_edge]}
        default {quince::fail "a chain arc is unate, not $sense"}
    }
}

# One table of a chain arc at the corner from the same table at the
# anchor. Transitions take the model's ratio, internal energy the model's
# change, and a delay the ramp's travel to Vm at the corner plus the
# anchor's response times the model's response ratio.
#
# Internal energy takes the change and not the ratio, because an
# extracted chain's layout moves its energy off k times the unit's by a
# few fJ at the anchor (buf_8 at 5 ns into 0.5 fF, 5.4 fJ below a chain
# of extracted unit inverters) and by far less at a hot corner, while a
# ratio multiplies that offset by the growth of the short-circuit charge,
# 3.9 times at 1.95 V, 125 C. A falling output's energy also crosses zero
# where the drain junctions' returned charge meets the short-circuit
# charge (inv_1 near 0.65 ns), where no ratio exists.
proc quince::scale::scaled_table {name table sense sizes anchor corner scales memoVar {mode tables}} {
    upvar 1 $memoVar memo
    lassign $scales time_scale cap_scale
    set kind [dict get {cell_rise delay cell_fall delay rise_transition transition fall_transition transition
        rise_power energy fall_power energy} $name]
    set output_edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
    set input_edge [input_edge $sense $output_edge]

    set rows {}
    foreach slew [dict get $table index_1] row [dict get $table values] {
        set values {}
        foreach load [dict get $table index_2] value $row {
            set slew_s [expr {$slew * $time_scale}]
            set load_f [expr {$load * $cap_scale}]
            set at_anchor [model memo [dict get $anchor units] $sizes $slew_s $load_f $input_edge $mode]
            set at_corner [model memo [dict get $corner units] $sizes $slew_s $load_f $input_edge $mode]
            foreach figures [list $at_anchor $at_corner] {
                if {[dict get $figures output_edge] ne $output_edge} {
                    quince::fail "the model gives a [dict get $figures output_edge] output for $name"
                }
            }
            switch -- $kind {
                transition {
                    set scaled [quince::taper::scale_transition $value \
                        [dict get $at_anchor transition] [dict get $at_corner transition]]
                }
                energy {
                    set scaled [expr {$value + ([dict get $at_corner internal] - [dict get $at_anchor internal]) / $cap_scale}]
                }
                delay {
                    set travel_anchor [travel $anchor $slew_s $input_edge]
                    set travel_corner [travel $corner $slew_s $input_edge]
                    set scaled [expr {[quince::taper::scale_delay [expr {$value * $time_scale}] \
                        [dict get $at_anchor delay] [dict get $at_corner delay] $travel_anchor $travel_corner] / $time_scale}]
                }
            }
            lappend values [format %.6g $scaled]
        }
        lappend rows $values
    }
    return [dict replace $table values $rows]
}

# the ramp's travel from its 50 % point to the unit inverter's Vm
proc quince::scale::travel {side slew input_edge} {
    set units [dict get $side units]
    return [quince::taper::ramp_travel $slew [quince::sweep::ramp_share [dict get $side context] $input_edge] \
        [dict get $units Vm] [dict get $units vdd] $input_edge]
}

# self-check

proc quince::scale::quantity {name} {
    set names {cell_rise delay_rise cell_fall delay_fall rise_transition transition_rise
        fall_transition transition_fall rise_power energy_rise fall_power energy_fall}
    if {![dict exists $names $name]} {
        quince::fail "$name is not a table that the check judges"
    }
    return [dict get $names $name]
}

# an arc's name in notes: input, output and side state
proc quince::scale::arc_label {input output when} {
    return "$input-$output[expr {$when eq "" ? "" : " when $when"}]"
}

proc quince::scale::direct_figure {direct point quantity} {
    if {![dict exists $direct $point $quantity]} {
        quince::fail "the direct run gave no $quantity at slew [lindex $point 0], load [lindex $point 1]"
    }
    return [quince::measure::number [dict get $direct $point $quantity] \
        "direct $quantity at slew [lindex $point 0], load [lindex $point 1]"]
}

# The written tables of an arc against direct runs at the corner: the
# timing tables at the chain playback's points by 5 % or 2 ps, the power
# tables at the chain energy's points by the kit's energy bound. Each
# point gives its excess, 1.0 being at the bound. The decks are the
# gates' own, so that the gates find these runs cached.
proc quince::scale::check {context path arc tables worst bound {evaluate quince::sweep::evaluate}} {
    variable chunk
    set time_scale [dict get $context time_scale]
    set cap_scale [dict get $context cap_scale]
    set checks {}

    # timing tables
    lassign [quince::gates::playback_plan $tables $worst] plan points
    set direct [{*}$evaluate $context $arc $path $chunk $points]
    set floor [expr {2e-12 / $time_scale}]
    dict for {name chosen} $plan {
        set table [dict get $tables $name]
        foreach point $chosen {
            lassign $point slew load
            set measured [direct_figure $direct $point [quantity $name]]
            set predicted [quince::sweep::interpolate [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] $slew $load]
            lappend checks [dict create table $name slew $slew load $load predicted $predicted measured $measured \
                excess [quince::sweep::excess $predicted $measured 5.0 $floor] kind time scale [expr {$time_scale * 1e12}]]
        }
    }

    # power tables
    lassign [quince::gates::energy_plan $tables $cap_scale] plan points
    set direct [{*}$evaluate $context $arc $path $chunk $points]
    dict for {name chosen} $plan {
        set table [dict get $tables $name]
        foreach entry $chosen {
            lassign $entry slew load
            set measured [direct_figure $direct [quince::sweep::key $slew $load] [quantity $name]]
            set predicted [quince::sweep::interpolate [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] $slew $load]
            set error [expr {($predicted - $measured) * $cap_scale * 1e15}]
            lappend checks [dict create table $name slew $slew load $load predicted $predicted measured $measured \
                excess [expr {abs($error) / $bound}] kind energy scale [expr {$cap_scale * 1e15}] bound $bound]
        }
    }
    return $checks
}

# one check point as text, in ps or fJ
proc quince::scale::check_text {check} {
    dict with check {
        set first [expr {$predicted * $scale}]
        set second [expr {$measured * $scale}]
        if {$kind eq "energy"} {
            return [format "%s at slew %s, load %s: %.4g against %.4g fJ, %+.3f fJ, %.2f of %s fJ" \
                $table $slew $load $first $second [expr {$first - $second}] $excess $bound]
        }
        set percent [expr {$second == 0 ? 0.0 : 100.0 * ($first - $second) / abs($second)}]
        return [format "%s at slew %s, load %s: %.4g against %.4g ps, %+.2f %%, %.2f of 5 %% or 2 ps" \
            $table $slew $load $first $second $percent $excess]
    }
}

# An arc is scaled when every check point is within its bound and swept
# directly when one misses. The worst point is kept either way, the
# first on a tie.
proc quince::scale::verdict {checks} {
    set worst ""
    foreach check $checks {
        quince::measure::number [dict get $check excess] "a check's excess"
        if {$worst eq "" || [dict get $check excess] > [dict get $worst excess]} {
            set worst $check
        }
    }
    if {$worst eq ""} {
        quince::fail "the check has no point to judge"
    }
    return [dict create made [expr {[dict get $worst excess] > 1.0 ? "fallback" : "scaled"}] worst $worst]
}

# the arcs of a list of arc names and their checks that must be swept
proc quince::scale::fallbacks {arcs} {
    set swept {}
    foreach {name checks} $arcs {
        if {[dict get [verdict $checks] made] eq "fallback"} {
            lappend swept $name
        }
    }
    return $swept
}

# the anchor proof's worst midpoints of each table, from the proven grid or
# from the refinement that swept the anchor
proc quince::scale::anchor_midpoints {kit cell refinements} {
    set grid_path [quince::grids::path $kit $cell]
    if {[file exists $grid_path]} {
        return [quince::gates::grid_midpoints $grid_path]
    }
    set names {delay_rise cell_rise delay_fall cell_fall transition_rise rise_transition transition_fall fall_transition}
    set result {}
    foreach refinement $refinements {
        dict for {quantity worst} [dict get $refinement worst_by] {
            dict lappend result [dict get $names $quantity] [list [dict get $worst slew] [dict get $worst load]]
        }
    }
    return $result
}

# the tables of the output pin's first timing and power groups
proc quince::scale::arc_tables {cell_dict} {
    foreach pin [dict get $cell_dict pins] {
        if {[dict get $pin direction] ne "output"} {
            continue
        }
        if {[llength [dict get $pin timing]] != 1 || [llength [dict get $pin internal_power]] != 1} {
            quince::fail "[dict get $cell_dict name]: a chain cell's output has one timing and one power group, not\
                [llength [dict get $pin timing]] and [llength [dict get $pin internal_power]]"
        }
        return [dict merge [dict get [lindex [dict get $pin timing] 0] tables] \
            [dict get [lindex [dict get $pin internal_power] 0] tables]]
    }
    quince::fail "[dict get $cell_dict name] has no output pin"
}

# A chain cell at a corner other than the anchor, from its anchor tables
# and the unit figures measured at both corners. Only its leakage is
# simulated at the corner.
proc quince::scale::scaled {kit cell process vdd temp netlist build} {
    set path [expr {$netlist eq "" ? [quince::kits::netlist $kit $cell $build] : $netlist}]
    set chain [quince::discover::chain $kit $cell $path]
    if {[dict size $chain] && [llength [dict get $chain skewed]]} {
        quince::fail "$cell is skewed against the unit inverter at stage [join [dict get $chain skewed] {, }], and skewed chains are not scaled"
    }

    set nominal [quince::kits::get $kit nominal]
    set anchor_vdd [dict get $nominal vdd]
    set anchor_temp [dict get $nominal temp]
    set result [characterise $kit $cell $process $anchor_vdd $anchor_temp $netlist $build]
    set chain [dict get $result chain]
    set sizes [lmap stage [dict get $chain stages] {dict get $stage k}]
    set context [quince::sweep::context $kit $cell $process $vdd $temp $netlist $build]
    dict set context inputs [dict get $result context inputs]
    set anchor [dict create units [quince::units::fitted $kit $process $anchor_vdd $anchor_temp ci $build] \
        context [dict get $result context]]
    set corner [dict create units [quince::units::fitted $kit $process $vdd $temp ci $build] context $context]
    set scales [list [dict get $context time_scale] [dict get $context cap_scale]]
    set memo {}

    set cell_dict [dict get $result cell]
    set pins {}
    foreach pin [dict get $cell_dict pins] {
        if {[dict get $pin direction] eq "input"} {
            # pin capacitance by the unit's gate charge over VDD, per input
            # edge; max_transition stays the anchor's, whose slews the
            # scaled tables keep
            foreach edge {rise fall} {
                set ratio [expr {[dict get $corner units gate $edge] / $vdd
                    / ([dict get $anchor units gate $edge] / $anchor_vdd)}]
                dict set pin ${edge}_capacitance [format %.6g [expr {[dict get $pin ${edge}_capacitance] * $ratio}]]
            }
            dict set pin capacitance [format %.6g [expr {([dict get $pin rise_capacitance] + [dict get $pin fall_capacitance]) / 2.0}]]
            lappend pins $pin
            continue
        }
        set timing {}
        foreach arc [dict get $pin timing] {
            set tables {}
            dict for {name table} [dict get $arc tables] {
                dict set tables $name [scaled_table $name $table [dict get $arc timing_sense] $sizes $anchor $corner $scales memo]
            }
            lappend timing [dict replace $arc tables $tables]
        }
        set power {}
        foreach group [dict get $pin internal_power] {
            set sense [dict get [lindex $timing 0] timing_sense]
            set tables {}
            dict for {name table} [dict get $group tables] {
                dict set tables $name [scaled_table $name $table $sense $sizes $anchor $corner $scales memo]
            }
            lappend power [dict replace $group tables $tables]
        }
        dict set pin timing $timing
        dict set pin internal_power $power
        dict set pin max_capacitance [largest_load $timing]
        dict set pin max_transition [largest_transition $timing]
        set power_pin [dict get $pin related_power_pin]
        lappend pins $pin
    }
    dict set cell_dict pins $pins

    # leakage from an operating point in each input state at the corner
    lassign [leakage $context $power_pin] leakage average
    dict set cell_dict leakage $leakage
    dict set cell_dict cell_leakage_power $average

    # the scaled tables against direct runs at the corner
    set arcs [quince::discover::timing_arcs [quince::discover::logic $kit $cell [dict get $context netlist]]]
    if {[llength $arcs] != 1} {
        quince::fail "$cell: a chain cell has one arc, not [llength $arcs]"
    }
    set arc [lindex $arcs 0]
    set label [arc_label [dict get $arc input] [dict get $arc output] [dict get $arc when]]
    set checks [check $context [path $kit $chain] $arc [arc_tables $cell_dict] \
        [anchor_midpoints $kit $cell [dict get $result refinements]] [quince::gates::energy_bound $kit]]
    set verdict [verdict $checks]
    set made [dict create arc $label made [dict get $verdict made] worst [dict get $verdict worst] checks $checks]

    set scaled [dict create cell $cell_dict left_out [dict get $result left_out] anchor_cell [dict get $result cell] context $context anchor_context [dict get $result context] \
        refinements [dict get $result refinements] chain $chain \
        anchor_corner [quince::kits::nominal $kit] units [dict get $corner units] anchor_units [dict get $anchor units] \
        flags [dict get $corner units flags] made [list $made] model_cell $cell_dict]
    if {[dict get $verdict made] eq "scaled"} {
        return $scaled
    }

    # a model miss is swept directly at the corner on the arc's proven grid
    puts stderr "quince: $cell arc $label: the scaled [check_text [dict get $verdict worst]], so it is swept directly at [quince::sweep::corner_text $context]"
    set direct [characterise $kit $cell $process $vdd $temp $netlist $build]
    dict set direct made [list $made]
    dict set direct model_cell $cell_dict
    dict set direct anchor_cell [dict get $result cell]

    # the corner keeps its flags, which tell what the missed model read
    dict set direct flags [dict get $corner units flags]
    return $direct
}

# Make dependencies of a written cell. The prepared model file under build/
# has no rule of its own, so the note names the kit's model library that
# it is cut from, and the files it includes.
proc quince::scale::note {target context} {
    set kit [dict get $context kit]
    set files [list [dict get $context netlist] [quince::kits::path $kit models]]
    lappend files {*}[quince::engine::includes [quince::read_file [dict get $context models]] \
        [file dirname [dict get $context models]]]
    foreach template [lsort [glob -directory [file join [quince::root] decks] *.sp]] {
        lappend files $template
    }
    lappend files {*}[quince::sources]
    lappend files [quince::kits::liberty $kit [quince::kits::nominal $kit]] [quince::kits::path $kit lef]
    set relative {}
    set here [file normalize [pwd]]
    foreach path $files {
        set path [file normalize $path]
        if {[string first $here/ $path] == 0} {
            set path [string range $path [string length $here/] end]
        }
        if {$path ni $relative} {
            lappend relative $path
        }
    }
    return "$target: \\\n  [join $relative " \\\n  "]\n"
}

# why a chain cell at a corner other than the anchor is swept there
proc quince::scale::skew_message {cell chain corner} {
    set rise [lmap stage [dict get $chain stages] {quince::discover::figure [dict get $stage k_rise]}]
    set fall [lmap stage [dict get $chain stages] {quince::discover::figure [dict get $stage k_fall]}]
    return "$cell is skewed against [dict get $chain unit] at stage [join [dict get $chain skewed] {, }]\
        (k by output edge rise [join $rise], fall [join $fall]), so it is swept directly at $corner"
}

proc quince::scale::miss_percent {worst} {
    return [format %.2f [expr {[dict get $worst excess] * $quince::sweep::refine_percent}]]
}

# One line an arc naming how it was made: scaled with the check's worst
# point, fallback with the model's miss, non-chain, skewed, or swept at
# the anchor.
proc quince::scale::made_lines {result scaled chain skew_line corner anchor_corner} {
    set lines {}
    if {$scaled} {
        foreach made [dict get $result made] {
            set worst [quince::scale::check_text [dict get $made worst]]
            set count [llength [dict get $made checks]]
            if {[dict get $made made] eq "scaled"} {
                lappend lines "made scaled [dict get $made arc]: from $anchor_corner, worst of $count check points $worst"
            } else {
                lappend lines "made fallback [dict get $made arc]: the model missed at $worst, so the arc was swept directly at $corner"
            }
        }
        return $lines
    }
    foreach refinement [dict get $result refinements] {
        set label [arc_label [dict get $refinement input] [dict get $refinement output] [dict get $refinement when]]
        if {!$chain} {
            lappend lines "made non-chain $label: swept directly at $corner"
        } elseif {$skew_line ne ""} {
            lappend lines "made skewed $label: swept directly at $corner"
        } else {
            lappend lines "made anchor $label: swept directly at $corner"
        }
    }
    return $lines
}

proc quince::command::scale {argv} {
    set options [quince::options $argv {kit "" cell "" vdd "" temp "" process "" lib "" netlist "" digests check jobs 2 cache build/cache} \
        {kit cell vdd temp lib}]
    quince::kits::simulated [dict get $options kit]
    if {[dict get $options digests] ni {check ignore}} {
        quince::fail "-digests takes check or ignore, not [dict get $options digests]"
    }
    quince::engine::from_options $options
    set kit [dict get $options kit]
    set cell [dict get $options cell]
    lassign [quince::kits::conditions [list [dict get $options vdd]] [list [dict get $options temp]]] vdd temp
    set process [dict get $options process]
    set nominal [quince::kits::get $kit nominal]
    if {$process eq ""} {
        set process [dict get $nominal process]
    }
    set corner [quince::kits::corner_name $kit $process $vdd $temp]
    set anchor_corner [quince::kits::corner_name $kit $process [dict get $nominal vdd] [dict get $nominal temp]]
    set scaling [expr {$corner ne $anchor_corner}]

    set folder [file join [dict get $options lib] $corner]
    quince::writable $folder

    # A skewed chain is swept at the corner like any other cell, because the
    # model sizes each stage by one k. It is found here, before the anchor
    # sweep that scaling would start with.
    set cell_netlist [expr {[dict get $options netlist] eq "" ? [quince::kits::netlist $kit $cell build] : [dict get $options netlist]}]
    set chain [quince::discover::chain $kit $cell $cell_netlist]
    set skewed [expr {[dict size $chain] && [llength [dict get $chain skewed]]}]
    set scaled [expr {$scaling && [dict size $chain] && !$skewed}]
    set skew_line ""
    if {$scaling && $skewed} {
        set skew_line [quince::scale::skew_message $cell $chain $corner]
        puts stderr "quince: $skew_line"
    }

    if {$scaled} {
        set result [quince::scale::scaled $kit $cell $process $vdd $temp [dict get $options netlist] build]
    } else {
        set result [quince::scale::characterise $kit $cell $process $vdd $temp [dict get $options netlist] build \
            grid [dict get $options digests]]
    }
    set fallback 0
    if {$scaled} {
        foreach made [dict get $result made] {
            if {[dict get $made made] eq "fallback"} {
                set fallback 1
            }
        }
    }
    set header [quince::scale::header $kit $corner $process $vdd $temp]
    set comments [list "written by quince scale from its own ngspice runs, commit [quince::scale::commit], [clock format [clock seconds] -format %Y-%m-%d -gmt 1]" \
        "[quince::display_path [dict get $result context netlist]] at $process, $vdd V, $temp C"]
    set made_lines [quince::scale::made_lines $result $scaled [dict size $chain] $skew_line $corner $anchor_corner]
    if {$scaled && !$fallback} {
        lappend comments "scaled from its tables at $anchor_corner by the tapered-buffer model with effort tables,\
            with the unit figures that the unit fit gives at both corners"
        lappend comments "leakage measured at $corner, from an operating point in each input state"
        lappend comments {*}$made_lines
        lappend comments "the check samples these points only and bounds nothing between them"
    } elseif {$fallback} {
        lappend comments {*}$made_lines
    } elseif {$skew_line ne ""} {
        lappend comments $skew_line
    }
    # the fit's flags where the corner lies off the unit grid or outside -40 to 125 C
    set flags {}
    if {[dict exists $result flags]} {
        set flags [dict get $result flags]
    } elseif {$temp < -40 || $temp > 125} {
        set flags [list "$temp C lies outside -40 to 125 C"]
    }
    set extrapolated [llength $flags]
    foreach flag $flags {
        puts stderr "quince: $corner extrapolated: $flag"
        lappend comments "extrapolated: $flag"
    }

    set report {}
    foreach refinement [dict get $result refinements] {
        set worst [dict get $refinement worst]
        if {[dict get $refinement grid] eq "proven"} {
            lappend report "arc [dict get $refinement arc]: [dict get $refinement runs] runs on its proven grid of\
                [llength [dict get $refinement index_1]] x [llength [dict get $refinement index_2]] points, whose worst midpoint\
                is [quince::scale::miss_percent $worst] % of the value ([dict get $worst quantity])"
            continue
        }
        set line "refinement [dict get $refinement arc]: [dict get $refinement runs] points run, added [dict get $refinement added], worst midpoint [quince::scale::miss_percent $worst] % of the value"
        if {[dict get $worst excess] > 1.0} {
            append line " ([dict get $worst quantity] at slew [dict get $worst slew], load [dict get $worst load]), over half the arc bound"
            puts stderr "quince: $cell $line"
        }
        lappend report $line
        if {[dict get $worst excess] > 2.0} {
            quince::fail "$cell left out at $corner: [dict get $refinement arc] misses the arc bound between points ($line)"
        }
    }
    dict set header comments $comments

    set target [file join $folder $cell.lib]
    set text [quince::liberty::write_cell $header [dict get $result cell]]
    set note [quince::scale::note $target [dict get $result context]]
    append note "# digest [quince::liberty::digest $header]\n# extrapolated [expr {$extrapolated ? "yes" : "no"}]\n"
    foreach flag $flags {
        append note "# extrapolated: $flag\n"
    }
    foreach line $report {
        append note "# $line\n"
    }
    foreach line [dict get $result left_out] {
        append note "# left out: $line\n"
    }
    if {$scaled && !$fallback} {
        append note "# scaled from $anchor_corner\n"
    } elseif {$skew_line ne ""} {
        append note "# skewed: swept directly at $corner\n"
    }
    foreach line $made_lines {
        append note "# $line\n"
    }
    if {$scaled} {
        foreach made [dict get $result made] {
            foreach check [dict get $made checks] {
                append note "# check [dict get $made arc] [quince::scale::check_text $check]\n"
            }
        }
    }
    foreach refinement [dict get $result refinements] {
        dict for {quantity worst} [dict get $refinement worst_by] {
            append note "# worst midpoint [dict get $refinement arc] $quantity slew [dict get $worst slew] load [dict get $worst load]\n"
        }
    }
    quince::write_file $target $text
    quince::write_file [file join $folder $cell.d] $note
    set entries 0
    foreach group [regexp -all -inline {values *\([^)]*\)} $text] {
        incr entries [regexp -all {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?(?=[,"])} $group]
    }
    return "wrote $target: $entries table entries from [quince::engine::summary]"
}
