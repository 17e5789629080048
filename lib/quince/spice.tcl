namespace eval quince::spice {
    variable memo {}
    variable index {}
    variable suffixes {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable functions {sqrt abs min max exp log log10 pow int round floor ceil sin cos tan atan hypot}
    variable state
    array set state {}
}

# every subcircuit of a netlist, keyed by name as written
proc quince::spice::read {path {kit ""}} {
    variable memo
    variable index
    variable state
    if {![file isfile $path]} {
        quince::fail "missing netlist $path"
    }
    set path [file normalize $path]
    if {$kit ne ""} {
        quince::kits::get $kit
    }
    set key [list $path $kit]
    if {[dict exists $memo $key] && [current [dict get $memo $key stamps]]} {
        return [dict get $memo $key cells]
    }

    reset
    load $path ""
    if {$state(cell) ne ""} {
        quince::fail "$state(cellfile):$state(cellline): .subckt $state(cell) has no .ends"
    }
    set cells [finish $kit]

    set names {}
    foreach name [dict keys $cells] {
        dict set names [string tolower $name] $name
    }
    dict set memo $key [dict create stamps $state(stamps) cells $cells]
    dict set index $key $names
    array unset state
    return $cells
}

proc quince::spice::subckt {path cell {kit ""}} {
    variable index
    set cells [read $path $kit]
    set names [dict get $index [list [file normalize $path] $kit]]
    set key [string tolower $cell]
    if {![dict exists $names $key]} {
        quince::fail "no subcircuit $cell in $path"
    }
    return [dict get $cells [dict get $names $key]]
}

proc quince::spice::current {stamps} {
    foreach {path size mtime} $stamps {
        if {![file isfile $path] || [file size $path] != $size || [file mtime $path] != $mtime} {
            return 0
        }
    }
    return 1
}

proc quince::spice::reset {} {
    variable state
    array unset state
    array set state {
        stamps {} stack {} cells {} params {} globals {} models {} scale {}
        cell {} cellfile {} cellline {} file {} line {}
    }
}

# a value with an optional scale suffix (650000u, 1e+06u, 2meg, 10fF)
proc quince::spice::number {text} {
    variable suffixes
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]*)$} $text -> mantissa suffix]} {
        quince::fail "not a number: $text"
    }
    set suffix [string tolower $suffix]
    if {[string match meg* $suffix]} {
        set factor 1e6
    } elseif {[string match mil* $suffix]} {
        set factor 25.4e-6
    } elseif {[dict exists $suffixes [string index $suffix 0]]} {
        set factor [dict get $suffixes [string index $suffix 0]]
    } else {
        # units after the number (10V, 1F) carry no scale, as in ngspice
        set factor 1
    }
    return [expr {double($mantissa) * $factor}]
}

# numbers, {expressions}, 'expressions' and parameter names
proc quince::spice::value {text {scope {}} {depth 0}} {
    variable functions
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![catch {number $text} result]} {
        return $result
    }
    if {$depth > 20} {
        quince::fail "parameters refer to each other without end at $text"
    }
    set body $text
    if {[regexp {^\{(.*)\}$} $text -> inner] || [regexp {^'(.*)'$} $text -> inner]
            || [regexp {^"(.*)"$} $text -> inner]} {
        set body $inner
    }

    set tokens [regexp -all -inline {(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?[A-Za-z]*|[A-Za-z_][A-Za-z0-9_.]*|\*\*|<=|>=|==|!=|&&|\|\||[-+*/%(),<>!?:^]|\S} $body]
    if {![llength $tokens]} {
        quince::fail "empty value $text"
    }
    set expression ""
    foreach token $tokens next [lrange $tokens 1 end] {
        if {[string match {[0-9.]*} $token]} {
            append expression [number $token]
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            set name [string tolower $token]
            if {$next eq "("} {
                if {$name ni $functions} {
                    quince::fail "unknown function $token in $text"
                }
                append expression $name
            } else {
                append expression ([lookup $name $scope $depth])
            }
        } elseif {$token eq "^"} {
            append expression **
        } elseif {[regexp {^(\*\*|<=|>=|==|!=|&&|\|\||[-+*/%(),<>!?:])$} $token]} {
            append expression " $token "
        } else {
            quince::fail "cannot read $token in $text"
        }
    }
    if {[catch {expr $expression} result]} {
        quince::fail "cannot evaluate $text"
    }
    return [expr {double($result)}]
}

proc quince::spice::lookup {name scope depth} {
    variable state
    if {[dict exists $scope $name]} {
        return [value [dict get $scope $name] $scope [expr {$depth + 1}]]
    }
    if {[info exists state(params)] && [dict exists $state(params) $name]} {
        return [value [dict get $state(params) $name] {} [expr {$depth + 1}]]
    }
    quince::fail "unknown parameter $name"
}

# logical cards of one file as line number and text
proc quince::spice::cards {path text} {
    set cards {}
    set number 0
    set card ""
    set start 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        # a $ inside a name (net$1) is kept, so only one after white space starts a comment
        if {[string first \$ $line] >= 0 && [regexp -indices {(?:^|\s)\$} $line at]} {
            set line [string trimright [string range $line 0 [lindex $at 0]-1]]
            if {$line eq ""} {
                continue
            }
        }
        if {[string index $line 0] eq "+"} {
            if {$card eq ""} {
                quince::fail "$path:$number: continuation line without a card"
            }
            append card " " [string range $line 1 end]
            continue
        }
        if {$card ne ""} {
            lappend cards $start $card
        }
        set card $line
        set start $number
    }
    if {$card ne ""} {
        lappend cards $start $card
    }
    return $cards
}

# words of a card, with name = value closed up
proc quince::spice::words {card} {
    regsub -all {\s*=\s*} $card = card
    if {[string first \{ $card] < 0 && [string first ' $card] < 0 && [string first \" $card] < 0} {
        return [regexp -all -inline {\S+} $card]
    }
    set words [regexp -all -inline {(?:\{[^\}]*\}|'[^']*'|"[^"]*"|[^\s\{'"])+} $card]
    if {[regsub -all {\s} $card {}] ne [regsub -all {\s} [join $words {}] {}]} {
        quince::fail "unbalanced braces or quotes"
    }
    return $words
}

# reads one file, or one .lib section of it
proc quince::spice::load {path section} {
    variable state
    if {$path in $state(stack)} {
        quince::fail "$state(file):$state(line): $path includes itself"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    lappend state(stamps) $path [file size $path] [file mtime $path]
    set caller [list $state(file) $state(line)]
    lappend state(stack) $path

    set inside ""
    set found 0
    foreach {line card} [cards $path $text] {
        set state(file) $path
        set state(line) $line
        if {[catch {words $card} words]} {
            quince::fail "$path:$line: $words"
        }
        set first [string tolower [lindex $words 0]]

        # library sections
        if {$first eq ".lib" && [llength $words] == 2} {
            if {$inside ne ""} {
                quince::fail "$path:$line: .lib [lindex $words 1] inside section $inside"
            }
            set inside [lindex $words 1]
            if {[string equal -nocase $inside $section]} {
                set found 1
            }
            continue
        }
        if {$first eq ".endl"} {
            if {$inside eq ""} {
                quince::fail "$path:$line: .endl outside a .lib section"
            }
            set inside ""
            continue
        }
        if {$section eq "" ? $inside ne "" : ![string equal -nocase $inside $section]} {
            continue
        }

        if {$first in {.include .inc .lib}} {
            set wanted [expr {$first eq ".lib" ? 3 : 2}]
            if {[llength $words] != $wanted} {
                quince::fail "$path:$line: cannot read $card"
            }
            set target [string trim [lindex $words 1] {"'}]
            set target [file normalize [file join [file dirname $path] $target]]
            if {![file isfile $target]} {
                quince::fail "$path:$line: missing file $target"
            }
            load $target [expr {$first eq ".lib" ? [lindex $words 2] : ""}]
            continue
        }
        if {$first eq ".end"} {
            break
        }
        if {[catch {element $words} message options]} {
            if {[dict get $options -errorcode] eq "QUINCE"} {
                quince::fail "$path:$line: $message"
            }
            return -options $options $message
        }
    }
    if {$inside ne "" && $section eq ""} {
        quince::fail "$path: section $inside has no .endl"
    }
    if {$section ne "" && !$found} {
        quince::fail "[lindex $caller 0]:[lindex $caller 1]: no section $section in $path"
    }
    set state(stack) [lrange $state(stack) 0 end-1]
    lassign $caller state(file) state(line)
}

proc quince::spice::element {words} {
    variable state
    set first [string tolower [lindex $words 0]]
    switch -glob -- $first {
        .subckt {
            open_subckt $words
        }
        .ends {
            if {$state(cell) eq ""} {
                quince::fail ".ends outside .subckt"
            }
            if {[llength $words] > 1 && ![string equal -nocase [lindex $words 1] $state(cell)]} {
                quince::fail ".ends [lindex $words 1] closes .subckt $state(cell)"
            }
            close_subckt
        }
        .param {
            set params [split_params [lrange $words 1 end]]
            if {$state(cell) eq ""} {
                set state(params) [dict merge $state(params) $params]
            } else {
                set state(cellparams) [dict merge $state(cellparams) $params]
            }
        }
        .option - .options - .opt {
            foreach word [lrange $words 1 end] {
                if {[regexp -nocase {^scale=(.+)$} $word -> scale]} {
                    set state(scale) [value $scale]
                }
            }
        }
        .global {
            foreach net [lrange $words 1 end] {
                if {[string tolower $net] ni [lmap name $state(globals) {string tolower $name}]} {
                    lappend state(globals) $net
                }
            }
        }
        .model {
            if {[llength $words] < 3} {
                quince::fail "cannot read [join $words]"
            }
            regexp {^[A-Za-z0-9_]*} [lindex $words 2] type
            dict set state(models) [string tolower [lindex $words 1]] [string tolower $type]
        }
        .* {
            quince::fail "unsupported card [lindex $words 0]"
        }
        m* - n* - x* - r* - c* - d* {
            if {$state(cell) eq ""} {
                quince::fail "[lindex $words 0] outside .subckt"
            }
            lappend state(elements) [raw [string index $first 0] $words]
        }
        default {
            quince::fail "cannot read [join $words]"
        }
    }
}

# name=value words, with lower-case names
proc quince::spice::split_params {words} {
    set params {}
    foreach word $words {
        if {[string equal -nocase $word params:]} {
            continue
        }
        if {![regexp {^([A-Za-z_][^=]*)=(.+)$} $word -> name text]} {
            quince::fail "expected name=value, found $word"
        }
        dict set params [string tolower $name] $text
    }
    return $params
}

# positional words up to the first name=value
proc quince::spice::positional {words} {
    set nets {}
    set index 1
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        if {$word ne "/"} {
            lappend nets $word
        }
        incr index
    }
    return [list $nets [split_params [lrange $words $index end]]]
}

proc quince::spice::net {name} {
    variable state
    set key [string tolower $name]
    if {[dict exists $state(nets) $key]} {
        return [dict get $state(nets) $key]
    }
    dict set state(nets) $key $name
    return $name
}

proc quince::spice::open_subckt {words} {
    variable state
    if {$state(cell) ne ""} {
        quince::fail ".subckt [lindex $words 1] inside .subckt $state(cell)"
    }
    if {[llength $words] < 2} {
        quince::fail ".subckt without a name"
    }
    lassign [positional [lrange $words 1 end]] ports params
    set state(cell) [lindex $words 1]
    set state(cellfile) $state(file)
    set state(cellline) $state(line)
    set state(cellparams) $params
    set state(elements) {}
    set state(nets) {}
    set state(ports) {}
    foreach port $ports {
        if {[dict exists $state(nets) [string tolower $port]]} {
            quince::fail "port $port appears twice in .subckt $state(cell)"
        }
        lappend state(ports) [net $port]
    }
}

proc quince::spice::close_subckt {} {
    variable state
    set key [string tolower $state(cell)]
    foreach name [dict keys $state(cells)] {
        if {[string tolower $name] eq $key} {
            quince::fail ".subckt $state(cell) is defined twice (first at [dict get $state(cells) $name file]:[dict get $state(cells) $name line])"
        }
    }
    dict set state(cells) $state(cell) [dict create \
        name $state(cell) file $state(cellfile) line $state(cellline) \
        ports $state(ports) params $state(cellparams) elements $state(elements)]
    set state(cell) ""
}

# one element card, checked for shape now and typed and sized by finish
proc quince::spice::raw {letter words} {
    variable state
    set name [lindex $words 0]
    lassign [positional $words] positional params
    set nets [lmap word [lrange $positional 0 end-1] {net $word}]
    set last [lindex $positional end]
    set element [dict create name $name file $state(file) line $state(line) params $params]
    switch -- $letter {
        m - n {
            if {[llength $positional] != 5} {
                quince::fail "$name needs four nets (d g s b) and a model"
            }
            dict set element kind mos
            dict set element nets $nets
            dict set element model $last
        }
        x {
            if {[llength $positional] < 2} {
                quince::fail "$name needs nets and a subcircuit"
            }
            # CDL writes the subcircuit after a slash (XI1 A Y / inv)
            dict set element kind x
            dict set element nets $nets
            dict set element model [string trimleft $last /]
        }
        r - c {
            if {[llength $positional] < 2 || [llength $positional] > 4} {
                quince::fail "$name needs two nets, then a value or a model"
            }
            set nets [lmap word [lrange $positional 0 1] {net $word}]
            set amount ""
            set model ""
            foreach word [lrange $positional 2 end] {
                if {[regexp {^[-+.0-9\{'"]} $word]} {
                    if {$amount ne ""} {
                        quince::fail "$name has two values"
                    }
                    set amount $word
                } else {
                    if {$model ne ""} {
                        quince::fail "$name has two models"
                    }
                    set model $word
                }
            }
            if {$amount eq "" && [dict exists $params $letter]} {
                set amount [dict get $params $letter]
            }
            dict set element kind [expr {$letter eq "r" ? "resistor" : "capacitor"}]
            dict set element nets $nets
            dict set element model $model
            dict set element value $amount
        }
        d {
            if {[llength $positional] != 3} {
                quince::fail "$name needs two nets and a model"
            }
            dict set element kind diode
            dict set element nets $nets
            dict set element model $last
        }
    }
    return $element
}

# device kinds by model name from the kit table (nmos, pmos, resistor, diode)
proc quince::spice::classifier {kit} {
    set kits [expr {$kit eq "" ? [quince::kits::names] : [list $kit]}]
    set rules {}
    foreach name $kits {
        set entry [quince::kits::get $name]
        foreach kind {nmos pmos resistor diode} {
            if {[dict exists $entry $kind]} {
                foreach pattern [dict get $entry $kind] {
                    lappend rules $pattern $kind $name
                }
            }
        }
    }
    return $rules
}

proc quince::spice::kind {rules model} {
    variable state
    set key [string tolower $model]
    if {[dict exists $state(kinds) $key]} {
        return [dict get $state(kinds) $key]
    }
    set matches {}
    foreach {pattern kind kit} $rules {
        if {[string match -nocase $pattern $model]} {
            lappend matches [list $kind $kit]
        }
    }
    set matches [lsort -unique $matches]
    if {[llength $matches] > 1} {
        quince::fail "model $model matches the kit table as [join $matches {, }] (name the kit)"
    }
    set result [lindex $matches 0]
    if {![llength $result] && [regexp {^(nmos|pmos)$} [model_type $key] type]} {
        set result [list $type ""]
    }
    dict set state(kinds) $key $result
    return $result
}

# .model cards, binned models included (nch.1)
proc quince::spice::model_type {key} {
    variable state
    if {[dict exists $state(models) $key]} {
        return [dict get $state(models) $key]
    }
    dict for {name type} $state(models) {
        if {[string match $key.* $name]} {
            return $type
        }
    }
    return ""
}

proc quince::spice::finish {kit} {
    variable state
    set rules [classifier $kit]
    set state(kinds) {}
    set cells {}
    dict for {name cell} $state(cells) {
        set scope [dict get $cell params]
        set sorted [dict create devices {} instances {} resistors {} capacitors {} diodes {}]
        foreach element [dict get $cell elements] {
            if {[catch {sorted_element $rules $scope $element} result options]} {
                if {[dict get $options -errorcode] eq "QUINCE"} {
                    quince::fail "[dict get $element file]:[dict get $element line]: $result"
                }
                return -options $options $result
            }
            lassign $result group item
            dict lappend sorted $group $item
        }
        dict unset cell elements
        dict set cell globals $state(globals)
        dict set cells $name [dict merge $cell $sorted]
    }
    return $cells
}

proc quince::spice::sorted_element {rules scope element} {
    set params [dict get $element params]
    set nets [dict get $element nets]
    set base [dict create name [dict get $element name] file [dict get $element file] line [dict get $element line]]
    switch -- [dict get $element kind] {
        mos - x {
            set model [dict get $element model]
            lassign [kind $rules $model] kind kit
            if {$kind in {nmos pmos}} {
                if {[llength $nets] != 4} {
                    quince::fail "transistor [dict get $element name] needs four nets (d g s b)"
                }
                return [list devices [transistor $element $kind $kit $scope]]
            }
            if {[dict get $element kind] eq "mos"} {
                quince::fail "cannot tell whether model $model is nmos or pmos"
            }
            set item [dict merge $base [dict create nets $nets model $model params $params]]
            switch -- $kind {
                resistor {
                    if {[llength $nets] ni {2 3}} {
                        quince::fail "resistor [dict get $element name] needs two or three nets"
                    }
                    return [list resistors [dict merge $item [dict create nets [lrange $nets 0 1] value ""]]]
                }
                diode {
                    if {[llength $nets] != 2} {
                        quince::fail "diode [dict get $element name] needs two nets"
                    }
                    return [list diodes $item]
                }
            }
            set multiplier 1.0
            if {[dict exists $params m]} {
                set multiplier [value [dict get $params m] $scope]
                dict unset item params m
            }
            dict set item subckt $model
            dict unset item model
            dict set item m $multiplier
            return [list instances $item]
        }
        resistor - capacitor {
            set amount [dict get $element value]
            if {$amount ne ""} {
                set amount [value $amount $scope]
            }
            set item [dict merge $base [dict create nets $nets value $amount model [dict get $element model] params $params]]
            return [list [dict get $element kind]s $item]
        }
        diode {
            return [list diodes [dict merge $base [dict create nets $nets model [dict get $element model] params $params]]]
        }
    }
}

# Sizes are in microns. A netlist without its own .option scale takes the
# kit's scale, the factor that the kit's models set, because sky130A writes
# 0.65 um as 650000u in its SPICE netlist and as 0.65 in its CDL. W is the
# total over the fingers on every kit, so nf is kept but never multiplies it.
proc quince::spice::transistor {element type kit scope} {
    variable state
    set params [dict get $element params]
    set name [dict get $element name]
    set measure w
    set scale 1.0
    if {$kit ne "" && [dict exists [quince::kits::get $kit] width]} {
        set measure [quince::kits::get $kit width]
    }
    if {$state(scale) ne ""} {
        set scale $state(scale)
    } elseif {$kit ne "" && [dict exists [quince::kits::get $kit] scale]} {
        set scale [quince::kits::get $kit scale]
    }

    set sizes [dict create w "" l "" m 1.0 nf 1.0]
    foreach key {w l m nf} {
        if {[dict exists $params $key]} {
            dict set sizes $key [value [dict get $params $key] $scope]
        }
    }
    foreach key {w l} {
        if {[dict get $sizes $key] ne ""} {
            dict set sizes $key [expr {double([format %.12g [expr {[dict get $sizes $key] * $scale * 1e6}]])}]
        }
    }
    if {[dict get $sizes l] eq ""} {
        quince::fail "transistor $name has no l"
    }
    if {$measure eq "w"} {
        set amount [dict get $sizes w]
    } elseif {[dict exists $params $measure]} {
        set amount [value [dict get $params $measure] $scope]
    } else {
        set amount ""
    }
    if {$amount eq ""} {
        quince::fail "transistor $name has no $measure"
    }

    lassign [dict get $element nets] drain gate source bulk
    return [dict create name $name type $type model [dict get $element model] \
        d $drain g $gate s $source b $bulk \
        w [dict get $sizes w] l [dict get $sizes l] m [dict get $sizes m] nf [dict get $sizes nf] \
        width [expr {double([format %.12g [expr {$amount * [dict get $sizes m]}]])}] \
        params $params file [dict get $element file] line [dict get $element line]]
}
