namespace eval quince::measure {}

# Decks print "quince POINT begin" before each point and "quince POINT NAME
# VALUE" for each figure. A value that is not a number stays out of the
# result, so that expect names the point whose measurement did not trigger.
proc quince::measure::parse {log} {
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

proc quince::measure::number {value {what value}} {
    if {![string is double -strict $value]} {
        quince::fail "$what is not a number: '$value'"
    }
    return $value
}

# engineering notation for decks, never locale dependent
proc quince::measure::spice {value} {
    return [format %.6e $value]
}
