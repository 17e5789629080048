package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval bench_test {
    variable scratch [file join [quince::root] build tests bench]
    file delete -force $scratch
    file mkdir $scratch

    proc counts {text} {
        variable scratch
        set path [file join $scratch units-runs.tsv]
        quince::write_file $path $text
        return $path
    }
}

test bench-cached-1 {a cached unit grid runs no ngspice} -body {
    quince::bench::all_cached [bench_test::counts "units\t0\t0.0\n"]
} -result {}

test bench-cached-2 {one ngspice run means a deck was not cached} -body {
    quince::bench::all_cached [bench_test::counts "units\t1\t0.4\n"]
} -returnCodes error -result {quince units ran ngspice 1 times in the bench, so not every deck was cached (run make units first)}

test bench-cached-3 {a missing run count fails} -body {
    quince::bench::all_cached [file join $bench_test::scratch none.tsv]
} -returnCodes error -match glob -result {quince units in the bench left no run count in *none.tsv}

test bench-cached-4 {a garbled run count fails} -body {
    quince::bench::all_cached [bench_test::counts "units\tnone\t0.0\n"]
} -returnCodes error -match glob -result {quince units in the bench left no run count in *}

test bench-cached-5 {a count of two commands fails} -body {
    quince::bench::all_cached [bench_test::counts "units\t0\t0.0\nunits\t0\t0.0\n"]
} -returnCodes error -match glob -result {quince units in the bench left no run count in *}

test bench-option-1 {a grid without its slash that is not named is refused} -body {
    quince::command::bench {-kit sky130A -keys 1.80}
} -returnCodes error -result {-keys takes ci, release or "SUPPLIES/TEMPERATURES", not 1.80}

file delete -force $bench_test::scratch
cleanupTests
namespace delete bench_test
