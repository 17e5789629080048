namespace eval quince::bench {}

# wall time of one ngspice process on a deck that only loads the models
proc quince::bench::load_seconds {folder name models_line} {
    file mkdir $folder
    quince::write_file [file join $folder .spiceinit] $quince::engine::spiceinit
    quince::write_file [file join $folder $name.sp] "* model load, $name\n$models_line\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    set started [clock milliseconds]
    if {[catch {exec sh -c "cd [list $folder] && OMP_NUM_THREADS=1 ngspice -b $name.sp" 2>@1} output]} {
        quince::fail "model load bench $name failed: [lindex [split $output \n] end]"
    }
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Discovery of every named cell, netlist reads included, in this one
# process. It fails past a second a cell on average.
proc quince::bench::discovery {cells} {
    if {![llength $cells]} {
        quince::fail "no cells to discover"
    }
    set lines {}
    set started [clock milliseconds]
    foreach item $cells {
        if {![regexp {^([^:]+):(.+)$} $item -> kit cell]} {
            quince::fail "cell $item names no kit (write KIT:CELL)"
        }
        set before [clock milliseconds]
        set path [quince::kits::path $kit spice]
        quince::discover::logic $kit $cell $path
        quince::discover::chain $kit $cell $path
        lappend lines [format "discover %s %s: %.2f s" $kit $cell [expr {([clock milliseconds] - $before) / 1000.0}]]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    lappend lines [format "discovery of %d cells in one process: %.2f s, %.2f s a cell" \
        [llength $cells] $seconds [expr {$seconds / [llength $cells]}]]
    if {![quince::bench::in_budget $seconds [llength $cells]]} {
        quince::fail "[join $lines {; }], over a second a cell"
    }
    return [join $lines \n]
}

proc quince::bench::in_budget {seconds cells} {
    if {![string is double -strict $seconds] || ![string is integer -strict $cells] || $cells < 1} {
        quince::fail "cannot judge $seconds s for $cells cells"
    }
    return [expr {$seconds <= $cells}]
}

# ngspice seconds of whatever the script runs, from an empty cache
proc quince::bench::ngspice_seconds {script} {
    set before [dict get $quince::engine::statistics seconds]
    uplevel 1 $script
    return [expr {[dict get $quince::engine::statistics seconds] - $before}]
}

# The ngspice time of a scaled corner, its unit benches and effort tables
# and the chain cells' leakage operating points, against that of
# characterising the kit's chain cells directly there, in one run from an
# empty cache. The leakage runs before the direct sweeps, which would
# otherwise leave it in the cache, and after the unit benches, which have
# already run the unit inverter's leakage deck at the corner, so that only
# what scaling adds is counted.
proc quince::bench::scaling {kit vdd temp jobs cache} {
    if {[file exists $cache]} {
        quince::fail "the bench starts from an empty cache, and $cache exists"
    }
    quince::engine::configure -jobs $jobs -cache $cache
    set process [dict get [quince::kits::get $kit nominal] process]
    set cells [concat [quince::kits::get $kit unit] [quince::kits::get $kit chains]]
    set units [ngspice_seconds {
        quince::units::point $kit $process $vdd $temp [quince::units::slews $kit]
        quince::units::efforts $kit $process $vdd $temp
    }]
    set leakage [ngspice_seconds {
        foreach cell $cells {
            quince::sweep::leakage [dict get [quince::scale::arcs_and_path $kit $cell $process $vdd $temp "" build] context]
        }
    }]
    set check [ngspice_seconds {
        foreach cell $cells {
            check_runs $kit $cell $process $vdd $temp
        }
    }]
    set direct [ngspice_seconds {
        foreach cell $cells {
            quince::scale::characterise $kit $cell $process $vdd $temp "" build
        }
    }]
    if {$direct <= 0} {
        quince::fail "the direct characterisation ran no ngspice"
    }
    set lines {}
    lappend lines [format "ngspice time at %s V, %s C: %.0f s for the unit benches and effort tables, %.0f s to characterise %s directly, a ratio of %.2f %%" \
        $vdd $temp $units $direct [join $cells {, }] [expr {100.0 * $units / $direct}]]
    lappend lines [format "leakage operating points of the scaled cells at %s V, %s C: %.1f s more, %.2f %% of the direct time" \
        $vdd $temp $leakage [expr {100.0 * $leakage / $direct}]]
    lappend lines [format "self-check of the scaled cells at %s V, %s C: %.1f s more, %.2f %% of the direct time; with the unit benches and leakage %.2f %%" \
        $vdd $temp $check [expr {100.0 * $check / $direct}] [expr {100.0 * ($units + $leakage + $check) / $direct}]]
    return [join $lines \n]
}

# The self-check's direct runs of a chain cell at a corner. Its points
# depend on the proven grid's vectors and worst midpoints alone, so they
# are run here without the anchor sweep and the scaled values.
proc quince::bench::check_runs {kit cell process vdd temp} {
    set setup [quince::scale::arcs_and_path $kit $cell $process $vdd $temp "" build]
    set grid [quince::grids::read [quince::grids::path $kit $cell]]
    set arc [lindex [dict get $setup arcs] 0]
    set entry [quince::grids::arc $grid $arc]
    if {![dict size $entry]} {
        quince::fail "the proven grid of $cell holds no arc [quince::grids::arc_name $arc]"
    }
    set tables {}
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set tables $name [dict filter $entry key index_1 index_2]
    }
    set context [dict get $setup context]
    set worst [quince::gates::grid_midpoints [quince::grids::path $kit $cell]]
    foreach plan [list [quince::gates::playback_plan $tables $worst] [quince::gates::energy_plan $tables [dict get $context cap_scale]]] {
        quince::sweep::evaluate $context $arc [dict get $setup path] $quince::scale::chunk [lindex $plan 1]
    }
}

# Cache keys of the leakage and switching-threshold decks at every point
# of a grid, in this process: the first key, which reads and hashes every
# model file, and the mean of the others, which find them memoised.
proc quince::bench::keys {kit vdds temps} {
    set process [dict get [quince::kits::get $kit nominal] process]
    set decks {}
    foreach vdd $vdds {
        foreach temp $temps {
            set context [quince::units::context $kit $process $vdd $temp]
            lappend decks [dict get [quince::sweep::leak_job $context] deck] [dict get [quince::units::vm_job $context] deck]
        }
    }
    if {[llength $decks] < 2} {
        quince::fail "the key bench needs two decks or more"
    }
    set folder [file normalize [file join build run]]

    # reading a proven grid has already hashed the model files, so the
    # first key starts from empty memos
    set quince::engine::hashes {}
    set quince::engine::inclusions {}
    set started [clock microseconds]
    quince::engine::key [lindex $decks 0] $folder
    set first [expr {([clock microseconds] - $started) / 1000.0}]
    set started [clock microseconds]
    foreach deck [lrange $decks 1 end] {
        quince::engine::key $deck $folder
    }
    set rest [expr {([clock microseconds] - $started) / 1000.0 / ([llength $decks] - 1)}]
    set files [llength [quince::engine::includes [lindex $decks 0] $folder]]
    set lines [list [format "cache key of a deck on %s's %s models (%d files): %.0f ms for the first, %.1f ms a deck for the next %d, through %s" \
        $kit $process $files $first $rest [expr {[llength $decks] - 1}] \
        [expr {$sha2::accel(critcl) ? "tcllib's compiled sha256" : "one sha256sum process a hash"}]]]

    # one key text hashed both ways
    set text [quince::engine::key_text [lindex $decks 0] $folder]
    set accelerated $sha2::accel(critcl)
    set times {}
    foreach mode [expr {$accelerated ? {1 0} : {0}}] {
        set sha2::accel(critcl) $mode
        lappend times [expr {[lindex [time {quince::engine::sha256 $text} 20] 0] / 1000.0}]
    }
    set sha2::accel(critcl) $accelerated
    if {$accelerated} {
        lappend lines [format "a key text of %d bytes hashed in %.2f ms by tcllib's compiled sha256 and in %.2f ms by a sha256sum process" \
            [string length $text] {*}$times]
    } else {
        lappend lines [format "a key text of %d bytes hashed in %.2f ms by a sha256sum process; tcllib's compiled sha256 (tcllib-critcl) is not installed" \
            [string length $text] {*}$times]
    }
    return [join $lines \n]
}

# the run count that quince units left must be a whole zero
proc quince::bench::all_cached {counts} {
    if {![file exists $counts] || ![regexp {^units\t(\d+)\t[0-9.]+\n$} [quince::read_file $counts] -> runs]} {
        quince::fail "quince units in the bench left no run count in $counts"
    }
    if {$runs > 0} {
        quince::fail "quince units ran ngspice $runs times in the bench, so not every deck was cached (run make units first)"
    }
}

# Wall time of quince units on a grid in a process of its own, which must
# find every deck in the cache (make bench runs make units first). A named
# grid is passed on by name, as make units runs it.
proc quince::bench::cached_units {kit grid vdds temps cache} {
    set counts [file normalize [file join build bench units-runs.tsv]]
    file mkdir [file dirname $counts]
    file delete $counts
    set how [expr {$grid in {ci release} ? [list -grid $grid] : [list -vdd $vdds -temp $temps]}]
    set command [list [info nameofexecutable] [file join [quince::root] bin quince] units -kit $kit \
        {*}$how -cache $cache]
    set started [clock milliseconds]
    if {[catch {exec env QUINCE_RUNS=$counts {*}$command 2>@1} output]} {
        quince::fail "quince units failed in the bench: [lindex [split [string trim $output] \n] end]"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    all_cached $counts
    return [format "quince units -kit %s on %s V by %s C with every deck cached: %.1f s, no ngspice run" \
        $kit $vdds $temps $seconds]
}

proc quince::command::bench {argv} {
    set options [quince::options $argv {kit "" cell "" discover "" scaled "" keys "" units "" jobs 2 cache build/bench/cache lib build/bench}]
    if {[dict get $options discover] ne ""} {
        return [quince::bench::discovery [dict get $options discover]]
    }
    if {[dict get $options kit] eq ""} {
        quince::fail "option -kit is required"
    }
    quince::kits::simulated [dict get $options kit]
    foreach mode {keys units} {
        set grid [dict get $options $mode]
        if {$grid eq ""} {
            continue
        }
        lassign [quince::units::grid_option [dict get $options kit] $mode $grid] vdds temps
        if {$mode eq "keys"} {
            return [quince::bench::keys [dict get $options kit] $vdds $temps]
        }
        return [quince::bench::cached_units [dict get $options kit] $grid $vdds $temps [dict get $options cache]]
    }
    if {[dict get $options scaled] ne ""} {
        lassign [dict get $options scaled] vdd temp
        return [quince::bench::scaling [dict get $options kit] $vdd $temp [dict get $options jobs] [dict get $options cache]]
    }
    if {[dict get $options cell] eq ""} {
        quince::fail "option -cell is required"
    }
    set kit [dict get $options kit]
    set cell [dict get $options cell]
    set nominal [quince::kits::get $kit nominal]
    set process [dict get $nominal process]
    set folder [file join build bench models]
    set library [quince::kits::path $kit models]
    set section [quince::kits::section $kit $process]
    set lines {}
    lappend lines [format "model load through .lib %s: %.2f s" $section \
        [quince::bench::load_seconds $folder library ".lib \"$library\" $section"]]
    lappend lines [format "model load through the prepared includes: %.2f s" \
        [quince::bench::load_seconds $folder includes ".include \"[quince::kits::models $kit $process]\""]]

    if {[file exists [dict get $options cache]]} {
        quince::fail "the bench starts from an empty cache, and [dict get $options cache] exists"
    }
    # the sweep on the proven grid, then an inline refinement, each from an empty cache
    set figures {}
    foreach mode {grid refine} cache [list [dict get $options cache] [dict get $options cache]-refine] {
        if {[file exists $cache]} {
            quince::fail "the bench starts from an empty cache, and $cache exists"
        }
        quince::engine::configure -jobs [dict get $options jobs] -cache $cache
        set before [dict get $quince::engine::statistics points]
        set started [clock milliseconds]
        quince::scale::characterise $kit $cell $process [dict get $nominal vdd] [dict get $nominal temp] "" build $mode
        dict set figures $mode [list [expr {[dict get $quince::engine::statistics points] - $before}] \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
        lappend lines [format "%s of %s on %d workers: %d ngspice runs, %.0f s" \
            [dict get {grid "sweep on the proven grid" refine "inline refinement"} $mode] $cell \
            [dict get $options jobs] {*}[dict get $figures $mode]]
    }
    lassign [dict get $figures grid] grid_runs grid_seconds
    lassign [dict get $figures refine] refine_runs refine_seconds
    lappend lines [format "proven grid against inline refinement: %.2f of the runs, %.2f of the wall time" \
        [expr {double($grid_runs) / $refine_runs}] [expr {$grid_seconds / $refine_seconds}]]
    return [join $lines \n]
}
