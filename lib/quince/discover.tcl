namespace eval quince::discover {
    # Relative tolerance for channel lengths. Drawn lengths differ by a grid
    # step or more, so this absorbs only rounding in the netlist's numbers.
    variable tolerance 1e-9

    # A stage is skewed when its sizes by output edge differ by more than
    # this share of the larger. sky130A's buf_1 (0.79 and 0.80) and buf_2
    # (0.640 and 0.646) stay within it.
    variable skew_limit 0.05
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
    set renamed {}
    foreach port $ports {
        set port [root parents $port]
        if {$port ni $renamed} {
            lappend renamed $port
        }
    }
    set ports $renamed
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

proc quince::discover::skewed {rise fall} {
    variable skew_limit
    return [expr {abs($rise - $fall) > $skew_limit * max(abs($rise), abs($fall))}]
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

    # sizes by output edge: a rising output by the PMOS against the unit's,
    # a falling output by the NMOS
    set base [size [lindex [dict get $unit stages] 0]]
    lassign [dict get {width {wp wn} area {area_p area_n}} $measure] pkey nkey
    set stages {}
    set sizes {}
    set skewed {}
    set number 0
    foreach stage [dict get $found stages] {
        incr number
        set figures [size $stage]
        set k [rounded [expr {[dict get $figures $measure] / [dict get $base $measure]}]]
        set rise [rounded [expr {[dict get $figures $pkey] / [dict get $base $pkey]}]]
        set fall [rounded [expr {[dict get $figures $nkey] / [dict get $base $nkey]}]]
        if {[skewed $rise $fall]} {
            lappend skewed $number
        }
        lappend sizes $k
        lappend stages [dict create k $k k_rise $rise k_fall $fall wp [dict get $figures wp] wn [dict get $figures wn] \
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
        sizing $measure unit $unitcell skewed $skewed]
}

proc quince::discover::size {stage} {
    set figures [dict create wp 0.0 wn 0.0 area 0.0 area_p 0.0 area_n 0.0]
    set lengths {}
    foreach type {pmos nmos} key {wp wn} part {area_p area_n} {
        foreach device [dict get $stage $type] {
            dict set figures $key [expr {[dict get $figures $key] + [dict get $device width]}]
            dict set figures area [expr {[dict get $figures area] + [dict get $device width] * [dict get $device l]}]
            dict set figures $part [expr {[dict get $figures $part] + [dict get $device width] * [dict get $device l]}]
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
    if {[llength [dict get $chain skewed]]} {
        set base [lindex [dict get $chain stages] 0]
        lappend lines "skewed against [dict get $chain unit] at stage [join [dict get $chain skewed] {, }]:\
            k by output edge, rise [join [lmap stage [dict get $chain stages] {figure [dict get $stage k_rise]}]],\
            fall [join [lmap stage [dict get $chain stages] {figure [dict get $stage k_fall]}]]"
    } else {
        variable skew_limit
        lappend lines "not skewed: every stage has the P/N ratio of [dict get $chain unit] within [format %g [expr {$skew_limit * 100}]] %"
    }
    if {[dict get $chain lengths] eq "unequal"} {
        lappend lines "lengths unequal ([join [dict get $chain unequal]]), sized by gate area W*L against [dict get $chain unit]"
    } else {
        lappend lines "lengths equal, sized by Wp + Wn against [dict get $chain unit]"
    }
    return [join $lines \n]
}

# logic

# Port directions from the netlist. A port on no channel is an input. A
# port on channels is an output when it reaches a rail through channels
# without passing another port or a transistor that it gates itself, and
# otherwise an input into pass gates. The second rule keeps an input whose
# pass gate leads back to the inverter that it drives from counting as
# driven, and still finds an output that also feeds gates (a mirror
# adder's carry).
proc quince::discover::directions {circuit} {
    set devices [dict get $circuit devices]
    set rails [concat [dict get $circuit power] [dict get $circuit ground]]
    set ports [dict get $circuit ports]
    set channels {}
    set gates {}
    foreach device $devices {
        set gate [dict get $device g]
        dict lappend channels [dict get $device s] [list [dict get $device d] $gate]
        dict lappend channels [dict get $device d] [list [dict get $device s] $gate]
        dict set gates $gate 1
    }
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {$port in $rails} {
            continue
        }
        if {![dict exists $channels $port]} {
            if {![dict exists $gates $port]} {
                quince::fail "[dict get $circuit name]: port $port connects to no transistor"
            }
            lappend inputs $port
            continue
        }
        set seen [dict create $port 1]
        set queue [list $port]
        set driven 0
        while {[llength $queue] && !$driven} {
            set queue [lassign $queue net]
            if {![dict exists $channels $net]} {
                continue
            }
            foreach channel [dict get $channels $net] {
                lassign $channel next gate
                if {$gate eq $port} {
                    continue
                }
                if {$next in $rails} {
                    set driven 1
                    break
                }
                if {[dict exists $seen $next] || $next in $ports} {
                    continue
                }
                dict set seen $next 1
                lappend queue $next
            }
        }
        lappend [expr {$driven ? "outputs" : "inputs"}] $port
    }
    if {![llength $outputs]} {
        quince::fail "[dict get $circuit name]: no port is driven from a rail"
    }
    if {![llength $inputs]} {
        quince::fail "[dict get $circuit name]: the cell has no input"
    }
    return [list $inputs $outputs]
}

# expression builders that keep constants out of the tree
proc quince::discover::both {first second} {
    foreach term [list $first $second] {
        if {$term eq {const 0}} {
            return {const 0}
        }
    }
    set terms {}
    foreach term [list $first $second] {
        if {$term eq {const 1}} {
            continue
        }
        foreach part [expr {[lindex $term 0] eq "and" ? [lrange $term 1 end] : [list $term]}] {
            if {$part ni $terms} {
                lappend terms $part
            }
        }
    }
    switch -- [llength $terms] {
        0 {return {const 1}}
        1 {return [lindex $terms 0]}
        default {return [list and {*}$terms]}
    }
}

proc quince::discover::either {first second} {
    foreach term [list $first $second] {
        if {$term eq {const 1}} {
            return {const 1}
        }
    }
    set terms {}
    foreach term [list $first $second] {
        if {$term eq {const 0}} {
            continue
        }
        foreach part [expr {[lindex $term 0] eq "or" ? [lrange $term 1 end] : [list $term]}] {
            if {$part ni $terms} {
                lappend terms $part
            }
        }
    }
    switch -- [llength $terms] {
        0 {return {const 0}}
        1 {return [lindex $terms 0]}
        default {return [list or {*}$terms]}
    }
}

# Liberty text of an expression tree
proc quince::discover::expression {tree {outer ""}} {
    switch -- [lindex $tree 0] {
        var {
            return [lindex $tree 1]
        }
        const {
            return [lindex $tree 1]
        }
        not {
            set inner [lindex $tree 1]
            if {[lindex $inner 0] in {var const}} {
                return "![lindex $inner 1]"
            }
            return "!([expression $inner not])"
        }
        and - or - xor {
            set operator [dict get {and & or | xor ^} [lindex $tree 0]]
            set text [join [lmap child [lrange $tree 1 end] {expression $child [lindex $tree 0]}] $operator]
            if {$outer ne "" && [lindex $tree 0] ne $outer} {
                set text ($text)
            }
            return $text
        }
    }
}

# the condition under which a transistor conducts
proc quince::discover::switch_on {device power ground} {
    set gate [dict get $device g]
    set nmos [expr {[dict get $device type] eq "nmos"}]
    if {$gate in $power} {
        return [list const $nmos]
    }
    if {$gate in $ground} {
        return [list const [expr {!$nmos}]]
    }
    return [expr {$nmos ? [list var $gate] : [list not [list var $gate]]}]
}

# The condition that a channel path joins two nets, by series and parallel
# reduction. A network that does not reduce (a bridge) is finished by
# enumerating the simple paths of what is left.
proc quince::discover::conducts {edges from to} {
    set changed 1
    while {$changed} {
        set changed 0

        # parallel
        set joined {}
        foreach edge $edges {
            lassign $edge first second condition
            if {$first eq $second} {
                set changed 1
                continue
            }
            set key [lsort [list $first $second]]
            if {[dict exists $joined $key]} {
                dict set joined $key [either [dict get $joined $key] $condition]
                set changed 1
            } else {
                dict set joined $key $condition
            }
        }
        set edges {}
        dict for {key condition} $joined {
            if {$condition ne {const 0}} {
                lappend edges [list {*}$key $condition]
            }
        }

        # series and dead ends
        set incident {}
        set index 0
        foreach edge $edges {
            dict lappend incident [lindex $edge 0] $index
            dict lappend incident [lindex $edge 1] $index
            incr index
        }
        dict for {net members} $incident {
            if {$net eq $from || $net eq $to || [llength $members] > 2} {
                continue
            }
            if {[llength $members] == 1} {
                set edges [lreplace $edges [lindex $members 0] [lindex $members 0]]
            } else {
                lassign $members first second
                set ends {}
                foreach member $members {
                    lassign [lindex $edges $member] one two
                    lappend ends [expr {$one eq $net ? $two : $one}]
                }
                set condition [both [lindex $edges $first 2] [lindex $edges $second 2]]
                set edges [lreplace $edges $second $second]
                set edges [lreplace $edges $first $first [list {*}$ends $condition]]
            }
            set changed 1
            break
        }
    }

    if {![llength $edges]} {
        return [list {const 0} series-parallel]
    }
    if {[llength $edges] == 1} {
        return [list [lindex $edges 0 2] series-parallel]
    }
    set condition {const 0}
    foreach path [paths $edges $from $to [list $from]] {
        set term {const 1}
        foreach index $path {
            set term [both $term [lindex $edges $index 2]]
        }
        set condition [either $condition $term]
    }
    return [list $condition paths]
}

proc quince::discover::paths {edges from to visited} {
    set result {}
    set index 0
    foreach edge $edges {
        lassign $edge first second
        if {$first eq $from} {
            set next $second
        } elseif {$second eq $from} {
            set next $first
        } else {
            incr index
            continue
        }
        if {$next eq $to} {
            lappend result [list $index]
        } elseif {$next ni $visited} {
            foreach rest [paths $edges $next $to [concat $visited [list $next]]] {
                lappend result [concat [list $index] $rest]
            }
        }
        incr index
    }
    return $result
}

# Each stage output's pull-up and pull-down as conditions on gate nets and
# on the inputs that feed pass gates.
proc quince::discover::stage_logic {circuit inputs outputs} {
    set devices [dict get $circuit devices]
    set power [dict get $circuit power]
    set ground [dict get $circuit ground]
    set rails [concat $power $ground]
    set cuts [concat $rails $inputs]

    set gated {}
    foreach device $devices {
        dict set gated [dict get $device g] 1
    }
    set stages {}
    foreach group [components $devices $cuts] {
        set nets {}
        set sources {}
        set edges {}
        foreach index $group {
            set device [lindex $devices $index]
            set condition [switch_on $device $power $ground]
            lappend edges [list [dict get $device s] [dict get $device d] $condition]
            foreach terminal {s d} {
                set net [dict get $device $terminal]
                if {$net in $cuts} {
                    dict set sources $net 1
                } else {
                    dict set nets $net 1
                }
            }
        }
        foreach net [dict keys $nets] {
            if {![dict exists $gated $net] && $net ni $outputs} {
                continue
            }
            set up {const 0}
            set down {const 0}
            set methods {}
            foreach source [dict keys $sources] {
                set others [lsearch -all -inline -not -exact [dict keys $sources] $source]
                set kept [lmap edge $edges {
                    if {[lindex $edge 0] in $others || [lindex $edge 1] in $others} continue
                    set edge
                }]
                lassign [conducts $kept $net $source] path method
                lappend methods $method
                if {$source in $power} {
                    set up [either $up $path]
                } elseif {$source in $ground} {
                    set down [either $down $path]
                } else {
                    set up [either $up [both $path [list var $source]]]
                    set down [either $down [both $path [list not [list var $source]]]]
                }
            }
            set method [expr {"paths" in $methods ? "paths" : "series-parallel"}]
            set needs [lsort -unique [concat [quince::boolean::names $up] [quince::boolean::names $down]]]
            dict set stages $net [dict create up $up down $down method $method \
                needs $needs devices [llength $group]]
        }
    }
    return $stages
}

# Stage outputs in the order their gate nets become known. Nets that
# depend on each other (pass gates back to their own driver) follow in
# name order and are settled by iteration.
proc quince::discover::stage_order {name stages inputs} {
    set order {}
    set known [dict create]
    foreach input $inputs {
        dict set known $input 1
    }
    set unknown {}
    dict for {net stage} $stages {
        foreach need [dict get $stage needs] {
            if {![dict exists $known $need] && ![dict exists $stages $need]} {
                lappend unknown $need
            }
        }
    }
    if {[llength $unknown]} {
        quince::fail "$name: gate nets [join [lsort -unique $unknown] {, }] are driven by nothing"
    }
    set left [lsort -dictionary [dict keys $stages]]
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set missing 0
            foreach need [dict get $stages $net needs] {
                if {![dict exists $known $need]} {
                    set missing 1
                    break
                }
            }
            if {!$missing} {
                lappend ready $net
            }
        }
        if {![llength $ready]} {
            set ready [list [lindex $left 0]]
        }
        foreach net $ready {
            lappend order $net
            dict set known $net 1
        }
        set left [lmap net $left {expr {$net in $ready ? [continue] : $net}}]
    }
    return $order
}

# three-valued evaluation, x for a net not known yet
proc quince::discover::kleene {tree values} {
    switch -- [lindex $tree 0] {
        var {
            set level [dict get $values [lindex $tree 1]]
            return [expr {$level in {0 1} ? $level : "x"}]
        }
        const {
            return [lindex $tree 1]
        }
        not {
            set level [kleene [lindex $tree 1] $values]
            return [expr {$level eq "x" ? "x" : !$level}]
        }
        and - or {
            set dominant [expr {[lindex $tree 0] eq "and" ? 0 : 1}]
            set result [expr {!$dominant}]
            foreach child [lrange $tree 1 end] {
                set level [kleene $child $values]
                if {$level eq $dominant} {
                    return $dominant
                }
                if {$level eq "x"} {
                    set result x
                }
            }
            return $result
        }
    }
}

proc quince::discover::vector {inputs values} {
    return [join [lmap input $inputs {string cat $input = [dict get $values $input]}] {, }]
}

# Every stage evaluated for every input vector until no net changes. Both
# networks conducting is an error, and so is a net that never settles or
# that floats and drives a gate.
proc quince::discover::simulate {name stages order inputs outputs} {
    set rows [expr {1 << [llength $inputs]}]
    set driven {}
    set levels {}
    foreach output $outputs {
        if {![dict exists $stages $output]} {
            quince::fail "$name: output $output is driven by no stage"
        }
        dict set driven $output {}
        dict set levels $output {}
    }
    for {set row 0} {$row < $rows} {incr row} {
        set values [quince::boolean::assignment $inputs $row]
        foreach net $order {
            dict set values $net x
        }
        for {set pass 0} {$pass <= [llength $order]} {incr pass} {
            set changed 0
            foreach net $order {
                if {[dict get $values $net] ne "x"} {
                    continue
                }
                set stage [dict get $stages $net]
                set up [kleene [dict get $stage up] $values]
                set down [kleene [dict get $stage down] $values]
                if {$up eq "1" && $down eq "1"} {
                    quince::fail "$name: pull-up and pull-down of $net both conduct at [vector $inputs $values]"
                }
                if {$up eq "1" && $down eq "0"} {
                    set level 1
                } elseif {$up eq "0" && $down eq "1"} {
                    set level 0
                } elseif {$up eq "0" && $down eq "0"} {
                    set level z
                } else {
                    continue
                }
                dict set values $net $level
                set changed 1
            }
            if {!$changed} {
                break
            }
        }
        foreach net $order {
            if {[dict get $values $net] ne "z"} {
                continue
            }
            foreach other $order {
                if {$net in [dict get $stages $other needs]} {
                    quince::fail "$name: net $net floats at [vector $inputs $values] and drives a gate"
                }
            }
        }
        foreach net $order {
            if {[dict get $values $net] eq "x"} {
                quince::fail "$name: net $net does not settle at [vector $inputs $values]"
            }
        }
        foreach output $outputs {
            set level [dict get $values $output]
            dict lappend driven $output [expr {$level ne "z"}]
            dict lappend levels $output [expr {$level eq "z" ? 0 : $level}]
        }
    }
    return [list $driven $levels]
}

# arcs of one output from each input, one state each
proc quince::discover::arcs {inputs output function floating} {
    set arcs {}
    foreach input $inputs {
        set others [lsearch -all -inline -not -exact $inputs $input]
        set combinational {}
        set enable {}
        set disable {}
        for {set row 0} {$row < (1 << [llength $others])} {incr row} {
            set side [quince::boolean::assignment $others $row]
            set low [dict merge $side [list $input 0]]
            set high [dict merge $side [list $input 1]]
            set floats_low [quince::boolean::value $floating $low]
            set floats_high [quince::boolean::value $floating $high]
            if {!$floats_low && !$floats_high} {
                set before [quince::boolean::value $function $low]
                set after [quince::boolean::value $function $high]
                if {$before != $after} {
                    set sense [expr {$after ? "positive_unate" : "negative_unate"}]
                    lappend combinational [dict create side $side when [quince::boolean::when $side] sense $sense]
                }
            } elseif {$floats_low != $floats_high} {
                # enabled by the edge that leaves the floating level
                set level [quince::boolean::value $function [expr {$floats_high ? $low : $high}]]
                set on [expr {$floats_high ? "negative_unate" : "positive_unate"}]
                set off [expr {$floats_high ? "positive_unate" : "negative_unate"}]
                set state [dict create side $side when [quince::boolean::when $side] level $level]
                lappend enable [dict merge $state [list sense $on]]
                lappend disable [dict merge $state [list sense $off]]
            }
        }
        foreach type {combinational three_state_enable three_state_disable} states [list $combinational $enable $disable] {
            if {![llength $states]} {
                continue
            }
            set senses [lsort -unique [lmap state $states {dict get $state sense}]]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create input $input output $output timing_type $type sense $sense states $states]
        }
    }
    return $arcs
}

# function, three-state condition and arcs of a cell from its netlist
proc quince::discover::logic {kit cell path} {
    set circuit [netlist $kit $cell $path]
    set name [dict get $circuit name]
    lassign [directions $circuit] inputs outputs
    if {[llength $inputs] > 8} {
        quince::fail "$name has [llength $inputs] inputs, and discovery enumerates at most 8"
    }
    set stages [stage_logic $circuit $inputs $outputs]
    set order [stage_order $name $stages $inputs]
    lassign [simulate $name $stages $order $inputs $outputs] driven levels

    set pins {}
    set arcs {}
    foreach output $outputs {
        set floating [dict create vars $inputs bits [lmap bit [dict get $driven $output] {expr {!$bit}}]]
        set raw [dict create vars $inputs bits [dict get $levels $output]]
        if {[lsearch -exact [dict get $floating bits] 0] < 0} {
            quince::fail "$name: output $output floats at every input"
        }
        set text [quince::boolean::text $raw $floating]
        set function [quince::boolean::table [quince::boolean::parse $text] $inputs]
        set three_state [expr {[lsearch -exact [dict get $floating bits] 1] >= 0 ? [quince::boolean::text $floating] : ""}]
        dict set pins $output [dict create function $text three_state $three_state \
            table [dict get $function bits] floating [dict get $floating bits]]
        lappend arcs {*}[arcs $inputs $output $function $floating]
    }

    set networks {}
    foreach net $order {
        set stage [dict get $stages $net]
        lappend networks [dict create net $net devices [dict get $stage devices] method [dict get $stage method] \
            up [expression [dict get $stage up]] down [expression [dict get $stage down]]]
    }
    return [dict create cell $name inputs $inputs outputs $outputs pins $pins arcs $arcs stages $networks \
        stage_logic $stages order $order]
}

# Every net of the cell at one input vector, by the same evaluation as
# the function's
proc quince::discover::levels {logic values} {
    set stages [dict get $logic stage_logic]
    set values [dict merge $values {}]
    foreach net [dict get $logic order] {
        dict set values $net x
    }
    for {set pass 0} {$pass <= [llength [dict get $logic order]]} {incr pass} {
        set changed 0
        foreach net [dict get $logic order] {
            if {[dict get $values $net] ne "x"} {
                continue
            }
            set up [kleene [dict get $stages $net up] $values]
            set down [kleene [dict get $stages $net down] $values]
            if {$up eq "1" && $down eq "0"} {
                dict set values $net 1
            } elseif {$up eq "0" && $down eq "1"} {
                dict set values $net 0
            } elseif {$up eq "0" && $down eq "0"} {
                dict set values $net z
            } else {
                continue
            }
            set changed 1
        }
        if {!$changed} {
            break
        }
    }
    return $values
}

# one record an arc and state, as the sweeps and the Liberty writer take them
proc quince::discover::timing_arcs {logic} {
    set result {}
    foreach arc [dict get $logic arcs] {
        foreach state [dict get $arc states] {
            lappend result [dict create input [dict get $arc input] output [dict get $arc output] \
                sense [dict get $state sense] timing_type [dict get $arc timing_type] \
                when [dict get $state when] side [dict get $state side]]
        }
    }
    return $result
}

proc quince::discover::logic_report {logic} {
    set lines {}
    lappend lines "cell [dict get $logic cell]: inputs [join [dict get $logic inputs] {, }]; outputs [join [dict get $logic outputs] {, }]"
    dict for {pin entry} [dict get $logic pins] {
        set line "pin $pin: function \"[dict get $entry function]\""
        if {[dict get $entry three_state] ne ""} {
            append line ", three_state \"[dict get $entry three_state]\""
        }
        lappend lines $line
    }
    foreach arc [dict get $logic arcs] {
        set states [lmap state [dict get $arc states] {
            set when [expr {[dict get $state when] eq "" ? "always" : [dict get $state when]}]
            if {[dict get $arc sense] eq "non_unate"} {
                append when " [dict get $state sense]"
            }
            set when
        }]
        lappend lines "arc [dict get $arc input] -> [dict get $arc output] [dict get $arc timing_type] [dict get $arc sense]: [join $states {; }]"
    }
    foreach stage [dict get $logic stages] {
        lappend lines "stage [dict get $stage net] ([dict get $stage devices] transistors, [dict get $stage method]):\
            up [dict get $stage up], down [dict get $stage down]"
    }
    return [join $lines \n]
}

# comparison with the shipped Liberty

# A three-state timing type that names its output edge covers the states
# whose driven level is that edge's: an enable rises from Z to 1, and a
# disable rises from 0 to Z.
proc quince::discover::base_type {type} {
    switch -- $type {
        three_state_enable_rise {return {three_state_enable 1}}
        three_state_enable_fall {return {three_state_enable 0}}
        three_state_disable_rise {return {three_state_disable 0}}
        three_state_disable_fall {return {three_state_disable 1}}
        combinational_rise - combinational_fall {return {combinational ""}}
        default {return [list $type ""]}
    }
}

# Differences between discovery and a shipped cell's pins, functions,
# three_state conditions and arcs. A shipped arc covers the sensitising
# states that its when allows, all of them when it has none, and a
# non_unate arc is matched by states of both senses.
proc quince::discover::differences {logic shipped} {
    set cell [dict get $logic cell]
    set inputs [dict get $logic inputs]
    set outputs [dict get $logic outputs]
    set found {}
    set matched 0
    set arcs 0

    set shipped_inputs {}
    set shipped_outputs {}
    dict for {pin entry} [dict get $shipped pins] {
        switch -- [dict get $entry direction] {
            input {lappend shipped_inputs $pin}
            output {lappend shipped_outputs $pin}
            default {lappend found "pin $pin: direction shipped [dict get $entry direction], discovered [expr {$pin in $inputs ? "input" : ($pin in $outputs ? "output" : "none")}]"}
        }
    }
    foreach {what ours theirs} [list inputs $inputs $shipped_inputs outputs $outputs $shipped_outputs] {
        if {[lsort $ours] ne [lsort $theirs]} {
            lappend found "$what: shipped [join [lsort $theirs] {, }], discovered [join [lsort $ours] {, }]"
        }
    }

    foreach output $outputs {
        if {![dict exists $shipped pins $output] || [dict get $shipped pins $output direction] ne "output"} {
            continue
        }
        set entry [dict get $shipped pins $output]
        set pin [dict get $logic pins $output]
        set floating [dict create vars $inputs bits [dict get $pin floating]]
        set function [dict create vars $inputs bits [dict get $pin table]]

        # three_state
        set theirs [dict get $entry three_state]
        if {$theirs eq ""} {
            set float_theirs [dict create vars $inputs bits [lrepeat [llength [dict get $pin floating]] 0]]
        } elseif {[catch {quince::boolean::function $theirs $inputs} float_theirs]} {
            lappend found "pin $output: three_state \"$theirs\" cannot be read ($float_theirs)"
            set float_theirs ""
        }
        if {$float_theirs ne "" && ![quince::boolean::same $floating $float_theirs]} {
            lappend found "pin $output: three_state shipped \"$theirs\", discovered \"[dict get $pin three_state]\""
        }

        # function where the output is driven
        set theirs [dict get $entry function]
        if {[catch {quince::boolean::function $theirs $inputs} function_theirs]} {
            lappend found "pin $output: function \"$theirs\" cannot be read ($function_theirs)"
        } else {
            set differ {}
            foreach ours [dict get $function bits] other [dict get $function_theirs bits] free [dict get $floating bits] {
                lappend differ [expr {!$free && $ours != $other}]
            }
            if {1 in $differ} {
                lappend found "pin $output: function shipped \"$theirs\", discovered \"[dict get $pin function]\""
            }
        }

        # Some kits split a non-unate arc into a positive and a negative
        # group, neither with a when. Each such group covers the states of
        # its own sense.
        set split {}
        foreach timing [dict get $entry timing] {
            if {[dict get $timing when] eq ""} {
                dict lappend split [list [dict get $timing related_pin] [dict get $timing timing_type]] [dict get $timing timing_sense]
            }
        }

        # arcs
        foreach timing [dict get $entry timing] {
            incr arcs
            set related [dict get $timing related_pin]
            set type [dict get $timing timing_type]
            set sense [dict get $timing timing_sense]
            set when [dict get $timing when]
            set label "arc $related -> $output $type[expr {$when eq "" ? "" : " when \"$when\""}]"
            lassign [base_type $type] base level
            set arc ""
            foreach candidate [dict get $logic arcs] {
                if {[dict get $candidate input] eq $related && [dict get $candidate output] eq $output
                        && [dict get $candidate timing_type] eq $base} {
                    set arc $candidate
                }
            }
            if {$arc eq ""} {
                lappend found "$label: shipped $sense, discovered no such arc"
                continue
            }
            set condition ""
            if {$when ne "" && [catch {quince::boolean::function $when [dict keys [dict get [lindex [dict get $arc states] 0] side]]} condition]} {
                lappend found "$label: when cannot be read over the side inputs ($condition)"
                continue
            }
            set paired 0
            if {$when eq "" && $sense in {positive_unate negative_unate}} {
                set opposite [dict get {positive_unate negative_unate negative_unate positive_unate} $sense]
                set paired [expr {$opposite in [dict get $split [list $related $type]]}]
            }
            set covered {}
            foreach state [dict get $arc states] {
                if {$paired && [dict get $state sense] ne $sense} {
                    continue
                }
                if {$level ne "" && [dict get $state level] != $level} {
                    continue
                }
                if {$condition eq "" || [quince::boolean::value $condition [dict get $state side]]} {
                    lappend covered $state
                }
            }
            if {![llength $covered]} {
                lappend found "$label: shipped $sense, discovered no sensitising state that the when allows"
                continue
            }
            set senses [lsort -unique [lmap state $covered {dict get $state sense}]]
            if {$sense eq "non_unate"} {
                if {[llength $senses] == 2} {
                    incr matched
                } else {
                    lappend found "$label: timing_sense shipped non_unate, discovered [lindex $senses 0] in every state"
                }
                continue
            }
            set wrong [lmap state $covered {
                if {[dict get $state sense] eq $sense} continue
                string cat [expr {[dict get $state when] eq "" ? "always" : [dict get $state when]}] " " [dict get $state sense]
            }]
            if {[llength $wrong]} {
                lappend found "$label: timing_sense shipped $sense, discovered [join $wrong {; }]"
            } else {
                incr matched
            }
        }

        # discovered arcs with no shipped arc
        foreach arc [dict get $logic arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set any 0
            foreach timing [dict get $entry timing] {
                if {[dict get $timing related_pin] eq [dict get $arc input]
                        && [lindex [base_type [dict get $timing timing_type]] 0] eq [dict get $arc timing_type]} {
                    set any 1
                }
            }
            if {!$any} {
                lappend found "arc [dict get $arc input] -> $output [dict get $arc timing_type]: shipped none, discovered [dict get $arc sense]"
            }
        }
    }
    return [dict create cell $cell arcs $arcs matched $matched differences $found]
}

# a shipped cell's pins and arcs, as the comparison takes them
proc quince::discover::shipped {kit corner cell} {
    set tree [quince::liberty::read [quince::kits::cell_liberty $kit $corner $cell]]
    return [dict create pins [quince::liberty::cell_logic $tree $cell]]
}

proc quince::discover::netlist_option {kit netlist} {
    if {$netlist eq ""} {
        return [quince::kits::path $kit spice]
    }
    if {![file isfile $netlist]} {
        quince::fail "missing netlist $netlist"
    }
    return $netlist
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
    set netlist [quince::discover::netlist_option $kit $netlist]
    set logic [quince::discover::logic $kit $cell $netlist]
    set chain [quince::discover::chain $kit $cell $netlist]
    if {$format eq "tcl"} {
        return [dict merge $logic [dict create netlist [quince::display_path $netlist] chain $chain]]
    }
    return "[quince::discover::logic_report $logic]\n[quince::discover::report $kit $cell $chain]"
}

# listed misses of the comparison, by cell
proc quince::discover::listed {path} {
    set listed {}
    foreach row [quince::gates::pending $path] {
        set key [lindex [split $row] 0]
        if {[string match quince:discovery:* $key]} {
            dict set listed [string range $key [string length quince:discovery:] end] $row
        }
    }
    return $listed
}

# Discovery against the shipped Liberty, a table row a cell. Cells are
# named KIT:CELL, or plain with -kit. A cell that differs fails the command
# unless the pending file lists it, and a listed cell that matches fails
# it too, so the list stays current.
proc quince::command::compare {argv} {
    set options [quince::options $argv {kit "" cells "" corner "" netlist "" pending "" jobs 2 cache build/cache} {cells}]
    dict with options {}
    set pairs {}
    foreach item $cells {
        if {[regexp {^([^:]+):(.+)$} $item -> named cell]} {
            lappend pairs $named $cell
        } elseif {$kit ne ""} {
            lappend pairs $kit $item
        } else {
            quince::fail "cell $item names no kit (write KIT:CELL, or give -kit)"
        }
    }
    set kits [lsort -unique [dict keys $pairs]]
    foreach name $kits {
        quince::kits::get $name
    }
    if {($corner ne "" || $netlist ne "") && [llength [lsort -unique [lmap {name cell} $pairs {set name}]]] > 1} {
        quince::fail "-corner and -netlist apply to one kit, and the cells name [join $kits {, }]"
    }
    set listed {}
    if {$pending ne ""} {
        set listed [quince::discover::listed $pending]
    }

    set rows [list [list kit cell function three_state arcs result]]
    set notes {}
    set failed {}
    foreach {name cell} $pairs {
        set where [expr {$corner eq "" ? [quince::kits::nominal $name] : $corner}]
        set path [quince::discover::netlist_option $name $netlist]
        set logic [quince::discover::logic $name $cell $path]
        set shipped [quince::discover::shipped $name $where $cell]
        set result [quince::discover::differences $logic $shipped]
        set differences [dict get $result differences]
        set columns {}
        foreach what {function three_state} {
            set bad [lsearch -glob $differences "pin *: $what *"]
            lappend columns [expr {$bad < 0 ? "equal" : "differs"}]
        }
        set verdict match
        if {[llength $differences]} {
            set verdict [expr {[dict exists $listed $cell] ? "listed miss" : "differs"}]
            if {$verdict eq "differs"} {
                lappend failed $cell
            }
        } elseif {[dict exists $listed $cell]} {
            set verdict "matches, but listed"
            lappend failed $cell
        }
        lappend rows [list $name $cell {*}$columns "[dict get $result matched]/[dict get $result arcs]" $verdict]
        foreach difference $differences {
            lappend notes "$cell: $difference"
        }
    }

    set widths {}
    foreach row $rows {
        set index 0
        foreach field $row {
            if {[llength $widths] <= $index} {
                lappend widths 0
            }
            lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
            incr index
        }
    }
    set lines [list "discovery against the shipped Liberty at [expr {$corner eq "" ? "each kit's nominal corner" : $corner}]"]
    foreach row $rows {
        set line ""
        foreach field $row width $widths {
            append line [format "%-*s  " $width $field]
        }
        lappend lines [string trimright $line]
    }
    lappend lines {*}$notes
    set text [join $lines \n]
    if {[llength $failed]} {
        puts $text
        quince::fail "discovery differs from the shipped Liberty, or a listed miss now matches: [join $failed {, }]"
    }
    return $text
}
