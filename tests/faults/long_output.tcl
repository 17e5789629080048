# Writes a copy of NETLIST to TARGET in which every transistor of CELL with
# its drain or source on OUTPUT is twice as long, and returns the names of
# those transistors. The package quince must be loaded.
proc long_output {netlist cell output target {kit sky130A}} {
    set path [file normalize $netlist]
    set entry [quince::spice::subckt $path $cell $kit]
    set lines [split [quince::read_file $path] \n]

    # only a flat cell, because the devices inside an instance are not copied
    foreach instance [dict get $entry instances] {
        if {[lsearch -exact -nocase [dict get $instance nets] $output] >= 0} {
            error "instance [dict get $instance name] of $cell is on $output"
        }
    }

    set changed {}
    foreach device [dict get $entry devices] {
        if {![string equal -nocase [dict get $device d] $output]
                && ![string equal -nocase [dict get $device s] $output]} {
            continue
        }
        set name [dict get $device name]
        set start [dict get $device line]
        if {[dict get $device file] ne $path} {
            error "$name of $cell is in [dict get $device file], not in $path"
        }
        if {![dict exists $device params l]} {
            error "$path:$start: $name has no l of its own"
        }
        set text [dict get $device params l]
        if {[catch {quince::spice::number $text} length]} {
            error "$path:$start: length $text of $name is no plain number"
        }
        # keep the card's own suffix (150000u becomes 300000u)
        regexp {[A-Za-z]*$} $text suffix
        set doubled [format %.12g [expr {2 * $length / [quince::spice::number 1$suffix]}]]$suffix

        # The card runs on over + lines, with comment lines between them.
        # Only the part before a $ comment is searched, so a length named in
        # a comment stays as it is.
        set pattern "(^|\[\\s+\])(l\\s*=\\s*)[regsub -all {[][{}()*+?.\\^$|]} $text {\\&}](?=\\s|$)"
        set found 0
        set index [expr {$start - 1}]
        while {$index < [llength $lines]} {
            set line [lindex $lines $index]
            set trimmed [string trim $line]
            if {$index >= $start && $trimmed ne "" && [string index $trimmed 0] ni {+ * $}} {
                break
            }
            if {[string index $trimmed 0] ni {* $}} {
                set code $line
                set comment ""
                if {[regexp -indices {(?:^|\s)\$} $line at]} {
                    set code [string range $line 0 [lindex $at 0]-1]
                    set comment [string range $line [lindex $at 0] end]
                }
                set count [regsub -nocase -all $pattern $code "\\1\\2$doubled" code]
                if {$count} {
                    incr found $count
                    lset lines $index $code$comment
                }
            }
            incr index
        }
        if {$found != 1} {
            error "$path:$start: found $found lengths l=$text on the card of $name, not one"
        }
        lappend changed $name
    }
    if {![llength $changed]} {
        error "no transistor of $cell in $path has its drain or source on $output"
    }
    quince::write_file $target [join $lines \n]
    return $changed
}
