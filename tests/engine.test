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

    # runs a script in a second tclsh, which exits before this returns
    proc child {name lines} {
        variable scratch
        set top [quince::root]
        set script [join [concat [list [list lappend auto_path [file join $top lib]] {package require quince} \
            [list quince::engine::configure -cache [file join $scratch cache] -build [file join $scratch build] -jobs 1]] \
            $lines] \n]
        quince::write_file [file join $scratch $name.tcl] $script
        set output [exec [info nameofexecutable] [file join $scratch $name.tcl] 2> [file join $scratch $name.err]]
        return $output
    }

    proc entry_of {deck} {
        variable scratch
        return [quince::engine::entry [quince::engine::key $deck [file join $scratch build run]]]
    }

    variable cases [file join [quince::root] tests cases engine]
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

# the keys of the two decks of tests/cases/engine/tree, computed at commit
# 92530f8 under the version line below, before include lists were memoised
test engine-key-3 {two decks on one include tree keep their earlier keys} -setup {
    set version $quince::engine::version
    set quince::engine::version "** ngspice-45 : Circuit level simulation program"
} -body {
    set tree [file join $engine_test::cases tree]
    lmap name {divider.sp ladder.sp} {
        quince::engine::key [quince::read_file [file join $tree $name]] $tree
    }
} -cleanup {
    set quince::engine::version $version
} -result {4d8633b91b9c1058a2b180a7b34a37d1677855acda1e0fa036f1becb7093f037 4ae741f803b6cae6c1f8f4396a4a118e1095ec1fdd66d40c293a60591c8d03a6}

test engine-include-1 {a file whose text grows after its first read is read again} -body {
    set folder [file join $engine_test::scratch grows]
    file mkdir $folder
    quince::write_file [file join $folder first.spice] "* first\n"
    quince::write_file [file join $folder second.spice] "* second\n"
    quince::write_file [file join $folder outer.spice] ".include \"first.spice\"\n"
    set deck ".include \"outer.spice\"\n"
    set before [list [quince::engine::includes $deck $folder] [quince::engine::key $deck $folder]]
    quince::write_file [file join $folder outer.spice] ".include \"first.spice\"\n.include \"second.spice\"\n"
    file mtime [file join $folder outer.spice] [file mtime [file join $folder first.spice]]
    set after [list [quince::engine::includes $deck $folder] [quince::engine::key $deck $folder]]
    list [lmap path [lindex $after 0] {file tail $path}] [expr {[lindex $before 1] ne [lindex $after 1]}]
} -result {{outer.spice first.spice second.spice} 1}

test engine-include-2 {a file of the same size with a new modification time is read again} -body {
    set folder [file join $engine_test::scratch renamed]
    file mkdir $folder
    quince::write_file [file join $folder aaaaa.spice] "* a\n"
    quince::write_file [file join $folder bbbbb.spice] "* b\n"
    quince::write_file [file join $folder outer.spice] ".include \"aaaaa.spice\"\n"
    set deck ".include \"outer.spice\"\n"
    set stamp [file mtime [file join $folder outer.spice]]
    set before [quince::engine::includes $deck $folder]
    quince::write_file [file join $folder outer.spice] ".include \"bbbbb.spice\"\n"
    file mtime [file join $folder outer.spice] [expr {$stamp + 2}]
    set after [quince::engine::includes $deck $folder]
    lmap paths [list $before $after] {lmap path $paths {file tail $path}}
} -result {{outer.spice aaaaa.spice} {outer.spice bbbbb.spice}}

test engine-include-3 {a file touched with the same text keeps the key} -body {
    set folder [file join $engine_test::scratch touched]
    file mkdir $folder
    quince::write_file [file join $folder inner.spice] "* inner\n"
    quince::write_file [file join $folder outer.spice] ".include \"inner.spice\"\n"
    set deck ".include \"outer.spice\"\nr1 a 0 1k\n"
    set before [quince::engine::key $deck $folder]
    file mtime [file join $folder outer.spice] [expr {[file mtime [file join $folder outer.spice]] + 2}]
    expr {[quince::engine::key $deck $folder] eq $before}
} -result 1

test engine-include-4 {an include cycle fails with the file's path} -body {
    set folder [file join $engine_test::scratch cycle]
    file mkdir $folder
    quince::write_file [file join $folder first.spice] ".include \"second.spice\"\n"
    quince::write_file [file join $folder second.spice] ".include \"first.spice\"\n"
    set code [catch {quince::engine::key ".include \"first.spice\"\n" $folder} message]
    list $code [expr {$message eq "include cycle: [file join $folder first.spice] includes itself through [file join $folder first.spice] -> [file join $folder second.spice]"}]
} -result {1 1}

test engine-include-5 {a missing file further down the tree fails with its path} -body {
    set folder [file join $engine_test::scratch missing]
    file mkdir $folder
    quince::write_file [file join $folder outer.spice] ".include \"absent.spice\"\n"
    set code [catch {quince::engine::key ".include \"outer.spice\"\n" $folder} message]
    list $code [expr {$message eq "missing included file [file join $folder absent.spice]"}]
} -result {1 1}

test engine-include-6 {a file included twice on two branches is no cycle} -body {
    set tree [file join $engine_test::cases tree]
    lsort [lmap path [quince::engine::includes [quince::read_file [file join $tree ladder.sp]] $tree] {file tail $path}]
} -result {devices.spice models.spice parameters.spice}

test engine-sha-1 {the hash of a text is sha256 through tcllib and through sha256sum} -setup {
    set accelerated $sha2::accel(critcl)
} -body {
    set first [quince::engine::sha256 abc]
    set sha2::accel(critcl) 0
    set second [quince::engine::sha256 abc]
    list $first [expr {$first eq $second}]
} -cleanup {
    set sha2::accel(critcl) $accelerated
} -result {ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad 1}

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
    set deck [engine_test::deck $engine_test::model "set tag = second"]
    quince::engine::run [list [engine_test::job $deck]]
    set key [quince::engine::key $deck [file join $engine_test::scratch build run]]
    quince::write_file [quince::engine::entry $key] "0 current not-a-number\nend $key [quince::engine::sha256 "0 current not-a-number\n"]\n"
    quince::engine::run [list [engine_test::job $deck]]
} -returnCodes error -match glob -result "corrupt cache entry *"

test engine-fail-1 {a measurement that does not trigger fails the run and is not cached} -body {
    set deck [string map [list {let current = -i(v1)} {meas dc never when v(a)=5}] [engine_test::deck $engine_test::model]]
    set job [dict create label "failing test" deck $deck expect {{0 current}} describe {0 "the only point"}]
    set code [catch {quince::engine::run [list $job]} message]
    set key [quince::engine::key $deck [file join $engine_test::scratch build run]]
    list $code [string match "failing test: *" $message] [file exists [quince::engine::entry $key]]
} -result {1 1 0}

test engine-fail-3 {a measurement that fails names its error line and its point} -body {
    set deck [quince::read_file [file join $engine_test::cases failing_measure.sp]]
    set job [dict create label "slow stage" deck $deck expect {{0 delay} {1 delay}}]
    catch {quince::engine::run [list $job]} message
    string match "slow stage: ngspice error at point 1: Error: measure  delay  trig(TARG) : out of interval (deck *)" $message
} -result 1

test engine-fail-4 {the message of a failed measurement is one line, without the log's last line} -body {
    set deck [quince::read_file [file join $engine_test::cases failing_measure.sp]]
    set job [dict create label "slow stage" deck $deck expect {{0 delay} {1 delay}}]
    catch {quince::engine::run [list $job]} message
    llength [split $message \n]
} -result 1

test engine-fail-5 {a verdict that a deck prints in place of a number names its line} -body {
    set deck [engine_test::deck $engine_test::model {echo "quince 0 settled no"}]
    set job [dict create label "verdict" deck $deck expect {{0 current} {0 settled}} \
        describe {0 "slew 0.1, load 0.001"} meaning {settled "the supply current did not settle"}]
    catch {quince::engine::run [list $job]} message
    string match "verdict: point 0 (slew 0.1, load 0.001) gave no settled (the supply current did not settle): quince 0 settled no (deck *)" $message
} -result 1

test engine-fail-6 {a missing figure without an error line says that ngspice gave none} -body {
    set deck [engine_test::deck $engine_test::model "set tag = silent"]
    set job [dict create label "silent" deck $deck expect {{0 current} {0 absent}}]
    catch {quince::engine::run [list $job]} message
    string match "silent: point 0 gave no absent, and ngspice gave no error line (deck *); its log ends with:\n    *ngspice-* done" $message
} -result 1

test engine-fail-7 {a run that printed nothing says that its log is empty} -body {
    set ::env(QUINCE_LAUNCH) "false"
    set deck [engine_test::deck $engine_test::model "set tag = empty log"]
    catch {quince::engine::run [list [engine_test::job $deck]]} message
    unset ::env(QUINCE_LAUNCH)
    string match "engine test: ngspice exited with an error (*), and its log is empty (deck *)" $message
} -result 1

test engine-fail-2 {a missing included file fails before anything runs} -body {
    quince::engine::run [list [engine_test::job [engine_test::deck [file join $engine_test::scratch nothing.spice]]]]
} -returnCodes error -match glob -result "missing included file *"

test engine-launch-1 {QUINCE_LAUNCH goes in front of ngspice} -body {
    set ::env(QUINCE_LAUNCH) "env QUINCE_TEST=1"
    set deck [engine_test::deck $engine_test::model "set tag = launch"]
    set values [lindex [quince::engine::run [list [engine_test::job $deck]]] 0]
    unset ::env(QUINCE_LAUNCH)
    format %.4g [dict get $values 0 current]
} -result 0.001

test engine-launch-2 {a launcher that fails fails the run} -body {
    set ::env(QUINCE_LAUNCH) "false"
    set deck [engine_test::deck $engine_test::model "set tag = failing"]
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
        set deck [string map [list "r1 a 0 1k" "r1 a 0 $ohms"] [engine_test::deck $engine_test::model "set tag = order"]]
        lappend jobs [engine_test::job $deck]
    }
    lmap values [quince::engine::run $jobs] {format %.4g [dict get $values 0 current]}
} -result {0.001 0.0005 0.00025 0.000125 0.0002}

test engine-cache-6 {an entry with one digit changed is refused, and nothing runs again} -body {
    set deck [engine_test::deck $engine_test::model "set tag = digit"]
    quince::engine::run [list [engine_test::job $deck]]
    set entry [engine_test::entry_of $deck]
    set text [quince::read_file $entry]
    if {![regsub {^(0 current \S*)1\n} $text "\\12\n" edited]} {
        error "unexpected entry: $text"
    }
    quince::write_file $entry $edited
    set before [dict get [quince::engine::statistics] processes]
    set code [catch {quince::engine::run [list [engine_test::job $deck]]} message]
    list $code [expr {$message eq "corrupt cache entry $entry (its digest does not match its values)"}] \
        [expr {[dict get [quince::engine::statistics] processes] - $before}] [expr {[quince::read_file $entry] eq $edited}]
} -result {1 1 0 1}

test engine-cache-7 {an entry without its end line is refused} -body {
    set deck [engine_test::deck $engine_test::model "set tag = unended"]
    quince::engine::run [list [engine_test::job $deck]]
    set entry [engine_test::entry_of $deck]
    set lines [split [string trimright [quince::read_file $entry] \n] \n]
    quince::write_file $entry "[join [lrange $lines 0 end-1] \n]\n"
    set code [catch {quince::engine::run [list [engine_test::job $deck]]} message]
    list $code [expr {$message eq "corrupt cache entry $entry (no end line with its key and digest)"}]
} -result {1 1}

test engine-cache-8 {an end line without its digest is refused} -body {
    set deck [engine_test::deck $engine_test::model "set tag = undigested"]
    quince::engine::run [list [engine_test::job $deck]]
    set entry [engine_test::entry_of $deck]
    quince::write_file $entry [regsub {(end \S+) \S+\n$} [quince::read_file $entry] "\\1\n"]
    set code [catch {quince::engine::run [list [engine_test::job $deck]]} message]
    list $code [expr {$message eq "corrupt cache entry $entry (no end line with its key and digest)"}]
} -result {1 1}

test engine-key-1 {an edit to a comment line keeps the key} -body {
    set folder [file join $engine_test::scratch build run]
    set deck [engine_test::deck $engine_test::model]
    set edited [string map [list "* engine test\n" "* engine test, second title\n" "v1 a 0 1\n" "v1 a 0 1\n  * supply\n"] $deck]
    list [expr {$edited ne $deck}] [expr {[quince::engine::key $deck $folder] eq [quince::engine::key $edited $folder]}]
} -result {1 1}

test engine-key-2 {a changed value changes the key, a star inside a line too} -body {
    set folder [file join $engine_test::scratch build run]
    set deck [engine_test::deck $engine_test::model ".param scale={2*3}"]
    set resistor [string map [list "r1 a 0 1k" "r1 a 0 1.1k"] $deck]
    set product [string map [list "{2*3}" "{2*4}"] $deck]
    set keys [lmap text [list $deck $resistor $product] {quince::engine::key $text $folder}]
    llength [lsort -unique $keys]
} -result 3

test engine-cards-1 {an included capacitor card short of a node is refused with its line} -body {
    set deck [engine_test::deck [file join $engine_test::cases missing_node.spice]]
    set code [catch {quince::engine::run [list [engine_test::job $deck]]} message]
    list $code [string match "engine test: ngspice ignored a card or found no model, instance or subcircuit: Warning: 'c0 a 0.04571f' is not a valid capacitor instance line, ignored! (deck */deck.sp, run folder *)*" $message] \
        [file exists [engine_test::entry_of $deck]]
} -result {1 1 0}

test engine-cards-2 {a transistor of an unknown model is refused with its card} -body {
    set deck [engine_test::deck [file join $engine_test::cases unknown_model.spice]]
    set code [catch {quince::engine::run [list [engine_test::job $deck]]} message]
    list $code [string match "engine test: ngspice ignored a card or found no model, instance or subcircuit: warning, can't find model 'nosuch_nfet' from line m0 a a 0 0 nosuch_nfet w=1 l=0.15 (deck *" $message]
} -result {1 1}

test engine-cards-3 {an instance of an unknown subcircuit is refused with its card} -body {
    set deck [engine_test::deck [file join $engine_test::cases unknown_subcircuit.spice]]
    set code [catch {quince::engine::run [list [engine_test::job $deck]]} message]
    list $code [string match "engine test: ngspice ignored a card or found no model, instance or subcircuit: Error: unknown subckt: x0 a 0 nosuch_cell in line no. * (deck *" $message]
} -result {1 1}

test engine-spiceinit-1 {ngspice runs with the settings of the run folder's .spiceinit} -body {
    set extra {echo "quince 0 threads $num_threads"
echo "quince 0 digits $numdgt"
echo "quince 0 nomodcheck $?ng_nomodcheck"
echo "quince 0 norefvalue $?norefvalue"
strcmp behavior $ngbehavior "hsa"
echo "quince 0 behavior $behavior"
strcmp other $ngbehavior "ps"
echo "quince 0 other $other"}
    set job [dict create label "settings" deck [engine_test::deck $engine_test::model $extra] \
        expect {{0 threads} {0 digits} {0 nomodcheck} {0 norefvalue} {0 behavior} {0 other}}]
    set values [dict get [lindex [quince::engine::run [list $job]] 0] 0]
    list [dict get $values threads] [dict get $values digits] [dict get $values nomodcheck] \
        [dict get $values norefvalue] [dict get $values behavior] [expr {[dict get $values other] != 0}]
} -result {1 10 1 1 0 1}

# the compatibility note is only in the log, which a failed run keeps
test engine-spiceinit-2 {ngspice reports the hsa compatibility modes} -body {
    set job [dict create label "modes" deck [engine_test::deck $engine_test::model "set tag = modes"] expect {{0 never}}]
    catch {quince::engine::run [list $job]} message
    if {![regexp {run folder (\S+)\)} $message -> place]} {
        error "no run folder in: $message"
    }
    regexp -line {^Note: Compatibility modes selected: .*$} [quince::read_file [file join $place deck.log]] line
    set line
} -result {Note: Compatibility modes selected: hs a}

test engine-folder-1 {a failed job names its run folder, which is kept} -body {
    set deck [string map [list {let current = -i(v1)} {meas dc never when v(a)=5}] [engine_test::deck $engine_test::model "set tag = kept"]]
    set job [dict create label "kept folder" deck $deck expect {{0 current}}]
    catch {quince::engine::run [list $job]} message
    if {![regexp {run folder (\S+)\)} $message -> place]} {
        error "no run folder in: $message"
    }
    list [file tail $place] [file isfile [file join $place deck.log]] [file isfile [file join $place deck.sp]]
} -result [list [pid]-1 1 1]

test engine-folder-2 {the next run of a slot removes a failed folder of a finished process} -body {
    set deck [string map [list {let current = -i(v1)} {meas dc never when v(a)=5}] [engine_test::deck $engine_test::model "set tag = finished"]]
    set job [dict create label "finished process" deck $deck expect {{0 current}}]
    set output [engine_test::child finished [list {puts [pid]} [list catch [list quince::engine::run [list $job]] message] {puts $message}]]
    set owner [lindex [split $output \n] 0]
    set place [file join $engine_test::scratch build run $owner-1]
    set before [list [string match "*run folder $place)*" $output] [file isdirectory $place] [file exists /proc/$owner]]
    quince::engine::configure -jobs 1
    quince::engine::run [list [engine_test::job [engine_test::deck $engine_test::model "set tag = cleaner"]]]
    quince::engine::configure -jobs 2
    list {*}$before [file exists $place]
} -result {1 1 0 0}

test engine-folder-3 {a folder of a live process stays} -body {
    set place [file join $engine_test::scratch build run [pid]-1]
    file mkdir $place
    quince::write_file [file join $place marker] "live\n"
    set job [engine_test::job [engine_test::deck $engine_test::model "set tag = neighbour"]]
    set ran [engine_test::child neighbour [list [list quince::engine::run [list $job]] {puts [dict get [quince::engine::statistics] processes]}]]
    list $ran [file isfile [file join $place marker]]
} -cleanup {
    file delete -force $place
} -result {1 1}

test engine-progress-1 {progress into a file is whole lines with the phase, and no carriage return} -body {
    set first [engine_test::job [engine_test::deck $engine_test::model "set tag = progress"]]
    set second [engine_test::job [engine_test::deck $engine_test::model "set tag = progress two"]]
    engine_test::child progress [list \
        [list quince::engine::configure -cache [file join $engine_test::scratch progress-cache] -jobs 2] \
        [list quince::engine::phase "sky130_fd_sc_hd__inv_1 A-Y refinement round 3"] \
        [list quince::engine::run [list $first]] \
        [list quince::engine::run [list $first $second]] \
        [list quince::engine::phase "sky130_fd_sc_hd__inv_1 leakage"] \
        [list quince::engine::run [list $first $second]]]
    set text [quince::read_file [file join $engine_test::scratch progress.err]]
    list [string first \r $text] [regsub -all {in [0-9.]+ s} $text {in S s}]
} -result [list -1 "quince: sky130_fd_sc_hd__inv_1 A-Y refinement round 3: 1 deck to run, 0 cached
quince: sky130_fd_sc_hd__inv_1 A-Y refinement round 3: finished in S s, 1 deck run and 0 cached in all
quince: sky130_fd_sc_hd__inv_1 A-Y refinement round 3: 1 deck to run, 1 cached
quince: sky130_fd_sc_hd__inv_1 A-Y refinement round 3: finished in S s, 2 decks run and 1 cached in all
quince: sky130_fd_sc_hd__inv_1 leakage: 0 decks to run, 2 cached
"]

test measure-number-1 {NaN and Inf are not numbers, a plain value is} -body {
    list [catch {quince::measure::number NaN entry} first] $first [catch {quince::measure::number -Inf entry} second] $second \
        [quince::measure::number 1.5e-12 entry]
} -result {1 {entry is not a number: 'NaN'} 1 {entry is not a number: '-Inf'} 1.5e-12}

test measure-parse-1 {an ngspice error line names its point} -body {
    quince::measure::parse "quince 0 begin\nquince 0 delay 1e-12\nquince 1 begin\nError: measure  delay  when(WHEN) : out of interval\n"
} -returnCodes error -result "ngspice error at point 1: Error: measure  delay  when(WHEN) : out of interval"

test measure-parse-2 {a value that is not a number is left out} -body {
    quince::measure::parse "quince 0 begin\nquince 0 delay 1e-12\nquince 0 slew \n"
} -result {0 {delay 1e-12}}

test measure-parse-3 {an ngspice error line before the first point says so} -body {
    quince::measure::parse "Error: no such vector v(x)\nquince 0 begin\nquince 0 delay 1e-12\n"
} -returnCodes error -result "ngspice error before the first point: Error: no such vector v(x)"

test measure-evidence-1 {the point's verdict line is named} -body {
    quince::measure::evidence "quince 0 begin\nquince 0 delay 1e-12\nquince 0 settled no\nquince 1 begin\nquince 1 settled 1\n" 0 settled
} -result {quince 0 settled no}

test measure-evidence-2 {the error line of the failing point is named, not that of the point before} -body {
    quince::measure::evidence "quince 0 begin\nError: first\nquince 1 begin\nError: second\nquince 1 delay \n" 1 delay
} -result {Error: second}

test measure-evidence-3 {the error line of the failing point is named, not that of the point after} -body {
    quince::measure::evidence "quince 0 begin\nError: first\nquince 0 delay \nquince 1 begin\nError: second\n" 0 delay
} -result {Error: first}

test measure-evidence-4 {without an error line of the point, the log's first error line is named} -body {
    quince::measure::evidence "Error: early\nquince 0 begin\nquince 1 begin\nError: late\n" 0 delay
} -result {Error: early}

test measure-evidence-5 {a log without an error line names nothing} -body {
    quince::measure::evidence "quince 0 begin\nquince 0 delay \nngspice-45 done\n" 0 delay
} -result {}

test measure-evidence-6 {a number on the point's line is no verdict} -body {
    quince::measure::evidence "quince 0 begin\nquince 0 settled 1\n" 0 settled
} -result {}

test measure-expect-1 {a missing figure names its point} -body {
    quince::measure::expect {0 {delay 1}} {{0 delay} {0 slew}} "arc" {0 "slew 0.01, load 0.005"}
} -returnCodes error -result "arc: point 0 (slew 0.01, load 0.005) gave no slew"

test measure-cards-1 {the models' scale note passes} -body {
    quince::measure::parse "option SCALE: Scale is set to 1e-06 for instance and model parameters\nquince 0 begin\nquince 0 delay 1e-12\n"
} -result {0 {delay 1e-12}}

test measure-cards-2 {a device that a print cannot find is refused} -body {
    quince::measure::parse "quince 0 begin\nError: no such device or model name m.x1.m0\nquince 0 delay 1e-12\n"
} -returnCodes error -result "ngspice ignored a card or found no model, instance or subcircuit: Error: no such device or model name m.x1.m0"

test measure-cards-3 {an ignored card is refused with the card's place} -body {
    quince::measure::cards "Error on card 4 : unrecognized parameter (badparam) - ignored\n    r1 a 0 1k badparam=3\n\nquince 0 begin\n"
} -returnCodes error -result "ngspice ignored a card or found no model, instance or subcircuit: Error on card 4 : unrecognized parameter (badparam) - ignored r1 a 0 1k badparam=3"

test display-path-1 {paths in output files are the project's or under $PDK_ROOT} -body {
    list [quince::display_path [file join [pwd] build extracted x.spice]] \
        [quince::display_path [file join $::env(PDK_ROOT) sky130A libs.ref x.lef]]
} -result {build/extracted/x.spice {$PDK_ROOT/sky130A/libs.ref/x.lef}}

quince::engine::configure -cache build/cache -build build -jobs 2
quince::engine::phase ""
cleanupTests
namespace delete engine_test
