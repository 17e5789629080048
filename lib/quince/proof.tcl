namespace eval quince::proof {
    # where proof files are read and written, the project's grids/ when empty
    variable folder ""
    variable keys {
        kit process generator commit date start supplies temperatures added bounds cells
        rounds runs ngspice_seconds wall_seconds digest
    }
    variable line_limit 4

    # the digest's effort decks take this gate charge, since the real one
    # comes from a run
    variable placeholder_qg 4e-15
    variable digests {}
}

proc quince::proof::path {kit} {
    variable folder
    set base [expr {$folder eq "" ? [file join [quince::root] grids] : $folder}]
    return [file join $base $kit units.tcl]
}

# the kit's CI lines that a proof starts from
proc quince::proof::start {kit} {
    quince::kits::get $kit
    if {![dict exists $quince::units::grids $kit ci_start]} {
        quince::fail "kit $kit has no CI unit grid to prove"
    }
    return [quince::units::grid_axes {*}[dict get $quince::units::grids $kit ci_start]]
}

# The charge bound: the kit's chain-energy bound over the nominal VDD, over
# the largest total size of the kit's chain cells.
proc quince::proof::charge_bound {kit {build build}} {
    set table [quince::kits::get $kit]
    if {![dict exists $table energy_bound]} {
        quince::fail "kit $kit has no chain-energy bound, so the unit grid's charges have no bound to be proven against"
    }
    set energy [dict get $table energy_bound]
    set vdd [dict get $table nominal vdd]
    set largest 0.0
    set largest_cell ""
    foreach cell [dict get $table chains] {
        if {[dict get $table netlist] eq "extracted" && ![file exists [file join $build extracted $cell.spice]]} {
            quince::extract::cell $kit $cell $build
        }
        set chain [quince::discover::chain $kit $cell [quince::kits::netlist $kit $cell $build]]
        if {![dict size $chain]} {
            quince::fail "chain cell $cell of kit $kit is not an inverter chain"
        }
        set size [tcl::mathop::+ {*}[lmap stage [dict get $chain stages] {dict get $stage k}]]
        if {$size > $largest} {
            set largest $size
            set largest_cell $cell
        }
    }
    if {$largest <= 0} {
        quince::fail "kit $kit has no chain cell to size the charge bound by"
    }
    return [dict create charge [expr {$energy * 1e-15 / $vdd / $largest}] energy $energy vdd $vdd \
        size $largest cell $largest_cell]
}

# bounds of the comparison, with the ramp shares and the largest table
# slew that Vm is judged through
proc quince::proof::judge {kit process vdd temp bound {build build}} {
    set context [quince::units::context $kit $process $vdd $temp $build]
    set slews [quince::units::table_slews [quince::units::slews $kit]]
    set shares {}
    foreach edge {rise fall} {
        dict set shares $edge [quince::sweep::ramp_share $context $edge]
    }
    return [dict create percent $quince::units::playback_percent floor $quince::units::playback_floor \
        charge [dict get $bound charge] ramp_share $shares \
        travel_slew [quince::sweep::number [expr {[lindex $slews end] * [dict get $context time_scale]}]]]
}

# comparison

proc quince::proof::entry {judge kind figure edge slew effort fitted measured} {
    quince::measure::number $fitted "fitted $figure"
    quince::measure::number $measured "measured $figure"
    if {$kind eq "charge"} {
        set excess [expr {abs($fitted - $measured) / [dict get $judge charge]}]
    } else {
        set excess [quince::sweep::excess $fitted $measured [dict get $judge percent] [dict get $judge floor]]
    }
    return [dict create excess $excess figure $figure edge $edge slew $slew effort $effort \
        fitted $fitted measured $measured unit [expr {$kind eq "charge" ? "fC" : "ps"}]]
}

# The worst entry of fitted against measured effort tables, over every
# figure that a scaled table reads. Times are judged by 5 % or 2 ps and
# charges by the absolute bound, each as a share of its bound. The first
# worst entry is kept on a tie.
proc quince::proof::compare {judge fitted measured} {
    foreach side {fitted measured} {
        foreach name {vdd Qg gate Vm} {
            if {[catch {dict exists [set $side] $name} present] || !$present} {
                quince::fail "the $side figures have no $name"
            }
        }
    }
    set entries {}

    # effort tables
    foreach pair [quince::units::table_pairs $fitted $measured 1] {
        lassign $pair table edge quantity slew effort first second
        if {$quantity eq "axis"} {
            lappend entries [entry $judge time "driven axis" $edge $slew "" $first $second]
        } else {
            lappend entries [entry $judge [expr {$quantity eq "charge" ? "charge" : "time"}] "$table $quantity" \
                $edge $slew $effort $first $second]
        }
    }

    # gate charges
    lappend entries [entry $judge charge Qg "" "" "" [dict get $fitted Qg] [dict get $measured Qg]]
    foreach edge {rise fall} {
        foreach side {fitted measured} {
            if {![dict exists [set $side] gate $edge]} {
                quince::fail "the $side figures have no gate charge on a $edge input"
            }
        }
        lappend entries [entry $judge charge "gate charge" $edge "" "" [dict get $fitted gate $edge] [dict get $measured gate $edge]]
    }

    # Vm, as the ramp's travel to it at the largest table slew, which is
    # how a scaled delay reads it
    set vdd [dict get $measured vdd]
    set slew [dict get $judge travel_slew]
    foreach edge {rise fall} {
        set share [dict get $judge ramp_share $edge]
        lappend entries [entry $judge time "Vm travel" $edge $slew "" \
            [quince::taper::ramp_travel $slew $share [dict get $fitted Vm] $vdd $edge] \
            [quince::taper::ramp_travel $slew $share [dict get $measured Vm] $vdd $edge]]
    }

    set worst ""
    foreach candidate $entries {
        if {$worst eq "" || [dict get $candidate excess] > [dict get $worst excess]} {
            set worst $candidate
        }
    }
    return $worst
}

# the fit against a direct bench at one supply and temperature
proc quince::proof::miss {judge commands fit vdd temp} {
    set fitted [{*}[dict get $commands fitted] $fit $vdd $temp]
    set measured [{*}[dict get $commands direct] $fit $vdd $temp]
    return [compare $judge $fitted $measured]
}

proc quince::proof::centre {low high} {
    return [quince::sweep::number [expr {($low + $high) / 2.0}]]
}

# every cell of a grid, supply by supply, with its centre
proc quince::proof::cells {vdds temps} {
    set cells {}
    foreach low [lrange $vdds 0 end-1] high [lrange $vdds 1 end] {
        foreach cold [lrange $temps 0 end-1] hot [lrange $temps 1 end] {
            lappend cells [dict create supplies [list $low $high] temperatures [list $cold $hot] \
                vdd [centre $low $high] temp [centre $cold $hot]]
        }
    }
    return $cells
}

# figure, edge, slew in ns and effort as words
proc quince::proof::place {figure edge slew effort} {
    set parts [list $figure]
    if {$edge ne ""} {
        lappend parts "[expr {$figure in {"gate charge" "Vm travel"} ? "input" : "output"}] $edge"
    }
    if {$slew ne ""} {
        lappend parts "slew $slew ns"
    }
    if {$effort ne ""} {
        lappend parts "effort $effort"
    }
    return [join $parts {, }]
}

proc quince::proof::where {entry} {
    set slew [dict get $entry slew]
    if {$slew ne ""} {
        set slew [format %.4g [expr {$slew * 1e9}]]
    }
    set scale [dict get {ps 1e12 fC 1e15} [dict get $entry unit]]
    return [format "%s: %.6g %s fitted against %.6g %s measured" \
        [place [dict get $entry figure] [dict get $entry edge] $slew [dict get $entry effort]] \
        [expr {[dict get $entry fitted] * $scale}] [dict get $entry unit] \
        [expr {[dict get $entry measured] * $scale}] [dict get $entry unit]]
}

proc quince::proof::cell_text {cell} {
    lassign [dict get $cell supplies] low high
    lassign [dict get $cell temperatures] cold hot
    return "$low to $high V by $cold to $hot C"
}

# The proof loop. The fit of a grid is played back at the centre of every
# cell. The cell that misses most (the first on a tie) gets a line through
# its centre, in the axis whose edge midpoint misses more, and the grid
# with that line is measured and proven again. The commands are measure
# (supplies, temperatures: a fit), fitted and direct (fit, supply,
# temperature: effort tables) and log (a line of text). They are called
# from this namespace, whose own measure, fitted and direct would shadow
# a caller's unqualified names, so callers pass them qualified.
proc quince::proof::prove {vdds temps judge commands} {
    variable line_limit
    lassign [quince::units::grid_axes $vdds $temps] vdds temps
    set added {supplies {} temperatures {}}
    set rounds 0
    while 1 {
        incr rounds
        set fit [{*}[dict get $commands measure] $vdds $temps]
        set cells {}
        set worst ""
        foreach cell [cells $vdds $temps] {
            set cell [dict merge $cell [miss $judge $commands $fit [dict get $cell vdd] [dict get $cell temp]]]
            lappend cells $cell
            if {$worst eq "" || [dict get $cell excess] > [dict get $worst excess]} {
                set worst $cell
            }
        }
        set worst_text [format "the cell of %s misses at its centre (%s V, %s C) by %.3f of its bound, %s" \
            [cell_text $worst] [dict get $worst vdd] [dict get $worst temp] [dict get $worst excess] [where $worst]]
        if {[dict get $worst excess] <= 1.0} {
            {*}[dict get $commands log] [format "round %d: every cell centre within its bound, worst %.3f in the cell of %s" \
                $rounds [dict get $worst excess] [cell_text $worst]]
            return [dict create supplies $vdds temperatures $temps added $added cells $cells rounds $rounds]
        }

        # the edge midpoints: supply in the middle on the cold edge,
        # temperature in the middle on the low supply edge; supply on a tie
        set cold [lindex [dict get $worst temperatures] 0]
        set low [lindex [dict get $worst supplies] 0]
        set supply_edge [miss $judge $commands $fit [dict get $worst vdd] $cold]
        set temperature_edge [miss $judge $commands $fit $low [dict get $worst temp]]
        if {[dict get $temperature_edge excess] > [dict get $supply_edge excess]} {
            set axis temperatures
            set line [dict get $worst temp]
            set unit C
        } else {
            set axis supplies
            set line [dict get $worst vdd]
            set unit V
        }
        set what [dict get {supplies supply temperatures temperature} $axis]
        if {[llength [dict get $added $axis]] >= $line_limit} {
            quince::fail "the unit grid needs a fifth added $what line, past the limit of $line_limit: $worst_text"
        }
        {*}[dict get $commands log] [format "round %d: %s; the %s edge midpoint misses by %.3f and the %s edge midpoint by %.3f, so a %s line is added at %s %s" \
            $rounds $worst_text supply [dict get $supply_edge excess] temperature [dict get $temperature_edge excess] \
            $what $line $unit]
        dict lappend added $axis $line
        if {$axis eq "supplies"} {
            set vdds [lsort -real [linsert $vdds end $line]]
        } else {
            set temps [lsort -real [linsert $temps end $line]]
        }
    }
}

# real benches

proc quince::proof::measure {kit process build vdds temps} {
    set written [quince::units::measure $kit $process $vdds $temps $build]
    set fit [quince::units::read_fit [dict get $written fit]]
    return [dict create grid [list $vdds $temps] driven [dict get $fit rows driven rise]]
}

proc quince::proof::fitted {kit process build fit vdd temp} {
    return [quince::units::fitted $kit $process $vdd $temp [dict get $fit grid] $build]
}

# the fit's driven rows are asked for, so the direct table has every row
# that the fit has
proc quince::proof::direct {kit process build fit vdd temp} {
    return [quince::units::efforts $kit $process $vdd $temp $build [dict get $fit driven]]
}

proc quince::proof::say {text} {
    puts stderr "quince: unit grid proof, $text"
    flush stderr
}

# Digest of the unit decks' inputs at the grid's first point: the decks
# that need no earlier run (leakage, the unloaded and one-load benches of
# both edges, Vm, the gate-loaded benches of more loads) and an effort deck
# of each table and edge with a fixed gate charge, in the engine's key form
# without paths.
proc quince::proof::digest {kit process vdds temps {build build}} {
    variable placeholder_qg
    set context [quince::units::context $kit $process [lindex $vdds 0] [lindex $temps 0] $build]
    set slews [quince::units::slews $kit]
    set table_slews [quince::units::table_slews $slews]
    set currents [quince::sweep::leak_currents $context]
    set jobs [list [quince::sweep::leak_job $context]]
    foreach loads {0 1} {
        foreach edge {rise fall} {
            lappend jobs [quince::units::bench_job $context $edge $loads $slews]
        }
    }
    lappend jobs [quince::units::vm_job $context]
    dict for {key job} [quince::units::gate_jobs $context $slews $table_slews] {
        if {[lindex $key 1] > 1} {
            lappend jobs $job
        }
    }
    foreach driven {0 1} {
        set points {}
        foreach slew $table_slews {
            foreach effort $quince::units::efforts {
                if {$driven || $effort != 0} {
                    lappend points [list $slew $effort]
                }
            }
        }
        foreach edge {rise fall} {
            lappend jobs [quince::units::effort_job $context $edge $points $placeholder_qg $currents $driven]
        }
    }
    set text ""
    foreach job $jobs {
        append text [quince::engine::key_text [dict get $job deck] [pwd] 1]
    }
    return [quince::engine::sha256 $text]
}

# proof file

proc quince::proof::file_text {proof} {
    set lines [list "# Proven unit grid of [dict get $proof kit] at process [dict get $proof process]," \
        "# generated by [dict get $proof generator] at commit [dict get $proof commit], [dict get $proof date]." \
        "# Regenerate it with make grids rather than editing it." \
        "# Times are in ps, charges in fC and slews in ns. A cell's edge is the output edge of" \
        "# its table, and the input edge of a gate charge or of the ramp's travel to Vm." ""]
    foreach key {kit process generator commit date} {
        lappend lines [list $key [dict get $proof $key]]
    }
    foreach key {start added} {
        lappend lines "$key \{"
        foreach axis {supplies temperatures} {
            lappend lines "    [list $axis [dict get $proof $key $axis]]"
        }
        lappend lines "\}"
    }
    foreach key {supplies temperatures} {
        lappend lines [list $key [dict get $proof $key]]
    }
    lappend lines "bounds \{"
    dict for {name value} [dict get $proof bounds] {
        lappend lines "    [list $name $value]"
    }
    lappend lines "\}" "cells \{"
    foreach cell [dict get $proof cells] {
        lappend lines "    [list $cell]"
    }
    lappend lines "\}"
    foreach key {rounds runs ngspice_seconds wall_seconds digest} {
        lappend lines [list $key [dict get $proof $key]]
    }
    return [join $lines \n]\n
}

proc quince::proof::axis_lines {path name values} {
    if {[catch {llength $values} count] || $count < 3} {
        quince::fail "$path has fewer than three $name lines"
    }
    set previous ""
    foreach value $values {
        quince::measure::number $value "$path: a $name line"
        if {$previous ne "" && $value <= $previous} {
            quince::fail "$path: the $name lines do not increase at $value"
        }
        set previous $value
    }
}

proc quince::proof::same_lines {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-9 * max(1.0, abs($b))} {
            return 0
        }
    }
    return 1
}

# A proof file as a dict. Its lines must be numbers that increase, the
# proven lines the starting ones with the added ones, every cell within
# its bound and the digest a sha256.
proc quince::proof::load {path} {
    variable keys
    if {![file isfile $path]} {
        quince::fail "no unit grid proof at $path (run make grids)"
    }
    set text [join [lmap line [split [quince::read_file $path] \n] {
        expr {[string match #* [string trimleft $line]] ? [continue] : $line}
    }] \n]
    if {[catch {dict size $text}] || [catch {dict create {*}$text} proof]} {
        quince::fail "$path is not a unit grid proof"
    }
    foreach key $keys {
        if {![dict exists $proof $key]} {
            quince::fail "$path has no $key"
        }
    }
    foreach key {start added} {
        foreach axis {supplies temperatures} {
            if {[catch {dict exists [dict get $proof $key] $axis} present] || !$present} {
                quince::fail "$path: $key has no $axis"
            }
        }
    }
    foreach axis {supplies temperatures} what {supply temperature} {
        axis_lines $path "starting $what" [dict get $proof start $axis]
        axis_lines $path "proven $what" [dict get $proof $axis]
        foreach value [dict get $proof added $axis] {
            quince::measure::number $value "$path: an added $what line"
        }
        set expected [lsort -real [concat [dict get $proof start $axis] [dict get $proof added $axis]]]
        if {![same_lines $expected [dict get $proof $axis]]} {
            quince::fail "$path: the proven $what lines are not the starting ones with the added ones"
        }
    }
    if {![regexp {^[0-9a-f]{64}$} [dict get $proof digest]]} {
        quince::fail "$path has no sha256 digest"
    }
    set count [expr {([llength [dict get $proof supplies]] - 1) * ([llength [dict get $proof temperatures]] - 1)}]
    if {[catch {llength [dict get $proof cells]} found] || $found != $count} {
        quince::fail "$path holds [expr {[string is integer -strict $found] ? $found : "no list of"}] cells for a grid of $count"
    }
    foreach cell [dict get $proof cells] {
        foreach key {supplies temperatures excess figure} {
            if {[catch {dict exists $cell $key} present] || !$present} {
                quince::fail "$path: a cell has no $key"
            }
        }
        set excess [dict get $cell excess]
        quince::measure::number $excess "$path: a cell's excess"
        if {$excess > 1.0} {
            quince::fail "$path records the cell of [cell_text $cell] past its bound ([format %.4f $excess])"
        }
    }
    return $proof
}

# The CI grid's lines from the kit's proof file. The file must be proven
# from the kit's CI lines and on the unit decks' inputs as they are now.
# The current digest is kept for the life of the command.
proc quince::proof::lines {kit {build build}} {
    variable digests
    set path [path $kit]
    set proof [load $path]
    if {[dict get $proof kit] ne $kit} {
        quince::fail "$path holds the unit grid proof of [dict get $proof kit], not of $kit"
    }
    lassign [start $kit] vdds temps
    if {![same_lines [dict get $proof start supplies] $vdds] || ![same_lines [dict get $proof start temperatures] $temps]} {
        quince::fail "$path was proven from [join [dict get $proof start supplies]] V by [join [dict get $proof start temperatures]] C, not from the CI lines of $kit, [join $vdds] V by [join $temps] C (run make grids)"
    }
    set key [list $kit [dict get $proof process] $vdds $temps [file normalize $build]]
    if {![dict exists $digests $key]} {
        dict set digests $key [digest $kit [dict get $proof process] $vdds $temps $build]
    }
    if {[dict get $digests $key] ne [dict get $proof digest]} {
        quince::fail "$path was proven on other inputs than the unit decks read now (run make grids)"
    }
    return [quince::units::grid_axes [dict get $proof supplies] [dict get $proof temperatures]]
}

# one line for quince grids: the proven lines and the worst cell
proc quince::proof::summary {kit {build build}} {
    lassign [lines $kit $build] vdds temps
    set proof [load [path $kit]]
    set worst ""
    foreach cell [dict get $proof cells] {
        if {$worst eq "" || [dict get $cell excess] > [dict get $worst excess]} {
            set worst $cell
        }
    }
    set added [concat [lmap vdd [dict get $proof added supplies] {string cat $vdd " V"}] \
        [lmap temp [dict get $proof added temperatures] {string cat $temp " C"}]]
    set figure [dict get $worst figure]
    foreach key {edge slew effort} {
        set $key [expr {[dict exists $worst $key] ? [dict get $worst $key] : ""}]
    }
    return [format "unit grid of %s: %d supplies by %d temperatures (%s V by %s C), %s, worst cell %s at %.3f of its bound (%s)" \
        $kit [llength $vdds] [llength $temps] [join $vdds] [join $temps] \
        [expr {[llength $added] ? "lines added at [join $added {, }]" : "no line added"}] \
        [cell_text $worst] [dict get $worst excess] [place $figure $edge $slew $effort]]
}

proc quince::proof::record {cell} {
    set record [dict create supplies [dict get $cell supplies] temperatures [dict get $cell temperatures] \
        excess [format %.4f [dict get $cell excess]] figure [dict get $cell figure] edge [dict get $cell edge]]
    dict set record slew [expr {[dict get $cell slew] eq "" ? "" : [format %.6g [expr {[dict get $cell slew] * 1e9}]]}]
    dict set record effort [dict get $cell effort]
    set scale [dict get {ps 1e12 fC 1e15} [dict get $cell unit]]
    foreach name {fitted measured} {
        dict set record $name [format %.6g [expr {[dict get $cell $name] * $scale}]]
    }
    dict set record unit [dict get $cell unit]
    return $record
}

proc quince::command::prove {argv} {
    set options [quince::options $argv {kit "" jobs 2 cache build/cache} {kit}]
    quince::kits::simulated [dict get $options kit]
    quince::engine::from_options $options
    set kit [dict get $options kit]
    set nominal [quince::kits::get $kit nominal]
    set process [dict get $nominal process]
    set started [clock milliseconds]
    set before [quince::engine::statistics]
    set target [quince::proof::path $kit]
    quince::writable [file dirname $target]
    quince::writable [file join build units $kit]

    set bound [quince::proof::charge_bound $kit]
    lassign [quince::proof::start $kit] vdds temps
    set judge [quince::proof::judge $kit $process [lindex $vdds 0] [lindex $temps 0] $bound]
    set commands [dict create measure [list quince::proof::measure $kit $process build] \
        fitted [list quince::proof::fitted $kit $process build] direct [list quince::proof::direct $kit $process build] \
        log quince::proof::say]
    set result [quince::proof::prove $vdds $temps $judge $commands]
    set digest [quince::proof::digest $kit $process $vdds $temps]

    set after [quince::engine::statistics]
    set bounds [dict create percent [dict get $judge percent] floor_ps [format %.6g [expr {[dict get $judge floor] * 1e12}]] \
        charge_fC [format %.4f [expr {[dict get $bound charge] * 1e15}]] energy_fJ [dict get $bound energy] \
        vdd [dict get $bound vdd] chain_cell [dict get $bound cell] chain_size [format %.6g [dict get $bound size]] \
        travel_slew_ns [format %.6g [expr {[dict get $judge travel_slew] * 1e9}]]]
    set proof [dict create kit $kit process $process generator "quince prove (lib/quince/proof.tcl)" \
        commit [quince::scale::commit] date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] \
        start [dict create supplies $vdds temperatures $temps] added [dict get $result added] \
        supplies [dict get $result supplies] temperatures [dict get $result temperatures] bounds $bounds \
        cells [lmap cell [dict get $result cells] {quince::proof::record $cell}] rounds [dict get $result rounds] \
        runs [expr {[dict get $after points] - [dict get $before points]}] \
        ngspice_seconds [format %.0f [expr {[dict get $after seconds] - [dict get $before seconds]}]] \
        wall_seconds [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] digest $digest]
    quince::write_file $target [quince::proof::file_text $proof]
    return "wrote [quince::display_path $target]: [quince::proof::summary $kit] ([quince::engine::summary], [dict get $proof wall_seconds] s wall)"
}
