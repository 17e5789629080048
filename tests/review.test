package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

# The chain cells that review runs scaled to corners CI does not use, each
# judged on the model before a fallback and on the Liberty that quince
# scale then writes, against direct runs at the same points. The figures
# go to build/review/cases.tsv for the report.
namespace eval review_test {
    variable top [quince::root]
    variable build [file join $top build]
    variable lib [file join $build review]
    variable figures [file join $lib cases.tsv]
    variable results {}
    variable written {}
    foreach name {sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__inv_1} {
        if {![file exists [file join $build extracted $name.spice]]} {
            quince::extract::cell sky130A $name $build
        }
    }
    file mkdir $lib
    quince::write_file $figures "case\tcell\tcorner\tfigure\tpoint\tmodel\twritten\tdirect\tunit\tmodel_excess\twritten_excess\n"

    quince::engine::configure -cache [file join $build cache]
    lassign [quince::units::grid sky130A ci] vdds temps
    if {![file exists [quince::units::fit_path sky130A tt $vdds $temps [quince::units::slews sky130A] $build]]} {
        quince::units::measure sky130A tt $vdds $temps $build
    }

    proc cell_name {short} {
        return sky130_fd_sc_hd__$short
    }

    # the scaled result, with the model's cell and the written one
    proc result {short vdd temp} {
        variable results
        variable build
        set key [list $short $vdd $temp]
        if {![dict exists $results $key]} {
            dict set results $key [quince::scale::scaled sky130A [cell_name $short] tt $vdd $temp "" $build]
        }
        return [dict get $results $key]
    }

    # the Liberty file and note that quince scale writes there
    proc written {short vdd temp} {
        variable written
        variable lib
        set key [list $short $vdd $temp]
        if {![dict exists $written $key]} {
            quince::command::scale [list -kit sky130A -cell [cell_name $short] -vdd $vdd -temp $temp -lib $lib]
            set corner [quince::kits::corner_name sky130A tt {*}[quince::kits::conditions [list $vdd] [list $temp]]]
            set path [file join $lib $corner [cell_name $short]]
            dict set written $key [dict create tree [quince::liberty::read $path.lib] note [quince::liberty::read_note $path.d] \
                corner $corner]
        }
        return [dict get $written $key]
    }

    proc model_table {short vdd temp name} {
        set result [result $short $vdd $temp]
        set cell [expr {[dict exists $result model_cell] ? [dict get $result model_cell] : [dict get $result cell]}]
        return [dict get [quince::scale::arc_tables $cell] $name]
    }

    proc written_table {short vdd temp name} {
        return [quince::gates::output_table [dict get [written $short $vdd $temp] tree] [cell_name $short] $name]
    }

    # direct runs at the corner, in Liberty units
    proc direct {short vdd temp points} {
        set result [result $short $vdd $temp]
        set context [dict get $result context]
        set logic [quince::discover::logic sky130A [cell_name $short] [dict get $context netlist]]
        set arc [lindex [quince::discover::timing_arcs $logic] 0]
        return [quince::sweep::evaluate $context $arc [quince::scale::path sky130A [dict get $result chain]] 40 $points]
    }

    # Every grid point of the proven grid in the order a sweep takes them,
    # so that a fallback's runs are found cached.
    proc grid_points {short} {
        set entry [lindex [dict get [quince::grids::read [quince::grids::path sky130A [cell_name $short]]] arcs] 0]
        set points {}
        foreach slew [dict get $entry index_1] {
            foreach load [dict get $entry index_2] {
                lappend points [quince::sweep::key $slew $load]
            }
        }
        return $points
    }

    # The model and the written table at points against direct runs. A
    # time misses past 5 % or 2 ps, an energy past 7 fJ. Each point's
    # figures go to the figures file; the result lists the model's misses
    # or the written table's, with the worst first.
    proc judge {case short vdd temp name points side} {
        variable figures
        set quantity [quince::scale::quantity $name]
        set direct [direct $short $vdd $temp $points]
        set model [model_table $short $vdd $temp $name]
        set table [written_table $short $vdd $temp $name]
        set corner [dict get [written $short $vdd $temp] corner]
        set energy [string match *_power $name]
        set bound [quince::gates::energy_bound sky130A]
        set unit [expr {$energy ? "fJ" : "ps"}]

        # ns and pJ, shown in ps and fJ
        set scale 1e3
        set misses {}
        set text ""
        foreach point $points {
            lassign $point slew load
            set measured [quince::scale::direct_figure $direct [quince::sweep::key $slew $load] $quantity]
            set values {}
            set excesses {}
            foreach side_table [list $model $table] {
                set value [quince::sweep::interpolate [dict get $side_table index_1] [dict get $side_table index_2] \
                    [dict get $side_table values] $slew $load]
                lappend values $value
                if {$energy} {
                    lappend excesses [expr {abs($value - $measured) * $scale / $bound}]
                } else {
                    lappend excesses [quince::sweep::excess $value $measured 5.0 0.002]
                }
            }
            lassign $values model_value written_value
            lassign $excesses model_excess written_excess
            append text [join [list $case [cell_name $short] $corner $name "slew $slew, load $load" \
                [format %.4f [expr {$model_value * $scale}]] [format %.4f [expr {$written_value * $scale}]] \
                [format %.4f [expr {$measured * $scale}]] $unit [format %.3f $model_excess] [format %.3f $written_excess]] \t]\n
            set excess [expr {$side eq "model" ? $model_excess : $written_excess}]
            set value [expr {$side eq "model" ? $model_value : $written_value}]
            if {$excess > 1.0} {
                lappend misses [list $excess [format "%s at slew %s, load %s: %.4g against %.4g %s (%.2f of the bound)" \
                    $name $slew $load [expr {$value * $scale}] [expr {$measured * $scale}] $unit $excess]]
            }
        }
        if {$side eq "model"} {
            set channel [open $figures a]
            puts -nonewline $channel $text
            close $channel
        }
        set misses [lsort -real -decreasing -index 0 $misses]
        if {![llength $misses]} {
            return {}
        }
        return "[llength $misses] of [llength $points] points miss, worst [lindex $misses 0 1]"
    }

    # the chain energy's points of a power table, and any more points
    proc energy_points {short vdd temp name {more {}}} {
        set table [written_table $short $vdd $temp $name]
        return [concat [lmap entry [quince::gates::energy_points $table 1e-12] {lrange $entry 0 1}] $more]
    }

    # how the written arc was made, from its note
    proc made {short vdd temp} {
        lmap made [dict get [written $short $vdd $temp] note made] {dict get $made kind}
    }
}

# buf_8 at 1.95 V, 125 C, a grid point of the unit fit, so the error is
# the model's and not the fit's

test review-buf8-1 {buf_8 at 1.95 V, 125 C: the model's cell_rise at 5 ns into 0.5 fF} -body {
    review_test::judge review-buf8-1 buf_8 1.95 125 cell_rise {{5 0.0005}} model
} -result {}

test review-buf8-1-written {buf_8 at 1.95 V, 125 C: the written cell_rise at 5 ns into 0.5 fF} -body {
    review_test::judge review-buf8-1 buf_8 1.95 125 cell_rise {{5 0.0005}} written
} -result {}

test review-buf8-2 {buf_8 at 1.95 V, 125 C: the model's rise_transition at the grid's sixth slew and third load} -body {
    review_test::judge review-buf8-2 buf_8 1.95 125 rise_transition {{0.426784 0.0107722}} model
} -result {}

test review-buf8-2-written {buf_8 at 1.95 V, 125 C: the written rise_transition at the grid's sixth slew and third load} -body {
    review_test::judge review-buf8-2 buf_8 1.95 125 rise_transition {{0.426784 0.0107722}} written
} -result {}

test review-buf8-3 {buf_8 at 1.95 V, 125 C: the model's rise_power at the chain energy's points and 1.77 ns into 0.5 fF} -body {
    review_test::judge review-buf8-3 buf_8 1.95 125 rise_power [review_test::energy_points buf_8 1.95 125 rise_power {{1.77477 0.0005}}] model
} -result {}

test review-buf8-3-written {buf_8 at 1.95 V, 125 C: the written rise_power at the chain energy's points and 1.77 ns into 0.5 fF} -body {
    review_test::judge review-buf8-3 buf_8 1.95 125 rise_power [review_test::energy_points buf_8 1.95 125 rise_power {{1.77477 0.0005}}] written
} -result {}

test review-buf8-4 {buf_8 at 1.95 V, 125 C: the model's fall_power at the chain energy's points and 1.77 ns into 0.5 fF} -body {
    review_test::judge review-buf8-4 buf_8 1.95 125 fall_power [review_test::energy_points buf_8 1.95 125 fall_power {{1.77477 0.0005}}] model
} -result {}

test review-buf8-4-written {buf_8 at 1.95 V, 125 C: the written fall_power at the chain energy's points and 1.77 ns into 0.5 fF} -body {
    review_test::judge review-buf8-4 buf_8 1.95 125 fall_power [review_test::energy_points buf_8 1.95 125 fall_power {{1.77477 0.0005}}] written
} -result {}

test review-buf8-5 {buf_8 at 1.95 V, 125 C: the leakage of each input state is that of a leakage run at the corner} -body {
    set result [review_test::result buf_8 1.95 125]
    set direct {}
    foreach state [quince::sweep::leakage [dict get $result context]] {
        dict set direct [dict get $state when] [dict get $state value]
    }
    set misses {}
    foreach state [dict get $result model_cell leakage] {
        set value [dict get $direct [dict get $state when]]
        if {abs([dict get $state value] - $value) > 0.01 * abs($value)} {
            lappend misses [dict get $state when]
        }
    }
    set misses
} -result {}

test review-note-1 {buf_8's note at 1.95 V, 125 C gives one made line for its arc and each check point's error} -body {
    set text [quince::read_file [file join $review_test::lib tt_125C_1v95 sky130_fd_sc_hd__buf_8.d]]
    list [llength [review_test::made buf_8 1.95 125]] [regexp -all -line {^# check A-X \S+ at slew \S+, load \S+: .* of (5 % or 2 ps|7 fJ)$} $text]
} -result {1 48}

# buf_16 and buf_4 at 1.90 V, 110 C

test review-buf16-1 {buf_16 at 1.90 V, 110 C: the model's delay and transition tables at every point of the proven grid} -body {
    set points [review_test::grid_points buf_16]
    set found {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set miss [review_test::judge review-buf16-1 buf_16 1.90 110 $name $points model]
        if {$miss ne ""} {
            lappend found "$name: $miss"
        }
    }
    set found
} -result {}

test review-buf16-1-written {buf_16 at 1.90 V, 110 C: the written delay and transition tables at every point of the proven grid} -body {
    set points [review_test::grid_points buf_16]
    set found {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set miss [review_test::judge review-buf16-1 buf_16 1.90 110 $name $points written]
        if {$miss ne ""} {
            lappend found "$name: $miss"
        }
    }
    set found
} -result {}

test review-buf16-2 {buf_16 at 1.90 V, 110 C: the model's internal energy at every point of the proven grid} -body {
    set points [review_test::grid_points buf_16]
    set found {}
    foreach name {rise_power fall_power} {
        set miss [review_test::judge review-buf16-2 buf_16 1.90 110 $name $points model]
        if {$miss ne ""} {
            lappend found "$name: $miss"
        }
    }
    set found
} -result {}

test review-buf16-2-written {buf_16 at 1.90 V, 110 C: the written internal energy at every point of the proven grid} -body {
    set points [review_test::grid_points buf_16]
    set found {}
    foreach name {rise_power fall_power} {
        set miss [review_test::judge review-buf16-2 buf_16 1.90 110 $name $points written]
        if {$miss ne ""} {
            lappend found "$name: $miss"
        }
    }
    set found
} -result {}

test review-buf4-1 {buf_4 at 1.90 V, 110 C: the model's rise_transition at 0.5 ns into 5.2 fF} -body {
    review_test::judge review-buf4-1 buf_4 1.90 110 rise_transition {{0.5 0.0052}} model
} -result {}

test review-buf4-1-written {buf_4 at 1.90 V, 110 C: the written rise_transition at 0.5 ns into 5.2 fF} -body {
    review_test::judge review-buf4-1 buf_4 1.90 110 rise_transition {{0.5 0.0052}} written
} -result {}

# 1.55 V, 50 C lies inside the unit grid, where the previous repair's
# lookup refused every two-stage chain

namespace eval review_test {
    # the tables at the points of the scaled corner's own check
    proc inside {short side} {
        set checks [dict get [lindex [dict get [result $short 1.55 50] made] 0] checks]
        set found {}
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set points [lsort -unique [lmap check $checks {
                expr {[dict get $check table] eq $name ? [list [dict get $check slew] [dict get $check load]] : [continue]}
            }]]
            set miss [judge review-inside-$short $short 1.55 50 $name $points $side]
            if {$miss ne ""} {
                lappend found "$name: $miss"
            }
        }
        return $found
    }
}

foreach short {buf_8 buf_4 buf_16} {
    test review-inside-$short "$short at 1.55 V, 50 C is scaled, and the model's tables pass at the check's points" -body {
        review_test::inside $short model
    } -result {}

    test review-inside-$short-written "$short at 1.55 V, 50 C: the written tables at the check's points" -body {
        review_test::inside $short written
    } -result {}
}

namespace delete review_test
cleanupTests
