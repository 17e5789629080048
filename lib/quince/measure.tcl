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
        if {[regexp -nocase {^\s*error|failed!|timestep too small|singular matrix|no convergence|aborted} $line]} {
            set where [expr {$point eq "" ? "before the first point" : "point $point"}]
            quince::fail "ngspice error at $where: [string trim $line]"
        }
    }
    return $values
}

proc quince::measure::expect {values expect label {describe {}}} {
    foreach pair $expect {
        lassign $pair point name
        if {![dict exists $values $point $name]} {
            set where "point $point"
            if {[dict exists $describe $point]} {
                append where " ([dict get $describe $point])"
            }
            quince::fail "$label: $where gave no $name"
        }
    }
}

# Tcl reads NaN and Inf as doubles, and neither is a measurement
proc quince::measure::number {value {what value}} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        quince::fail "$what is not a number: '$value'"
    }
    return $value
}
