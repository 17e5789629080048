# A function is a dict of its variables and its truth table. Row r gives
# variable i the value (r >> i) & 1, so the first variable changes fastest.
# Expressions are nested lists: {var A}, {const 1}, {not E}, {and E ...},
# {or E ...} and {xor E ...}.

namespace eval quince::boolean {}

# Liberty expressions

proc quince::boolean::tokens {text} {
    set tokens {}
    set rest $text
    while {[string length $rest]} {
        if {[regexp {^\s+} $rest space]} {
            lappend tokens " "
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_\[\]\.]*} $rest name]} {
            lappend tokens $name
        } elseif {[regexp {^[01]} $rest constant]} {
            lappend tokens $constant
        } elseif {[string index $rest 0] in {! ' & * | + ^ ( )}} {
            lappend tokens [string index $rest 0]
        } else {
            quince::fail "cannot read \"[string index $rest 0]\" in Boolean expression \"$text\""
        }
        set matched [expr {[lindex $tokens end] eq " " ? $space : [lindex $tokens end]}]
        set rest [string range $rest [string length $matched] end]
    }

    # a space is an AND only between two operands
    set result {}
    foreach token $tokens {
        if {$token eq " "} {
            lappend result " "
            continue
        }
        if {[lindex $result end] eq " "} {
            set result [lrange $result 0 end-1]
            set before [lindex $result end]
            if {[llength $result] && ([operand_end $before]) && ([operand_start $token])} {
                lappend result &
            }
        }
        lappend result $token
    }
    if {[lindex $result end] eq " "} {
        set result [lrange $result 0 end-1]
    }
    return $result
}

proc quince::boolean::operand_end {token} {
    return [expr {$token in {) '} || [regexp {^[A-Za-z_01]} $token]}]
}

proc quince::boolean::operand_start {token} {
    return [expr {$token in {( !} || [regexp {^[A-Za-z_01]} $token]}]
}

# Precedence follows Liberty: inversion, then XOR, then AND, then OR.
proc quince::boolean::parse {text} {
    set tokens [tokens $text]
    if {![llength $tokens]} {
        quince::fail "empty Boolean expression"
    }
    set position 0
    set tree [parse_or $tokens position $text]
    if {$position < [llength $tokens]} {
        quince::fail "unexpected \"[lindex $tokens $position]\" in Boolean expression \"$text\""
    }
    return $tree
}

proc quince::boolean::parse_or {tokens positionVar text} {
    upvar 1 $positionVar position
    set terms [list [parse_and $tokens position $text]]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        lappend terms [parse_and $tokens position $text]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : [list or {*}$terms]}]
}

proc quince::boolean::parse_and {tokens positionVar text} {
    upvar 1 $positionVar position
    set terms [list [parse_xor $tokens position $text]]
    while {[lindex $tokens $position] in {& *}} {
        incr position
        lappend terms [parse_xor $tokens position $text]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : [list and {*}$terms]}]
}

proc quince::boolean::parse_xor {tokens positionVar text} {
    upvar 1 $positionVar position
    set terms [list [parse_unary $tokens position $text]]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        lappend terms [parse_unary $tokens position $text]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : [list xor {*}$terms]}]
}

proc quince::boolean::parse_unary {tokens positionVar text} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {$position >= [llength $tokens]} {
        quince::fail "Boolean expression \"$text\" ends early"
    }
    incr position
    if {$token eq "!"} {
        set tree [list not [parse_unary $tokens position $text]]
    } elseif {$token eq "("} {
        set tree [parse_or $tokens position $text]
        if {[lindex $tokens $position] ne ")"} {
            quince::fail "unbalanced parentheses in Boolean expression \"$text\""
        }
        incr position
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list var $token]
    } else {
        quince::fail "unexpected \"$token\" in Boolean expression \"$text\""
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc quince::boolean::names {tree} {
    switch -- [lindex $tree 0] {
        var {
            return [list [lindex $tree 1]]
        }
        const {
            return {}
        }
        default {
            set result {}
            foreach child [lrange $tree 1 end] {
                lappend result {*}[names $child]
            }
            return [lsort -unique $result]
        }
    }
}

proc quince::boolean::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        var {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                quince::fail "no value for $name"
            }
            return [dict get $values $name]
        }
        const {
            return [lindex $tree 1]
        }
        not {
            return [expr {![evaluate [lindex $tree 1] $values]}]
        }
        and {
            foreach child [lrange $tree 1 end] {
                if {![evaluate $child $values]} {
                    return 0
                }
            }
            return 1
        }
        or {
            foreach child [lrange $tree 1 end] {
                if {[evaluate $child $values]} {
                    return 1
                }
            }
            return 0
        }
        xor {
            set result 0
            foreach child [lrange $tree 1 end] {
                set result [expr {$result ^ [evaluate $child $values]}]
            }
            return $result
        }
        default {
            quince::fail "unknown Boolean node [lindex $tree 0]"
        }
    }
}

# truth tables

proc quince::boolean::assignment {vars row} {
    set values {}
    set bit 0
    foreach var $vars {
        dict set values $var [expr {($row >> $bit) & 1}]
        incr bit
    }
    return $values
}

proc quince::boolean::table {tree vars} {
    foreach name [names $tree] {
        if {$name ni $vars} {
            quince::fail "$name is not one of the inputs [join $vars {, }]"
        }
    }
    set bits {}
    for {set row 0} {$row < (1 << [llength $vars])} {incr row} {
        lappend bits [evaluate $tree [assignment $vars $row]]
    }
    return [dict create vars $vars bits $bits]
}

# a function from a Liberty expression over the given inputs
proc quince::boolean::function {text vars} {
    return [table [parse $text] $vars]
}

proc quince::boolean::value {function values} {
    set row 0
    set bit 0
    foreach var [dict get $function vars] {
        if {![dict exists $values $var]} {
            quince::fail "no value for $var"
        }
        set row [expr {$row | ([dict get $values $var] << $bit)}]
        incr bit
    }
    return [lindex [dict get $function bits] $row]
}

# the same function over other inputs, which must include its own
proc quince::boolean::extend {function vars} {
    foreach var [dict get $function vars] {
        if {$var ni $vars} {
            quince::fail "$var is not one of the inputs [join $vars {, }]"
        }
    }
    set bits {}
    for {set row 0} {$row < (1 << [llength $vars])} {incr row} {
        lappend bits [value $function [assignment $vars $row]]
    }
    return [dict create vars $vars bits $bits]
}

proc quince::boolean::same {first second} {
    set vars [dict get $first vars]
    foreach var [dict get $second vars] {
        if {$var ni $vars} {
            lappend vars $var
        }
    }
    return [expr {[dict get [extend $first $vars] bits] eq [dict get [extend $second $vars] bits]}]
}

proc quince::boolean::cofactor {function var value} {
    set vars [dict get $function vars]
    if {$var ni $vars} {
        quince::fail "$var is not one of the inputs [join $vars {, }]"
    }
    set others [lsearch -all -inline -not -exact $vars $var]
    set bits {}
    for {set row 0} {$row < (1 << [llength $others])} {incr row} {
        set values [assignment $others $row]
        dict set values $var $value
        lappend bits [value $function $values]
    }
    return [dict create vars $others bits $bits]
}

# States of the other inputs where the output follows the input, each with
# the sense of the output's change against the input's.
proc quince::boolean::states {function var} {
    set low [cofactor $function $var 0]
    set high [cofactor $function $var 1]
    set others [dict get $low vars]
    set result {}
    set row 0
    foreach before [dict get $low bits] after [dict get $high bits] {
        if {$before != $after} {
            set sense [expr {$after ? "positive_unate" : "negative_unate"}]
            lappend result [dict create side [assignment $others $row] sense $sense]
        }
        incr row
    }
    return $result
}

# positive_unate, negative_unate, non_unate, or none where the output
# does not depend on the input
proc quince::boolean::sense {function var} {
    set senses [lsort -unique [lmap state [states $function $var] {dict get $state sense}]]
    switch -- [llength $senses] {
        0 {
            return none
        }
        1 {
            return [lindex $senses 0]
        }
        default {
            return non_unate
        }
    }
}

# Liberty text

proc quince::boolean::when {side} {
    set terms {}
    dict for {var value} $side {
        lappend terms [expr {$value ? $var : "!$var"}]
    }
    return [join $terms &]
}

# Sum of prime implicants, with the essential ones first. Rows that the
# optional second function marks are free to take either value.
proc quince::boolean::text {function {free ""}} {
    set vars [dict get $function vars]
    set count [llength $vars]
    set open {}
    if {$free ne ""} {
        if {[dict get $free vars] ne $vars} {
            quince::fail "free rows are over [join [dict get $free vars] {, }], not [join $vars {, }]"
        }
        set open [lsearch -all -exact [dict get $free bits] 1]
    }
    set ones [lmap row [lsearch -all -exact [dict get $function bits] 1] {expr {$row in $open ? [continue] : $row}}]
    if {![llength $ones]} {
        return 0
    }
    set rows [lsort -integer -unique [concat $ones $open]]
    if {[llength $rows] == (1 << $count)} {
        return 1
    }

    # an implicant is a value and a mask of the variables it leaves out
    set current [lmap row $rows {list $row 0}]
    set primes {}
    while {[llength $current]} {
        set next {}
        set merged {}
        foreach first $current {
            lassign $first value mask
            foreach second $current {
                lassign $second other othermask
                if {$othermask != $mask || $other <= $value} {
                    continue
                }
                set differ [expr {$value ^ $other}]
                if {($differ & ($differ - 1)) == 0} {
                    lappend next [list [expr {$value & ~$differ}] [expr {$mask | $differ}]]
                    dict set merged $first 1
                    dict set merged $second 1
                }
            }
        }
        foreach implicant $current {
            if {![dict exists $merged $implicant]} {
                lappend primes $implicant
            }
        }
        set current [lsort -unique $next]
    }

    # essential primes, then the one covering most rows left
    set left $ones
    set chosen {}
    while {[llength $left]} {
        set pick ""
        foreach row $left {
            set covering [lmap prime $primes {expr {[covers $prime $row] ? [list $prime] : [continue]}}]
            if {[llength $covering] == 1} {
                set pick [lindex $covering 0 0]
                break
            }
        }
        if {$pick eq ""} {
            set best -1
            foreach prime $primes {
                set covered 0
                foreach row $left {
                    incr covered [covers $prime $row]
                }
                if {$covered > $best} {
                    set best $covered
                    set pick $prime
                }
            }
        }
        lappend chosen $pick
        set left [lmap row $left {expr {[covers $pick $row] ? [continue] : $row}}]
        set primes [lsearch -all -inline -not -exact $primes $pick]
    }

    set products {}
    foreach implicant [lsort -command order $chosen] {
        lassign $implicant value mask
        set literals {}
        set bit 0
        foreach var $vars {
            if {!(($mask >> $bit) & 1)} {
                lappend literals [expr {($value >> $bit) & 1 ? $var : "!$var"}]
            }
            incr bit
        }
        lappend products [join $literals &]
    }
    if {[llength $products] == 1} {
        return [lindex $products 0]
    }
    return [join [lmap product $products {expr {[string first & $product] >= 0 ? "($product)" : $product}}] " | "]
}

proc quince::boolean::covers {implicant row} {
    lassign $implicant value mask
    return [expr {($row & ~$mask) == $value}]
}

# fewer literals first, then by the inputs they name, in input order
proc quince::boolean::order {first second} {
    lassign $first value mask
    lassign $second othervalue othermask
    set difference [expr {[ones $othermask] - [ones $mask]}]
    if {$difference != 0} {
        return $difference
    }
    for {set bit 0} {($mask >> $bit) || ($othermask >> $bit)} {incr bit} {
        set mine [expr {!(($mask >> $bit) & 1)}]
        set theirs [expr {!(($othermask >> $bit) & 1)}]
        if {$mine != $theirs} {
            return [expr {$theirs - $mine}]
        }
    }
    return [expr {$value - $othervalue}]
}

proc quince::boolean::ones {number} {
    return [string length [string map {0 {}} [format %b $number]]]
}
