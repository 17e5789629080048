namespace eval quince::inversion {
    variable steps 8
    variable temps {-40 125}

    # unit figures from the fit over the kit's CI grid
    variable source quince::units::fitted
    variable bench quince::inversion::bench_delay
    variable memo {}
}

# unit figures at one supply and temperature, each measured once
proc quince::inversion::figures {kit process vdd temp} {
    variable source
    variable memo
    set key [list $kit $process [quince::sweep::number $vdd] [quince::sweep::number $temp]]
    if {![dict exists $memo $key]} {
        dict set memo $key [{*}$source $kit $process $vdd $temp]
    }
    return [dict get $memo $key]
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

proc quince::inversion::supply_range {kit given} {
    set entry [quince::kits::get $kit]
    if {$given eq ""} {
        if {![dict exists $entry supply_range]} {
            quince::fail "kit $kit has no supply range for the inversion search, so -vdd \"LOW HIGH\" must be given"
        }
        set given [dict get $entry supply_range]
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

# delay at the hot temperature less that at the cold one, in s
proc quince::inversion::slope {kit process edge temps vdd} {
    lassign $temps cold hot
    set hot_delay [unit_delay [figures $kit $process $vdd $hot] $edge]
    set cold_delay [unit_delay [figures $kit $process $vdd $cold] $edge]
    return [expr {$hot_delay - $cold_delay}]
}

# a slope of exactly zero counts as positive
proc quince::inversion::sign {value} {
    return [expr {$value < 0 ? -1 : 1}]
}

# Bisection of a slope command over the supply, a fixed number of steps.
# The result holds the last bracket and the slope at its ends, and says
# whether the ends of the range differ in sign at all.
proc quince::inversion::search {slope low high steps} {
    foreach vdd [list $low $high] {
        quince::measure::number $vdd supply
    }
    if {$low >= $high} {
        quince::fail "the lowest supply $low V must lie below the highest $high V"
    }
    set at_low [quince::measure::number [{*}$slope $low] "slope at $low V"]
    set at_high [quince::measure::number [{*}$slope $high] "slope at $high V"]
    if {[sign $at_low] == [sign $at_high]} {
        return [dict create crossing 0 low $low high $high slope_low $at_low slope_high $at_high sign [sign $at_low]]
    }
    for {set step 0} {$step < $steps} {incr step} {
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
    return [dict create crossing 1 supply [expr {($low + $high) / 2.0}] low $low high $high \
        slope_low $at_low slope_high $at_high]
}

# the slopes of the unit benches either side of a crossing
proc quince::inversion::cross_check {below above} {
    foreach {name value} [list below $below above $above] {
        quince::measure::number $value "unit bench slope $name the crossing"
    }
    if {[sign $below] == [sign $above]} {
        quince::fail [format "the unit benches give the same slope sign either side of the crossing (%+.3f ps below, %+.3f ps above)" \
            [expr {$below * 1e12}] [expr {$above * 1e12}]]
    }
    return [list $below $above]
}

# Delay of the unit inverter into one unit inverter at the grid's first
# slew, from the paper's unit benches, whose load is a real gate and not
# the effort tables' capacitor.
proc quince::inversion::bench_delay {kit process vdd temp edge} {
    set slew [lindex [quince::units::slews $kit] 0]
    set row [lindex [quince::units::point $kit $process $vdd $temp [list $slew]] 0]
    return [expr {[dict get $row tdi_$edge] + [dict get $row tde1_$edge]}]
}

proc quince::inversion::bench_slope {kit process edge temps vdd} {
    variable bench
    lassign $temps cold hot
    return [expr {[{*}$bench $kit $process $vdd $hot $edge] - [{*}$bench $kit $process $vdd $cold $edge]}]
}

proc quince::inversion::ps {value} {
    return [format %+.3f [expr {$value * 1e12}]]
}

proc quince::inversion::trend {value} {
    return [expr {[sign $value] < 0 ? "falls" : "rises"}]
}

# one output edge, searched and cross-checked, as one line
proc quince::inversion::edge {kit process edge low high temps} {
    variable steps
    lassign $temps cold hot
    set found [search [list quince::inversion::slope $kit $process $edge $temps] $low $high $steps]
    if {![dict get $found crossing]} {
        return [format "output %s: no sign change between %s and %s V, the slope (%s C less %s C) is %s at both ends (%s ps and %s ps)" \
            $edge $low $high $hot $cold [expr {[dict get $found sign] < 0 ? "negative" : "positive"}] \
            [ps [dict get $found slope_low]] [ps [dict get $found slope_high]]]
    }
    set below [bench_slope $kit $process $edge $temps [dict get $found low]]
    set above [bench_slope $kit $process $edge $temps [dict get $found high]]
    cross_check $below $above
    return [format "output %s: slope sign changes at %.4f V, between %s and %s V, where %s C less %s C is %s and %s ps (unit benches %s and %s ps), so the delay %s with temperature below it and %s above" \
        $edge [dict get $found supply] [dict get $found low] [dict get $found high] $hot $cold \
        [ps [dict get $found slope_low]] [ps [dict get $found slope_high]] \
        [ps $below] [ps $above] \
        [trend [dict get $found slope_low]] [trend [dict get $found slope_high]]]
}

proc quince::command::inversion {argv} {
    set options [quince::options $argv [dict create kit "" process "" vdd "" \
        temps $quince::inversion::temps jobs 2 cache build/cache] {kit}]
    quince::kits::simulated [dict get $options kit]
    quince::engine::from_options $options
    set kit [dict get $options kit]
    lassign [quince::inversion::supply_range $kit [dict get $options vdd]] low high
    set temps [quince::inversion::temperatures [dict get $options temps]]
    set process [dict get $options process]
    if {$process eq ""} {
        set process [dict get [quince::kits::get $kit nominal] process]
    }
    quince::kits::section $kit $process
    set lines {}
    foreach edge {rise fall} {
        lappend lines [quince::inversion::edge $kit $process $edge $low $high $temps]
    }
    puts stderr "quince: inversion search, [quince::engine::summary]"
    return [join $lines \n]
}
