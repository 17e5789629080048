package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval report_test {
    variable scratch [file join [quince::root] build tests report]
    file delete -force $scratch
    file mkdir $scratch

    # a made-up signoff report with two arcs items
    proc report {first second} {
        variable scratch
        set path [file join $scratch report.json]
        quince::write_file $path [string map [list FIRST $first SECOND $second] {{
 "verdict": "PASS",
 "figures": {"kit_median_error_tt_extracted_pct": 4.5},
 "checks": {"arcs": {"items": [
  {"name": "a/tt/delay/A-Y/rise", "status": "pass", "table_ps": 100.0, "ngspice_ps": [FIRST]},
  {"name": "a/tt/delay/A-Y/fall", "status": "pass", "table_ps": 200.0, "ngspice_ps": [SECOND]},
  {"name": "a/tt/capacitance/A", "status": "pass", "text": "no figures"}
 ]}}
}}]
        return $path
    }
}

test report-worst-1 {the worst arc error is found in either order} -body {
    set first [quince::report::signoff [report_test::report 98.0 190.0]]
    set second [quince::report::signoff [report_test::report 90.0 196.0]]
    list [regexp {worst arc error of the 2 delay and slew items is \+5.26 % \(a/tt/delay/A-Y/fall} $first] \
        [regexp {worst arc error of the 2 delay and slew items is \+11.11 % \(a/tt/delay/A-Y/rise} $second]
} -result {1 1}

test report-worst-2 {a negative error counts by its size} -body {
    quince::report::signoff [report_test::report 99.0 210.0]
} -match glob -result {*is -4.76 % (a/tt/delay/A-Y/fall*}

test report-median-1 {the kit median is reported} -body {
    quince::report::signoff [report_test::report 99.0 201.0]
} -match glob -result {*| kit_median_error_tt_extracted_pct | 4.50 % |*}

test report-missing-1 {a missing signoff report fails} -body {
    quince::report::signoff [file join $report_test::scratch none.json]
} -returnCodes error -match glob -result "no signoff report at *"

test report-missing-2 {a report without a median fails} -body {
    set path [file join $report_test::scratch nomedian.json]
    quince::write_file $path {{"verdict": "PASS", "figures": {}, "checks": {"arcs": {"items": []}}}}
    quince::report::signoff $path
} -returnCodes error -match glob -result "* gives no kit median figure"

proc report_test::record {text} {
    set path [file join $report_test::scratch parts.tsv]
    quince::write_file $path $text
    return $path
}

test report-parts-1 {part times are summed and the run is named} -body {
    set record [quince::report::record [report_test::record "run\t0123456789ab+changes\t2026-12-20\t1800000000\t2\ntests\t40\t0\t12\t61\nsignoff\t300\t0\t850\t402\n"]]
    list [lindex [split [quince::report::parts $record] \n] end] [quince::report::made_by $record]
} -result {{| all | 340 | 862 | 463 | |} {`make check` at commit 0123456789ab+changes, 2026-12-20}}

test report-parts-2 {a garbled part line fails} -body {
    quince::report::record [report_test::record "run\t0123456789ab\t2026-12-20\t1800000000\t2\ntests\tforty\t0\n"]
} -returnCodes error -match glob -result "*cannot read 'tests*"

test report-parts-3 {a record without its run line fails} -body {
    quince::report::record [report_test::record "tests\t40\t0\t12\t61\n"]
} -returnCodes error -match glob -result "*: the first line is not the run's commit, date, start and workers"

test report-parts-4 {a run line with a garbled date fails} -body {
    quince::report::record [report_test::record "run\t0123456789ab\t20.12.2026\t1800000000\t2\ntests\t40\t0\t12\t61\n"]
} -returnCodes error -match glob -result "*: the first line is not the run's commit, date, start and workers"

test report-parts-6 {a part line without its run count fails} -body {
    quince::report::record [report_test::record "run\t0123456789ab\t2026-12-20\t1800000000\t2\ntests\t40\t0\n"]
} -returnCodes error -match glob -result "*cannot read 'tests*"

test report-parts-7 {a part line without its ngspice seconds fails} -body {
    quince::report::record [report_test::record "run\t0123456789ab\t2026-12-20\t1800000000\t2\ntests\t40\t0\t12\n"]
} -returnCodes error -match glob -result "*cannot read 'tests*"

test report-parts-8 {ngspice seconds that are not a whole number fail} -body {
    quince::report::record [report_test::record "run\t0123456789ab\t2026-12-20\t1800000000\t2\ntests\t40\t0\t12\tsixty\n"]
} -returnCodes error -match glob -result "*cannot read 'tests*"

test report-parts-5 {a record without parts fails} -body {
    quince::report::record [report_test::record "run\t0123456789ab\t2026-12-20\t1800000000\t2\n"]
} -returnCodes error -match glob -result "* holds no part"

# the worker count of the run
namespace eval report_test {
    proc budget {workers} {
        set record [quince::report::record [record "run\tabc\t2026-12-20\t1\t$workers\ntests\t40\t0\t12\t61\n"]]
        regexp -all -inline {with \w+ ngspice workers?|summed over the \w+ workers|divided by \w+} [quince::report::budget $record]
    }
}

test report-workers-1 {two and three workers give their own text} -body {
    list [report_test::budget 2] [report_test::budget 3]
} -result {{{with two ngspice workers} {summed over the two workers} {divided by two}} {{with three ngspice workers} {summed over the three workers} {divided by three}}}

test report-workers-2 {nine workers are written as a word and ten as a figure} -body {
    list [report_test::budget 9] [report_test::budget 10]
} -result {{{with nine ngspice workers} {summed over the nine workers} {divided by nine}} {{with 10 ngspice workers} {summed over the 10 workers} {divided by 10}}}

test report-workers-3 {one worker is named in the singular and divides nothing} -body {
    report_test::budget 1
} -result {{with one ngspice worker}}

test report-workers-4 {a run line without its worker count fails} -body {
    quince::report::record [report_test::record "run\tabc\t2026-12-20\t1\ntests\t40\t0\t12\t61\n"]
} -returnCodes error -match glob -result "*: the run line gives no count of ngspice workers, so the CI budget cannot be stated (run make check again)"

test report-workers-5 {a worker count in words fails} -body {
    quince::report::record [report_test::record "run\tabc\t2026-12-20\t1\ttwo\ntests\t40\t0\t12\t61\n"]
} -returnCodes error -match glob -result "*: the run's count of ngspice workers is not a whole number above zero: 'two'"

test report-workers-6 {a worker count of zero fails} -body {
    quince::report::record [report_test::record "run\tabc\t2026-12-20\t1\t0\ntests\t40\t0\t12\t61\n"]
} -returnCodes error -match glob -result "*: the run's count of ngspice workers is not a whole number above zero: '0'"

test report-workers-7 {an empty worker count fails} -body {
    quince::report::record [report_test::record "run\tabc\t2026-12-20\t1\t\ntests\t40\t0\t12\t61\n"]
} -returnCodes error -match glob -result "*: the run's count of ngspice workers is not a whole number above zero: ''"

test report-workers-8 {the report is made from a record of three workers} -body {
    set parts [file join [quince::root] tests cases report parts.tsv]
    set text [quince::command::report [list -kit sky130A -signoff [report_test::report 98.0 190.0] -parts $parts]]
    regexp {## CI budget\n\n([^\n]*)\n\n(.*)} $text - budget table
    list [regexp -all -inline {with \w+ ngspice workers|summed over the \w+ workers|divided by \w+} $budget] [string trim $table]
} -result {{{with three ngspice workers} {summed over the three workers} {divided by three}} {| part | wall time (s) | ngspice runs | ngspice (s) | exit |
|---|---|---|---|---|
| tests | 40 | 12 | 61 | 0 |
| signoff | 300 | 850 | 402 | 0 |
| all | 340 | 862 | 463 | |}}

test report-run-1 {a signoff report older than the make check is refused} -body {
    set path [report_test::report 98.0 190.0]
    file mtime $path 1799999999
    set record [quince::report::record [report_test::record "run\tabc\t2026-12-20\t1800000000\t2\nsignoff\t300\t0\t850\t402\n"]]
    quince::report::same_run $record $path
} -returnCodes error -match glob -result "* is older than the make check of abc, so no figure of it can name that run"

test report-run-2 {a signoff report just after the start of the make check is taken} -body {
    set path [report_test::report 98.0 190.0]
    file mtime $path 1800000000
    set record [quince::report::record [report_test::record "run\tabc\t2026-12-20\t1800000000\t2\nsignoff\t300\t0\t850\t402\n"]]
    quince::report::same_run $record $path
} -result {}

test report-run-3 {a make check without a signoff part is refused} -body {
    set path [report_test::report 98.0 190.0]
    set record [quince::report::record [report_test::record "run\tabc\t2026-12-20\t1\t2\ntests\t40\t0\t12\t61\n"]]
    quince::report::same_run $record $path
} -returnCodes error -result {the make check of abc has no signoff part}

test report-ps-1 {a slew in a 1ps library gives the same ps figure as in a 1ns one} -body {
    lmap value [list [quince::report::picoseconds {time_unit 1ns} 0.01] [quince::report::picoseconds {time_unit 1ps} 10]] {format %.6g $value}
} -result {10 10}

test report-ps-2 {a garbled time unit fails} -body {
    quince::report::picoseconds {time_unit 1parsec} 10
} -returnCodes error -result {cannot read the time unit '1parsec'}


# the chain playback summary
namespace eval report_test {
    proc playback {rows} {
        variable scratch
        set path [file join $scratch playback.tsv]
        set text "cell\ttable\tslew_ps\tload_ff\tngspice_ps\tscaled_ps\tmodel_alone_ps\tline_scaled_ps\tscaled_pct\tmodel_alone_pct\tline_scaled_pct\n"
        foreach row $rows {
            append text [join $row \t]\n
        }
        quince::write_file $path $text
        return $path
    }
    variable record [dict create commit abc date 2026-12-20 start 0 parts {{signoff 1 0}}]
}

test report-playback-1 {a point just past 5 % and 2 ps misses, one just inside does not} -body {
    set path [report_test::playback {
        {buf cell_rise 10 0.5 100.0 105.01 150.0 100.0 0 0 0}
        {buf cell_fall 10 0.5 100.0 104.99 40.0 100.0 0 0 0}
    }]
    lrange [split [quince::report::playback $report_test::record $path] \n] 2 end
} -result {{| scaled from the anchor with effort tables | 1 of 2 | +5.01 % | buf cell_rise at 10 ps, 0.5 fF |} {| scaled, with equation (7)'s line in place of the effort tables | 0 of 2 | +0.00 % |  |} {| the model alone, no anchor | 2 of 2 | -60.00 % | buf cell_fall at 10 ps, 0.5 fF |}}
test report-playback-2 {2 ps holds where 5 % is smaller} -body {
    set path [report_test::playback {{buf cell_rise 10 0.5 20.0 21.99 22.01 20.0 0 0 0}}]
    lrange [split [quince::report::playback $report_test::record $path] \n] 2 2
} -result {{| scaled from the anchor with effort tables | 0 of 1 | +9.95 % | buf cell_rise at 10 ps, 0.5 fF |}}
test report-playback-3 {a garbled line fails} -body {
    quince::report::playback $report_test::record [report_test::playback {{buf cell_rise 10 0.5 20.0}}]
} -returnCodes error -match glob -result {*cannot read*}
test report-playback-4 {a missing playback fails} -body {
    quince::report::playback $report_test::record [file join $report_test::scratch none.tsv]
} -returnCodes error -match glob -result {no chain playback at *}
test report-playback-5 {a playback with no point fails} -body {
    quince::report::playback $report_test::record [report_test::playback {}]
} -returnCodes error -match glob -result {*holds no point}


# the review cases in the report
namespace eval report_test {
    proc review {rows} {
        variable scratch
        set path [file join $scratch cases.tsv]
        set text "case\tcell\tcorner\tfigure\tpoint\tmodel\twritten\tdirect\tunit\tmodel_excess\twritten_excess\n"
        foreach row $rows {
            append text [join $row \t]\n
        }
        quince::write_file $path $text
        return $path
    }
}

test report-review-1 {a case's worst model point and worst written excess, in either order, and its points past the bound} -body {
    set rows {
        {c1 buf tt_1 cell_rise {slew 5, load 1} 20.0 30.0 30.0 ps 1.50 0.00}
        {c1 buf tt_1 cell_rise {slew 1, load 1} 95.0 99.0 100.0 ps 0.40 0.20}
    }
    set first [quince::report::review $report_test::record [report_test::review $rows]]
    set second [quince::report::review $report_test::record [report_test::review [lreverse $rows]]]
    list [expr {$first eq $second}] [lindex [split [string trim $first] \n] end]
} -result {1 {| c1 | buf | tt_1 | cell_rise | 2 | 1 | slew 5, load 1: 20.0 against 30.0 ps (1.50 of the bound) | 0.200 |}}

test report-review-2 {missing review cases fail} -body {
    quince::report::review $report_test::record [file join $report_test::scratch none.tsv]
} -returnCodes error -match glob -result {no review cases of the make check of * at *none.tsv}

test report-review-3 {a garbled figure fails} -body {
    quince::report::review $report_test::record [report_test::review {{c1 buf tt_1 cell_rise {slew 5, load 1} 20.0 x 30.0 ps 1.50 0.00}}]
} -returnCodes error -match glob -result {*is not a number: 'x'}

test report-review-4 {a row short of the header fails} -body {
    quince::report::review $report_test::record [report_test::review {{c1 buf tt_1 cell_rise {slew 5, load 1} 20.0 30.0 30.0 ps 1.50}}]
} -returnCodes error -match glob -result {*a row of 10 fields under a header of 11*}

test report-review-5 {a file of no case fails} -body {
    quince::report::review $report_test::record [report_test::review {}]
} -returnCodes error -match glob -result {*holds no case}

# the chain energy gate and the proven grids in the report
namespace eval report_test {
    proc energy {rows} {
        variable scratch
        set path [file join $scratch energy.tsv]
        set text "cell\ttable\tslew\tload_ff\tload_taken\tngspice_fj\tscaled_fj\tscaled_err_fj\tinternal_ratio_fj\tinternal_ratio_err_fj\twhole_ratio_fj\twhole_ratio_err_fj\tline_fj\tline_err_fj\tverdict\n"
        foreach row $rows {
            append text [join $row \t]\n
        }
        quince::write_file $path $text
        return $path
    }
}

test report-energy-1 {the worst error of each rule, in either order, and the points past the bound} -body {
    set first [quince::report::energy $report_test::record [report_test::energy {
        {buf rise_power 5 1000 1000 70 72 2.0 75 5.0 60 -10.0 59 -11.0 pass}
        {buf fall_power 5 1000 1000 90 82.5 -7.5 84 -6.0 82.5 -7.5 20 -70.0 miss}
    }]]
    set second [quince::report::energy $report_test::record [report_test::energy {
        {buf fall_power 5 1000 1000 90 82.5 -7.5 84 -6.0 82.5 -7.5 20 -70.0 miss}
        {buf rise_power 5 1000 1000 70 72 2.0 75 5.0 60 -10.0 59 -11.0 pass}
    }]]
    list [expr {$first eq $second}] $first
} -result {1 {2 points, 1 past the bound. Worst error: -7.50 fJ scaled by the model's change in internal energy, -6.00 fJ by the ratio of internal energies, -10.00 fJ by the whole-energy ratio, -70.00 fJ by the lines of Qi and Qe1.}}
test report-energy-2 {a rule that has no figure at a point is passed over} -body {
    quince::report::energy $report_test::record [report_test::energy {{inv fall_power 0.01 181 181 -0.15 -0.16 -0.01 none none none none -0.18 -0.03 pass}}]
} -result {1 points, 0 past the bound. Worst error: -0.01 fJ scaled by the model's change in internal energy, +0.00 fJ by the ratio of internal energies, +0.00 fJ by the whole-energy ratio, -0.03 fJ by the lines of Qi and Qe1.}
test report-energy-3 {a garbled figure fails} -body {
    quince::report::energy $report_test::record [report_test::energy {{inv fall_power 0.01 181 181 -0.15 -0.16 x none none none none -0.18 -0.03 pass}}]
} -returnCodes error -match glob -result {*is not a number: 'x'}
test report-energy-4 {a missing gate file fails} -body {
    quince::report::energy $report_test::record [file join $report_test::scratch none.tsv]
} -returnCodes error -match glob -result {no chain energy gate at *}

test report-grids-1 {the kept points of the committed grids beside the library part's runs} -body {
    set record [quince::report::record [report_test::record "run\tabc\t2026-12-20\t1\t2\nextraction and library tt_025C_1v80\t100\t0\t286\t190\n"]]
    lindex [split [quince::report::grids sky130A sky130_fd_sc_hd__buf_8 $record] \n] end
} -result {The grids hold 286 kept table points (each point and edge of every arc), and a sweep on them runs ngspice once for each. The library part ran 286 runs; the tests part runs most of the same sweeps first, through the cache that both share, so that count is not the sweeps' cost, which `make bench` measures from an empty cache.}
test report-grids-2 {a record without a library part fails} -body {
    set record [quince::report::record [report_test::record "run\tabc\t2026-12-20\t1\t2\ntests\t40\t0\t12\t61\n"]]
    quince::report::grids sky130A sky130_fd_sc_hd__buf_8 $record
} -returnCodes error -result {the make check of abc has no library part}


test report-median-2 {a scaled configuration without a kit median says so} -body {
    set path [file join $report_test::scratch scaled.json]
    quince::write_file $path {{"verdict": "PASS", "figures": {}, "checks": {"arcs": {"items": [
  {"name": "a/tt_100C_1v65/delay/A-Y/rise", "status": "pass", "table_ps": 100.0, "ngspice_ps": [98.0]}]}}}}
    lindex [split [quince::report::signoff $path none] \n] 2
} -result {The kit ships no table at these corners, so signoff gives no kit median there.}

cleanupTests
namespace delete report_test
