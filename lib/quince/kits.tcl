namespace eval quince::kits {
    # paths are relative to $PDK_ROOT
    variable table {
        sky130A {
            signoff sky130hd
            library sky130_fd_sc_hd
            spice sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            cdl sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
            gds sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
            lef sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
            liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib
            models sky130A/libs.tech/combined/sky130.lib.spice
            sections {tt tt ss ss ff ff}
            magicrc sky130A/libs.tech/magic/sky130A.magicrc
            netlist extracted
            power {VPWR VPB}
            ground {VGND VNB}
            unit sky130_fd_sc_hd__inv_1
            nand2 sky130_fd_sc_hd__nand2_1
            chains {sky130_fd_sc_hd__buf_8}
            nominal {process tt vdd 1.80 temp 25}
            shipped {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
            width w
            nmos {*nfet*}
            pmos {*pfet*}
            resistor {sky130_fd_pr__res_*}
            diode {sky130_fd_pr__diode_*}
            scale 1e-6
            window_ohm 20000
            step_ohm 2000
            unit_gate 2.5e-15
            settle_floor 1e-9
            pg_types {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
        }
    }
}

proc quince::kits::names {} {
    variable table
    return [dict keys $table]
}

proc quince::kits::get {kit {key ""}} {
    variable table
    if {![dict exists $table $kit]} {
        quince::fail "unknown kit $kit (known: [join [names] {, }])"
    }
    if {$key eq ""} {
        return [dict get $table $kit]
    }
    return [dict get $table $kit $key]
}

proc quince::kits::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        quince::fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# a kit file by key, which must exist
proc quince::kits::path {kit key args} {
    set relative [get $kit $key]
    if {[llength $args]} {
        set relative [format $relative {*}$args]
    }
    set path [file join [pdk_root] $relative]
    if {![file exists $path]} {
        quince::fail "missing kit file $path"
    }
    return $path
}

proc quince::kits::liberty {kit corner} {
    return [path $kit liberty $corner]
}

proc quince::kits::nominal {kit} {
    set nominal [get $kit nominal]
    return [corner_name $kit [dict get $nominal process] [dict get $nominal vdd] [dict get $nominal temp]]
}

# corner names follow each kit's own pattern (tt_025C_1v80, tt_n10C_1v75)
proc quince::kits::corner_name {kit process vdd temp} {
    get $kit
    if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
        quince::fail "supply and temperature must be numbers: $vdd, $temp"
    }
    set volts [string map {. v} [format %.2f $vdd]]
    set degrees [expr {round($temp)}]
    if {$degrees != $temp} {
        quince::fail "temperature $temp is not a whole number of degrees"
    }
    if {$degrees < 0} {
        set degrees [format n%02d [expr {-$degrees}]]
    } else {
        set degrees [format %03d $degrees]
    }
    return ${process}_${degrees}C_$volts
}

proc quince::kits::section {kit process} {
    set sections [get $kit sections]
    if {![dict exists $sections $process]} {
        quince::fail "kit $kit has no process $process (known: [join [dict keys $sections] {, }])"
    }
    return [dict get $sections $process]
}

# The models are included file by file from the library section, because
# ngspice loads sky130A's tt section through .lib many times slower than
# the same files as plain includes (make bench prints both).
proc quince::kits::models {kit process {build build}} {
    set library [path $kit models]
    set section [section $kit $process]
    set folder [file join $build kits $kit]
    set target [file join $folder models-$process.spice]

    set channel [open $library]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
            }
            continue
        }
        if {$first eq ".endl"} {
            set inside 2
            break
        }
        if {$first eq ".include"} {
            set file [string trim [lindex $words 1] {"'}]
            set file [file normalize [file join [file dirname $library] $file]]
            lappend body ".include \"$file\""
        } elseif {$first eq ".lib"} {
            quince::fail "nested .lib in section $section of $library is not expanded"
        } elseif {$first ne "" && ![string match {\**} $first]} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        quince::fail "no section $section in $library"
    }
    set text "* $kit models, section $section of [file tail $library], as plain includes\n[join $body \n]\n"
    file mkdir $folder
    if {![file exists $target] || [quince::read_file $target] ne $text} {
        quince::write_file $target $text
    }
    return [file normalize $target]
}

# cell netlist that the kit characterises
proc quince::kits::netlist {kit cell {build build}} {
    switch -- [get $kit netlist] {
        extracted {
            set path [file join $build extracted $cell.spice]
            if {![file exists $path]} {
                quince::fail "no extraction of $cell at $path (run quince extract -kit $kit -cell $cell)"
            }
            return [file normalize $path]
        }
        default {
            return [path $kit spice]
        }
    }
}

# a path as written into output files: relative to the project, or under
# $PDK_ROOT, never this machine's own
proc quince::display_path {path} {
    set path [file normalize $path]
    set here [file normalize [pwd]]
    if {[string first $here/ $path] == 0} {
        return [string range $path [string length $here/] end]
    }
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root [file normalize $::env(PDK_ROOT)]
        if {[string first $root/ $path] == 0} {
            return "\$PDK_ROOT/[string range $path [string length $root/] end]"
        }
    }
    return $path
}

proc quince::read_file {path} {
    if {![file exists $path]} {
        quince::fail "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# writes through a temporary file, so a reader never sees half a file
proc quince::write_file {path text} {
    set temporary $path.[pid].tmp
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        catch {file delete $temporary}
        quince::fail "cannot write $path: $message"
    }
}

# Fails unless files can be written into the folder, so that a command
# stops before its first ngspice run rather than after its last.
proc quince::writable {folder} {
    set probe [file join $folder .quince-probe.[pid]]
    quince::write_file $probe ""
    file delete $probe
}

# Supplies and temperatures of a grid as numbers in one form. A supply at
# or below zero and a value given twice are refused before any run.
proc quince::kits::conditions {vdds temps} {
    set result {}
    foreach what {supply temperature} values [list $vdds $temps] {
        if {![llength $values]} {
            quince::fail "no $what given"
        }
        set seen {}
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                quince::fail "$what $value is not a number"
            }
            if {$what eq "supply" && $value <= 0} {
                quince::fail "supply $value V is not above zero"
            }
            set value [quince::sweep::number $value]
            if {$value in $seen} {
                quince::fail "$what $value is given twice"
            }
            lappend seen $value
        }
        lappend result $seen
    }
    return $result
}
