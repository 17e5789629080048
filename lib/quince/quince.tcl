package require Tcl 8.6
package provide quince 0.1

namespace eval quince {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable library [file dirname [file normalize [info script]]]
    variable sources {
        kits.tcl spice.tcl boolean.tcl discover.tcl grids.tcl liberty.tcl engine.tcl measure.tcl
        units.tcl proof.tcl taper.tcl sweep.tcl scale.tcl inversion.tcl extract.tcl gates.tcl report.tcl bench.tcl mapping.tcl
    }
}

# errors that end a command carry this code, so main prints them as one line
proc quince::fail {message} {
    return -code error -level 2 -errorcode QUINCE $message
}

proc quince::root {} {
    variable root
    return $root
}

proc quince::sources {{names ""}} {
    variable library
    variable sources
    if {$names eq ""} {
        set names $sources
    }
    set files {}
    foreach name [concat quince.tcl $names] {
        set path [file join $library $name]
        if {![file isfile $path]} {
            quince::fail "missing source $path"
        }
        lappend files $path
    }
    return $files
}

# options of the form -name value, checked against the names a command takes
proc quince::options {argv defaults {required {}}} {
    set options $defaults
    if {[llength $argv] % 2} {
        quince::fail "options come in pairs: $argv"
    }
    foreach {name value} $argv {
        if {![string match -* $name] || ![dict exists $defaults [string range $name 1 end]]} {
            set known [lmap key [dict keys $defaults] {string cat - $key}]
            quince::fail "unknown option $name (known: [join $known {, }])"
        }
        dict set options [string range $name 1 end] $value
    }
    foreach name $required {
        if {[dict get $options $name] eq ""} {
            quince::fail "option -$name is required"
        }
    }
    return $options
}

proc quince::usage {} {
    return [join {
        "usage: quince COMMAND OPTIONS"
        "  discover  -kit K -cell C \[-netlist F\] \[-format text|tcl\]"
        "  compare   -cells \"KIT:CELL ...\" \| -kit K -cells LIST \[-corner C\] \[-netlist F\] \[-pending FILE\]"
        "  units     -kit K -vdd LIST -temp LIST | -grid ci|release \[-process P\]"
        "  scale     -kit K -cell C -vdd V -temp T \[-process P\] -lib DIR"
        "  refine    -kit K -cell C"
        "  prove     -kit K"
        "  grids     -kit K -cells LIST"
        "  inversion -kit K \[-process P\] \[-vdd \"LOW HIGH\"\] \[-temps \"COLD HOT\"\]"
        "  extract   -kit K -cell C"
        "  merge     DIR/CORNER -cells LIST"
        "  gates     -kit K -corner CORNER -lib DIR"
        "  pending   \[-file signoff/pending\]"
        "  mapping   -lib FILE \[-design F -top T\] \[-kit K\]"
        "  report    -kit K -signoff REPORT.json -parts PARTS.tsv \[-scaled REPORT.json -corners LIST\] \[-cells LIST\] \[-inversion FILE\] \[-units ci|VDDS/TEMPS\]"
        "  bench     -kit K -cell C | -kit K -scaled \"VDD TEMP\" | -kit K -keys|-units ci|\"VDDS/TEMPS\" | -discover \"KIT:CELL ...\""
        "every command also takes -jobs N (default 2) and -cache DIR (default build/cache)"
    } \n]
}

# ngspice runs of a command and their seconds, summed over the workers,
# added to the file that QUINCE_RUNS names, so that make check can give
# each part's runs and ngspice time beside its wall time
proc quince::count_runs {command} {
    if {![info exists ::env(QUINCE_RUNS)] || $::env(QUINCE_RUNS) eq ""} {
        return
    }
    set runs [dict get $quince::engine::statistics points]
    set seconds [format %.1f [dict get $quince::engine::statistics seconds]]
    if {[catch {
        set channel [open $::env(QUINCE_RUNS) a]
        puts $channel "$command\t$runs\t$seconds"
        close $channel
    } message]} {
        puts stderr "quince: cannot count runs in $::env(QUINCE_RUNS): $message"
    }
}

proc quince::main {argv} {
    if {[llength $argv] == 0 || [lindex $argv 0] in {-h --help help}} {
        puts [usage]
        return [expr {[llength $argv] == 0}]
    }
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    set commands {discover compare units scale refine prove grids inversion extract merge gates report pending bench mapping}
    if {$command ni $commands} {
        puts stderr "quince: unknown command $command (known: [join $commands {, }])"
        return 1
    }
    set status [catch {quince::command::$command $arguments} result options]
    quince::count_runs $command
    if {$status == 0} {
        if {$result ne ""} {
            puts $result
        }
        return 0
    }
    if {[dict get $options -errorcode] eq "QUINCE"} {
        puts stderr "quince: $result"
    } else {
        puts stderr "quince: internal error: $result"
        puts stderr [dict get $options -errorinfo]
    }
    return 1
}

namespace eval quince::command {}

foreach path [lrange [quince::sources] 1 end] {
    source $path
}
unset path
