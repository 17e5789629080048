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

test report-parts-1 {part times are summed} -body {
    set path [file join $report_test::scratch parts.tsv]
    quince::write_file $path "tests\t40\t0\nsignoff\t300\t0\n"
    lindex [split [quince::report::parts $path] \n] end
} -result {| all | 340 | |}

test report-parts-2 {a garbled part line fails} -body {
    set path [file join $report_test::scratch parts.tsv]
    quince::write_file $path "tests\tforty\t0\n"
    quince::report::parts $path
} -returnCodes error -match glob -result "*cannot read 'tests*"

cleanupTests
namespace delete report_test
