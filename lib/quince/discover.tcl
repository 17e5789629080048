namespace eval quince::discover {
    # Relative tolerance for channel lengths. Drawn lengths differ by a grid
    # step or more, so this absorbs only rounding in the netlist's numbers.
    variable tolerance 1e-9
}

# power and ground nets of a cell from the kit's port names
proc quince::discover::rails {kit cell ports} {
    set rails [dict create power {} ground {}]
    foreach side {power ground} {
        set names [lmap name [quince::kits::get $kit $side] {string tolower $name}]
        foreach port $ports {
            if {[string tolower $port] in $names} {
                dict lappend rails $side $port
            }
        }
        if {![llength [dict get $rails $side]]} {
            quince::fail "$cell has no $side port (kit $kit names [join [quince::kits::get $kit $side] {, }])"
        }
    }
    return $rails
}

# transistors and resistors of a cell with its instances expanded
proc quince::discover::flatten {cells names cell {prefix ""} {map {}} {multiplier 1.0} {depth 0}} {
    if {$depth > 50} {
        quince::fail "subcircuit $cell instantiates itself"
    }
    set entry [dict get $cells $cell]
    set globals [lmap net [concat 0 [dict get $entry globals]] {string tolower $net}]

    set rename {}
    foreach port [dict get $entry ports] {
        dict set rename $port [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
    }
    set devices {}
    foreach device [dict get $entry devices] {
        foreach terminal {d g s b} {
            dict set device $terminal [mapped $rename $globals $prefix [dict get $device $terminal]]
        }
        dict set device name $prefix[dict get $device name]
        dict set device m [expr {[dict get $device m] * $multiplier}]
        dict set device width [expr {[dict get $device width] * $multiplier}]
        lappend devices $device
    }
    set resistors {}
    foreach resistor [dict get $entry resistors] {
        dict set resistor nets [lmap net [dict get $resistor nets] {mapped $rename $globals $prefix $net}]
        dict set resistor name $prefix[dict get $resistor name]
        lappend resistors $resistor
    }

    foreach instance [dict get $entry instances] {
        set name $prefix[dict get $instance name]
        set subckt [dict get $instance subckt]
        if {![dict exists $names [string tolower $subckt]]} {
            quince::fail "instance $name of unknown subcircuit $subckt"
        }
        if {[dict size [dict get $instance params]]} {
            quince::fail "instance $name passes parameters, which discovery does not apply"
        }
        set child [dict get $names [string tolower $subckt]]
        set ports [dict get $cells $child ports]
        set nets [dict get $instance nets]
        if {[llength $ports] != [llength $nets]} {
            quince::fail "instance $name has [llength $nets] nets for the [llength $ports] ports of $child"
        }
        set inner {}
        foreach port $ports net $nets {
            dict set inner $port [mapped $rename $globals $prefix $net]
        }
        set expanded [flatten $cells $names $child $name/ $inner \
            [expr {$multiplier * [dict get $instance m]}] [expr {$depth + 1}]]
        lappend devices {*}[dict get $expanded devices]
        lappend resistors {*}[dict get $expanded resistors]
    }
    return [dict create devices $devices resistors $resistors]
}

proc quince::discover::mapped {rename globals prefix net} {
    if {[dict exists $rename $net]} {
        return [dict get $rename $net]
    }
    if {[string tolower $net] in $globals} {
        return $net
    }
    return $prefix$net
}

# union-find root, with path compression
proc quince::discover::root {parentsVar name} {
    upvar 1 $parentsVar parents
    set top $name
    while {[dict exists $parents $top] && [dict get $parents $top] ne $top} {
        set top [dict get $parents $top]
    }
    while {$name ne $top} {
        set next [dict get $parents $name]
        dict set parents $name $top
        set name $next
    }
    return $top
}

# Transistors of the cell, flattened, with resistors shorted. Each net is
# renamed to its group's representative, a port where the group has one.
proc quince::discover::netlist {kit cell path} {
    set cells [quince::spice::read $path $kit]
    set entry [quince::spice::subckt $path $cell $kit]
    set ports [dict get $entry ports]
    set names {}
    foreach name [dict keys $cells] {
        dict set names [string tolower $name] $name
    }
    set flat [flatten $cells $names [dict get $entry name]]

    set parents {}
    set lower [lmap port $ports {string tolower $port}]
    foreach resistor [dict get $flat resistors] {
        lassign [dict get $resistor nets] first second
        set first [root parents $first]
        set second [root parents $second]
        if {$first eq $second} {
            continue
        }
        if {[string tolower $second] in $lower && [string tolower $first] ni $lower} {
            dict set parents $first $second
        } else {
            dict set parents $second $first
        }
    }

    set rails [rails $kit [dict get $entry name] $ports]
    set power {}
    set ground {}
    foreach net [dict get $rails power] {
        lappend power [root parents $net]
    }
    foreach net [dict get $rails ground] {
        lappend ground [root parents $net]
    }
    foreach net $power {
        if {$net in $ground} {
            quince::fail "[dict get $entry name]: power and ground are joined through resistors at $net"
        }
    }

    set devices {}
    foreach device [dict get $flat devices] {
        foreach terminal {d g s b} {
            dict set device $terminal [root parents [dict get $device $terminal]]
        }
        set bulk [dict get $device b]
        set side [expr {[dict get $device type] eq "nmos" ? "ground" : "power"}]
        if {$bulk ni [set $side]} {
            quince::fail "[dict get $entry name]: bulk of [dict get $device type] [dict get $device name] is on $bulk, not on a $side net"
        }
        lappend devices $device
    }
    set ports [lsort -unique [lmap port $ports {root parents $port}]]
    return [dict create name [dict get $entry name] ports $ports power $power ground $ground devices $devices]
}

# channel-connected components as lists of device indices
proc quince::discover::components {devices rails} {
    set parents {}
    set owner {}
    set index 0
    foreach device $devices {
        dict set parents $index $index
        foreach terminal {s d} {
            set net [dict get $device $terminal]
            if {$net in $rails} {
                continue
            }
            if {[dict exists $owner $net]} {
                set first [root parents [dict get $owner $net]]
                set second [root parents $index]
                if {$first ne $second} {
                    dict set parents $second $first
                }
            } else {
                dict set owner $net $index
            }
        }
        incr index
    }
    set groups {}
    for {set index 0} {$index < [llength $devices]} {incr index} {
        dict lappend groups [root parents $index] $index
    }
    return [dict values $groups]
}

# The rails that the stage driving a net reaches through its channels,
# as power and ground port lists. A port on both sides, or none, is left
# for the caller to refuse.
proc quince::discover::driving_rails {kit cell path net} {
    set circuit [netlist $kit $cell $path]
    set devices [dict get $circuit devices]
    set power [dict get $circuit power]
    set ground [dict get $circuit ground]
    set result [dict create power {} ground {}]
    foreach group [components $devices [concat $power $ground]] {
        set terminals {}
        foreach index $group {
            lappend terminals {*}[dict values [dict filter [lindex $devices $index] key s d]]
        }
        if {[lsearch -exact -nocase $terminals $net] < 0} {
            continue
        }
        foreach side {power ground} {
            foreach rail [set $side] {
                if {$rail in $terminals && $rail ni [dict get $result $side]} {
                    dict lappend result $side $rail
                }
            }
        }
    }
    return $result
}

# input and output of a plain inverter, or nothing
proc quince::discover::inverter {devices group power ground} {
    set gates {}
    set outputs {}
    set types {}
    foreach index $group {
        set device [lindex $devices $index]
        set rail [expr {[dict get $device type] eq "nmos" ? $ground : $power}]
        set drain [dict get $device d]
        set source [dict get $device s]
        if {$source in $rail && $drain ni $rail} {
            lappend outputs $drain
        } elseif {$drain in $rail && $source ni $rail} {
            lappend outputs $source
        } else {
            return {}
        }
        lappend gates [dict get $device g]
        lappend types [dict get $device type]
    }
    set gates [lsort -unique $gates]
    set outputs [lsort -unique $outputs]
    if {[llength $gates] != 1 || [llength $outputs] != 1 || [lsort -unique $types] ne {nmos pmos}} {
        return {}
    }
    if {$gates eq $outputs || $gates in $power || $gates in $ground} {
        return {}
    }
    return [list [lindex $gates 0] [lindex $outputs 0]]
}

# stages of an inverter chain from an input port to an output port, or nothing
proc quince::discover::stages {kit cell path} {
    set circuit [netlist $kit $cell $path]
    set devices [dict get $circuit devices]
    set power [dict get $circuit power]
    set ground [dict get $circuit ground]
    set rails [concat $power $ground]
    if {![llength $devices]} {
        return {}
    }

    set inverters {}
    foreach group [components $devices $rails] {
        set ends [inverter $devices $group $power $ground]
        if {![llength $ends]} {
            return {}
        }
        lassign $ends input output
        if {[dict exists $inverters $input]} {
            return {}
        }
        dict set inverters $input [list $output $group]
    }

    # the signal ports must be exactly the chain's two ends
    set signals {}
    set inputs {}
    foreach port [dict get $circuit ports] {
        if {$port in $rails} {
            continue
        }
        lappend signals $port
        if {[dict exists $inverters $port]} {
            lappend inputs $port
        }
    }
    if {[llength $signals] != 2 || [llength $inputs] != 1} {
        return {}
    }
    set input [lindex $inputs 0]
    set output [lindex $signals [expr {[lindex $signals 0] eq $input}]]

    set gated {}
    foreach device $devices {
        dict set gated [dict get $device g] 1
    }
    set stages {}
    set net $input
    while {[dict exists $inverters $net]} {
        lassign [dict get $inverters $net] next group
        dict unset inverters $net
        set pmos {}
        set nmos {}
        foreach index $group {
            set device [lindex $devices $index]
            lappend [dict get $device type] $device
        }
        lappend stages [dict create input $net output $next pmos $pmos nmos $nmos]
        if {$next eq $output} {
            break
        }
        if {$next in $signals || ![dict exists $inverters $next]} {
            return {}
        }
        set net $next
    }
    if {[dict size $inverters] || [dict get [lindex $stages end] output] ne $output || [dict exists $gated $output]} {
        return {}
    }
    return [dict create name [dict get $circuit name] input $input output $output stages $stages]
}

proc quince::discover::same {first second} {
    variable tolerance
    return [expr {abs($first - $second) <= $tolerance * max(abs($first), abs($second))}]
}

proc quince::discover::rounded {value} {
    return [expr {double([format %.12g $value])}]
}

# Chain sizes in units of the kit's unit inverter, by the width ratio of
# Energy Optimization of Tapered Buffers, section 2, equation (5). Where a
# length differs from the unit's, gate area W*L is used instead, because
# equation (5) takes one channel length for every device.
proc quince::discover::chain {kit cell {path ""}} {
    quince::kits::get $kit
    if {$path eq ""} {
        set path [quince::kits::path $kit spice]
    }
    set found [stages $kit $cell $path]
    if {![dict size $found]} {
        return {}
    }
    # an extracted netlist holds one cell, so the unit comes from its own
    set unitcell [quince::kits::get $kit unit]
    set unitpath $path
    if {[catch {quince::spice::subckt $path $unitcell $kit}]} {
        set unitpath [quince::kits::netlist $kit $unitcell]
    }
    set unit [stages $kit $unitcell $unitpath]
    if {![dict size $unit] || [llength [dict get $unit stages]] != 1} {
        quince::fail "unit inverter $unitcell in $unitpath is not a single inverter"
    }
    set unitdevices [concat {*}[dict values [dict filter [lindex [dict get $unit stages] 0] key pmos nmos]]]

    # lengths against the unit inverter
    set lengths [lsort -unique -real [lmap device $unitdevices {dict get $device l}]]
    set unequal {}
    if {[llength $lengths] > 1 && ![same [lindex $lengths 0] [lindex $lengths end]]} {
        foreach device $unitdevices {
            lappend unequal [dict get $unit name]/[dict get $device name]
        }
    } else {
        set reference [lindex $lengths 0]
        foreach stage [dict get $found stages] {
            foreach device [concat [dict get $stage pmos] [dict get $stage nmos]] {
                if {![same [dict get $device l] $reference]} {
                    lappend unequal [dict get $device name]
                }
            }
        }
    }
    set unequal [lsort -dictionary $unequal]
    set measure [expr {[llength $unequal] ? "area" : "width"}]

    set base [size [lindex [dict get $unit stages] 0]]
    set stages {}
    set sizes {}
    foreach stage [dict get $found stages] {
        set figures [size $stage]
        set k [rounded [expr {[dict get $figures $measure] / [dict get $base $measure]}]]
        lappend sizes $k
        lappend stages [dict create k $k wp [dict get $figures wp] wn [dict get $figures wn] \
            l [dict get $figures l] area [dict get $figures area] \
            input [dict get $stage input] output [dict get $stage output]]
    }
    set ratios {}
    foreach first [lrange $sizes 0 end-1] second [lrange $sizes 1 end] {
        lappend ratios [rounded [expr {$second / $first}]]
    }
    set n [llength $sizes]
    set f ""
    if {$n > 1} {
        set f [rounded [expr {pow([lindex $sizes end] / [lindex $sizes 0], 1.0 / ($n - 1))}]]
    }
    return [dict create n $n stages $stages ratios $ratios f $f \
        input [dict get $found input] output [dict get $found output] \
        lengths [expr {[llength $unequal] ? "unequal" : "equal"}] unequal $unequal \
        sizing $measure unit $unitcell]
}

proc quince::discover::size {stage} {
    set figures [dict create wp 0.0 wn 0.0 area 0.0]
    set lengths {}
    foreach type {pmos nmos} key {wp wn} {
        foreach device [dict get $stage $type] {
            dict set figures $key [expr {[dict get $figures $key] + [dict get $device width]}]
            dict set figures area [expr {[dict get $figures area] + [dict get $device width] * [dict get $device l]}]
            lappend lengths [dict get $device l]
        }
    }
    dict set figures width [expr {[dict get $figures wp] + [dict get $figures wn]}]
    dict for {key value} $figures {
        dict set figures $key [rounded $value]
    }
    dict set figures l [lsort -unique -real $lengths]
    return $figures
}

proc quince::discover::figure {value} {
    return [format %.3g $value]
}

proc quince::discover::report {kit cell chain} {
    if {![dict size $chain]} {
        return "chain: none, $cell is not an inverter chain"
    }
    set entry [quince::kits::get $kit]
    set unit um
    if {[dict exists $entry width] && [dict get $entry width] ne "w"} {
        set unit [dict get $entry width]
    }
    set sizes [lmap stage [dict get $chain stages] {figure [dict get $stage k]}]
    set line "chain [dict get $chain input] -> [dict get $chain output]: n = [dict get $chain n], k = [join $sizes]"
    if {[dict get $chain n] > 1} {
        append line ", ratios [join [lmap ratio [dict get $chain ratios] {figure $ratio}]], f = [figure [dict get $chain f]]"
    }
    set lines [list $line]
    set number 0
    foreach stage [dict get $chain stages] {
        incr number
        lappend lines "stage $number: [dict get $stage input] -> [dict get $stage output],\
            wp = [figure [dict get $stage wp]] $unit, wn = [figure [dict get $stage wn]] $unit,\
            l = [join [lmap length [dict get $stage l] {figure $length}] {, }] um, k = [figure [dict get $stage k]]"
    }
    if {[dict get $chain lengths] eq "unequal"} {
        lappend lines "lengths unequal ([join [dict get $chain unequal]]), sized by gate area W*L against [dict get $chain unit]"
    } else {
        lappend lines "lengths equal, sized by Wp + Wn against [dict get $chain unit]"
    }
    return [join $lines \n]
}

proc quince::command::discover {argv} {
    set options [quince::options $argv {kit "" cell "" netlist "" format text jobs 2 cache build/cache} {kit cell}]
    dict with options {}
    quince::kits::get $kit
    if {$format ni {text tcl}} {
        quince::fail "unknown format $format (known: text, tcl)"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        quince::fail "-jobs takes a positive whole number, not $jobs"
    }
    if {$netlist eq ""} {
        set netlist [quince::kits::path $kit spice]
    } elseif {![file isfile $netlist]} {
        quince::fail "missing netlist $netlist"
    }
    set chain [quince::discover::chain $kit $cell $netlist]
    if {$format eq "tcl"} {
        return [dict create cell $cell netlist [file normalize $netlist] chain $chain]
    }
    return [quince::discover::report $kit $cell $chain]
}
