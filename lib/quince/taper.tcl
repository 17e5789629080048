namespace eval quince::taper {}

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
