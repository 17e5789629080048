namespace eval quince::inversion {
    variable temps {-40 125}
    variable resolution 0.005
    variable check_floor 0.5e-12

    # the fit over the kit's CI grid, its span of supplies, and the direct
    # benches beyond it
    variable source quince::units::fitted
    variable span quince::inversion::fit_span
    variable bench quince::inversion::direct
    variable memo {}
    variable runs {}
    variable flags {}
    variable trail {}
}

# the kit's figure first, then each output edge
proc quince::inversion::names {} {
    return {mean rise fall}
}

proc quince::inversion::title {figure} {
    return [dict get {mean "mean of rise and fall delay, the kit's figure" rise "output rise" fall "output fall"} $figure]
}

proc quince::inversion::figure_delay {delays figure} {
    foreach edge {rise fall} {
        quince::measure::number [dict get $delays $edge] "$edge delay"
    }
    switch -- $figure {
        rise - fall {
            return [dict get $delays $figure]
        }
        mean {
            return [expr {([dict get $delays rise] + [dict get $delays fall]) / 2.0}]
        }
        default {
            quince::fail "unknown inversion figure $figure"
        }
    }
}

# The unit inverter's delay into one unit load at the grid's first slew,
# which is the ramp table's first row at effort 1.
proc quince::inversion::unit_delay {figures edge} {
    quince::taper::edge $edge "output edge"
    set efforts [quince::taper::corner_value $figures efforts]
    set column [lsearch -exact -real $efforts 1]
    if {$column < 0} {
        quince::fail "the effort tables have no effort 1 among $efforts"
    }
    set table [quince::taper::corner_table $figures ramp $edge]
    return [lindex [quince::taper::rows $table delay $efforts] 0 $column]
}

proc quince::inversion::temperatures {given} {
    if {[llength $given] != 2} {
        quince::fail "-temps takes two temperatures, not '$given'"
    }
    foreach temp $given {
        quince::measure::number $temp temperature
    }
    lassign [lsort -real $given] cold hot
    if {$cold == $hot} {
        quince::fail "-temps needs two different temperatures, not $cold twice"
    }
    return [list $cold $hot]
}

# half the nominal supply to the largest rated supply plus 10 %, or the
# range given
proc quince::inversion::supply_range {kit given} {
    if {$given eq ""} {
        set nominal [quince::kits::get $kit nominal]
        set rated [quince::kits::get $kit rated_supply]
        quince::measure::number $rated "rated supply of kit $kit"
        set given [list [expr {[dict get $nominal vdd] / 2.0}] [expr {$rated * 1.1}]]
    }
    if {[llength $given] != 2} {
        quince::fail "-vdd takes the lowest and highest supply, not '$given'"
    }
    foreach vdd $given {
        quince::measure::number $vdd supply
        if {$vdd <= 0} {
            quince::fail "supply $vdd V is not above zero"
        }
    }
    lassign $given low high
    if {$low >= $high} {
        quince::fail "the lowest supply $low V must lie below the highest $high V"
    }
    return [list [quince::sweep::number $low] [quince::sweep::number $high]]
}

# a twentieth of the nominal supply
proc quince::inversion::supply_step {kit} {
    return [quince::sweep::number [expr {[dict get [quince::kits::get $kit nominal] vdd] / 20.0}]]
}

proc quince::inversion::fit_span {kit process} {
    set fit [quince::units::grid_fit $kit $process ci build]
    set vdds [dict get $fit vdds]
    return [list [quince::sweep::number [lindex $vdds 0]] [quince::sweep::number [lindex $vdds end]]]
}

# fitted delays at one supply and temperature, each asked once, with the
# fit's flags kept for the output
proc quince::inversion::fitted {kit process vdd temp} {
    variable source
    variable memo
    variable flags
    set key [list $kit $process [quince::sweep::number $vdd] [quince::sweep::number $temp]]
    if {![dict exists $memo $key]} {
        set figures [{*}$source $kit $process $vdd $temp]
        if {[dict exists $figures flags]} {
            foreach flag [dict get $figures flags] {
                if {$flag ni $flags} {
                    lappend flags $flag
                }
            }
        }
        dict set memo $key [dict create rise [unit_delay $figures rise] fall [unit_delay $figures fall]]
    }
    return [dict get $memo $key]
}

# The expected delay of a direct point: the larger edge delay of the
# nearest point already run at that temperature, where the fit counts as
# run over its whole span and a tie goes to the slower point.
proc quince::inversion::expected {known vdd} {
    set best ""
    foreach {at delays} $known {
        set distance [expr {abs($at - $vdd)}]
        foreach edge {rise fall} {
            quince::measure::number [dict get $delays $edge] "$edge delay at $at V"
        }
        set delay [expr {max([dict get $delays rise], [dict get $delays fall])}]
        if {$delay <= 0} {
            quince::fail "delay $delay s at $at V is not above zero"
        }
        if {$best eq "" || $distance < [lindex $best 0] - 1e-9
            || (abs($distance - [lindex $best 0]) <= 1e-9 && $delay > [lindex $best 1])} {
            set best [list $distance $delay]
        }
    }
    if {$best eq ""} {
        quince::fail "no point to size the window at $vdd V from"
    }
    return [lindex $best 1]
}

# direct delays at one supply and temperature, each run once
proc quince::inversion::measured {kit process vdd temp} {
    variable bench
    variable runs
    variable span
    set vdd [quince::sweep::number $vdd]
    set temp [quince::sweep::number $temp]
    set key [list $kit $process $vdd $temp]
    if {![dict exists $runs $key]} {
        lassign [{*}$span $kit $process] low high
        set inside [expr {min(max($vdd, $low), $high)}]
        set known [list $inside [fitted $kit $process $inside $temp]]
        dict for {run delays} $runs {
            lassign $run run_kit run_process run_vdd run_temp
            if {$run_kit eq $kit && $run_process eq $process && $run_temp == $temp} {
                lappend known $run_vdd $delays
            }
        }
        dict set runs $key [{*}$bench $kit $process $vdd $temp [expected $known $vdd]]
    }
    return [dict get $runs $key]
}

# The unit inverter's delay into one unit load at the grid's first slew,
# from the ramp effort deck at h = 1 as the fit's own figure, with Qg from
# the unloaded decks at the table's slews. Every window is sized from the
# expected delay, and the grid's decks keep theirs.
proc quince::inversion::direct {kit process vdd temp expected} {
    set context [quince::units::context $kit $process $vdd $temp]
    set corner [quince::sweep::corner_text $context]
    set grid [quince::units::slews $kit]
    set slews [quince::units::table_slews $grid]
    set first [lindex $grid 0]
    set currents [quince::sweep::leak_currents $context]

    # gate charge
    set jobs [lmap edge {rise fall} {quince::units::bench_job $context $edge 0 $slews 0 $expected}]
    quince::engine::phase "[dict get $context cell] inversion gate charge at $corner"
    set results [quince::engine::run $jobs]
    set charges [lindex [quince::units::unloaded_figures $context $jobs $results $slews $slews] 1]
    set Qg [dict get [quince::units::gate_figures $charges] Qg]

    # one unit load
    set jobs [lmap edge {rise fall} {quince::units::effort_job $context $edge [list [list $first 1]] $Qg $currents 0 $expected}]
    quince::engine::phase "[dict get $context cell] inversion delay at $corner"
    set delays {}
    foreach edge {rise fall} figures [quince::units::effort_run $context $jobs] {
        dict set delays $edge [dict get $figures [list $first 1] delay]
    }
    return $delays
}

# delay at the hot temperature less that at the cold one, in s, from the
# fit or from direct benches
proc quince::inversion::slope {kit process figure temps how vdd} {
    lassign $temps cold hot
    set read [dict get {fit fitted bench measured} $how]
    set hot_delay [figure_delay [$read $kit $process $vdd $hot] $figure]
    set cold_delay [figure_delay [$read $kit $process $vdd $cold] $figure]
    return [expr {$hot_delay - $cold_delay}]
}

# a slope of exactly zero counts as positive
proc quince::inversion::sign {value} {
    return [expr {$value < 0 ? -1 : 1}]
}

proc quince::inversion::check_range {low high} {
    foreach vdd [list $low $high] {
        quince::measure::number $vdd supply
    }
    if {$low >= $high} {
        quince::fail "the lowest supply $low V must lie below the highest $high V"
    }
}

# Bisection of a slope command over the supply until the bracket is no
# wider than the resolution. The result holds the last bracket and the
# slope at its ends, and says whether the ends differ in sign at all.
proc quince::inversion::search {slope low high resolution} {
    check_range $low $high
    set at_low [quince::measure::number [{*}$slope $low] "slope at $low V"]
    set at_high [quince::measure::number [{*}$slope $high] "slope at $high V"]
    if {[sign $at_low] == [sign $at_high]} {
        return [dict create crossing 0 low $low high $high slope_low $at_low slope_high $at_high sign [sign $at_low]]
    }
    while {$high - $low > $resolution * (1 + 1e-9)} {
        set middle [quince::sweep::number [expr {($low + $high) / 2.0}]]
        set at_middle [quince::measure::number [{*}$slope $middle] "slope at $middle V"]
        if {[sign $at_middle] == [sign $at_low]} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
            set at_high $at_middle
        }
    }
    return [dict create crossing 1 supply [quince::sweep::number [expr {($low + $high) / 2.0}]] \
        low $low high $high slope_low $at_low slope_high $at_high]
}

# the supplies of a walk from one end of the fit's span to the end of the
# range, in steps, the range's end last
proc quince::inversion::walk_supplies {from to step} {
    quince::measure::number $step "supply step"
    if {$step <= 0} {
        quince::fail "supply step $step V is not above zero"
    }
    set direction [expr {$to < $from ? -1 : 1}]
    set supplies [list [quince::sweep::number $from]]
    for {set count 1} {1} {incr count} {
        set vdd [expr {$from + $direction * $count * $step}]
        if {$direction * ($to - $vdd) <= 1e-9} {
            break
        }
        lappend supplies [quince::sweep::number $vdd]
    }
    if {abs($to - $from) > 1e-9} {
        lappend supplies [quince::sweep::number $to]
    }
    return $supplies
}

# A walk of a slope command over supplies in order, to the first change of
# sign, which is then bisected. Without one it gives the slopes at its
# first and last supply.
proc quince::inversion::walk {slope supplies resolution} {
    set previous ""
    foreach vdd $supplies {
        set value [quince::measure::number [{*}$slope $vdd] "slope at $vdd V"]
        if {$previous ne "" && [sign $value] != [sign [lindex $previous 1]]} {
            lassign [lsort -real [list [lindex $previous 0] $vdd]] low high
            return [search $slope $low $high $resolution]
        }
        if {$previous eq ""} {
            set first [list $vdd $value]
        }
        set previous [list $vdd $value]
    }
    if {$previous eq ""} {
        quince::fail "a walk needs one supply at least"
    }
    return [dict create crossing 0 first $first last $previous sign [sign [lindex $previous 1]]]
}

# The check against a second simulation: direct slopes a supply step
# either side of the answer, each at least the floor in size, of opposite
# signs.
proc quince::inversion::cross_check {below above} {
    variable check_floor
    foreach {name value} [list below $below above $above] {
        quince::measure::number $value "direct slope $name the answer"
        if {abs($value) < $check_floor} {
            quince::fail [format "the direct slope %s the answer is %s ps, smaller than the %.1f ps that the check needs" \
                $name [ps $value] [expr {$check_floor * 1e12}]]
        }
    }
    if {[sign $below] == [sign $above]} {
        quince::fail [format "the direct benches give the same slope sign either side of the answer (%s ps below, %s ps above)" \
            [ps $below] [ps $above]]
    }
    return [list $below $above]
}

proc quince::inversion::ps {value} {
    return [format %+.3f [expr {$value * 1e12}]]
}

proc quince::inversion::volts {value} {
    return [format %.4f $value]
}

proc quince::inversion::trend {value} {
    return [expr {[sign $value] < 0 ? "falls" : "rises"}]
}

# where a supply lies against the fit's span
proc quince::inversion::place {vdd span} {
    lassign $span low high
    if {$vdd < $low - 1e-9 || $vdd > $high + 1e-9} {
        return ", outside the fit's span of [volts $low] to [volts $high] V"
    }
    return ""
}

# one figure searched and cross-checked: its line, then one line for
# every supply whose slope it read
proc quince::inversion::answer {kit process figure temps range} {
    variable span
    variable resolution
    lassign $temps cold hot
    set fit_span [{*}$span $kit $process]
    lassign $fit_span fit_low fit_high
    lassign $range low high
    set inner_low [expr {max($low, $fit_low)}]
    set inner_high [expr {min($high, $fit_high)}]
    if {$inner_low >= $inner_high} {
        quince::fail "the supplies $low to $high V do not overlap the fit's span of $fit_low to $fit_high V"
    }
    set step [supply_step $kit]
    variable trail {}
    set fit_slope [list quince::inversion::record fit [list quince::inversion::slope $kit $process $figure $temps fit]]
    set bench_slope [list quince::inversion::record bench [list quince::inversion::slope $kit $process $figure $temps bench]]

    # the fit inside its span, then direct benches down and up from it
    set found [search $fit_slope $inner_low $inner_high $resolution]
    set how fit
    if {![dict get $found crossing]} {
        set ends [list [dict get $found low] [dict get $found slope_low] [dict get $found high] [dict get $found slope_high]]
        set walks {}
        if {$low < $inner_low} {
            lappend walks [walk $bench_slope [walk_supplies $inner_low $low $step] $resolution]
        }
        if {$high > $inner_high} {
            lappend walks [walk $bench_slope [walk_supplies $inner_high $high $step] $resolution]
        }
        set how bench
        set crossings {}
        foreach one $walks {
            if {[dict get $one crossing]} {
                lappend crossings $one
            } else {
                lassign [dict get $one last] end value
                if {$end < [lindex $ends 0]} {
                    lset ends 0 $end
                    lset ends 1 $value
                } elseif {$end > [lindex $ends 2]} {
                    lset ends 2 $end
                    lset ends 3 $value
                }
            }
        }
    } else {
        set crossings [list $found]
    }

    set lines {}
    if {![llength $crossings]} {
        lassign $ends end_low slope_low end_high slope_high
        if {[sign $slope_low] != [sign $slope_high]} {
            quince::fail "[title $figure]: the slope is $slope_low at $end_low V and $slope_high at $end_high V, a change of sign that no walk found"
        }
        lappend lines [format "%s: no sign change between %s and %s V, the slope (%s C less %s C) is %s throughout, %s ps at %s V%s, and %s ps at %s V%s" \
            [title $figure] [volts $end_low] [volts $end_high] $hot $cold [expr {[sign $slope_low] < 0 ? "negative" : "positive"}] \
            [ps $slope_low] [volts $end_low] [place $end_low $fit_span] [ps $slope_high] [volts $end_high] [place $end_high $fit_span]]
    }
    foreach crossing $crossings {
        set supply [dict get $crossing supply]
        set below [quince::sweep::number [expr {$supply - $step}]]
        set above [quince::sweep::number [expr {$supply + $step}]]
        set slope_below [{*}$bench_slope $below]
        set slope_above [{*}$bench_slope $above]
        set verdict met
        if {[catch {cross_check $slope_below $slope_above} refusal]} {
            set verdict "not met, because $refusal"
        }
        set source [expr {$how eq "fit" ? "the fit" : "direct benches"}]
        lappend lines [format "%s: slope sign changes at %s V%s, between %s and %s V, where %s C less %s C is %s and %s ps from %s, so the delay %s with temperature below it and %s above" \
            [title $figure] [volts $supply] [place $supply $fit_span] [volts [dict get $crossing low]] [volts [dict get $crossing high]] $hot $cold \
            [ps [dict get $crossing slope_low]] [ps [dict get $crossing slope_high]] $source \
            [trend [dict get $crossing slope_low]] [trend [dict get $crossing slope_high]]]
        lappend lines [format "  check: direct benches give %s ps at %s V%s, and %s ps at %s V%s, %s" \
            [ps $slope_below] [volts $below] [place $below $fit_span] [ps $slope_above] [volts $above] [place $above $fit_span] $verdict]
    }
    foreach entry $trail {
        lassign $entry vdd kind value
        lappend lines [format "  %s V: %s ps from %s%s" [volts $vdd] [ps $value] \
            [expr {$kind eq "fit" ? "the fit" : "direct benches"}] [place $vdd $fit_span]]
    }
    return [join $lines \n]
}

# a slope command that notes each supply it is asked, once
proc quince::inversion::record {kind slope vdd} {
    variable trail
    set value [{*}$slope $vdd]
    set vdd [quince::sweep::number $vdd]
    if {[lsearch -exact $trail [list $vdd $kind $value]] < 0} {
        lappend trail [list $vdd $kind $value]
    }
    return $value
}

proc quince::command::inversion {argv} {
    set options [quince::options $argv [dict create kit "" process "" vdd "" \
        temps $quince::inversion::temps jobs 2 cache build/cache] {kit}]
    quince::kits::simulated [dict get $options kit]
    quince::engine::from_options $options
    set kit [dict get $options kit]
    set range [quince::inversion::supply_range $kit [dict get $options vdd]]
    set temps [quince::inversion::temperatures [dict get $options temps]]
    set process [dict get $options process]
    if {$process eq ""} {
        set process [dict get [quince::kits::get $kit nominal] process]
    }
    quince::kits::section $kit $process
    set quince::inversion::flags {}
    set lines {}
    foreach figure [quince::inversion::names] {
        lappend lines [quince::inversion::answer $kit $process $figure $temps $range]
    }
    foreach flag $quince::inversion::flags {
        puts stderr "quince: extrapolated: $flag"
        lappend lines "extrapolated: $flag"
    }
    puts stderr "quince: inversion search, [quince::engine::summary]"
    return [join $lines \n]
}
