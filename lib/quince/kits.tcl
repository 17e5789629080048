namespace eval quince::kits {
    # Paths are relative to $PDK_ROOT, or to $FLOW_HOME for the keys that a
    # kit lists under flow_keys. The asap7 Liberty files are the four that
    # the platform's config reads for combinational cells, named in full
    # because the folder also holds a second SIMPLE FF file. Keys used only
    # by simulation (window_ohm, step_ohm, unit_gate, settle_floor,
    # stack_hold) are set for sky130A alone. The stack hold is the shortest
    # transient after an edge that leaves a stack's inner node hanging off
    # the output: nand2_1's B rising edge with A high settled into the 1 nA
    # band 22.7 to 25.5 ns after the ramp's start at its grid corners. The
    # rated supply is the highest of the shipped corners.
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
            power {VPWR VPB KAPWR}
            ground {VGND VNB}
            unit sky130_fd_sc_hd__inv_1
            nand2 sky130_fd_sc_hd__nand2_1
            chains {sky130_fd_sc_hd__buf_8}
            nominal {process tt vdd 1.80 temp 25}
            corner {format {%1$s_%3$sC_%2$s} point v above %03d below n%02d}
            shipped {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
            rated_supply 1.95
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
            stack_hold 40e-9
            energy_bound 7
            pg_types {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
        }
        ihp-sg13g2 {
            signoff ihp-sg13g2
            library sg13g2_stdcell
            spice ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
            cdl ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
            gds ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
            lef ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
            liberty ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_%s.lib
            models ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
            sections {typ mos_tt slow mos_ss fast mos_ff}
            spiceinit ihp-sg13g2/libs.tech/ngspice/.spiceinit
            environment {PDK ihp-sg13g2}
            netlist kit
            power {VDD}
            ground {VSS}
            unit sg13g2_inv_1
            nand2 sg13g2_nand2_1
            chains {sg13g2_buf_16}
            nominal {process typ vdd 1.20 temp 25}
            corner {format {%1$s_%2$sV_%3$sC} point p above %d below m%d}
            shipped {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
            rated_supply 1.32
            width w
            nmos {sg13_lv_nmos sg13_hv_nmos}
            pmos {sg13_lv_pmos sg13_hv_pmos}
            resistor {rsil rppd rhigh}
            diode {dantenna dpantenna}
            scale 1
            pg_types {VDD primary_power VSS primary_ground}
        }
        asap7 {
            signoff asap7
            library asap7sc7p5t
            spice asap7/netlist/asap7sc7p5t_28_R.sp
            cdl asap7/netlist/asap7sc7p5t_28_R.cdl
            flow_keys {liberty lef}
            lef platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef
            liberty {
                platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_%s_nldm_220122.lib.gz
                platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_%s_nldm_211120.lib.gz
                platforms/asap7/lib/NLDM/asap7sc7p5t_AO_RVT_%s_nldm_211120.lib.gz
                platforms/asap7/lib/NLDM/asap7sc7p5t_OA_RVT_%s_nldm_211120.lib.gz
            }
            model_files {
                tt asap7/models/ngspice/7nm_TT.pm
                ss asap7/models/ngspice/7nm_SS.pm
                ff asap7/models/ngspice/7nm_FF.pm
            }
            osdi asap7/models/osdi/bsimcmg.osdi
            netlist kit
            prepare osdi
            power {VDD}
            ground {VSS}
            unit INVx1_ASAP7_75t_R
            nand2 NAND2xp33_ASAP7_75t_R
            chains {BUFx12f_ASAP7_75t_R}
            nominal {process tt vdd 0.70 temp 25}
            corner {format {%1$s_%2$sV_%3$sC} point p above %d below m%d}
            shipped {tt_0p70V_25C ss_0p63V_100C ff_0p77V_0C}
            rated_supply 0.77
            liberty_spelling {tt_0p70V_25C TT ss_0p63V_100C SS ff_0p77V_0C FF}
            width nfin
            nmos {nmos_rvt nmos_lvt nmos_slvt nmos_sram}
            pmos {pmos_rvt pmos_lvt pmos_slvt pmos_sram}
            resistor {}
            diode {}
            scale 1
            pg_types {VDD primary_power VSS primary_ground}
        }
    }
    variable simulation_keys {window_ohm step_ohm unit_gate settle_floor stack_hold}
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
    if {![dict exists $table $kit $key]} {
        quince::fail "kit $kit has no $key"
    }
    return [dict get $table $kit $key]
}

# Every command that runs ngspice calls this before it reads a netlist or
# makes a folder. A kit without the simulation keys is refused with its
# row on the pending list.
proc quince::kits::simulated {kit} {
    variable simulation_keys
    set entry [get $kit]
    foreach key $simulation_keys {
        if {![dict exists $entry $key]} {
            quince::fail "kit $kit is not simulated yet (pending row quince:kit:$kit)"
        }
    }
}

# the keys that a simulation of the kit's cells needs
proc quince::kits::simulation {kit} {
    variable simulation_keys
    simulated $kit
    set result {}
    foreach key $simulation_keys {
        dict set result $key [get $kit $key]
    }
    return $result
}

proc quince::kits::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        quince::fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc quince::kits::flow_home {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        quince::fail "FLOW_HOME is not set"
    }
    return $::env(FLOW_HOME)
}

proc quince::kits::root {kit key} {
    set entry [get $kit]
    if {[dict exists $entry flow_keys] && $key in [dict get $entry flow_keys]} {
        return [flow_home]
    }
    return [pdk_root]
}

# a kit file by key, which must exist
proc quince::kits::path {kit key args} {
    set relative [get $kit $key]
    if {[llength $relative] != 1} {
        quince::fail "kit $kit lists [llength $relative] files under $key"
    }
    if {[llength $args]} {
        set relative [format $relative {*}$args]
    }
    set path [file join [root $kit $key] $relative]
    if {![file exists $path]} {
        quince::fail "missing kit file $path"
    }
    return $path
}

# Shipped Liberty files of a corner. A kit may spread one corner over
# several files (asap7 keeps a file per cell family), and its file names
# may spell the corner their own way (liberty_spelling).
proc quince::kits::liberty_files {kit corner} {
    set entry [get $kit]
    set shipped [get $kit shipped]
    if {$corner ni $shipped} {
        quince::fail "kit $kit ships no Liberty at $corner (shipped: [join $shipped {, }])"
    }
    set spelling $corner
    if {[dict exists $entry liberty_spelling]} {
        set spelling [dict get $entry liberty_spelling $corner]
    }
    set root [root $kit liberty]
    set files {}
    foreach pattern [get $kit liberty] {
        set path [file join $root [format $pattern $spelling]]
        if {![file isfile $path]} {
            quince::fail "missing kit file $path"
        }
        lappend files $path
    }
    return $files
}

# the one Liberty file of a corner, for the kits that ship one
proc quince::kits::liberty {kit corner} {
    set files [liberty_files $kit $corner]
    if {[llength $files] != 1} {
        quince::fail "kit $kit ships $corner in [llength $files] Liberty files, so a cell's file is found by cell_liberty"
    }
    return [lindex $files 0]
}

# the shipped file that holds a cell at a corner
proc quince::kits::cell_liberty {kit corner cell} {
    set found {}
    foreach path [liberty_files $kit $corner] {
        if {$cell in [quince::liberty::cell_names [quince::liberty::read $path]]} {
            lappend found $path
        }
    }
    if {![llength $found]} {
        quince::fail "no shipped Liberty of kit $kit holds $cell at $corner"
    }
    if {[llength $found] > 1} {
        quince::fail "$cell is in [llength $found] shipped Liberty files of kit $kit at $corner: [join $found {, }]"
    }
    return [lindex $found 0]
}

proc quince::kits::nominal {kit} {
    set nominal [get $kit nominal]
    return [corner_name $kit [dict get $nominal process] [dict get $nominal vdd] [dict get $nominal temp]]
}

# Corner names follow each kit's own pattern (tt_025C_1v80, typ_1p20V_25C).
# The supply is spelled with two decimals, so one with more is refused
# rather than rounded into another corner's name.
proc quince::kits::corner_name {kit process vdd temp} {
    set pattern [get $kit corner]
    if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
        quince::fail "supply and temperature must be numbers: $vdd, $temp"
    }
    set volts [format %.2f $vdd]
    if {abs($volts - $vdd) > 1e-9} {
        quince::fail "supply $vdd V has more than two decimals"
    }
    set volts [string map [list . [dict get $pattern point]] $volts]
    set degrees [expr {round($temp)}]
    if {$degrees != $temp} {
        quince::fail "temperature $temp is not a whole number of degrees"
    }
    if {$degrees < 0} {
        set degrees [format [dict get $pattern below] [expr {-$degrees}]]
    } else {
        set degrees [format [dict get $pattern above] $degrees]
    }
    return [format [dict get $pattern format] $process $volts $degrees]
}

# the library section of a process, which only simulation asks for
proc quince::kits::section {kit process} {
    simulation $kit
    set sections [get $kit sections]
    if {![dict exists $sections $process]} {
        quince::fail "kit $kit has no process $process (known: [join [dict keys $sections] {, }])"
    }
    return [dict get $sections $process]
}

# the model file of a process: the kit's library, or the process's own
# file on a kit that keeps one per process
proc quince::kits::model_file {kit process} {
    set entry [get $kit]
    set key [expr {[dict exists $entry model_files] ? "model_files" : "sections"}]
    set files [get $kit $key]
    if {![dict exists $files $process]} {
        quince::fail "kit $kit has no process $process (known: [join [dict keys $files] {, }])"
    }
    if {$key eq "sections"} {
        return [path $kit models]
    }
    set path [file join [root $kit model_files] [dict get $files $process]]
    if {![file isfile $path]} {
        quince::fail "missing kit file $path"
    }
    return $path
}

# The models are included file by file from the library section, because
# ngspice loads sky130A's tt section through .lib many times slower than
# the same files as plain includes (make bench prints both).
proc quince::kits::models {kit process {build build}} {
    simulation $kit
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

# The cell as ngspice will read it, under build/kits/KIT/. Only asap7 needs
# a copy: its BSIM-CMG devices are OSDI devices, which ngspice takes from
# N cards alone, and the model takes its width from nfin, so W is dropped.
# The copy is written from the parsed netlist, port lists included, and
# holds the cell and every subcircuit it instantiates.
proc quince::kits::prepare {kit cell {build build}} {
    set entry [get $kit]
    if {![dict exists $entry prepare]} {
        return [netlist $kit $cell $build]
    }
    if {[dict get $entry prepare] ne "osdi"} {
        quince::fail "kit $kit names an unknown preparation [dict get $entry prepare]"
    }
    set source [path $kit spice]
    set cells [quince::spice::read $source $kit]
    set top [quince::spice::subckt $source $cell $kit]
    set names {}
    foreach name [dict keys $cells] {
        dict set names [string tolower $name] $name
    }

    set order [used_subckts $cells $names [dict get $top name]]
    set lines [list "* $cell of kit $kit with OSDI device cards, written from [quince::display_path $source]"]
    foreach name $order {
        lappend lines {*}[osdi_subckt [dict get $cells $name]]
    }
    set text "[join $lines \n]\n"
    set target [file join $build kits $kit $cell.spice]
    if {![file exists $target] || [quince::read_file $target] ne $text} {
        quince::write_file $target $text
    }
    return [file normalize $target]
}

# subcircuits that a cell instantiates, children before their parents
proc quince::kits::used_subckts {cells names name {order {}} {depth 0}} {
    if {$depth > 50} {
        quince::fail "subcircuit $name instantiates itself"
    }
    foreach instance [dict get $cells $name instances] {
        set child [string tolower [dict get $instance subckt]]
        if {![dict exists $names $child]} {
            quince::fail "[dict get $instance file]:[dict get $instance line]: instance [dict get $instance name] of unknown subcircuit [dict get $instance subckt]"
        }
        set order [used_subckts $cells $names [dict get $names $child] $order [expr {$depth + 1}]]
    }
    if {$name ni $order} {
        lappend order $name
    }
    return $order
}

proc quince::kits::osdi_subckt {entry} {
    set name [dict get $entry name]
    set ports [dict get $entry ports]
    set header [concat .subckt $name $ports]
    if {[dict size [dict get $entry params]]} {
        lappend header params: {*}[settings [dict get $entry params]]
    }
    set lines [list [join $header]]
    set used {}
    foreach device [dict get $entry devices] {
        set card N[string range [dict get $device name] [string match -nocase {[mn]*} [dict get $device name]] end]
        if {[dict exists $used [string tolower $card]]} {
            quince::fail "[dict get $device file]:[dict get $device line]: device card $card of $name is written twice"
        }
        dict set used [string tolower $card] 1
        set params [dict remove [dict get $device params] w]
        set nets [lmap terminal {d g s b} {dict get $device $terminal}]
        lappend lines [join [list $card {*}$nets [dict get $device model] {*}[settings $params]]]
    }
    foreach instance [dict get $entry instances] {
        set params [dict get $instance params]
        if {[dict get $instance m] != 1} {
            dict set params m [number [dict get $instance m]]
        }
        lappend lines [join [list [dict get $instance name] {*}[dict get $instance nets] \
            [dict get $instance subckt] {*}[settings $params]]]
    }
    foreach group {resistors capacitors diodes} {
        foreach element [dict get $entry $group] {
            set words [list [dict get $element name] {*}[dict get $element nets]]
            set params [dict get $element params]
            if {[dict exists $element value] && [dict get $element value] ne ""} {
                lappend words [number [dict get $element value]]
                set params [dict remove $params [string tolower [string index [dict get $element name] 0]]]
            }
            if {[dict get $element model] ne ""} {
                lappend words [dict get $element model]
            }
            lappend words {*}[settings $params]
            lappend lines [join $words]
        }
    }
    lappend lines ".ends $name"
    return $lines
}

proc quince::kits::settings {params} {
    set words {}
    dict for {key value} $params {
        lappend words $key=$value
    }
    return $words
}

proc quince::kits::number {value} {
    return [format %.12g $value]
}

# a path as written into output files: relative to the project, or under
# $PDK_ROOT or $FLOW_HOME, never this machine's own
proc quince::display_path {path} {
    set path [file normalize $path]
    set here [file normalize [pwd]]
    if {[string first $here/ $path] == 0} {
        return [string range $path [string length $here/] end]
    }
    foreach name {PDK_ROOT FLOW_HOME} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            set root [file normalize $::env($name)]
            if {[string first $root/ $path] == 0} {
                return "\$$name/[string range $path [string length $root/] end]"
            }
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
# stops before its first ngspice run rather than after its last. The probe
# goes into the deepest folder that exists already, and nothing is made,
# so a command that fails later leaves no empty folder behind.
proc quince::writable {folder} {
    set existing $folder
    while {![file exists $existing] && [file dirname $existing] ne $existing} {
        set existing [file dirname $existing]
    }
    if {![file isdirectory $existing]} {
        quince::fail "cannot write into $folder, because $existing is a file"
    }
    set probe [file join $existing .quince-probe.[pid]]
    if {[catch {close [open $probe w]} message]} {
        quince::fail "cannot write into $folder: $message"
    }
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
