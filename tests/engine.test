package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval engine_test {
    variable scratch [file join [quince::root] build tests engine]
    file delete -force $scratch
    file mkdir $scratch
    quince::engine::configure -cache [file join $scratch cache] -build [file join $scratch build]

    # a small deck that includes a model file of its own
    proc deck {model {extra ""}} {
        return "* engine test\n.include \"$model\"\nv1 a 0 1\nr1 a 0 1k\n.control\necho \"quince 0 begin\"\nop\nlet current = -i(v1)\necho \"quince 0 current \$&current\"\n$extra\nquit\n.endc\n.end\n"
    }

    proc job {text} {
        return [dict create label "engine test" deck $text expect {{0 current}}]
    }

    variable model [file join $scratch models.spice]
    quince::write_file $model "* empty model file\n.param unused=1\n"
}

test engine-run-1 {a deck runs and its figure comes back} -body {
    set values [lindex [quince::engine::run [list [engine_test::job [engine_test::deck $engine_test::model]]]] 0]
    format %.4g [dict get $values 0 current]
} -result 0.001

test engine-cache-1 {the second run comes from the cache} -body {
    set before [dict get [quince::engine::statistics] hits]
    quince::engine::run [list [engine_test::job [engine_test::deck $engine_test::model]]]
    expr {[dict get [quince::engine::statistics] hits] - $before}
} -result 1

test engine-cache-2 {a changed included model file changes the cache key} -body {
    set deck [engine_test::deck $engine_test::model]
    set folder [file join $engine_test::scratch build run]
    set first [quince::engine::key $deck $folder]
    after 1100
    quince::write_file $engine_test::model "* empty model file\n.param unused=2\n"
    set second [quince::engine::key $deck $folder]
    expr {$first ne $second}
} -result 1

test engine-cache-3 {a file included by an included file is followed} -body {
    set inner [file join $engine_test::scratch inner.spice]
    set outer [file join $engine_test::scratch outer.spice]
    quince::write_file $inner "* inner\n"
    quince::write_file $outer "* outer\n.include \"inner.spice\"\n"
    lsort [quince::engine::includes ".include \"$outer\"\n" $engine_test::scratch]
} -result [lsort [list [file join $engine_test::scratch inner.spice] [file join $engine_test::scratch outer.spice]]]

test engine-cache-4 {a corrupt cache entry is an error, not a miss} -body {
    set deck [engine_test::deck $engine_test::model]
    quince::engine::run [list [engine_test::job $deck]]
    set key [quince::engine::key $deck [file join $engine_test::scratch build run]]
    set entry [quince::engine::entry $key]
    set text [quince::read_file $entry]
    quince::write_file $entry [string range $text 0 end-20]
    quince::engine::run [list [engine_test::job $deck]]
} -returnCodes error -match glob -result "corrupt cache entry *"

test engine-cache-5 {a garbled line in a cache entry is an error} -body {
    set deck [engine_test::deck $engine_test::model "* second"]
    quince::engine::run [list [engine_test::job $deck]]
    set key [quince::engine::key $deck [file join $engine_test::scratch build run]]
    quince::write_file [quince::engine::entry $key] "0 current not-a-number\nend $key\n"
    quince::engine::run [list [engine_test::job $deck]]
} -returnCodes error -match glob -result "corrupt cache entry *"

test engine-fail-1 {a measurement that does not trigger fails the run and is not cached} -body {
    set deck [string map [list {let current = -i(v1)} {meas dc never when v(a)=5}] [engine_test::deck $engine_test::model]]
    set job [dict create label "failing test" deck $deck expect {{0 current}} describe {0 "the only point"}]
    set code [catch {quince::engine::run [list $job]} message]
    set key [quince::engine::key $deck [file join $engine_test::scratch build run]]
    list $code [string match "failing test: *" $message] [file exists [quince::engine::entry $key]]
} -result {1 1 0}

test engine-fail-2 {a missing included file fails before anything runs} -body {
    quince::engine::run [list [engine_test::job [engine_test::deck [file join $engine_test::scratch nothing.spice]]]]
} -returnCodes error -match glob -result "missing included file *"

test engine-launch-1 {QUINCE_LAUNCH goes in front of ngspice} -body {
    set ::env(QUINCE_LAUNCH) "env QUINCE_TEST=1"
    set deck [engine_test::deck $engine_test::model "* launch"]
    set values [lindex [quince::engine::run [list [engine_test::job $deck]]] 0]
    unset ::env(QUINCE_LAUNCH)
    format %.4g [dict get $values 0 current]
} -result 0.001

test engine-launch-2 {a launcher that fails fails the run} -body {
    set ::env(QUINCE_LAUNCH) "false"
    set deck [engine_test::deck $engine_test::model "* failing launch"]
    catch {quince::engine::run [list [engine_test::job $deck]]} message
    unset ::env(QUINCE_LAUNCH)
    string match "engine test: ngspice exited with an error*" $message
} -result 1

test engine-jobs-1 {the job count must be a whole number above zero} -body {
    quince::engine::configure -jobs 0
} -returnCodes error -result "-jobs takes a whole number above 0, not 0"

test engine-jobs-2 {many jobs on two workers keep their order} -body {
    quince::engine::configure -jobs 2
    set jobs {}
    foreach ohms {1k 2k 4k 8k 5k} {
        set deck [string map [list "r1 a 0 1k" "r1 a 0 $ohms"] [engine_test::deck $engine_test::model "* order"]]
        lappend jobs [engine_test::job $deck]
    }
    lmap values [quince::engine::run $jobs] {format %.4g [dict get $values 0 current]}
} -result {0.001 0.0005 0.00025 0.000125 0.0002}

test engine-spiceinit-1 {run folders hold the settings of signoff's own run folders} -body {
    set lines [split [string trim $quince::engine::spiceinit] \n]
    lsort $lines
} -result [lsort {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set ngbehavior=hsa}}]

test measure-parse-1 {an ngspice error line names its point} -body {
    quince::measure::parse "quince 0 begin\nquince 0 delay 1e-12\nquince 1 begin\nError: measure  delay  when(WHEN) : out of interval\n"
} -returnCodes error -result "ngspice error at point 1: Error: measure  delay  when(WHEN) : out of interval"

test measure-parse-2 {a value that is not a number is left out} -body {
    quince::measure::parse "quince 0 begin\nquince 0 delay 1e-12\nquince 0 slew \n"
} -result {0 {delay 1e-12}}

test measure-expect-1 {a missing figure names its point} -body {
    quince::measure::expect {0 {delay 1}} {{0 delay} {0 slew}} "arc" {0 "slew 0.01, load 0.005"}
} -returnCodes error -result "arc: point 0 (slew 0.01, load 0.005) gave no slew"

test display-path-1 {paths in output files are the project's or under $PDK_ROOT} -body {
    list [quince::display_path [file join [pwd] build extracted x.spice]] \
        [quince::display_path [file join $::env(PDK_ROOT) sky130A libs.ref x.lef]]
} -result {build/extracted/x.spice {$PDK_ROOT/sky130A/libs.ref/x.lef}}

quince::engine::configure -cache build/cache -build build -jobs 2
cleanupTests
namespace delete engine_test
