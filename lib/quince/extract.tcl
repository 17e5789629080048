namespace eval quince::extract {}

# port order of the cell's .subckt line in the kit netlist
proc quince::extract::ports {spice cell {kit ""}} {
    set ports [dict get [quince::spice::subckt $spice $cell $kit] ports]
    if {![llength $ports]} {
        quince::fail "subcircuit $cell in $spice has no ports"
    }
    return $ports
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
    set capacitors {}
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

                # Magic lists the capacitors in an order of its own that
                # changes from run to run, so they are sorted and numbered
                # again, and the file is the same for the same layout
                set index 0
                foreach capacitor [lsort -dictionary $capacitors] {
                    lassign $capacitor first second value
                    lappend cards "C$index $first $second $value"
                    incr index
                }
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
        set card {}
        foreach net $nets {
            set name [plain $net]
            # ngspice folds case, so names that differ only in case are one net
            set key [string tolower $name]
            if {[dict exists $names $key] && [dict get $names $key] ne $net} {
                quince::fail "nets [dict get $names $key] and $net of $cell both become $name"
            }
            dict set names $key $net
            lappend card $name
        }
        if {$first ne ".subckt" && [string match c* $first]} {
            lappend capacitors [concat [lsort $card] $tail]
            continue
        }
        lappend cards [join [concat $head $card $tail]]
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
    set ports [ports [quince::kits::path $kit spice] $cell $kit]

    set raw [magic $gds $magicrc $cell $ports [file join $build extract $cell]]
    set text [clean $raw $cell $gds]
    set target [file join $build extracted $cell.spice]
    set check [file join $build extract $cell $cell.spice]
    quince::write_file $check $text
    set circuit [circuit $check $cell]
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

# One cell of a flat netlist as spice.tcl reads it. The file must hold
# exactly one cell when none is named.
proc quince::extract::circuit {path {cell ""}} {
    set cells [quince::spice::read $path]
    if {$cell eq ""} {
        if {[dict size $cells] != 1} {
            quince::fail "$path holds [dict size $cells] subcircuits, not one"
        }
        set cell [lindex [dict keys $cells] 0]
    }
    dict for {name entry} $cells {
        check $entry
    }
    return [quince::spice::subckt $path $cell]
}

# Refuses what spice.tcl takes but a capacitance-only extraction never
# holds: resistors, diodes, instances, M cards, a capacitor with a model
# or a parameter, and a device parameter that is no plain number.
proc quince::extract::check {entry} {
    foreach group {resistors diodes instances} {
        foreach element [dict get $entry $group] {
            quince::fail "[where $element]: cannot read: [card $element]"
        }
    }
    foreach device [dict get $entry devices] {
        if {![string match -nocase x* [dict get $device name]]} {
            quince::fail "[where $device]: cannot read: [card $device]"
        }
        dict for {key text} [dict get $device params] {
            if {[catch {quince::spice::number $text}]} {
                quince::fail "[where $device]: cannot read parameter $key=$text"
            }
        }
    }
    foreach capacitor [dict get $entry capacitors] {
        set value [dict get $capacitor value]
        if {$value eq "" || $value < 0 || [dict get $capacitor model] ne ""
                || [dict size [dict get $capacitor params]]} {
            quince::fail "[where $capacitor]: cannot read capacitor: [card $capacitor]"
        }
    }
}

proc quince::extract::where {element} {
    return [dict get $element file]:[dict get $element line]
}

# the card's text, continuation lines joined, for messages
proc quince::extract::card {element} {
    set path [dict get $element file]
    foreach {line card} [quince::spice::cards $path [quince::read_file $path]] {
        if {$line == [dict get $element line]} {
            return $card
        }
    }
    return [dict get $element name]
}

# sizes as text that a small rounding difference does not split
proc quince::extract::size {value} {
    return [format %.6g $value]
}

# model and sizes of a transistor, W and L in microns
proc quince::extract::kind {device} {
    return [list [dict get $device model] [size [dict get $device w]] [size [dict get $device l]] [size [dict get $device m]]]
}

proc quince::extract::terminals {device} {
    return [list [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]]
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
            foreach net [terminals $device] {
                dict set colours $side $net net
            }
        }
        foreach capacitor [dict get $circuit capacitors] {
            foreach net [dict get $capacitor nets] {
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
                lassign [terminals $device] drain gate source bulk
                set kind [kind $device]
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
        set value [dict get $capacitor value]
        foreach net [lsort -unique [dict get $capacitor nets]] {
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
    set mine [circuit $ours]
    set yours [circuit $theirs [dict get $mine name]]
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
            lassign [kind $device] model width length multiple
            set nets {}
            foreach net [terminals $device] {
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
            set key "$model w=$width l=$length m=$multiple g=$gate b=$bulk sd=[join [lsort [list $drain $source]] ,]"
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
