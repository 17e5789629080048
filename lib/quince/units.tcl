package require sha256

namespace eval quince::units {
    variable vm_step 0.0005
    variable columns {
        vdd temp slew Qi Qe1 Qi_rise Qi_fall Qe1_rise Qe1_fall
        tfri_rise tfri_fall tfre1_rise tfre1_fall tdi_rise tdi_fall tde1_rise tde1_fall
        tfre1_two_rise tfre1_two_fall tde1_two_rise tde1_two_fall Vm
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

proc quince::units::table_path {kit process vdds temps slews {build build}} {
    return [file join $build units $kit [grid_name $process $vdds $temps $slews].tsv]
}

# the table of a grid, measured where it is missing
proc quince::units::measure {kit process vdds temps {build build}} {
    set slews [slews $kit]
    set path [table_path $kit $process $vdds $temps $slews $build]
    set rows {}
    foreach vdd $vdds {
        foreach temp $temps {
            lappend rows {*}[point $kit $process $vdd $temp $slews $build]
        }
    }
    quince::write_file $path [format_table $kit $rows]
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
    return "wrote $path ([quince::engine::summary])"
}
