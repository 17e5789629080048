namespace eval quince::measure {}

# Fails on any line where ngspice drops a card or cannot resolve a model,
# instance or subcircuit. These runs can still exit 0 and print figures (a
# capacitor card short of a node is left out of the circuit). The indented
# lines that follow, which carry the card or its place, go in the message.
proc quince::measure::cards {log} {
    set lines [split $log \n]
    set index 0
    foreach line $lines {
        incr index
        if {[string match "quince *" $line]} {
            continue
        }
        if {![regexp -nocase {\mignored\M|not found|can'?t find|cannot find|could not find|unknown subckt|no such (?:device|model|subckt|subcircuit|instance)} $line]} {
            continue
        }
        set text [string trim $line]
        foreach next [lrange $lines $index [expr {$index + 1}]] {
            if {![regexp {^\s+\S} $next]} {
                break
            }
            append text " " [string trim $next]
        }
        quince::fail "ngspice ignored a card or found no model, instance or subcircuit: $text"
    }
}

# Decks print "quince POINT begin" before each point and "quince POINT NAME
# VALUE" for each figure. A value that is not a number stays out of the
# result, so that expect names the point whose measurement did not trigger.
proc quince::measure::parse {log} {
    cards $log
    set values {}
    set point ""
    foreach line [split $log \n] {
        if {[regexp {^quince\s+(\S+)\s+begin\s*$} $line -> point]} {
            continue
        }
        if {[regexp {^quince\s+(\S+)\s+(\S+)\s*(.*)$} $line -> where name value]} {
            set value [string trim $value]
            if {[string is double -strict $value]} {
                dict set values $where $name $value
            }
            continue
        }
        if {[error_line $line]} {
            set where [expr {$point eq "" ? "before the first point" : "at point $point"}]
            quince::fail "ngspice error $where: [string trim $line]"
        }
    }
    return $values
}

proc quince::measure::error_line {line} {
    return [regexp -nocase {^\s*error|failed!|timestep too small|singular matrix|no convergence|aborted} $line]
}

# the first point and name pair of expect that has no value, or nothing
proc quince::measure::missing {values expect} {
    foreach pair $expect {
        lassign $pair point name
        if {![dict exists $values $point $name]} {
            return $pair
        }
    }
    return {}
}

proc quince::measure::expect {values expect label {describe {}}} {
    set pair [missing $values $expect]
    if {![llength $pair]} {
        return
    }
    lassign $pair point name
    set where "point $point"
    if {[dict exists $describe $point]} {
        append where " ([dict get $describe $point])"
    }
    quince::fail "$label: $where gave no $name"
}

# The log line that tells why a point gave no value for a name: the
# point's own line for the name when it holds something other than a
# number (a deck's verdict, such as settled no), else the first error line
# of the point, else the first error line of the log. Empty when ngspice
# printed none.
proc quince::measure::evidence {log point name} {
    set current ""
    set errors {}
    foreach line [split $log \n] {
        if {[regexp {^quince\s+(\S+)\s+begin\s*$} $line -> current]} {
            continue
        }
        if {[error_line $line]} {
            lappend errors [list $current [string trim $line]]
        }
        if {$current ne $point} {
            continue
        }
        if {[regexp {^quince\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> where found value]
                && $where eq $point && $found eq $name && ![string is double -strict [string trim $value]]} {
            return [string trim $line]
        }
    }
    foreach pair $errors {
        if {[lindex $pair 0] eq $point} {
            return [lindex $pair 1]
        }
    }
    return [lindex $errors 0 1]
}

# Tcl reads NaN and Inf as doubles, and neither is a measurement
proc quince::measure::number {value {what value}} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        quince::fail "$what is not a number: '$value'"
    }
    return $value
}
