package require json

namespace eval quince::report {
    # Energy Optimization of Tapered Buffers, section 5, Tables 1 and 2, and
    # the tfri of Fig. 7
    variable paper {
        Wp 1.2e-6 Wn 0.4e-6 VDD 3.6 Qi 12.25e-15 Qe1 9.72e-15 tfri 47.6e-12 tfre1 40.2e-12
    }
}

proc quince::report::run_line {target} {
    return "`$target` at commit [quince::scale::commit], [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
}

# a time in the library's own time unit, in ps
proc quince::report::picoseconds {header value} {
    return [expr {$value * [quince::sweep::unit_scale [dict get $header time_unit] time] * 1e12}]
}

proc quince::report::mean {row name} {
    return [expr {([dict get $row ${name}_rise] + [dict get $row ${name}_fall]) / 2.0}]
}

# the paper's Table 2 quantities beside the kit's unit inverter at its
# nominal corner, with the input straight from a ramp and through a unit
# inverter, at the first slew of the grid
proc quince::report::units {kit} {
    variable paper
    set nominal [quince::kits::get $kit nominal]
    set process [dict get $nominal process]
    set vdd [dict get $nominal vdd]
    set temp [dict get $nominal temp]
    set slew [lindex [quince::units::slews $kit] 0]
    set ramp [lindex [quince::units::point $kit $process $vdd $temp [list $slew]] 0]
    set driven [lindex [quince::units::point $kit $process $vdd $temp [list $slew] build 1] 0]
    set chain [quince::discover::chain $kit [quince::kits::get $kit unit] [quince::kits::netlist $kit [quince::kits::get $kit unit]]]
    set stage [lindex [dict get $chain stages] 0]

    set lines {}
    set header [quince::liberty::header [quince::liberty::read [quince::kits::liberty $kit [quince::kits::nominal $kit]]]]
    set ramp_ps [format %.4g [picoseconds $header $slew]]
    lappend lines "| quantity | paper, 0.35 um | $kit [quince::kits::get $kit unit] driven through a unit inverter from a $ramp_ps ps ramp | the same, driven by the ramp |"
    lappend lines "|---|---|---|---|"
    lappend lines [format "| Wp, Wn (um) | %.2f, %.2f | %.2f, %.2f | |" [expr {[dict get $paper Wp] * 1e6}] \
        [expr {[dict get $paper Wn] * 1e6}] [dict get $stage wp] [dict get $stage wn]]
    lappend lines [format "| VDD (V) | %.2f | %.2f | |" [dict get $paper VDD] $vdd]
    foreach {name scale unit} {Qi 1e15 fC Qe1 1e15 fC} {
        lappend lines [format "| %s (%s, per cycle) | %.2f | %.2f | %.2f |" $name $unit \
            [expr {[dict get $paper $name] * $scale}] [expr {[dict get $driven $name] * $scale}] \
            [expr {[dict get $ramp $name] * $scale}]]
    }
    foreach name {tfri tfre1} {
        lappend lines [format "| %s (ps, mean of rise and fall) | %.1f | %.1f | %.1f |" $name \
            [expr {[dict get $paper $name] * 1e12}] [expr {[mean $driven $name] * 1e12}] \
            [expr {[mean $ramp $name] * 1e12}]]
    }
    foreach name {tfri tfre1 tdi tde1} {
        foreach edge {rise fall} {
            lappend lines [format "| %s, output %s (ps) | | %.1f | %.1f |" $name $edge \
                [expr {[dict get $driven ${name}_$edge] * 1e12}] [expr {[dict get $ramp ${name}_$edge] * 1e12}]]
        }
    }
    lappend lines [format "| Vm (V) | | %.4f | |" [dict get $ramp Vm]]
    return [join $lines \n]
}

# the kit median and the worst arc error from signoff's own report
proc quince::report::signoff {path {median required}} {
    if {![file exists $path]} {
        quince::fail "no signoff report at $path (run make signoff first)"
    }
    set report [json::json2dict [quince::read_file $path]]
    set lines {}
    lappend lines "signoff's verdict on this run was [dict get $report verdict]."
    set figures [dict get $report figures]
    set medians [dict filter $figures key *median*]
    if {$median eq "required" && ![dict size $medians]} {
        quince::fail "$path gives no kit median figure"
    }
    if {[dict size $medians]} {
        lappend lines "" "| figure | value |" "|---|---|"
        dict for {name value} $medians {
            lappend lines [format "| %s | %.2f %% |" $name $value]
        }
    } else {
        lappend lines "" "The kit ships no table at these corners, so signoff gives no kit median there."
    }
    if {[dict exists $report checks reference items]} {
        foreach item [dict get $report checks reference items] {
            lappend lines "" "signoff's reference item [dict get $item name]: [dict get $item text]."
        }
    }
    set worst {}
    set judged 0
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            continue
        }
        incr judged
        set table [dict get $item table_ps]
        foreach simulated [dict get $item ngspice_ps] {
            set error [expr {100.0 * ($table - $simulated) / abs($simulated)}]
            if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
                set worst [dict create error $error name [dict get $item name] table $table ngspice $simulated]
            }
        }
    }
    if {$worst eq ""} {
        quince::fail "$path has no arcs item with table and ngspice figures"
    }
    lappend lines "" [format "The worst arc error of the %d delay and slew items is %+.2f %% (%s: table %.2f ps, ngspice %.2f ps)." \
        $judged [dict get $worst error] [dict get $worst name] [dict get $worst table] [dict get $worst ngspice]]
    return [join $lines \n]
}

# The record that make check keeps: a run line (commit, date, start in
# seconds, ngspice workers) and then, for each part, its wall time, exit,
# ngspice runs and ngspice seconds summed over the workers.
proc quince::report::record {path} {
    set lines [split [string trim [quince::read_file $path]] \n]
    set first [split [lindex $lines 0] \t]
    if {[llength $first] ni {4 5} || [lindex $first 0] ne "run" || ![string is integer -strict [lindex $first 3]]
            || ![regexp {^\d{4}-\d{2}-\d{2}$} [lindex $first 2]]} {
        quince::fail "$path: the first line is not the run's commit, date, start and workers"
    }
    if {[llength $first] == 4} {
        quince::fail "$path: the run line gives no count of ngspice workers, so the CI budget cannot be stated (run make check again)"
    }
    if {![regexp {^[1-9][0-9]*$} [lindex $first 4]]} {
        quince::fail "$path: the run's count of ngspice workers is not a whole number above zero: '[lindex $first 4]'"
    }
    set parts {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != 5 || ![string is integer -strict [lindex $fields 1]]
                || ![string is integer -strict [lindex $fields 3]] || ![string is integer -strict [lindex $fields 4]]} {
            quince::fail "$path: cannot read '$line'"
        }
        lappend parts $fields
    }
    if {![llength $parts]} {
        quince::fail "$path holds no part"
    }
    lassign $first - commit date start workers
    return [dict create commit $commit date $date start $start workers $workers parts $parts]
}

proc quince::report::made_by {record} {
    return "`make check` at commit [dict get $record commit], [dict get $record date]"
}

# how the CI budget's figures were taken, for the run's count of workers
proc quince::report::budget {record} {
    set workers [dict get $record workers]
    set count [expr {$workers <= 9 ? [lindex {zero one two three four five six seven eight nine} $workers] : $workers}]
    set text "Wall time of each part of [made_by $record], "
    if {$workers == 1} {
        append text "with one ngspice worker. The ngspice runs and seconds are Quince's own.\
            Where the worker is kept busy, a part's Tcl time is its wall time less its ngspice seconds."
    } else {
        append text "with $count ngspice workers. The ngspice runs and seconds are Quince's own, summed over the $count workers.\
            Where every worker is kept busy, a part's Tcl time is its wall time less its ngspice seconds divided by $count."
    }
    append text " signoff's own simulations are not counted, and the signoff part's runs are those of its fault builds."
    return $text
}

# wall time, ngspice runs and ngspice seconds of each part of make check
proc quince::report::parts {record} {
    set lines [list "| part | wall time (s) | ngspice runs | ngspice (s) | exit |" "|---|---|---|---|---|"]
    set total 0
    set runs 0
    set simulated 0
    foreach part [dict get $record parts] {
        lassign $part name seconds status count ngspice
        lappend lines "| $name | $seconds | $count | $ngspice | $status |"
        incr total $seconds
        incr runs $count
        incr simulated $ngspice
    }
    lappend lines "| all | $total | $runs | $simulated | |"
    return [join $lines \n]
}

# signoff's report must come from the make check that the record names
proc quince::report::same_run {record path} {
    if {![file exists $path]} {
        quince::fail "no signoff report at $path (run make check first)"
    }
    if {[file mtime $path] < [dict get $record start]} {
        quince::fail "$path is older than the make check of [dict get $record commit], so no figure of it can name that run"
    }
    if {"signoff" ni [lmap part [dict get $record parts] {lindex $part 0}]} {
        quince::fail "the make check of [dict get $record commit] has no signoff part"
    }
}

# The chain playback of one scaled corner: the scaled tables, the model
# alone and the model with equation (7)'s line, each against ngspice.
proc quince::report::playback {record path} {
    if {![file exists $path]} {
        quince::fail "no chain playback at $path (run make gates first)"
    }
    if {[file mtime $path] < [dict get $record start]} {
        quince::fail "$path is older than the make check of [dict get $record commit], so no figure of it can name that run"
    }
    set lines [split [string trim [quince::read_file $path]] \n]
    set header [split [lindex $lines 0] \t]
    set wanted {cell table slew_ps load_ff ngspice_ps scaled_ps model_alone_ps line_scaled_ps scaled_pct model_alone_pct line_scaled_pct}
    if {$header ne $wanted} {
        quince::fail "$path: unexpected columns"
    }
    set count 0
    set summary {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $wanted]} {
            quince::fail "$path: cannot read '$line'"
        }
        set row [dict create {*}[concat {*}[lmap name $wanted value $fields {list $name $value}]]]
        incr count
        foreach {kind column} {scaled scaled_ps line line_scaled_ps alone model_alone_ps} {
            set value [quince::measure::number [dict get $row $column] "$path $column"]
            set measured [quince::measure::number [dict get $row ngspice_ps] "$path ngspice_ps"]
            set percent [expr {100.0 * ($value - $measured) / abs($measured)}]
            set picoseconds [expr {abs($value - $measured)}]
            set miss [expr {abs($percent) > 5.0 && $picoseconds > 2.0}]
            if {![dict exists $summary $kind]} {
                dict set summary $kind [dict create misses 0 worst 0.0 where ""]
            }
            dict set summary $kind misses [expr {[dict get $summary $kind misses] + $miss}]
            if {abs($percent) > abs([dict get $summary $kind worst])} {
                dict set summary $kind worst $percent
                dict set summary $kind where "[dict get $row cell] [dict get $row table] at [dict get $row slew_ps] ps, [dict get $row load_ff] fF"
            }
        }
    }
    if {!$count} {
        quince::fail "$path holds no point"
    }
    set result [list "| model | points missing 5 % or 2 ps | worst error | where |" "|---|---|---|---|"]
    foreach {kind label} {scaled "scaled from the anchor with effort tables" line "scaled, with equation (7)'s line in place of the effort tables" alone "the model alone, no anchor"} {
        lappend result [format "| %s | %d of %d | %+.2f %% | %s |" $label [dict get $summary $kind misses] $count \
            [dict get $summary $kind worst] [dict get $summary $kind where]]
    }
    return [join $result \n]
}

# the proven grid of each cell, and the runs a kept point of the library part
proc quince::report::grids {kit cells record} {
    set lines [list "| cell | arc | points | recorded worst midpoint |" "|---|---|---|---|"]
    set kept 0
    foreach cell $cells {
        set grid [quince::grids::read [quince::grids::path $kit $cell]]
        foreach arc [dict get $grid arcs] {
            set count [expr {[llength [dict get $arc index_1]] * [llength [dict get $arc index_2]]}]
            incr kept [expr {2 * $count}]
            lassign [quince::grids::misses $arc] miss worst where
            lappend lines [format "| %s | %s-%s%s | %d x %d | %.2f %% (%s) |" $cell [dict get $arc input] [dict get $arc output] \
                [expr {[dict get $arc when] eq "" ? "" : " when [dict get $arc when]"}] \
                [llength [dict get $arc index_1]] [llength [dict get $arc index_2]] \
                [expr {$worst * $quince::sweep::refine_percent}] $where]
        }
    }
    set runs ""
    foreach part [dict get $record parts] {
        if {[string match "extraction and library*" [lindex $part 0]]} {
            set runs [lindex $part 3]
        }
    }
    if {$runs eq ""} {
        quince::fail "the make check of [dict get $record commit] has no library part"
    }
    lappend lines "" [format "The grids hold %d kept table points (each point and edge of every arc), and a sweep on them runs ngspice once for each. The library part ran %d runs; the tests part runs most of the same sweeps first, through the cache that both share, so that count is not the sweeps' cost, which %s measures from an empty cache." \
        $kept $runs "`make bench`"]
    return [join $lines \n]
}

# the unit fit playback lines that quince gates printed at a corner
proc quince::report::unit_playback {record path} {
    if {![file exists $path] || [file mtime $path] < [dict get $record start]} {
        quince::fail "no gates output of the make check of [dict get $record commit] at $path"
    }
    set lines [lmap line [split [quince::read_file $path] \n] {
        expr {[regexp {^(pass|MISS) +unit fit } $line] ? "- [string trim $line]" : [continue]}
    }]
    if {![llength $lines]} {
        quince::fail "$path holds no unit fit playback"
    }
    return [join $lines \n]
}

# the chain energy gate of one scaled corner, worst error a rule
proc quince::report::energy {record path} {
    if {![file exists $path]} {
        quince::fail "no chain energy gate at $path (run make gates first)"
    }
    if {[file mtime $path] < [dict get $record start]} {
        quince::fail "$path is older than the make check of [dict get $record commit], so no figure of it can name that run"
    }
    set lines [lmap line [split [string trim [quince::read_file $path]] \n] {
        expr {[string match #* $line] ? [continue] : $line}
    }]
    set header [split [lindex $lines 0] \t]
    foreach column {cell table scaled_err_fj internal_ratio_err_fj whole_ratio_err_fj line_err_fj verdict} {
        if {$column ni $header} {
            quince::fail "$path has no column $column"
        }
    }
    set worst [dict create scaled 0.0 ratio 0.0 whole 0.0 line 0.0]
    set count 0
    set misses 0
    foreach line [lrange $lines 1 end] {
        set row [dict create {*}[concat {*}[lmap name $header value [split $line \t] {list $name $value}]]]
        incr count
        if {[dict get $row verdict] ne "pass"} {
            incr misses
        }
        foreach {kind column} {scaled scaled_err_fj ratio internal_ratio_err_fj whole whole_ratio_err_fj line line_err_fj} {
            # a rule with no figure at a point (the anchor's model energy not above zero)
            set value [dict get $row $column]
            if {$value in {none -}} {
                continue
            }
            quince::measure::number $value "$path $column"
            if {abs($value) > abs([dict get $worst $kind])} {
                dict set worst $kind $value
            }
        }
    }
    if {!$count} {
        quince::fail "$path holds no point"
    }
    return [format "%d points, %d past the bound. Worst error: %+.2f fJ scaled by the model's change in internal energy, %+.2f fJ by the ratio of internal energies, %+.2f fJ by the whole-energy ratio, %+.2f fJ by the lines of Qi and Qe1." \
        $count $misses [dict get $worst scaled] [dict get $worst ratio] [dict get $worst whole] [dict get $worst line]]
}

# The review cases of tests/review.test, one row for each case and table:
# the model's misses and worst point before a fallback, and the written
# table's worst point after it.
proc quince::report::review {record path} {
    if {![file exists $path] || [file mtime $path] < [dict get $record start]} {
        quince::fail "no review cases of the make check of [dict get $record commit] at $path"
    }
    set lines [split [string trim [quince::read_file $path]] \n]
    set header [split [lindex $lines 0] \t]
    set columns {case cell corner figure point model written direct unit model_excess written_excess}
    foreach column $columns {
        if {$column ni $header} {
            quince::fail "$path has no column $column"
        }
    }
    set groups {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            quince::fail "$path: a row of [llength $fields] fields under a header of [llength $header]: $line"
        }
        set row [dict create {*}[concat {*}[lmap name $header value $fields {list $name $value}]]]
        foreach column {model written direct model_excess written_excess} {
            quince::measure::number [dict get $row $column] "$path $column"
        }
        dict lappend groups [list [dict get $row case] [dict get $row cell] [dict get $row corner] [dict get $row figure]] $row
    }
    if {![dict size $groups]} {
        quince::fail "$path holds no case"
    }
    set text "| case | cell | corner | table | points | model past the bound | model's worst point: model against ngspice | written worst, of the bound |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    dict for {key rows} $groups {
        lassign $key case cell corner figure
        set worst ""
        set written_worst 0.0
        set misses 0
        foreach row $rows {
            if {[dict get $row model_excess] > 1.0} {
                incr misses
            }
            if {$worst eq "" || [dict get $row model_excess] > [dict get $worst model_excess]} {
                set worst $row
            }
            set written_worst [expr {max($written_worst, [dict get $row written_excess])}]
        }
        append text [format "| %s | %s | %s | %s | %d | %d | %s: %s against %s %s (%s of the bound) | %.3f |\n" \
            $case $cell $corner $figure [llength $rows] $misses [dict get $worst point] [dict get $worst model] \
            [dict get $worst direct] [dict get $worst unit] [dict get $worst model_excess] $written_worst]
    }
    return $text
}

proc quince::command::report {argv} {
    set options [quince::options $argv {kit "" signoff "" scaled "" corners "" cells "" inversion "" units "" review "" parts "" jobs 2 cache build/cache} {kit signoff parts}]
    quince::kits::simulated [dict get $options kit]
    quince::engine::from_options $options
    set kit [dict get $options kit]
    set record [quince::report::record [dict get $options parts]]
    quince::report::same_run $record [dict get $options signoff]
    set text "# $kit\n\n"
    append text "This file is generated by `make report` (lib/quince/report.tcl); edit the generator, not the file.\n\n"
    append text "## Unit inverter at the nominal corner\n\n"
    append text "Figures from the unit benches (`decks/unit.sp`) run by [quince::report::run_line {make report}]. The paper's tfri is that of its Fig. 7, and its single fall-rise times stand beside the mean of the rise and fall figures.\n\n"
    append text [quince::report::units $kit] \n\n
    append text "## Liberty at the nominal corner\n\n"
    append text "Figures from signoff's report of its run in [quince::report::made_by $record].\n\n"
    append text [quince::report::signoff [dict get $options signoff]] \n\n
    if {[dict get $options scaled] ne ""} {
        quince::report::same_run $record [dict get $options scaled]
        append text "## Scaled corners\n\n"
        append text "The chain cells at these corners are scaled from the nominal corner's tables by the tapered-buffer model, and only their leakage and the self-check's points are simulated there, while the other cells are swept there directly. signoff's report of its run in [quince::report::made_by $record]:\n\n"
        append text [quince::report::signoff [dict get $options scaled] none] \n\n
        foreach corner [dict get $options corners] {
            append text "### Chain playback at $corner\n\n"
            append text "Each scaled table against direct ngspice runs at its grid corners, its middle point, the largest slew at the middle load, the midpoints of its last interval in both axes and the anchor refinement's worst midpoints, from `quince gates` in [quince::report::made_by $record]. The model alone and the model with equation (7)'s line are the two steps of the model's own error.\n\n"
            append text [quince::report::playback $record [file join build gates playback-$corner.tsv]] \n\n
            append text "The unit fit playback at $corner, fitted unit figures against direct unit benches there, from the same run:\n\n"
            append text [quince::report::unit_playback $record [file join build gates gates-$corner.txt]] \n\n
            append text "The chain energy gate at $corner, from the same run: "
            append text [quince::report::energy $record [file join build gates energy-$corner.tsv]] \n\n
        }
    }
    if {[dict get $options review] ne ""} {
        append text "## Review cases\n\n"
        append text "Chain cells that review runs scaled to corners CI does not use, judged by `tests/review.test` in [quince::report::made_by $record] on the model before a fallback and on the written Liberty after it, against direct ngspice runs at the same points. A time misses past 5 % or 2 ps, an energy past 7 fJ. A model that misses is a listed miss on signoff/pending; a written table must pass.\n\n"
        append text [quince::report::review $record [dict get $options review]] \n
    }
    if {[dict get $options units] ne ""} {
        lassign [quince::units::grid_option $kit units [dict get $options units]] vdds temps
        set nominal [quince::kits::get $kit nominal]
        set path [quince::units::holdout_path $kit [dict get $nominal process] $vdds $temps [quince::units::slews $kit]]
        if {![file exists $path] || [file mtime $path] < [dict get $record start]} {
            quince::fail "no hold-out report of the make check of [dict get $record commit] at $path"
        }
        append text "## Unit fit\n\n"
        append text "The unit inverter on the CI grid ($vdds V by $temps C), refitted with each interior line left out, from `quince units` in [quince::report::made_by $record]. Each figure's worst error at the dropped points:\n\n```\n[string trim [quince::read_file $path]]\n```\n\n"
    }
    if {[dict get $options cells] ne ""} {
        append text "## Proven grids\n\n"
        append text "Each arc's grid as `make grids` proved it (grids/$kit/), and the runs of the library part of [quince::report::made_by $record].\n\n"
        append text [quince::report::grids $kit [dict get $options cells] $record] \n\n
    }
    if {[dict get $options inversion] ne ""} {
        set path [dict get $options inversion]
        if {![file exists $path] || [file mtime $path] < [dict get $record start]} {
            quince::fail "no inversion search of the make check of [dict get $record commit] at $path"
        }
        append text "## Temperature inversion\n\n"
        append text "`quince inversion -kit $kit` in [quince::report::made_by $record]:\n\n"
        append text "```\n[string trim [quince::read_file $path]]\n```\n\n"
    }
    append text "## CI budget\n\n"
    append text [quince::report::budget $record] \n\n
    append text [quince::report::parts $record] \n
    return $text
}
