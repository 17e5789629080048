# The cell, GDS, output and port order come from the Tcl file that
# QUINCE_EXTRACT_SETTINGS names, and Magic works in that file's folder.

proc extract_fail {message} {
    puts stderr "extract.tcl: $message"
    exit 2
}

proc extract_ports {} {
    set ports {}
    set index [port first]
    while {$index ne "" && $index != -1} {
        if {[llength $ports] > 1000} {
            extract_fail "port list does not end"
        }
        lappend ports [port $index name]
        set index [port $index next]
    }
    return $ports
}

proc extract_cell {} {
    global env
    if {![info exists env(QUINCE_EXTRACT_SETTINGS)]} {
        extract_fail "QUINCE_EXTRACT_SETTINGS is not set"
    }
    set settings $env(QUINCE_EXTRACT_SETTINGS)
    if {![file readable $settings]} {
        extract_fail "cannot read settings $settings"
    }
    cd [file dirname [file normalize $settings]]
    source $settings
    foreach name {cell gds output ports} {
        if {![info exists $name] || [set $name] eq ""} {
            extract_fail "settings give no $name"
        }
    }
    if {![file readable $gds]} {
        extract_fail "cannot read $gds"
    }
    file delete $output

    # layout
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        extract_fail "no cell $cell in [file tail $gds]"
    }
    load $cell
    select top cell

    # The flat copy takes the cell's own name, because ext2spice names
    # the subcircuit after the cell that it extracts.
    set flat ${cell}__flat
    flatten $flat
    load $flat
    cellname delete $cell
    cellname rename $flat $cell
    load $cell
    select top cell

    # port order of the kit netlist
    set found [extract_ports]
    if {[lsort $found] ne [lsort $ports]} {
        extract_fail "layout ports {$found} differ from the kit's {$ports}"
    }
    set index 1
    foreach name $ports {
        port $name index $index
        incr index
    }
    set found [extract_ports]
    if {$found ne $ports} {
        extract_fail "port order came out as {$found}, not {$ports}"
    }

    # capacitance only
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all

    # Every capacitor is kept and parallel devices stay apart. The cell is
    # flat already, and hierarchy stays on because the flat writer tags
    # the last substrate capacitor of buf_8 as floating on a driven net.
    ext2spice format ngspice
    ext2spice hierarchy on
    ext2spice subcircuit top on
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice extresist off
    ext2spice -o $output
    if {![file exists $output]} {
        extract_fail "ext2spice wrote no $output"
    }
}

if {[catch extract_cell message]} {
    extract_fail $message
}
quit -noprompt
