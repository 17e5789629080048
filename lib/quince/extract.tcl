namespace eval quince::extract {}

# port order of the cell's .subckt line in the kit netlist
proc quince::extract::ports {spice cell} {
    set lines [split [quince::read_file $spice] \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string tolower [lindex $words 0]] ne ".subckt" || [lindex $words 1] ne $cell} {
            continue
        }
        while {$index + 1 < $count && [string match +* [string trimleft [lindex $lines $index+1]]]} {
            incr index
            lappend words {*}[regexp -all -inline {\S+} [string range [string trimleft [lindex $lines $index]] 1 end]]
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend ports $word
        }
        if {![llength $ports]} {
            quince::fail "subcircuit $cell in $spice has no ports"
        }
        return $ports
    }
    quince::fail "no subcircuit $cell in $spice"
}

# Runs magic/extract.tcl in FOLDER and returns the raw netlist that Magic
# wrote there.
proc quince::extract::magic {gds magicrc cell ports folder} {
    if {[auto_execok magic] eq ""} {
        quince::fail "magic is not on PATH"
    }
    set script [file join [quince::root] magic extract.tcl]
    if {![file exists $script]} {
        quince::fail "missing Magic script $script"
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set output [file join $folder $cell.magic.spice]
    set log [file join $folder magic.log]

    set settings [file join $folder settings.tcl]
    set text ""
    foreach {name value} [list cell $cell gds [file normalize $gds] output $output ports $ports] {
        append text [list set $name $value] \n
    }
    quince::write_file $settings $text

    set command [list env QUINCE_EXTRACT_SETTINGS=$settings magic -dnull -noconsole -rcfile $magicrc $script]
    set status [catch {exec {*}$command < /dev/null >& $log}]
    set reason ""
    if {[file exists $log]} {
        foreach line [split [quince::read_file $log] \n] {
            if {[string match {extract.tcl: *} $line]} {
                set reason [string range $line 13 end]
            }
        }
    }
    if {$status || $reason ne ""} {
        if {$reason eq ""} {
            set reason "magic exited abnormally"
        }
        quince::fail "extraction of $cell failed: $reason (log $log)"
    }
    if {![file exists $output]} {
        quince::fail "extraction of $cell wrote no netlist (log $log)"
    }
    return $output
}

# magic's names made plain for ngspice (a_27_47# is a_27_47, x1/n is x1_n)
proc quince::extract::plain {name} {
    set plain [string map {# {} / _} $name]
    if {$plain eq "" || ![regexp {^[A-Za-z0-9_.\[\]<>]+$} $plain]} {
        quince::fail "net name $name cannot be written as a plain identifier"
    }
    return $plain
}

# Rewrites Magic's netlist with plain names and a header of our own.
# Every card is checked, so a card that Magic has not written before
# (a resistor, an option) fails here instead of reaching ngspice.
proc quince::extract::clean {path cell source} {
    set cards {}
    set names {}
    set subckt 0
    set number 0
    foreach line [split [quince::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        switch -glob -- $first {
            .subckt {
                if {[lindex $words 1] ne $cell || $subckt} {
                    quince::fail "$path:$number: unexpected subcircuit [lindex $words 1]"
                }
                set subckt 1
                set head [list .subckt $cell]
                set nets [lrange $words 2 end]
                set tail {}
            }
            .ends {
                if {$subckt != 1} {
                    quince::fail "$path:$number: .ends without .subckt"
                }
                set subckt 2
                lappend cards ".ends $cell"
                continue
            }
            x* {
                if {[llength $words] < 6} {
                    quince::fail "$path:$number: cannot read device: $line"
                }
                set head [list [plain [lindex $words 0]]]
                set nets [lrange $words 1 4]
                set tail [lrange $words 5 end]
            }
            c* {
                if {[llength $words] != 4} {
                    quince::fail "$path:$number: cannot read capacitor: $line"
                }
                set head [list [plain [lindex $words 0]]]
                set nets [lrange $words 1 2]
                set tail [lrange $words 3 end]
            }
            default {
                quince::fail "$path:$number: cannot read: $line"
            }
        }
        if {$subckt != 1} {
            quince::fail "$path:$number: card outside the subcircuit: $line"
        }
        set card $head
        foreach net $nets {
            set name [plain $net]
            if {[dict exists $names $name] && [dict get $names $name] ne $net} {
                quince::fail "nets [dict get $names $name] and $net of $cell both become $name"
            }
            dict set names $name $net
            lappend card $name
        }
        lappend cards [join [concat $card $tail]]
    }
    if {$subckt != 2} {
        quince::fail "$path: no complete subcircuit $cell"
    }
    return "* $cell, Magic extraction of [file tail $source], capacitance only\n[join $cards \n]\n"
}

proc quince::extract::cell {kit cell {build build}} {
    if {[quince::kits::get $kit netlist] ne "extracted"} {
        quince::fail "kit $kit is not characterised on an extraction"
    }
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        quince::fail "cell name $cell is not a plain name"
    }
    set gds [quince::kits::path $kit gds]
    set magicrc [quince::kits::path $kit magicrc]
    set ports [ports [quince::kits::path $kit spice] $cell]

    set raw [magic $gds $magicrc $cell $ports [file join $build extract $cell]]
    set text [clean $raw $cell $gds]
    set target [file join $build extracted $cell.spice]
    set check [file join $build extract $cell $cell.spice]
    quince::write_file $check $text
    set circuit [subcircuit [parse $check] $check $cell]
    if {[dict get $circuit ports] ne $ports} {
        quince::fail "extraction of $cell has ports [dict get $circuit ports], not $ports"
    }
    if {![llength [dict get $circuit devices]]} {
        quince::fail "extraction of $cell holds no device"
    }
    quince::write_file $target $text
    return [file normalize $target]
}

proc quince::command::extract {arguments} {
    set options [quince::options $arguments {kit "" cell "" jobs 2 cache build/cache} {kit cell}]
    return [quince::extract::cell [dict get $options kit] [dict get $options cell]]
}

# comparison of two flat netlists

# a SPICE number with an optional scale suffix, and nothing after it
proc quince::extract::number {text} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        return ""
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {double($mantissa) * $scale}]
}

# Reads every subcircuit of a flat netlist into a dict by name, each with
# its ports, devices (model, w, l, m, d g s b) and capacitors (a b farads).
proc quince::extract::parse {path} {
    set lines [split [quince::read_file $path] \n]

    # continuation lines
    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set line [regsub {\s\$.*$} $line {}]
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $cards]} {
                quince::fail "$path:$number: continuation with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend cards [list $number $trimmed]
    }

    set circuits {}
    set name ""
    foreach entry $cards {
        lassign $entry number card
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {$name ne ""} {
                    quince::fail "$path:$number: subcircuit inside $name"
                }
                set name [lindex $words 1]
                if {$name eq "" || [dict exists $circuits $name]} {
                    quince::fail "$path:$number: cannot read: $card"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                dict set circuits $name [dict create ports $ports devices {} capacitors {}]
            }
            .ends {
                if {$name eq "" || ([llength $words] > 1 && [lindex $words 1] ne $name)} {
                    quince::fail "$path:$number: cannot read: $card"
                }
                set name ""
            }
            .end {
                if {$name ne ""} {
                    quince::fail "$path:$number: .end inside $name"
                }
            }
            x* {
                if {$name eq ""} {
                    quince::fail "$path:$number: device outside a subcircuit: $card"
                }
                dict with circuits $name {
                    lappend devices [device $path $number $words]
                }
            }
            c* {
                if {$name eq ""} {
                    quince::fail "$path:$number: capacitor outside a subcircuit: $card"
                }
                set value [number [lindex $words 3]]
                if {[llength $words] != 4 || $value eq "" || $value < 0} {
                    quince::fail "$path:$number: cannot read capacitor: $card"
                }
                dict with circuits $name {
                    lappend capacitors [list {*}[lrange $words 1 2] $value]
                }
            }
            default {
                quince::fail "$path:$number: cannot read: $card"
            }
        }
    }
    if {$name ne ""} {
        quince::fail "$path: subcircuit $name has no .ends"
    }
    return $circuits
}

proc quince::extract::device {path number words} {
    set nets {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            set value [number $value]
            if {$value eq ""} {
                quince::fail "$path:$number: cannot read parameter $word"
            }
            dict set parameters [string tolower $key] $value
        } elseif {[llength $parameters]} {
            quince::fail "$path:$number: cannot read device: [join $words]"
        } else {
            lappend nets $word
        }
    }
    if {[llength $nets] != 5 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
        quince::fail "$path:$number: cannot read device: [join $words]"
    }
    set multiple 1
    if {[dict exists $parameters m]} {
        set multiple [dict get $parameters m]
    }
    return [list [lindex $nets 4] [dict get $parameters w] [dict get $parameters l] $multiple {*}[lrange $nets 0 3]]
}

proc quince::extract::subcircuit {circuits path {cell ""}} {
    if {$cell eq ""} {
        if {[dict size $circuits] != 1} {
            quince::fail "$path holds [dict size $circuits] subcircuits, not one"
        }
        set cell [lindex [dict keys $circuits] 0]
    }
    if {![dict exists $circuits $cell]} {
        quince::fail "no subcircuit $cell in $path"
    }
    return [dict get $circuits $cell]
}

# sizes as text that a small rounding difference does not split
proc quince::extract::size {value} {
    return [format %.6g $value]
}

# Pairs the nets of two circuits. Ports pair by name and keep their
# colour. The other nets are coloured by their own colour and the devices
# around them until the colouring stops splitting, and nets of one colour
# pair up, by name first where names agree.
proc quince::extract::pair {ours theirs} {
    set sides [dict create ours $ours theirs $theirs]
    set colours {}
    foreach side {ours theirs} {
        set circuit [dict get $sides $side]
        foreach device [dict get $circuit devices] {
            foreach net [lrange $device 4 7] {
                dict set colours $side $net net
            }
        }
        foreach capacitor [dict get $circuit capacitors] {
            foreach net [lrange $capacitor 0 1] {
                dict set colours $side $net net
            }
        }
        foreach net [dict get $circuit ports] {
            dict set colours $side $net [list port $net]
        }
    }

    set classes 0
    for {set round 0} {$round < 1000} {incr round} {
        set signatures {}
        foreach side {ours theirs} {
            set old [dict get $colours $side]
            set ports [dict get $sides $side ports]
            set entries {}
            foreach device [dict get $sides $side devices] {
                lassign $device model width length multiple drain gate source bulk
                set kind [list $model [size $width] [size $length] [size $multiple]]
                set around [list [dict get $old $gate] [dict get $old $bulk] \
                    [lsort [list [dict get $old $drain] [dict get $old $source]]]]
                dict lappend entries $gate [list $kind g $around]
                dict lappend entries $bulk [list $kind b $around]
                dict lappend entries $drain [list $kind sd $around]
                dict lappend entries $source [list $kind sd $around]
            }
            dict for {net colour} $old {
                if {$net in $ports} {
                    dict set signatures $side $net [list port $net]
                } elseif {[dict exists $entries $net]} {
                    dict set signatures $side $net [list $colour [lsort [dict get $entries $net]]]
                } else {
                    dict set signatures $side $net [list $colour {}]
                }
            }
        }

        set table {}
        set next {}
        foreach side {ours theirs} {
            dict for {net signature} [dict get $signatures $side] {
                if {![dict exists $table $signature]} {
                    dict set table $signature [dict size $table]
                }
                dict set next $side $net [dict get $table $signature]
            }
        }
        set colours $next
        if {[dict size $table] == $classes} {
            break
        }
        set classes [dict size $table]
    }

    set groups {}
    foreach side {ours theirs} {
        dict for {net colour} [dict get $colours $side] {
            if {![dict exists $groups $colour]} {
                dict set groups $colour {ours {} theirs {}}
            }
            dict update groups $colour group {
                dict lappend group $side $net
            }
        }
    }
    set map {}
    set lost {ours {} theirs {}}
    dict for {colour group} $groups {
        set left [lsort [dict get $group ours]]
        set right [lsort [dict get $group theirs]]
        foreach net $left {
            set at [lsearch -exact $right $net]
            if {$at >= 0} {
                dict set map $net $net
                set right [lreplace $right $at $at]
                set left [lsearch -all -inline -exact -not $left $net]
            }
        }
        if {[llength $left] == [llength $right]} {
            foreach net $left counterpart $right {
                dict set map $net $counterpart
            }
        } else {
            dict lappend lost ours {*}$left
            dict lappend lost theirs {*}$right
        }
    }

    # A net whose devices differ has no colour on the other side, so it
    # pairs by name, which keeps the report to the devices that differ.
    set unmatched {}
    set right [dict get $lost theirs]
    foreach net [lsort [dict get $lost ours]] {
        set at [lsearch -exact $right $net]
        if {$at >= 0} {
            dict set map $net $net
            set right [lreplace $right $at $at]
        } else {
            lappend unmatched "net $net of ours has no counterpart"
        }
    }
    foreach net [lsort $right] {
        lappend unmatched "net $net of theirs has no counterpart"
    }
    return [list $map $unmatched]
}

# total capacitance of each net, from every capacitor that touches it
proc quince::extract::totals {circuit} {
    set totals {}
    foreach capacitor [dict get $circuit capacitors] {
        lassign $capacitor first second value
        foreach net [lsort -unique [list $first $second]] {
            set total $value
            if {[dict exists $totals $net]} {
                set total [expr {[dict get $totals $net] + $value}]
            }
            dict set totals $net $total
        }
    }
    return $totals
}

# both circuits and the pairing of their nets
proc quince::extract::match {ours theirs} {
    set circuits [parse $ours]
    set mine [subcircuit $circuits $ours]
    set cell [lindex [dict keys $circuits] 0]
    set yours [subcircuit [parse $theirs] $theirs $cell]
    lassign [pair $mine $yours] map unmatched
    return [dict create ours $mine theirs $yours map $map unmatched $unmatched]
}

# net capacitance in farads, ours and theirs, under the names of theirs
proc quince::extract::capacitances {ours theirs} {
    set match [match $ours $theirs]
    set left [totals [dict get $match ours]]
    set right [totals [dict get $match theirs]]
    set result {}
    dict for {net counterpart} [dict get $match map] {
        set a [expr {[dict exists $left $net] ? [dict get $left $net] : 0.0}]
        set b [expr {[dict exists $right $counterpart] ? [dict get $right $counterpart] : 0.0}]
        dict set result $counterpart [list $a $b]
    }
    return [lsort -stride 2 $result]
}

proc quince::extract::compare {ours theirs {tolerance 0.01}} {
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        quince::fail "tolerance $tolerance is not a number of at least 0"
    }
    set match [match $ours $theirs]
    set map [dict get $match map]
    set differences {}

    set left [dict get $match ours ports]
    set right [dict get $match theirs ports]
    if {$left ne $right} {
        lappend differences "ports {$left} against {$right}"
    }
    lappend differences {*}[dict get $match unmatched]

    # devices by model, size and nets, with drain and source unordered
    set counts {}
    foreach side {ours theirs} {
        foreach device [dict get $match $side devices] {
            lassign $device model width length multiple drain gate source bulk
            set nets {}
            foreach net [list $drain $gate $source $bulk] {
                if {$side eq "ours"} {
                    if {[dict exists $map $net]} {
                        set net [dict get $map $net]
                    } else {
                        set net "ours:$net"
                    }
                }
                lappend nets $net
            }
            lassign $nets drain gate source bulk
            set key "$model w=[size $width] l=[size $length] m=[size $multiple] g=$gate b=$bulk sd=[join [lsort [list $drain $source]] ,]"
            dict update counts $key entry {
                dict incr entry $side
            }
        }
    }
    foreach key [lsort [dict keys $counts]] {
        set entry [dict merge {ours 0 theirs 0} [dict get $counts $key]]
        if {[dict get $entry ours] != [dict get $entry theirs]} {
            lappend differences "device $key: [dict get $entry ours] in ours, [dict get $entry theirs] in theirs"
        }
    }

    # total capacitance of every paired net, within TOLERANCE of the smaller
    set left [totals [dict get $match ours]]
    set right [totals [dict get $match theirs]]
    foreach net [lsort [dict keys $map]] {
        set counterpart [dict get $map $net]
        set a [expr {[dict exists $left $net] ? [dict get $left $net] : 0.0}]
        set b [expr {[dict exists $right $counterpart] ? [dict get $right $counterpart] : 0.0}]
        if {abs($a - $b) > $tolerance * min(abs($a), abs($b))} {
            if {$b == 0} {
                set share "none in theirs"
            } else {
                set share [format "%+.2f %%" [expr {100.0 * ($a - $b) / $b}]]
            }
            lappend differences [format "net %s: %.5g fF against %.5g fF (%s)" \
                $counterpart [expr {$a * 1e15}] [expr {$b * 1e15}] $share]
        }
    }
    return $differences
}
