namespace eval quince::sweep {
    # refinement stops at half the arc bound, at most this many points an axis
    variable refine_percent 2.5
    variable refine_ps 1.0
    variable refine_limit 8
    variable start 1e-10
    variable settle_share 0.01

    # a window sized from a point's expected delay, for benches far off the
    # grid: its length and largest step in delays
    variable expected_window 30
    variable expected_step 100

    # what every point of decks/arc_point.sp prints
    variable point_names {delay tlow thigh tmid settle charge input settled}

    # where deck templates are read, the project's decks/ when empty
    variable decks ""
}

proc quince::sweep::template {name} {
    variable decks
    set folder [expr {$decks eq "" ? [file join [quince::root] decks] : $decks}]
    return [quince::read_file [file join $folder $name]]
}

# Every number goes into a deck in one form, so that a supply typed as 1.8
# or 1.80 gives the same deck and the same cache key.
proc quince::sweep::number {value} {
    return [format %.12g $value]
}

proc quince::sweep::fill {text fields} {
    set map {}
    foreach {name value} $fields {
        if {[string is double -strict $value]} {
            set value [number $value]
        }
        lappend map $name $value
    }
    return [string map $map $text]
}

proc quince::sweep::unit_scale {text what} {
    if {![regexp -nocase {^\s*([0-9.eE+-]+)?\s*([a-z]+)\s*$} $text -> number unit]} {
        quince::fail "cannot read the $what unit '$text'"
    }
    if {$number eq ""} {
        set number 1
    }
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set unit [string tolower $unit]
    foreach base {s v a w f ohm} {
        if {[string match *$base $unit]} {
            set prefix [string range $unit 0 end-[string length $base]]
            if {$prefix eq "k"} {
                return [expr {$number * 1e3}]
            }
            if {[dict exists $prefixes $prefix]} {
                return [expr {$number * [dict get $prefixes $prefix]}]
            }
        }
    }
    quince::fail "cannot read the $what unit '$text'"
}

# The context holds what every bench of one cell at one corner needs: the
# kit, corner, netlist, ports and the header's units and thresholds.
proc quince::sweep::context {kit cell process vdd temp {netlist ""} {build build}} {
    set kitinfo [quince::kits::get $kit]
    if {$netlist eq ""} {
        set netlist [quince::kits::netlist $kit $cell $build]
    }
    set netlist [file normalize $netlist]
    set subckt [quince::spice::subckt $netlist $cell]
    set nominal [quince::kits::nominal $kit]
    set header [quince::liberty::header [quince::liberty::read [quince::kits::liberty $kit $nominal]]]

    set time_scale [unit_scale [dict get $header time_unit] time]
    lassign [dict get $header capacitive_load_unit] number unit
    set cap_scale [expr {$number * [unit_scale $unit capacitance]}]
    set leak_scale [unit_scale [dict get $header leakage_power_unit] power]

    set power {}
    set ground {}
    set pins {}
    foreach port [dict get $subckt ports] {
        if {[lsearch -nocase [dict get $kitinfo power] $port] >= 0} {
            lappend power $port
        } elseif {[lsearch -nocase [dict get $kitinfo ground] $port] >= 0} {
            lappend ground $port
        } else {
            lappend pins $port
        }
    }
    if {![llength $power] || ![llength $ground]} {
        quince::fail "$cell has no power or ground port of kit $kit in [dict get $subckt ports]"
    }

    return [dict merge [dict create kit $kit cell $cell process $process vdd [number $vdd] temp [number $temp] \
        netlist $netlist models [quince::kits::models $kit $process $build] \
        ports [dict get $subckt ports] pins $pins power $power ground $ground \
        header $header time_scale $time_scale cap_scale $cap_scale leak_scale $leak_scale \
        options [quince::sweep::options]] [quince::kits::simulation $kit]]
}

# simulator options, the same as signoff's [spice] options in signoff/*.toml
proc quince::sweep::options {} {
    return "method=gear reltol=1e-4 gmin=1e-15"
}

proc quince::sweep::corner_text {context} {
    return "[dict get $context process] [dict get $context vdd] V [dict get $context temp] C"
}

proc quince::sweep::threshold {context name} {
    return [expr {[dict get $context header $name] / 100.0}]
}

proc quince::sweep::net {port} {
    return [string tolower $port]
}

# supply sources of the cell, at the vdd parameter or at a fixed level
proc quince::sweep::supplies {context {level "{vdd}"}} {
    set lines {}
    foreach port [dict get $context power] {
        lappend lines "v_[net $port] [net $port] 0 $level"
    }
    foreach port [dict get $context ground] {
        lappend lines "v_[net $port] [net $port] 0 0"
    }
    return [join $lines \n]
}

# every port on the net of its own name
proc quince::sweep::plain_map {context} {
    set map {}
    foreach port [dict get $context ports] {
        dict set map $port [net $port]
    }
    return $map
}

proc quince::sweep::supply_current {context prefix} {
    set terms [lmap port [dict get $context power] {string cat "i($prefix[net $port])"}]
    return "-([join $terms +])"
}

proc quince::sweep::port_list {context map} {
    return [join [lmap port [dict get $context ports] {dict get $map $port}] " "]
}

# One point of decks/arc_point.sp, for the arc and the unit benches alike.
# An edge is a dict of the input and output nets (in, out), input_edge,
# output_edge and final_current, the supply current in the state after the
# edge, which sets the settling band.
proc quince::sweep::point_text {context index edge slew load step stop} {
    variable start
    variable settle_share
    set vdd [dict get $context vdd]
    set input_edge [dict get $edge input_edge]
    set output_edge [dict get $edge output_edge]
    set fields [list %POINT% $index %SLEW% $slew %LOAD% $load %STEP% $step %STOP% $stop \
        %SUPPLY% [supply_current $context v_] %FINAL_CURRENT% [dict get $edge final_current] \
        %IN% [dict get $edge in] %OUT% [dict get $edge out] \
        %IN_MID% [expr {[threshold $context input_threshold_pct_$input_edge] * $vdd}] \
        %OUT_MID% [expr {[threshold $context output_threshold_pct_$output_edge] * $vdd}] \
        %OUT_LOW% [expr {[threshold $context slew_lower_threshold_pct_$output_edge] * $vdd}] \
        %OUT_HIGH% [expr {[threshold $context slew_upper_threshold_pct_$output_edge] * $vdd}] \
        %IN_EDGE% $input_edge %OUT_EDGE% $output_edge \
        %SETTLE_SHARE% $settle_share %SETTLE_FLOOR% [dict get $context settle_floor] %START% $start]
    return [fill [template arc_point.sp] $fields]
}

# One deck for one arc and output edge over many points. An arc is a dict
# with input, output, input_edge, output_edge, side (pin level pairs) and
# the supply currents before and after the edge (initial_current,
# final_current).
proc quince::sweep::arc_job {context arc points path} {
    variable start
    variable point_names
    set vdd [dict get $context vdd]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set rising_in [expr {[dict get $arc input_edge] eq "rise"}]
    set from [expr {$rising_in ? 0 : $vdd}]
    set to [expr {$rising_in ? $vdd : 0}]

    set sides {}
    dict for {pin level} [dict get $arc side] {
        lappend sides "vside_[net $pin] [net $pin] 0 [number [expr {$level ? $vdd : 0}]]"
    }

    set edge [dict merge [dict filter $arc key input_edge output_edge final_current] \
        [dict create in [net $input] out [net $output]]]
    set ramp_share [ramp_share $context [dict get $arc input_edge]]
    set body ""
    set expect {}
    set describe {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set slew_s [expr {$slew * [dict get $context time_scale]}]
        set load_f [expr {$load * [dict get $context cap_scale]}]
        set hold [expr {[dict exists $arc hold_[dict get $arc output_edge]] ? [dict get $arc hold_[dict get $arc output_edge]] : 0}]
        lassign [window $context $slew_s $ramp_share $load_f $path $hold] step stop
        append body [point_text $context $index $edge $slew_s $load_f $step $stop]
        foreach name $point_names {
            lappend expect [list $index $name]
        }
        dict set describe $index "slew $slew, load $load"
        incr index
    }

    set title "[dict get $context cell] [dict get $arc input]-[dict get $arc output] [dict get $arc output_edge] at [dict get $context process] [dict get $context vdd] V [dict get $context temp] C"
    set fields [list %TITLE% $title %MODELS% [dict get $context models] \
        %NETLIST% [dict get $context netlist] %OPTIONS% [dict get $context options] \
        %TEMP% [dict get $context temp] %VDD% $vdd %RAMP_SHARE% $ramp_share %START% $start \
        %SUPPLIES% [supplies $context] %IN% [net $input] %FROM% $from %TO% $to \
        %SIDES% [join $sides \n] %DUT_PORTS% [port_list $context [plain_map $context]] \
        %CELL% [dict get $context cell] %OUT% [net $output] %POINTS% $body]
    return [dict create label $title deck [fill [template arc.sp] $fields] expect $expect describe $describe \
        meaning {settled "the supply current was still outside its settling band when the transient ended"}]
}

# The input ramp's length from rail to rail over the table's slew. A
# Liberty slew times slew_derate_from_library is the time between the slew
# thresholds, so the ramp lasts slew * derate / (upper - lower).
proc quince::sweep::ramp_share {context edge} {
    set derate [derate $context]
    return [expr {([threshold $context slew_upper_threshold_pct_$edge] \
        - [threshold $context slew_lower_threshold_pct_$edge]) / $derate}]
}

proc quince::sweep::derate {context} {
    set derate [dict get $context header slew_derate_from_library]
    if {![string is double -strict $derate] || $derate <= 0} {
        quince::fail "slew_derate_from_library must be a positive number, not $derate"
    }
    return $derate
}

# a measured time between the slew thresholds as a Liberty transition, in s
proc quince::sweep::transition {context raw} {
    return [expr {abs([dict get $raw thigh] - [dict get $raw tlow]) / [derate $context]}]
}

# The transient runs until every stage has long settled. Its length sums
# each stage's time constant, with the kit's window resistance (set well
# above any cell's drive) over the stage's drive, into the next stage's
# gates or, for the last stage, the load; the settling rule then cuts the
# charge window. The largest step follows the fastest output edge the point
# can have: the kit's step resistance, set below any cell's drive, into the
# load, or the ramp over a gain of 20 for each stage. A path is a list of
# stages {drive D gate G}, with D in unit inverters by W/L and G the next
# stage's gate in unit inverters by W*L. An expected delay, where one is
# given, holds the window open for a multiple of it and coarsens the step
# with it, because far below the grid's supplies the resistances above
# understate the edge by more than the window's margin.
proc quince::sweep::window {context slew ramp_share load path {hold 0} {expected 0}} {
    variable start
    variable expected_window
    variable expected_step
    set ramp [expr {$slew / $ramp_share}]
    set slow 0.0
    set count [llength $path]
    set index 0
    foreach stage $path {
        set drive [dict get $stage drive]
        if {$drive <= 0} {
            quince::fail "a stage's drive must be positive, not $drive"
        }
        incr index
        if {$index == $count} {
            set total [expr {$load + $drive * 2e-15}]
            set fast [expr {[dict get $context step_ohm] / double($drive) * $total}]
        } else {
            set total [expr {[dict get $stage gate] * [dict get $context unit_gate] + $drive * 2e-15}]
        }
        set slow [expr {$slow + [dict get $context window_ohm] / double($drive) * $total}]
    }
    if {$count == 0} {
        quince::fail "a window needs one stage at least"
    }
    set stop [expr {max($start + $ramp + 10.0 * $slow + 5e-11, $start + $hold)}]
    set step [expr {max($fast, $ramp / pow(20.0, $count)) / 10.0}]
    if {$expected > 0} {
        set stop [expr {max($stop, $start + $ramp + $expected_window * $expected)}]
        set step [expr {max($step, $expected / $expected_step)}]
    }
    return [list $step $stop]
}

# The supply charge of a settled window less leakage: the current of the
# state before the edge until the output's midpoint (tmid), that of the
# state after it from there to the window's end, both from the leakage
# bench.
proc quince::sweep::window_charge {raw initial final} {
    variable start
    if {[dict get $raw settled] != 1} {
        quince::fail "supply current did not settle"
    }
    set middle [dict get $raw tmid]
    set settle [dict get $raw settle]
    set leak [expr {$initial * max(0.0, $middle - $start) + $final * max(0.0, $settle - $middle)}]
    return [expr {[dict get $raw charge] - $leak}]
}

# Liberty figures of one point from what its deck printed
proc quince::sweep::point_figures {context arc point raw} {
    lassign $point slew load
    set vdd [dict get $context vdd]
    set time_scale [dict get $context time_scale]
    set charge [window_charge $raw [dict get $arc initial_current] [dict get $arc final_current]]
    set delay [expr {[dict get $raw delay] / $time_scale}]
    set transition [expr {[transition $context $raw] / $time_scale}]
    set load_f [expr {$load * [dict get $context cap_scale]}]
    set energy [expr {$vdd * $charge}]
    if {[dict get $arc output_edge] eq "rise"} {
        set energy [expr {$energy - $load_f * $vdd * $vdd}]
    }
    set capacitance [expr {abs([dict get $raw input]) / $vdd / [dict get $context cap_scale]}]
    return [dict create delay $delay transition $transition \
        energy [expr {$energy / [dict get $context cap_scale]}] charge $charge capacitance $capacitance]
}

# bilinear interpolation as STA does it, extrapolating linearly off the ends
proc quince::sweep::interpolate {xs ys table x y} {
    set i [bracket $xs $x]
    set j [bracket $ys $y]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $j]
    set y1 [lindex $ys $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $table $i $j]
    set f01 [lindex $table $i $j+1]
    set f10 [lindex $table $i+1 $j]
    set f11 [lindex $table $i+1 $j+1]
    foreach value [list $f00 $f01 $f10 $f11] {
        quince::measure::number $value "table entry"
    }
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

proc quince::sweep::bracket {axis value} {
    set count [llength $axis]
    if {$count < 2} {
        quince::fail "an index needs two points at least, not $count"
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $axis $k] <= [lindex $axis $k-1]} {
            quince::fail "index is not increasing: $axis"
        }
    }
    for {set k 0} {$k < $count - 2} {incr k} {
        if {$value < [lindex $axis $k+1]} {
            return $k
        }
    }
    return [expr {$count - 2}]
}

# error of an interpolated value against a direct one, as a share of the
# allowed error (1.0 is exactly at the bound)
proc quince::sweep::excess {interpolated direct percent absolute} {
    set allowed [expr {max($percent / 100.0 * abs($direct), $absolute)}]
    return [expr {abs($interpolated - $direct) / $allowed}]
}

proc quince::sweep::midpoint {a b} {
    return [expr {($a + $b) / 2.0}]
}

proc quince::sweep::key {slew load} {
    return [list [format %.9g $slew] [format %.9g $load]]
}

# Adds index points where the midpoint error is largest, until every
# midpoint is within the bound or an axis has reached its limit. The
# evaluate command takes a list of {slew load} points and returns a dict
# from key to a dict of figures; quantities names the figures judged.
proc quince::sweep::refine {slews loads evaluate quantities time_scale} {
    set known {}
    set added {slew 0 load 0}
    set order {}
    while 1 {
        set known [refine_evaluate $slews $loads $evaluate $known]
        set judged [refine_judge $slews $loads $known $quantities $time_scale]
        if {[dict get $judged worst excess] <= 1.0} {
            break
        }
        set split [refine_split $slews $loads [dict get $judged errors] $added]
        if {$split eq ""} {
            break
        }
        lassign $split axis value
        if {$axis eq "slew"} {
            set slews [lsort -real [concat $slews $value]]
        } else {
            set loads [lsort -real [concat $loads $value]]
        }
        dict incr added $axis
        lappend order $split
    }

    set tables {}
    foreach quantity [dict keys [dict get $known [key [lindex $slews 0] [lindex $loads 0]]]] {
        dict set tables $quantity [lmap slew $slews {lmap load $loads {dict get $known [key $slew $load] $quantity}}]
    }
    return [dict create slews $slews loads $loads tables $tables added $added order $order \
        worst [dict get $judged worst] worst_by [dict get $judged worst_by] runs [dict size $known]]
}

proc quince::sweep::midpoints {axis} {
    return [lmap a [lrange $axis 0 end-1] b [lrange $axis 1 end] {midpoint $a $b}]
}

# grid points, edge midpoints in both axes and cell centres not yet known
proc quince::sweep::refine_evaluate {slews loads evaluate known} {
    set wanted {}
    foreach slew [concat $slews [midpoints $slews]] {
        foreach load [concat $loads [midpoints $loads]] {
            set point [key $slew $load]
            if {![dict exists $known $point]} {
                lappend wanted $point
            }
        }
    }
    if {![llength $wanted]} {
        return $known
    }
    set values [{*}$evaluate $wanted]
    foreach point $wanted {
        if {![dict exists $values $point]} {
            quince::fail "refinement got no value at slew [lindex $point 0], load [lindex $point 1]"
        }
        dict set known $point [dict get $values $point]
    }
    return $known
}

# Error of every midpoint as a share of the bound, the worst midpoint of
# each quantity and the worst of all. A quantity that interpolates exactly
# keeps the first midpoint it was judged at, so that every quantity names
# a real point.
proc quince::sweep::refine_judge {slews loads known quantities time_scale} {
    variable refine_percent
    variable refine_ps
    if {![llength $quantities]} {
        quince::fail "refinement has no quantity to judge"
    }
    set absolute [expr {$refine_ps * 1e-12 / $time_scale}]
    set slew_mids [midpoints $slews]
    set load_mids [midpoints $loads]
    set errors {}
    set worst {}
    set worst_by {}
    foreach quantity $quantities {
        set table [lmap slew $slews {lmap load $loads {dict get $known [key $slew $load] $quantity}}]
        foreach slew [concat $slews $slew_mids] {
            foreach load [concat $loads $load_mids] {
                if {$slew ni $slew_mids && $load ni $load_mids} {
                    continue
                }
                set point [key $slew $load]
                set direct [dict get $known $point $quantity]
                set guess [interpolate $slews $loads $table $slew $load]
                set error [excess $guess $direct $refine_percent $absolute]
                if {![dict exists $errors $point] || $error > [dict get $errors $point]} {
                    dict set errors $point $error
                }
                set found [dict create excess $error quantity $quantity slew $slew load $load \
                    direct $direct interpolated $guess]
                if {![dict size $worst] || $error > [dict get $worst excess]} {
                    set worst $found
                }
                if {![dict exists $worst_by $quantity] || $error > [dict get $worst_by $quantity excess]} {
                    dict set worst_by $quantity $found
                }
            }
        }
    }
    return [dict create errors $errors worst $worst worst_by $worst_by]
}

# The interval to split, as {axis midpoint}, or nothing when no interval
# of an axis that may still grow misses. An edge midpoint belongs to its
# interval. A cell centre belongs to the axis whose edge midpoints around
# it miss more, because bilinear interpolation is exact for the twist
# between the axes.
proc quince::sweep::refine_split {slews loads errors added} {
    variable refine_limit
    set slew_mids [midpoints $slews]
    set load_mids [midpoints $loads]
    set slew_error {}
    foreach mid $slew_mids {
        lappend slew_error [tcl::mathfunc::max {*}[lmap load $loads {dict get $errors [key $mid $load]}]]
    }
    set load_error {}
    foreach mid $load_mids {
        lappend load_error [tcl::mathfunc::max {*}[lmap slew $slews {dict get $errors [key $slew $mid]}]]
    }
    for {set i 0} {$i < [llength $slew_mids]} {incr i} {
        for {set j 0} {$j < [llength $load_mids]} {incr j} {
            set s_mid [lindex $slew_mids $i]
            set l_mid [lindex $load_mids $j]
            set centre [dict get $errors [key $s_mid $l_mid]]
            set across_slew [expr {max([dict get $errors [key $s_mid [lindex $loads $j]]], \
                [dict get $errors [key $s_mid [lindex $loads $j+1]]])}]
            set across_load [expr {max([dict get $errors [key [lindex $slews $i] $l_mid]], \
                [dict get $errors [key [lindex $slews $i+1] $l_mid]])}]
            if {$across_slew >= $across_load} {
                lset slew_error $i [expr {max([lindex $slew_error $i], $centre)}]
            } else {
                lset load_error $j [expr {max([lindex $load_error $j], $centre)}]
            }
        }
    }

    set best ""
    set best_error 1.0
    foreach axis {slew load} axis_errors [list $slew_error $load_error] mids [list $slew_mids $load_mids] {
        if {[dict get $added $axis] >= $refine_limit} {
            continue
        }
        foreach error $axis_errors mid $mids {
            if {$error > $best_error} {
                set best_error $error
                set best [list $axis $mid]
            }
        }
    }
    return $best
}

# supply current in every state of the cell's inputs
proc quince::sweep::leak_job {context} {
    set vdd [dict get $context vdd]
    set pins [dict get $context inputs]
    set levels {}
    set inputs {}
    foreach pin $pins {
        lappend levels "level_[net $pin]=0"
        lappend inputs "vin_[net $pin] [net $pin] 0 {level_[net $pin]}"
    }
    set supplies [supplies $context [dict get $context vdd]]
    set map [plain_map $context]

    set body ""
    set expect {}
    set describe {}
    set states [expr {1 << [llength $pins]}]
    for {set state 0} {$state < $states} {incr state} {
        set alter {}
        set when {}
        set k 0
        foreach pin $pins {
            set bit [expr {($state >> ([llength $pins] - 1 - $k)) & 1}]
            lappend alter "alterparam level_[net $pin]=[expr {$bit ? $vdd : 0}]"
            lappend when [expr {$bit ? $pin : "!$pin"}]
            incr k
        }
        append body [fill [template leak_point.sp] [list %POINT% $state %ALTER% [join $alter \n] \
            %SUPPLY% [supply_current $context v_]]]
        lappend expect [list $state current]
        dict set describe $state [join $when &]
    }
    set title "[dict get $context cell] leakage at [dict get $context process] [dict get $context vdd] V [dict get $context temp] C"
    set fields [list %TITLE% $title %MODELS% [dict get $context models] \
        %NETLIST% [dict get $context netlist] %OPTIONS% [dict get $context options] \
        %TEMP% [dict get $context temp] %VDD% $vdd %LEVELS% [join $levels " "] \
        %SUPPLIES% $supplies %INPUTS% [join $inputs \n] %DUT_PORTS% [port_list $context $map] \
        %CELL% [dict get $context cell] %POINTS% $body]
    return [dict create label $title deck [fill [template leak.sp] $fields] expect $expect describe $describe]
}

# supply current by input state, keyed by the state's when string
proc quince::sweep::leak_currents {context} {
    quince::engine::phase "[dict get $context cell] leakage at [corner_text $context]"
    set job [leak_job $context]
    return [leak_read $job [lindex [quince::engine::run [list $job]] 0]]
}

# the currents that a leakage deck printed, by state
proc quince::sweep::leak_read {job values} {
    set result {}
    dict for {state when} [dict get $job describe] {
        if {![dict exists $values $state current]} {
            quince::fail "[dict get $job label]: state $when gave no supply current"
        }
        dict set result $when [quince::measure::number [dict get $values $state current] \
            "[dict get $job label]: the supply current in state $when"]
    }
    return $result
}

proc quince::sweep::leakage {context} {
    set result {}
    dict for {when current} [leak_currents $context] {
        set power [expr {$current * [dict get $context vdd] / [dict get $context leak_scale]}]
        lappend result [dict create when $when value $power]
    }
    return $result
}

# the when string of a state of the cell's inputs
proc quince::sweep::state {context levels} {
    set terms {}
    foreach pin [dict get $context inputs] {
        if {![dict exists $levels $pin]} {
            quince::fail "no level for input $pin of [dict get $context cell]"
        }
        lappend terms [expr {[dict get $levels $pin] ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# supply currents in the states before and after an arc's edge, from the
# leakage bench
proc quince::sweep::edge_currents {context arc currents} {
    set levels [dict get $arc side]
    set rising [expr {[dict get $arc input_edge] eq "rise"}]
    dict set levels [dict get $arc input] [expr {!$rising}]
    set initial [dict get $currents [state $context $levels]]
    dict set levels [dict get $arc input] $rising
    set final [dict get $currents [state $context $levels]]
    return [dict create initial_current $initial final_current $final]
}

# Runs a batch of points of one arc, both output edges, and returns each
# point's figures by edge (delay_rise, transition_fall, energy_rise ...).
proc quince::sweep::evaluate {context arc path chunk points} {
    set jobs {}
    set parts {}
    set currents [leak_currents $context]
    quince::engine::phase "[dict get $context cell] [dict get $arc input]-[dict get $arc output],\
        [llength $points] points at [corner_text $context]"
    foreach edge {rise fall} {
        set edge_arc [edge_arc $arc $edge]
        set edge_arc [dict merge $edge_arc [edge_currents $context $edge_arc $currents]]
        for {set first 0} {$first < [llength $points]} {incr first $chunk} {
            set part [lrange $points $first [expr {$first + $chunk - 1}]]
            lappend jobs [arc_job $context $edge_arc $part $path]
            lappend parts [list $edge $edge_arc $part]
        }
    }
    set results [quince::engine::run $jobs]
    set values {}
    foreach part $parts result $results job $jobs {
        lassign $part edge edge_arc points
        set index 0
        foreach point $points {
            if {[catch {point_figures $context $edge_arc $point [dict get $result $index]} figures]} {
                quince::fail "[dict get $job label]: slew [lindex $point 0], load [lindex $point 1]: $figures"
            }
            dict for {name value} $figures {
                dict set values [key {*}$point] ${name}_$edge $value
            }
            incr index
        }
    }
    return $values
}

# the input edge that gives an output edge, from the arc's sense
proc quince::sweep::edge_arc {arc edge} {
    set other [dict get {rise fall fall rise} $edge]
    switch -- [dict get $arc sense] {
        positive_unate {set input_edge $edge}
        negative_unate {set input_edge $other}
        default {quince::fail "arc [dict get $arc input]-[dict get $arc output] has sense [dict get $arc sense], which sweeps do not take yet"}
    }
    return [dict merge $arc [dict create input_edge $input_edge output_edge $edge]]
}
