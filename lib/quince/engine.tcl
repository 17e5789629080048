package require sha256

namespace eval quince::engine {
    variable jobs 2
    variable cache build/cache
    variable build build
    variable version ""
    variable hashes {}
    variable inclusions {}
    variable statistics {runs 0 points 0 hits 0 processes 0 seconds 0.0}
    variable label ""
    variable terminal ""
    variable shown 0

    # the settings that signoff's own run folders show, so both simulate alike
    variable spiceinit {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
}
}

proc quince::engine::configure {args} {
    foreach {name value} $args {
        switch -- $name {
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    quince::fail "-jobs takes a whole number above 0, not $value"
                }
                variable jobs $value
            }
            -cache {
                variable cache $value
            }
            -build {
                variable build $value
            }
            default {
                quince::fail "unknown engine setting $name"
            }
        }
    }
}

# takes -jobs and -cache out of an option dict
proc quince::engine::from_options {options} {
    configure -jobs [dict get $options jobs] -cache [dict get $options cache]
}

proc quince::engine::version {} {
    variable version
    if {$version eq ""} {
        if {[auto_execok stdbuf] eq ""} {
            quince::fail "stdbuf (GNU coreutils) is not installed, and every ngspice run goes through it"
        }
        if {[catch {exec ngspice --version 2>@1} text]} {
            quince::fail "ngspice does not run: [lindex [split $text \n] 0]"
        }
        foreach line [split $text \n] {
            if {[string match -nocase *ngspice-* $line]} {
                set version [string trim $line]
                break
            }
        }
        if {$version eq ""} {
            quince::fail "ngspice printed no version line"
        }
    }
    return $version
}

# size and modification time of an included file, from one stat call
proc quince::engine::stamp {path} {
    if {[catch {file stat $path status}] || $status(type) ne "file"} {
        quince::fail "missing included file $path"
    }
    return [list $status(size) $status(mtime)]
}

# sha256 of files, memoised by path, size and modification time
proc quince::engine::file_hashes {paths} {
    variable hashes
    set missing {}
    set result {}
    foreach path $paths {
        set stamp [stamp $path]
        if {![dict exists $hashes $path] || [lindex [dict get $hashes $path] 0] ne $stamp} {
            lappend missing $path
            dict set stamps $path $stamp
        }
    }
    if {[llength $missing]} {
        if {[catch {exec sha256sum -- {*}$missing} text]} {
            quince::fail "sha256sum failed: [lindex [split $text \n] 0]"
        }
        set lines [split [string trim $text] \n]
        if {[llength $lines] != [llength $missing]} {
            quince::fail "sha256sum gave [llength $lines] lines for [llength $missing] files"
        }
        foreach path $missing line $lines {
            set sum [lindex $line 0]
            if {![regexp {^[0-9a-f]{64}$} $sum]} {
                quince::fail "sha256sum gave no hash for $path"
            }
            dict set hashes $path [list [dict get $stamps $path] $sum]
        }
    }
    foreach path $paths {
        lappend result [lindex [dict get $hashes $path] 1]
    }
    return $result
}

# The files that a deck reads, followed through .include, .lib and osdi.
# A file that includes itself, directly or further down, fails here,
# because ngspice crashes on it.
proc quince::engine::includes {text folder} {
    set found {}
    follow [included_by $text $folder] {} found
    return [dict keys $found]
}

proc quince::engine::follow {paths stack foundName} {
    upvar 1 $foundName found
    foreach path $paths {
        if {$path in $stack} {
            quince::fail "include cycle: $path includes itself through [join [lrange $stack [lsearch -exact $stack $path] end] { -> }]"
        }
        if {[dict exists $found $path]} {
            continue
        }
        dict set found $path 1
        set stamp [stamp $path]
        if {[string match *.osdi $path]} {
            continue
        }
        follow [file_includes $path $stamp] [linsert $stack end $path] found
    }
}

# the files that the include cards of a text name
proc quince::engine::included_by {text folder} {
    set paths {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(?:\.include|\.inc|\.lib|pre_osdi|osdi)\s+("[^"]+"|'[^']+'|\S+)} $line -> name]} {
            lappend paths [file normalize [file join $folder [string trim $name {"'}]]]
        }
    }
    return $paths
}

# The files that a file includes, memoised by path, size and modification
# time as its hash is, because a deck on sky130A's models reads 120 files
# and every deck of a command reads the same ones.
proc quince::engine::file_includes {path stamp} {
    variable inclusions
    if {[dict exists $inclusions $path] && [lindex [dict get $inclusions $path] 0] eq $stamp} {
        return [lindex [dict get $inclusions $path] 1]
    }
    set paths [included_by [quince::read_file $path] [file dirname $path]]
    dict set inclusions $path [list $stamp $paths]
    return $paths
}

# tcllib's sha256 where its compiled accelerator is installed, else one
# sha256sum process a call, which costs about 3 ms; both give the same hash
proc quince::engine::sha256 {text} {
    if {$sha2::accel(critcl)} {
        return [sha2::sha256 -hex -- $text]
    }
    set channel [file tempfile scratch]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec sha256sum -- $scratch} result]
    file delete $scratch
    if {$status || ![regexp {^[0-9a-f]{64}$} [lindex $result 0]]} {
        quince::fail "sha256sum failed: [lindex [split $result \n] 0]"
    }
    return [lindex $result 0]
}

# comment lines, the title among them, stay out of the key
proc quince::engine::key {deck folder} {
    return [sha256 [key_text $deck $folder 0]]
}

# The inputs of a deck as one text: the deck without comments, the
# ngspice version line, the run folder's .spiceinit and the hash of every
# file that the deck or the .spiceinit includes or loads (osdi). The
# digest form names no path, so that two clones of the project and two
# kit folders agree: an include card keeps its card and section but not
# its file name, an included file that includes others is hashed in that
# same form, and the hashes are sorted by value, not by the paths that
# the files lie at.
proc quince::engine::key_text {deck folder {portable 0}} {
    variable spiceinit
    set kept [lmap line [split $deck \n] {
        if {[regexp {^\s*\*} $line]} continue
        if {$portable} {
            set line [path_free $line]
        }
        set line
    }]
    set files [lsort -unique [concat [includes $deck $folder] [includes $spiceinit $folder]]]
    set text "deck\n[join $kept \n]\nngspice\n[version]\nspiceinit\n$spiceinit\n"
    set sums [expr {$portable ? [lsort [portable_hashes $files]] : [file_hashes $files]}]
    foreach sum $sums {
        append text "file $sum\n"
    }
    return $text
}

# an include card without its file name: .lib "PATH" tt gives .lib tt
proc quince::engine::path_free {line} {
    if {[regexp -nocase {^\s*(\.include|\.inc|\.lib|pre_osdi|osdi)\s+("[^"]*"|'[^']*'|\S+)\s*(.*)$} $line -> card name rest]} {
        return [string trim "[string tolower $card] $rest"]
    }
    return $line
}

# The hash of each file with the file names of its include cards dropped;
# a file with no include card (a model file, an osdi library) keeps the
# hash of its bytes.
proc quince::engine::portable_hashes {paths} {
    set result {}
    foreach path $paths sum [file_hashes $paths] {
        if {[string match *.osdi $path]} {
            lappend result $sum
            continue
        }
        set text [quince::read_file $path]
        if {![regexp -nocase -line {^\s*(\.include|\.inc|\.lib|pre_osdi|osdi)(\s|$)} $text]} {
            lappend result $sum
            continue
        }
        lappend result [sha256 [join [lmap line [split $text \n] {path_free $line}] \n]]
    }
    return $result
}

proc quince::engine::digest {deck folder} {
    return [sha256 [key_text $deck $folder 1]]
}

proc quince::engine::entry {key} {
    variable cache
    return [file join $cache [string range $key 0 1] $key.txt]
}

# an entry holds the printed measurements, then "end KEY DIGEST", where the
# digest is the sha256 of every line above the end line
proc quince::engine::load {key} {
    set path [entry $key]
    if {![file exists $path]} {
        return ""
    }
    set lines [split [string trimright [quince::read_file $path] \n] \n]
    if {![regexp {^end (\S+) ([0-9a-f]{64})$} [lindex $lines end] -> found digest] || $found ne $key} {
        quince::fail "corrupt cache entry $path (no end line with its key and digest)"
    }
    set payload [lrange $lines 0 end-1]
    set text [expr {[llength $payload] ? "[join $payload \n]\n" : ""}]
    if {[sha256 $text] ne $digest} {
        quince::fail "corrupt cache entry $path (its digest does not match its values)"
    }

    set values {}
    foreach line $payload {
        if {![regexp {^(\S+) (\S+) (\S+)$} $line -> point name value] || ![string is double -strict $value]} {
            quince::fail "corrupt cache entry $path: $line"
        }
        dict set values $point $name $value
    }
    return $values
}

proc quince::engine::store {key values} {
    set text ""
    dict for {point measured} $values {
        dict for {name value} $measured {
            append text "$point $name $value\n"
        }
    }
    append text "end $key [sha256 $text]\n"
    quince::write_file [entry $key] $text
}

proc quince::engine::launcher {} {
    if {[info exists ::env(QUINCE_LAUNCH)] && [string trim $::env(QUINCE_LAUNCH)] ne ""} {
        return [string trim $::env(QUINCE_LAUNCH)]
    }
    return ""
}

# callers name the cell and step that the next batches belong to
proc quince::engine::phase {text} {
    variable label $text
}

proc quince::engine::terminal {} {
    variable terminal
    if {$terminal eq ""} {
        set terminal [expr {![catch {exec test -t 2 2>@stderr}]}]
    }
    return $terminal
}

proc quince::engine::heading {} {
    variable label
    if {$label eq ""} {
        return "quince:"
    }
    return "quince: $label:"
}

proc quince::engine::decks {count} {
    return [expr {$count == 1 ? "1 deck" : "$count decks"}]
}

# whole lines when stderr is a log, so a CI log never holds a carriage return
proc quince::engine::announce {text} {
    if {![terminal]} {
        puts stderr "[heading] $text"
        flush stderr
    }
}

proc quince::engine::progress {running left} {
    variable statistics
    variable shown
    if {![terminal]} {
        return
    }
    set runs [dict get $statistics runs]
    set hits [dict get $statistics hits]
    set text "[heading] [expr {$runs + $hits}] done ($runs run, $hits cached), $running running, $left left"
    set padding [string repeat " " [expr {max(0, $shown - [string length $text])}]]
    set shown [string length $text]
    puts -nonewline stderr "\r$text$padding"
    flush stderr
}

proc quince::engine::progress_end {} {
    variable shown
    if {[terminal] && $shown} {
        puts stderr ""
    }
    set shown 0
}

# Worker slot N of this process runs in PID-N. Earlier folders of slot N are
# removed when their process is gone, and a live process's folder is left
# alone, because two commands can share a build folder under make -j.
proc quince::engine::slot {folder worker} {
    set processes [file isdirectory /proc/[pid]]
    foreach path [glob -nocomplain -types d -directory $folder *-$worker] {
        if {![regexp {^([0-9]+)-([0-9]+)$} [file tail $path] -> owner number] || $number != $worker} {
            continue
        }

        # without /proc no other process can be judged dead, so only our own goes
        if {$owner != [pid] && !($processes && ![file exists /proc/$owner])} {
            continue
        }

        # another command may be removing the same folder, so a failed
        # removal is left for a later run rather than ending this one
        catch {file delete -force $path}
    }
    set place [file join $folder [pid]-$worker]
    file mkdir $place
    quince::write_file [file join $place .spiceinit] $quince::engine::spiceinit
    return $place
}

# Runs every job and returns their measurements in the same order. A job is
# a dict with deck (the text), label, and expect (point name pairs that must
# have a value), and may add describe (a phrase a point) and meaning (a
# phrase a name, for a value that the deck prints as a verdict). A failed
# job ends the command, after the running ones end, and its run folder is
# kept for inspection.
proc quince::engine::run {batch} {
    variable build
    variable jobs
    variable statistics
    variable state
    set started [clock milliseconds]
    set folder [file normalize [file join $build run]]
    file mkdir $folder

    array unset state
    set state(results) [lrepeat [llength $batch] {}]
    set state(queue) {}
    set index 0
    set cached 0
    foreach job $batch {
        set key [key [dict get $job deck] $folder]
        set values [load $key]
        if {$values ne ""} {
            quince::measure::expect $values [dict get $job expect] "cached [dict get $job label]" [describe $job]
            lset state(results) $index $values
            dict incr statistics hits
            incr cached
        } else {
            lappend state(queue) [list $index $key]
        }
        incr index
    }
    announce "[decks [llength $state(queue)]] to run, $cached cached"
    if {[llength $state(queue)] == 0} {
        return $state(results)
    }

    set state(batch) $batch
    set state(folder) $folder
    set state(running) {}
    set state(failure) ""
    set state(free) {}
    set workers [expr {min($jobs, [llength $state(queue)])}]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        lappend state(free) [slot $folder $worker]
    }

    while {[llength $state(free)] && [llength $state(queue)]} {
        launch
    }
    while {[dict size $state(running)]} {
        vwait quince::engine::state(event)
    }
    progress_end

    foreach place $state(free) {
        file delete -force $place
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    set totals "[decks [dict get $statistics runs]] run and [dict get $statistics hits] cached in all"
    if {$state(failure) ne ""} {
        announce "failed after $seconds s, $totals"
        quince::fail $state(failure)
    }
    announce "finished in $seconds s, $totals"
    return $state(results)
}

proc quince::engine::launch {} {
    variable state
    variable statistics
    set state(queue) [lassign $state(queue) next]
    lassign $next index key
    set state(free) [lassign $state(free) place]
    set job [lindex $state(batch) $index]
    set deck [file join $place deck.sp]
    set log [file join $place deck.log]
    quince::write_file $deck [dict get $job deck]
    file delete $log

    # Line buffering keeps ngspice's error lines, which go to stderr, beside
    # the point that printed them. A fully buffered stdout would let them
    # run ahead of earlier points' output in the log.
    set command "cd [list $place] && OMP_NUM_THREADS=1 exec [launcher] stdbuf -oL ngspice -b deck.sp 2>&1"

    # the output comes through the pipe, so its end is the process's end
    set channel [open |[list sh -c $command] r]
    set output [open $log w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $output -translation binary
    fileevent $channel readable [list quince::engine::finished $channel]
    dict set state(running) $channel [list $index $key $place [clock milliseconds] $output]
    dict incr statistics processes
    progress [dict size $state(running)] [llength $state(queue)]
}

proc quince::engine::finished {channel} {
    variable state
    variable statistics
    lassign [dict get $state(running) $channel] index key place started output
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    close $output
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set state(running) [dict remove $state(running) $channel]
    dict set statistics seconds [expr {[dict get $statistics seconds] + ([clock milliseconds] - $started) / 1000.0}]

    # a dropped card can come with a zero or a failing exit, and names the fault best
    set job [lindex $state(batch) $index]
    set deck [file join $place deck.sp]
    set log [file join $place deck.log]
    set text [expr {[file exists $log] ? [quince::read_file $log] : ""}]
    set problem ""
    set quoted 1
    set evidence ""
    if {[catch {quince::measure::cards $text} card]} {
        set problem $card
    } elseif {$status} {
        set problem "ngspice exited with an error ($message)"
        set quoted 0
        set evidence [quince::measure::evidence $text "" ""]
    } elseif {[catch {quince::measure::parse $text} values]} {
        set problem $values
    } elseif {[catch {quince::measure::expect $values [dict get $job expect] [dict get $job label] [describe $job]} message]} {
        lassign [quince::measure::missing $values [dict get $job expect]] point name
        set problem $message
        if {[dict exists $job meaning $name]} {
            append problem " ([dict get $job meaning $name])"
        }
        set quoted 0
        set evidence [quince::measure::evidence $text $point $name]
    }

    if {$problem eq ""} {
        store $key $values
        lset state(results) $index $values
        dict incr statistics runs
        dict incr statistics points [dict size $values]
        lappend state(free) $place
        if {$state(failure) eq "" && [llength $state(queue)]} {
            launch
        }
    } elseif {$state(failure) eq ""} {
        if {![string match "[dict get $job label]:*" $problem]} {
            set problem "[dict get $job label]: $problem"
        }
        set where "(deck $deck, run folder $place)"
        if {$evidence ne ""} {
            set state(failure) "$problem: $evidence $where"
        } elseif {$quoted} {
            set state(failure) "$problem $where"
        } else {
            set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
            if {[llength $lines]} {
                set tail [join [lrange $lines end-4 end] "\n    "]
                set state(failure) "$problem, and ngspice gave no error line $where; its log ends with:\n    $tail"
            } else {
                set state(failure) "$problem, and its log is empty $where"
            }
        }
        set state(queue) {}
    } else {
        lappend state(free) $place
    }
    progress [dict size $state(running)] [llength $state(queue)]
    set state(event) 1
}

proc quince::engine::describe {job} {
    if {[dict exists $job describe]} {
        return [dict get $job describe]
    }
    return {}
}

proc quince::engine::statistics {} {
    variable statistics
    return $statistics
}

proc quince::engine::summary {} {
    variable statistics
    return [format "%d ngspice runs in %d processes, %d decks cached, %.0f s of ngspice" \
        [dict get $statistics points] [dict get $statistics processes] \
        [dict get $statistics hits] [dict get $statistics seconds]]
}
