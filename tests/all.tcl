package require tcltest 2.5

# test files share this interpreter, so the runner keeps its state apart
namespace eval quince_all {
    variable here [file dirname [file normalize [info script]]]
    variable top [file dirname $here]
    variable transcript [file join $top build tests.out]
}
lappend auto_path [file join $quince_all::top lib]
file mkdir [file join $quince_all::top build]
file delete $quince_all::transcript

tcltest::configure -testdir $quince_all::here -singleproc 1 -outfile $quince_all::transcript \
    -errfile $quince_all::transcript -verbose {pass body error} {*}$argv
tcltest::runAllTests

# the test files share this interpreter, so its engine counts their runs
if {[info commands quince::count_runs] ne ""} {
    quince::count_runs tests
}

# A failing case that signoff/pending lists as quince:test:NAME is a listed
# miss. Any other failure, a listed case that passes, or no test at all
# fails the run.
proc quince_all::verdict {} {
    variable top
    variable transcript
    set channel [open $transcript]
    set text [read $channel]
    close $channel
    puts -nonewline $text

    set listed {}
    set pending [file join $top signoff pending]
    if {[file exists $pending]} {
        set channel [open $pending]
        foreach line [split [read $channel] \n] {
            if {[regexp {^quince:test:(\S+)} $line -> name]} {
                lappend listed $name
            }
        }
        close $channel
    }
    set failed [lsort -unique [lmap {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text] {set name}]]
    set status 0
    foreach name $failed {
        if {$name in $listed} {
            puts "listed miss: $name"
        } else {
            puts "FAILED: $name"
            set status 1
        }
    }
    foreach name $listed {
        if {$name ni $failed && [regexp -line "^\\+\\+\\+\\+ $name PASSED" $text]} {
            puts "signoff/pending lists $name as a miss, but it passed: remove the row"
            set status 1
        }
    }
    if {![regexp {Total\s+[1-9]} $text]} {
        puts "no test ran"
        set status 1
    }
    if {[regexp -line {^Test files exiting with errors:} $text]} {
        puts "a test file ended with an error"
        set status 1
    }
    return $status
}

exit [quince_all::verdict]
