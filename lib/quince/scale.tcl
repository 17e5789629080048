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

# Direct characterisation of one cell at one corner: NLDM tables on the kit
# cell's own index vectors with points added by the refinement rule,
# internal energy from the same runs, input capacitance, and leakage.
proc quince::scale::characterise {kit cell process vdd temp netlist build} {
    variable chunk
    set context [quince::sweep::context $kit $cell $process $vdd $temp $netlist $build]
    set chain [quince::discover::chain $kit $cell [dict get $context netlist]]
    if {![dict size $chain]} {
        quince::fail "$cell is not an inverter chain, and only chain cells are characterised yet"
    }
    set discovered [quince::discover::logic $kit $cell [dict get $context netlist]]
    set output [dict get $chain output]
    if {[dict get $discovered outputs] ne [list $output] || [dict get $discovered inputs] ne [list [dict get $chain input]]} {
        quince::fail "$cell: discovery finds inputs [dict get $discovered inputs] and outputs [dict get $discovered outputs],\
            not the chain's [dict get $chain input] and $output"
    }
    set logic [dict create function [dict get $discovered pins $output function] \
        arcs [quince::discover::timing_arcs $discovered]]
    dict set context inputs [dict get $discovered inputs]
    set path [path $kit $chain]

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

    set timing {}
    set power {}
    set refinements {}
    set capacitance {}
    foreach arc [dict get $logic arcs] {
        set evaluate [list quince::sweep::evaluate $context $arc $path $chunk]
        set quantities {delay_rise delay_fall transition_rise transition_fall}
        set result [quince::sweep::refine $slews $loads $evaluate $quantities [dict get $context time_scale]]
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
        lappend refinements [dict create arc "[dict get $arc input]-[dict get $arc output]" \
            added [dict get $result added] worst [dict get $result worst] runs [dict get $result runs]]

        # capacitance by input edge at the first grid point
        set first [lindex [dict get $tables capacitance_rise] 0 0]
        set second [lindex [dict get $tables capacitance_fall] 0 0]
        if {[dict get $arc sense] eq "positive_unate"} {
            dict set capacitance [dict get $arc input] [list $first $second]
        } else {
            dict set capacitance [dict get $arc input] [list $second $first]
        }
    }

    set leakage [quince::sweep::leakage $context]
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [dict get $state value]}]
    }

    set pins {}
    foreach pin [dict get $context inputs] {
        lassign [dict get $capacitance $pin] rise fall
        lappend pins [dict merge [dict create name $pin direction input capacitance [expr {($rise + $fall) / 2.0}] \
            rise_capacitance $rise fall_capacitance $fall] [dict get $input_rails $pin]]
    }
    lappend pins [dict merge [dict create name $output direction output function [dict get $logic function] \
        three_state "" max_capacitance [largest_load $timing] timing $timing internal_power $power] $rails]
    set leakage [lmap state $leakage {
        dict merge $state [dict create related_pg_pin [dict get $rails related_power_pin]]
    }]

    set cell_dict [dict create name $cell area [quince::liberty::lef_area [quince::kits::path $kit lef] $cell] \
        pg_pins [pg_pins $kit $context] pins $pins leakage $leakage \
        cell_leakage_power [expr {$total / [llength $leakage]}]]
    return [dict create cell $cell_dict context $context refinements $refinements chain $chain]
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

proc quince::scale::miss_percent {worst} {
    return [format %.2f [expr {[dict get $worst excess] * $quince::sweep::refine_percent}]]
}

proc quince::command::scale {argv} {
    set options [quince::options $argv {kit "" cell "" vdd "" temp "" process "" lib "" netlist "" jobs 2 cache build/cache} \
        {kit cell vdd temp lib}]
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
    if {$corner ne [quince::kits::nominal $kit]} {
        quince::fail "$corner is not the anchor corner [quince::kits::nominal $kit], and scaling to other corners is not built yet"
    }

    set folder [file join [dict get $options lib] $corner]
    quince::writable $folder

    set extrapolated [expr {$temp < -40 || $temp > 125}]
    if {$extrapolated} {
        puts stderr "quince: $corner lies outside -40 to 125 C and is extrapolated"
    }

    set result [quince::scale::characterise $kit $cell $process $vdd $temp [dict get $options netlist] build]
    set header [quince::scale::header $kit $corner $process $vdd $temp]
    set comments [list "written by quince scale from its own ngspice runs, commit [quince::scale::commit], [clock format [clock seconds] -format %Y-%m-%d -gmt 1]" \
        "[quince::display_path [dict get $result context netlist]] at $process, $vdd V, $temp C"]
    if {$extrapolated} {
        lappend comments "extrapolated: $temp C lies outside -40 to 125 C"
    }

    set report {}
    foreach refinement [dict get $result refinements] {
        set worst [dict get $refinement worst]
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
    foreach line $report {
        append note "# $line\n"
    }
    quince::write_file $target $text
    quince::write_file [file join $folder $cell.d] $note
    set entries 0
    foreach group [regexp -all -inline {values *\([^)]*\)} $text] {
        incr entries [regexp -all {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?(?=[,"])} $group]
    }
    return "wrote $target: $entries table entries from [quince::engine::summary]"
}
