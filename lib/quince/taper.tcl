namespace eval quince::taper {
    # widest spread of the driven table's rows that still pool as one
    # arriving edge, as a share of the largest; the sky130A CI grid's fit
    # falls by up to 0.91 % between its two fastest ramps
    variable pool_limit 0.02
}

# Energy Optimization of Tapered Buffers, section 2, equation (1), for a
# stage of size k driving a next stage of size k_next
proc quince::taper::stage_charge {k k_next qi qe1} {
    return [expr {$k * $qi + $k_next * $qe1}]
}

# equation (1) in the paper's own form for stage i of a chain with k1 = 1
proc quince::taper::paper_stage_charge {f i qi qe1} {
    return [expr {pow($f, $i - 1) * $qi + pow($f, $i) * $qe1}]
}

# chain energy over sizes k1 ... kn and the load as a size k(n+1)
proc quince::taper::chain_energy {vdd sizes load_size qi qe1} {
    if {![llength $sizes]} {
        quince::fail "a chain needs one stage at least"
    }
    set total 0.0
    set next [concat [lrange $sizes 1 end] [list $load_size]]
    foreach k $sizes k_next $next {
        set total [expr {$total + [stage_charge $k $k_next $qi $qe1]}]
    }
    return [expr {$vdd * $total}]
}

# equation (3)
proc quince::taper::paper_energy {vdd f n qi qe1} {
    if {$f == 1.0} {
        return [expr {$vdd * ($qi + $qe1) * $n}]
    }
    return [expr {$vdd * ($qi + $f * $qe1) * (pow($f, $n) - 1) / ($f - 1)}]
}

# equation (7), the transition of a stage with electrical effort f
proc quince::taper::transition {tfri tfre1 f} {
    return [expr {$tfri + $f * $tfre1}]
}

# load effort of the last stage in the charge form of equation (6)
proc quince::taper::load_effort {load vdd k_last qe1} {
    if {$qe1 <= 0 || $k_last <= 0} {
        quince::fail "load effort needs a positive Qe1 and stage size, not $qe1 and $k_last"
    }
    return [expr {$load * $vdd / ($k_last * $qe1)}]
}

# The model's load effort takes Qg, the unit gate's charge over an edge,
# because Qe1 also carries the driver's short-circuit change, which no load
# capacitor draws.
proc quince::taper::load_effort_qg {load vdd k_last qg} {
    foreach {name value} [list load $load vdd $vdd "stage size" $k_last Qg $qg] {
        number $value $name
    }
    if {$qg <= 0 || $k_last <= 0 || $vdd <= 0} {
        quince::fail "load effort needs a positive Qg, stage size and vdd, not $qg, $k_last and $vdd"
    }
    if {$load < 0} {
        quince::fail "load must not be negative, not $load"
    }
    return [expr {$load * $vdd / ($k_last * $qg)}]
}

# equation (10), with a = Wpower / (Wp + Wn) from equation (5)
proc quince::taper::optimum_stages {a vdd qi qe1 kte tfre1} {
    if {$a <= 1 || $kte <= 0 || $tfre1 <= 0} {
        quince::fail "equation (10) needs a > 1 and positive Kte and tfre1"
    }
    set root [expr {sqrt($vdd * ($a - 1) * ($qi + $qe1) / ($kte * $tfre1))}]
    return [expr {log($a) / log(1 + $root)}]
}

proc quince::taper::ratio_at {a n} {
    if {$n < 1 || $n != int($n)} {
        quince::fail "a chain has a whole number of stages, not $n"
    }
    return [expr {pow($a, 1.0 / $n)}]
}

# table checks

proc quince::taper::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value))}} size]
            || $size > 1.7976931348623157e308} {
        quince::fail "$what is not a number: '$value'"
    }
    return $value
}

proc quince::taper::increasing {values what} {
    set count [llength $values]
    if {$count < 2} {
        quince::fail "$what needs two values at least, not $count"
    }
    foreach value $values {
        number $value "$what value"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            quince::fail "$what is not increasing: $values"
        }
    }
}

# a quantity's rows after every check, one per axis value
proc quince::taper::rows {table quantity efforts} {
    if {[catch {dict size $table}]} {
        quince::fail "effort table is not a dict: $table"
    }
    if {![dict exists $table axis]} {
        quince::fail "effort table has no axis"
    }
    increasing [dict get $table axis] axis
    entries $table [list $quantity] $efforts
    return [dict get $table $quantity]
}

# every entry of the named quantities, checked once, without the axis order;
# the axis comes back
proc quince::taper::entries {table quantities efforts} {
    if {[catch {dict size $table}]} {
        quince::fail "effort table is not a dict: $table"
    }
    if {![dict exists $table axis]} {
        quince::fail "effort table has no axis"
    }
    set axis [dict get $table axis]
    foreach value $axis {
        number $value "axis value"
    }
    increasing $efforts efforts
    foreach quantity $quantities {
        if {![dict exists $table $quantity]} {
            quince::fail "effort table has no $quantity"
        }
        set rows [dict get $table $quantity]
        if {[llength $rows] != [llength $axis]} {
            quince::fail "$quantity has [llength $rows] rows for [llength $axis] axis values"
        }
        set index 0
        foreach row $rows {
            incr index
            if {[llength $row] != [llength $efforts]} {
                quince::fail "$quantity row $index has [llength $row] entries, not [llength $efforts]"
            }
            foreach value $row {
                number $value "$quantity row $index entry"
            }
        }
    }
    return $axis
}

# The driving unit inverter's output transition stops growing with its
# input ramp once its own load sets it, so the driven table's fastest rows
# can arrive flat or falling slightly (54.96 then 54.73 ps on a falling
# output at 1.5 V, 25 C on sky130A). Such rows stand for one arriving edge
# and are pooled into their mean until the axis increases. Rows that would
# pool across more than the pool limit of the largest are garbled and fail.
proc quince::taper::pooled {table efforts} {
    variable pool_limit
    set quantities [lmap quantity {transition delay charge} {
        expr {[dict exists $table $quantity] ? $quantity : [continue]}
    }]
    set axis [entries $table $quantities $efforts]

    # pool adjacent violators, each block its rows' mean
    set blocks {}
    for {set i 0} {$i < [llength $axis]} {incr i} {
        set value [lindex $axis $i]
        set block [dict create count 1 axis $value high $value low $value first [expr {$i + 1}]]
        foreach quantity $quantities {
            dict set block $quantity [lindex [dict get $table $quantity] $i]
        }
        while {[llength $blocks] && [dict get [lindex $blocks end] axis] >= [dict get $block axis]} {
            set block [merge_blocks [lindex $blocks end] $block $quantities]
            set blocks [lrange $blocks 0 end-1]
            set high [dict get $block high]
            set low [dict get $block low]
            if {$low < (1.0 - $pool_limit) * $high} {
                quince::fail [format "axis falls by %.3g %% from row %d to row %d, past the %.3g %% of one arriving edge: %s" \
                    [expr {100.0 * ($high - $low) / $high}] [dict get $block first] [expr {$i + 1}] \
                    [expr {100.0 * $pool_limit}] $axis]
            }
        }
        lappend blocks $block
    }
    if {[llength $blocks] == [llength $axis]} {
        return $table
    }
    if {[llength $blocks] < 2} {
        quince::fail "every row pools into one arriving edge: $axis"
    }
    set result [dict create axis [lmap block $blocks {dict get $block axis}]]
    foreach quantity $quantities {
        dict set result $quantity [lmap block $blocks {dict get $block $quantity}]
    }
    return $result
}

proc quince::taper::merge_blocks {first second quantities} {
    set a [dict get $first count]
    set b [dict get $second count]
    set total [expr {$a + $b}]
    set block [dict create count $total \
        axis [expr {($a * [dict get $first axis] + $b * [dict get $second axis]) / double($total)}] \
        high [expr {max([dict get $first high], [dict get $second high])}] \
        low [expr {min([dict get $first low], [dict get $second low])}] first [dict get $first first]]
    foreach quantity $quantities {
        dict set block $quantity [lmap x [dict get $first $quantity] y [dict get $second $quantity] {
            expr {($a * $x + $b * $y) / double($total)}
        }]
    }
    return $block
}

# Bilinear in the axis (input slew or driver transition) and in effort, as
# STA reads a table. Beyond the last effort, or either end of the axis, the
# end interval is extended in a straight line because a stage that far
# into its load or slope is load-limited and its times grow linearly.
proc quince::taper::lookup {table quantity x h efforts} {
    number $x "axis value"
    number $h effort
    set rows [rows $table $quantity $efforts]
    set axis [dict get $table axis]
    if {$h < [lindex $efforts 0]} {
        quince::fail "effort $h is below the first effort [lindex $efforts 0]"
    }

    return [quince::sweep::interpolate $axis $efforts $rows $x $h]
}

# the table cut to its efforts 0 and 1, whose lookup is equation (7)'s line
proc quince::taper::line_table {table efforts} {
    increasing $efforts efforts
    set columns {}
    foreach effort {0 1} {
        set column [lsearch -exact -real $efforts $effort]
        if {$column < 0} {
            quince::fail "the line model needs effort $effort in the efforts, not only $efforts"
        }
        lappend columns $column
    }
    set line [dict create axis [dict get $table axis]]
    foreach quantity {transition delay charge} {
        dict set line $quantity [lmap row [rows $table $quantity $efforts] {
            lmap column $columns {lindex $row $column}
        }]
    }
    return $line
}

proc quince::taper::opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

proc quince::taper::edge {edge what} {
    if {$edge ni {rise fall}} {
        quince::fail "$what must be rise or fall, not $edge"
    }
    return $edge
}

proc quince::taper::corner_value {tables key} {
    if {[catch {dict size $tables}]} {
        quince::fail "effort tables are not a dict"
    }
    if {![dict exists $tables $key]} {
        quince::fail "effort tables have no $key"
    }
    return [dict get $tables $key]
}

proc quince::taper::corner_table {tables kind edge} {
    if {![dict exists [corner_value $tables $kind] $edge]} {
        quince::fail "effort tables have no $kind $edge table"
    }
    return [dict get $tables $kind $edge]
}

# chain model

# Every effort table of a corner checked once and the driven ones pooled,
# so that a caller who keeps the result pays for the checks once a corner.
# A table that is absent fails only where a stage reads it.
proc quince::taper::prepare {tables} {
    if {[catch {dict size $tables}]} {
        quince::fail "effort tables are not a dict"
    }
    if {[dict exists $tables prepared]} {
        return $tables
    }
    set efforts [corner_value $tables efforts]
    foreach kind {ramp driven} {
        if {![dict exists $tables $kind] || [catch {dict size [dict get $tables $kind]}]} {
            continue
        }
        foreach edge {rise fall} {
            if {![dict exists $tables $kind $edge]} {
                continue
            }
            if {[catch {
                set table [dict get $tables $kind $edge]
                if {$kind eq "driven"} {
                    set table [pooled $table $efforts]
                } else {
                    entries $table {transition delay charge} $efforts
                }
                increasing [dict get $table axis] axis
            } message]} {
                quince::fail "$kind $edge table: $message"
            }
            dict set tables $kind $edge $table

            # equation (7)'s line, where the efforts hold 0 and 1
            if {$kind eq "ramp" && ![catch {line_table $table $efforts} line]} {
                dict set tables line $edge $line
            }
        }
    }
    if {[dict exists $tables gate_loaded] && ![catch {dict size [dict get $tables gate_loaded]}]} {
        if {[catch {increasing [corner_value [dict get $tables gate_loaded] efforts] efforts} message]} {
            quince::fail "gate_loaded table: $message"
        }
        set gate_efforts [dict get $tables gate_loaded efforts]
        foreach edge {rise fall} {
            if {![dict exists $tables gate_loaded $edge]} {
                continue
            }
            if {[catch {
                set table [dict get $tables gate_loaded $edge]
                entries $table {transition delay charge} $gate_efforts
                increasing [dict get $table axis] axis
            } message]} {
                quince::fail "gate_loaded $edge table: $message"
            }
        }
    }
    dict set tables prepared 1
    return $tables
}

# Stages after the first read the driven table, because their input is an
# inverter's output and not a ramp. A first stage with a stage after it
# reads the gate-loaded table, because a gate's charge is not linear in its
# voltage: at the slowest ramps a capacitor of h Qg / VDD moved its response
# from the anchor by 2 to 3.6 % less than real gates did on sky130A. A last
# stage drives the output capacitance and keeps the capacitor tables. The
# ramp and line modes read the ramp table at every stage, the line mode
# only its efforts 0 and 1.
proc quince::taper::model {tables sizes load slew input_edge {mode tables}} {
    if {$mode ni {tables ramp line}} {
        quince::fail "model mode must be tables, ramp or line, not $mode"
    }
    edge $input_edge "input edge"
    if {![llength $sizes]} {
        quince::fail "a chain needs one stage at least"
    }
    foreach k $sizes {
        number $k "stage size"
        if {$k <= 0} {
            quince::fail "stage sizes must be positive, not $sizes"
        }
    }
    number $slew "input slew"
    if {$slew <= 0} {
        quince::fail "input slew must be positive, not $slew"
    }
    set tables [prepare $tables]
    set vdd [corner_value $tables vdd]
    set efforts [corner_value $tables efforts]
    set h [load_effort_qg $load $vdd [lindex $sizes end] [corner_value $tables Qg]]

    set count [llength $sizes]
    set edge $input_edge
    set input $slew
    set stages {}
    set delay 0.0
    set charge 0.0
    for {set i 0} {$i < $count} {incr i} {
        set k [lindex $sizes $i]
        set edge [opposite $edge]
        set effort [expr {$i < $count - 1 ? [lindex $sizes $i+1] / double($k) : $h}]
        set kind [expr {$i > 0 && $mode eq "tables" ? "driven" : "ramp"}]
        set grid $efforts
        if {$i == 0 && $count > 1 && $mode eq "tables"} {
            set kind gate_loaded
            set grid [corner_value [corner_value $tables gate_loaded] efforts]
        }
        set table [corner_table $tables $kind $edge]
        set stage [dict create size $k edge $edge slew $input effort $effort table $kind]
        if {[catch {
            if {$mode eq "line"} {
                if {[dict exists $tables line $edge]} {
                    set table [dict get $tables line $edge]
                } else {
                    set table [line_table $table $efforts]
                }
                set grid {0 1}
            }
            number $input "axis value"
            number $effort effort
            if {$effort < [lindex $grid 0]} {
                quince::fail "effort $effort is below the first effort [lindex $grid 0]"
            }
            foreach quantity {transition delay charge} {
                dict set stage $quantity [quince::sweep::interpolate [dict get $table axis] $grid \
                    [dict get $table $quantity] $input $effort]
            }
        } message]} {
            quince::fail "$kind $edge table: $message"
        }
        set transition [dict get $stage transition]
        if {$transition <= 0} {
            quince::fail "stage [expr {$i + 1}] transition came out at [format %.4g $transition] s, not above zero"
        }
        set delay [expr {$delay + [dict get $stage delay]}]
        set charge [expr {$charge + $k * [dict get $stage charge]}]
        lappend stages $stage
        set input $transition
    }

    set energy [expr {$vdd * $charge}]
    set stored [expr {$edge eq "rise" ? $load * $vdd * $vdd : 0.0}]
    return [dict create mode $mode delay $delay transition $transition charge $charge \
        energy $energy internal [expr {$energy - $stored}] output_edge $edge stages $stages]
}

# input ramp from its 50 % point to Vm, negative where Vm comes first
proc quince::taper::ramp_travel {slew ramp_share vm vdd input_edge} {
    foreach {name value} [list slew $slew "ramp share" $ramp_share Vm $vm vdd $vdd] {
        number $value $name
    }
    edge $input_edge "input edge"
    if {$slew <= 0 || $ramp_share <= 0 || $vdd <= 0} {
        quince::fail "ramp travel needs a positive slew, ramp share and vdd, not $slew, $ramp_share and $vdd"
    }
    if {$vm <= 0 || $vm >= $vdd} {
        quince::fail "Vm $vm lies outside the rails 0 and $vdd"
    }
    set length [expr {$slew / double($ramp_share)}]
    if {$input_edge eq "rise"} {
        return [expr {($vm / double($vdd) - 0.5) * $length}]
    }
    return [expr {(0.5 - $vm / double($vdd)) * $length}]
}

# scaling from the anchor corner

proc quince::taper::scale_transition {anchor model_anchor model_corner} {
    foreach {name value} [list "anchor transition" $anchor "model transition at the anchor" $model_anchor \
            "model transition at the corner" $model_corner] {
        number $value $name
    }
    if {$model_anchor <= 0 || $model_corner <= 0} {
        quince::fail "transition scaling needs positive model transitions, not $model_anchor and $model_corner"
    }
    return [expr {$anchor * $model_corner / double($model_anchor)}]
}

# The ratio is of internal energies (M - L), because on a rising output the
# load's C_L VDD^2 would otherwise set it.
proc quince::taper::scale_energy {anchor internal_anchor internal_corner} {
    foreach {name value} [list "anchor energy" $anchor "model internal energy at the anchor" $internal_anchor \
            "model internal energy at the corner" $internal_corner] {
        number $value $name
    }
    if {$internal_anchor <= 0 || $internal_corner <= 0} {
        quince::fail "energy scaling needs positive model internal energies, not $internal_anchor and $internal_corner"
    }
    return [expr {$anchor * $internal_corner / double($internal_anchor)}]
}

# Only the response after the ramp's travel to Vm is scaled, because at
# large slews the delay is a small difference of large terms and may be
# zero or negative, where a plain ratio has no meaning.
proc quince::taper::scale_delay {anchor delay_model_anchor delay_model_corner travel_anchor travel_corner} {
    foreach {name value} [list "anchor delay" $anchor "model delay at the anchor" $delay_model_anchor \
            "model delay at the corner" $delay_model_corner "ramp travel at the anchor" $travel_anchor \
            "ramp travel at the corner" $travel_corner] {
        number $value $name
    }
    set response_anchor [expr {$delay_model_anchor - $travel_anchor}]
    set response_corner [expr {$delay_model_corner - $travel_corner}]
    if {$response_anchor <= 0 || $response_corner <= 0} {
        quince::fail "delay scaling needs positive model responses after the ramp travel, not [format %.4g $response_anchor] and [format %.4g $response_corner]"
    }
    return [expr {$travel_corner + ($anchor - $travel_anchor) * $response_corner / $response_anchor}]
}
