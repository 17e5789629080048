package require sha256

namespace eval quince::liberty {
    variable memo
    array set memo {}

    variable header_keys {
        time_unit voltage_unit current_unit leakage_power_unit capacitive_load_unit
        pulling_resistance_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }

    # attributes that stay quoted even when they look like a number
    variable strings {
        function three_state when sdf_cond related_pin related_power_pin related_ground_pin related_pg_pin
        voltage_name pg_type direction timing_sense timing_type default_operating_conditions
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
        cell_footprint comment date revision power_down_function
    }

    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power power}
}

# reader

proc quince::liberty::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

proc quince::liberty::syntax {source text offset message} {
    quince::fail "$source:[line_of $text $offset]: $message"
}

proc quince::liberty::arguments {text} {
    set result {}
    foreach word [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^\s,"\\]+(?:[ \t]+[^\s,"\\]+)*} $text] {
        if {[string index $word 0] eq "\""} {
            set word [regsub -all {\\\r?\n} [string range $word 1 end-1] {}]
        }
        lappend result $word
    }
    return $result
}

proc quince::liberty::parse {text {source <text>}} {
    # capture groups make Tcl's regexp about ten times slower here, so the
    # patterns only find extents and the pieces are cut out with string range
    set skip {\A(?:\s|/\*[^*]*\*+(?:[^/*][^*]*\*+)*/|//[^\n]*|\\\r?\n)*}
    set statement {\A(?:\}|[A-Za-z_][A-Za-z0-9_.!\[\]]*[ \t]*[:(])}
    set simple {\A[ \t]*(?:"(?:[^"\\]|\\.)*"|[^";\s{}]+)[ \t]*;?}
    set complex {\A(?:[^()"\\]|"(?:[^"\\]|\\.)*"|\\[ \t]*\r?\n)*\)}
    set after {\A\s*[\{;]?}

    set length [string length $text]
    set position 0
    set stack {}
    set type ""
    set names {}
    set attributes {}
    set complexes {}
    set groups {}
    set opened 0

    while 1 {
        regexp -start $position -indices $skip $text range
        set position [expr {[lindex $range 1] + 1}]
        if {$position >= $length} {
            break
        }
        if {![regexp -start $position -indices $statement $text range]} {
            syntax $source $text $position "unexpected text \"[string range $text $position [expr {$position + 20}]]\""
        }
        set start $position
        set position [expr {[lindex $range 1] + 1}]
        set mark [string index $text [lindex $range 1]]

        # end of a group
        if {$mark eq "\}"} {
            if {![llength $stack]} {
                syntax $source $text $start "unmatched \}"
            }
            set child [dict create type $type names $names attributes $attributes complex $complexes groups $groups]
            lassign [lindex $stack end] type names attributes complexes groups opened
            set stack [lreplace $stack[set stack {}] end end]
            lappend groups $child
            if {[string index $text $position] eq ";"} {
                incr position
            }
            continue
        }

        set key [string trimright [string range $text $start [expr {$position - 2}]]]

        # simple attribute
        if {$mark eq ":"} {
            if {![regexp -start $position -indices $simple $text range]} {
                syntax $source $text $start "attribute $key has no value"
            }
            set value [string trim [string range $text {*}$range]]
            set position [expr {[lindex $range 1] + 1}]
            if {[string index $value end] eq ";"} {
                set value [string trimright [string range $value 0 end-1]]
            } elseif {[string index $text $position] ni [list \n \r \} ""]} {
                syntax $source $text $start "attribute $key is not ended by ;"
            }
            if {[string index $value 0] eq "\""} {
                set value [string range $value 1 end-1]
            }
            dict set attributes $key $value
            continue
        }

        # complex attribute or group
        if {![regexp -start $position -indices $complex $text range]} {
            syntax $source $text $start "unclosed ( after $key"
        }
        set words [arguments [string range $text $position [expr {[lindex $range 1] - 1}]]]
        set position [expr {[lindex $range 1] + 1}]
        regexp -start $position -indices $after $text range
        set end [lindex $range 1]
        set mark [string index $text $end]
        if {$mark eq "\{"} {
            lappend stack [list $type $names $attributes $complexes $groups $opened]
            set type $key
            set names $words
            set attributes {}
            set complexes {}
            set groups {}
            set opened $start
            set position [expr {$end + 1}]
            continue
        }
        if {$mark eq ";"} {
            set position [expr {$end + 1}]
        } elseif {[string first \n [string range $text $position $end]] < 0
                && [string index $text [expr {$end + 1}]] ni [list \} ""]} {
            syntax $source $text $start "$key (...) is not ended by ;"
        }
        lappend complexes [list $key $words]
    }

    if {[llength $stack]} {
        syntax $source $text $opened "group $type is not closed"
    }
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"
            || [llength $attributes] || [llength $complexes]} {
        quince::fail "$source: expected one library group and nothing outside it"
    }
    return [lindex $groups 0]
}

proc quince::liberty::load {path} {
    if {![file exists $path]} {
        quince::fail "missing Liberty file $path"
    }
    if {[string match *.gz $path]} {
        set channel [open $path rb]
        set data [::read $channel]
        close $channel
        if {[catch {zlib gunzip $data} text]} {
            quince::fail "$path: not a readable gzip file ($text)"
        }
        return [encoding convertfrom utf-8 $text]
    }
    return [quince::read_file $path]
}

# a tree is kept for each path until the file's size or time changes
proc quince::liberty::read {path} {
    variable memo
    set path [file normalize $path]
    if {![file exists $path]} {
        quince::fail "missing Liberty file $path"
    }
    set stamp [list [file size $path] [file mtime $path]]
    if {[info exists memo($path)] && [lindex $memo($path) 0] eq $stamp} {
        return [lindex $memo($path) 1]
    }
    set tree [parse [load $path] $path]
    set memo($path) [list $stamp $tree]
    return $tree
}

# tree access

proc quince::liberty::groups {group type} {
    set result {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend result $child
        }
    }
    return $result
}

proc quince::liberty::attribute {group name {default ""}} {
    if {[dict exists $group attributes $name]} {
        return [dict get $group attributes $name]
    }
    return $default
}

proc quince::liberty::complexes {group name} {
    set result {}
    foreach item [dict get $group complex] {
        if {[lindex $item 0] eq $name} {
            lappend result [lindex $item 1]
        }
    }
    return $result
}

proc quince::liberty::cell_names {tree} {
    return [lmap cell [groups $tree cell] {lindex [dict get $cell names] 0}]
}

proc quince::liberty::cell {tree name} {
    foreach cell [groups $tree cell] {
        if {[lindex [dict get $cell names] 0] eq $name} {
            return $cell
        }
    }
    quince::fail "no cell $name in library [lindex [dict get $tree names] 0]"
}

# Pins of a cell with their logic as written: direction, function and
# three_state, and for every timing group its related_pin, timing_sense,
# timing_type and when. No table is read. A timing group without a
# timing_type is combinational, as Liberty defines it.
proc quince::liberty::cell_logic {tree name} {
    set cell [cell $tree $name]
    foreach type {bus bundle} {
        if {[llength [groups $cell $type]]} {
            quince::fail "cell $name has $type groups, which the arc reader does not read"
        }
    }
    set pins {}
    foreach group [groups $cell pin] {
        set names [dict get $group names]
        if {![llength $names]} {
            quince::fail "cell $name has a pin group without a name"
        }
        set label "cell $name pin [join $names {, }]"
        if {![dict exists $group attributes direction]} {
            quince::fail "$label has no direction"
        }
        set direction [attribute $group direction]
        if {$direction ni {input output inout internal}} {
            quince::fail "$label has direction \"$direction\", not input, output, inout or internal"
        }
        set arcs {}
        foreach timing [groups $group timing] {
            lappend arcs [timing_arc $label $timing]
        }
        foreach pin $names {
            if {[dict exists $pins $pin]} {
                quince::fail "cell $name has pin $pin twice"
            }
            dict set pins $pin [dict create direction $direction \
                function [attribute $group function] three_state [attribute $group three_state] timing $arcs]
        }
    }
    if {![dict size $pins]} {
        quince::fail "cell $name has no pins"
    }
    return $pins
}

proc quince::liberty::timing_arc {label timing} {
    set related [string trim [attribute $timing related_pin]]
    if {$related eq ""} {
        quince::fail "$label has a timing group without related_pin"
    }
    set sense [attribute $timing timing_sense]
    if {$sense ni {"" positive_unate negative_unate non_unate}} {
        quince::fail "$label has timing_sense \"$sense\" from $related"
    }
    if {[dict exists $timing attributes timing_type] && [attribute $timing timing_type] eq ""} {
        quince::fail "$label has an empty timing_type from $related"
    }
    return [dict create related_pin $related timing_sense $sense \
        timing_type [attribute $timing timing_type combinational] when [attribute $timing when]]
}

proc quince::liberty::numbers {text {what numbers}} {
    set result {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            quince::fail "$what: \"$word\" is not a number"
        }
        lappend result $word
    }
    return $result
}

# index vectors and values of one table group, with the template's
# vectors where the table gives none
proc quince::liberty::table {tree group} {
    set result {}
    set templates {}
    foreach type {lu_table_template power_lut_template} {
        foreach template [groups $tree $type] {
            dict set templates [lindex [dict get $template names] 0] $template
        }
    }
    set template [lindex [dict get $group names] 0]
    foreach axis {index_1 index_2} {
        set given [complexes $group $axis]
        if {![llength $given] && [dict exists $templates $template]} {
            set given [complexes [dict get $templates $template] $axis]
        }
        if {[llength $given]} {
            dict set result $axis [numbers [lindex $given 0 0] "[dict get $group type] $axis"]
        }
    }
    set values [complexes $group values]
    if {[llength $values] != 1} {
        quince::fail "[dict get $group type] table has [llength $values] values attributes"
    }
    dict set result values [lmap row [lindex $values 0] {numbers $row "[dict get $group type] values"}]
    return $result
}

proc quince::liberty::index_vectors {tree name} {
    variable delay_tables
    variable power_tables
    set cell [cell $tree $name]
    foreach pin [groups $cell pin] {
        foreach timing [groups $pin timing] {
            foreach child [dict get $timing groups] {
                if {[dict get $child type] ni $delay_tables} {
                    continue
                }
                set grid [table $tree $child]
                if {![dict exists $grid index_2]} {
                    continue
                }
                set result [dict create index_1 [dict get $grid index_1] index_2 [dict get $grid index_2]]
                foreach power [groups $pin internal_power] {
                    foreach table [dict get $power groups] {
                        if {[dict get $table type] ni $power_tables} {
                            continue
                        }
                        set grid [table $tree $table]
                        if {[dict exists $grid index_2]} {
                            dict set result power [dict filter $grid key index_*]
                            return $result
                        }
                    }
                }
                quince::fail "cell $name has no output power table beside its timing tables"
            }
        }
    }
    quince::fail "cell $name has no two-dimensional timing table"
}

proc quince::liberty::header {tree} {
    variable header_keys
    set library [lindex [dict get $tree names] 0]
    set result [dict create name $library]
    foreach key $header_keys {
        if {$key eq "capacitive_load_unit"} {
            set given [complexes $tree $key]
            if {[llength $given] != 1 || [llength [lindex $given 0]] != 2} {
                quince::fail "library $library has no capacitive_load_unit (number, unit)"
            }
            dict set result $key [lindex $given 0]
            continue
        }
        if {![dict exists $tree attributes $key]} {
            quince::fail "library $library has no $key"
        }
        dict set result $key [dict get $tree attributes $key]
    }

    set conditions {}
    foreach group [groups $tree operating_conditions] {
        dict set conditions [lindex [dict get $group names] 0] [dict get $group attributes]
    }
    dict set result operating_conditions $conditions
    dict set result default_operating_conditions [attribute $tree default_operating_conditions]
    set map {}
    foreach pair [complexes $tree voltage_map] {
        if {[llength $pair] != 2} {
            quince::fail "library $library has a voltage_map without name and voltage: $pair"
        }
        dict set map {*}$pair
    }
    dict set result voltage_map $map
    check_header $result
    return $result
}

proc quince::liberty::check_header {header} {
    variable header_keys
    set library [optional $header name]
    foreach key $header_keys {
        if {![dict exists $header $key] || [dict get $header $key] eq ""} {
            quince::fail "library $library has no $key"
        }
    }
    foreach key $header_keys {
        if {[string match *_pct_* $key] || $key in {slew_derate_from_library nom_process nom_temperature nom_voltage}} {
            if {![string is double -strict [dict get $header $key]]} {
                quince::fail "library $library: $key is not a number: [dict get $header $key]"
            }
        }
    }
}

# library-level digest

proc quince::liberty::canonical {value} {
    if {[string is double -strict $value]} {
        return [format %.10g $value]
    }
    return $value
}

proc quince::liberty::digest {header} {
    variable header_keys
    check_header $header
    set lines {}
    foreach key $header_keys {
        lappend lines [list $key {*}[lmap word [dict get $header $key] {canonical $word}]]
    }
    foreach key {operating_conditions voltage_map} {
        if {![dict exists $header $key]} {
            dict set header $key {}
        }
    }
    if {[optional $header default_operating_conditions] ne ""} {
        lappend lines [list default_operating_conditions [dict get $header default_operating_conditions]]
    }
    set conditions [dict get $header operating_conditions]
    foreach name [lsort [dict keys $conditions]] {
        set values [dict get $conditions $name]
        set line [list operating_conditions $name]
        foreach key [lsort [dict keys $values]] {
            lappend line $key [canonical [dict get $values $key]]
        }
        lappend lines $line
    }
    set map [dict get $header voltage_map]
    foreach name [lsort [dict keys $map]] {
        lappend lines [list voltage_map $name [canonical [dict get $map $name]]]
    }
    return [sha2::sha256 -hex [join $lines \n]]
}

# writer

proc quince::liberty::group {type names {attributes {}} {complex {}} {groups {}}} {
    return [dict create type $type names $names attributes $attributes complex $complex groups $groups]
}

# strings go out as the reader keeps them, escapes and all
proc quince::liberty::quote {text} {
    return "\"$text\""
}

proc quince::liberty::emit {group {indent ""}} {
    variable strings
    set names [join [lmap name [dict get $group names] {quote $name}] ", "]
    set lines [list "$indent[dict get $group type] ($names) \{"]
    set inner "$indent  "

    # define() must come before the attributes it declares
    set first [lsearch -all -inline -index 0 -exact [dict get $group complex] define]
    set rest [lsearch -all -inline -index 0 -not -exact [dict get $group complex] define]
    foreach item $first {
        lappend lines "${inner}define ([join [lmap word [lindex $item 1] {quote $word}] {, }]);"
    }
    dict for {name value} [dict get $group attributes] {
        if {$name ni $strings && [string is double -strict $value]} {
            lappend lines "$inner$name : $value;"
        } else {
            lappend lines "$inner$name : [quote $value];"
        }
    }
    foreach item $rest {
        lassign $item name words
        set quoted [lmap word $words {
            if {[string match index_* $name] || $name eq "values" || ![string is double -strict $word]} {
                quote $word
            } else {
                set word
            }
        }]
        if {$name eq "values" && [llength $quoted] > 1} {
            lappend lines "$inner$name ([join $quoted ", \\\n$inner    "]);"
        } else {
            lappend lines "$inner$name ([join $quoted {, }]);"
        }
    }
    foreach child [dict get $group groups] {
        lappend lines [emit $child $inner]
    }
    lappend lines "$indent\}"
    return [join $lines \n]
}

proc quince::liberty::optional {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return ""
}

proc quince::liberty::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        quince::fail "$what is not a finite number: $value"
    }
    return [format %.10g $value]
}

proc quince::liberty::check_keys {dictionary known what} {
    if {[catch {dict size $dictionary}]} {
        quince::fail "$what is not a dict"
    }
    foreach key [dict keys $dictionary] {
        if {$key ni $known} {
            quince::fail "$what has an unknown key $key (known: [join $known {, }])"
        }
    }
}

# a template's name is taken from a digest of its written vectors, so one
# name always stands for one grid
proc quince::liberty::template_name {kind vectors} {
    set sizes [lmap vector $vectors {llength [split $vector ,]}]
    set text [join [lmap vector $vectors {string cat index ( $vector )}] \n]
    return ${kind}_[join $sizes x]_[string range [sha2::sha256 -hex $text] 0 7]
}

proc quince::liberty::lookup_table {type table kind what templatesName} {
    upvar 1 $templatesName templates
    check_keys $table {index_1 index_2 values} $what
    if {![dict exists $table values]} {
        quince::fail "$what has no values"
    }
    set axes {}
    foreach axis {index_1 index_2} {
        if {![dict exists $table $axis]} {
            break
        }
        set vector [dict get $table $axis]
        if {![llength $vector]} {
            quince::fail "$what: $axis is empty"
        }
        set previous ""
        set formatted [lmap value $vector {
            set value [number $value "$what $axis"]
            if {$previous ne "" && $value <= $previous} {
                quince::fail "$what: $axis does not increase at $value"
            }
            set previous $value
        }]
        lappend axes [join $formatted ", "]
    }
    if {[dict exists $table index_2] && ![dict exists $table index_1]} {
        quince::fail "$what has index_2 without index_1"
    }
    set rows [dict get $table values]
    switch [llength $axes] {
        0 {set shape {1 1}}
        1 {set shape [list 1 [llength [dict get $table index_1]]]}
        2 {set shape [list [llength [dict get $table index_1]] [llength [dict get $table index_2]]]}
    }
    if {[llength $rows] != [lindex $shape 0]} {
        quince::fail "$what has [llength $rows] value rows where its grid needs [lindex $shape 0]"
    }
    set written {}
    foreach row $rows {
        if {[llength $row] != [lindex $shape 1]} {
            quince::fail "$what has a row of [llength $row] values where its grid needs [lindex $shape 1]"
        }
        lappend written [join [lmap value $row {number $value "$what value"}] ", "]
    }

    if {![llength $axes]} {
        return [group $type [list scalar] {} [list [list values $written]]]
    }
    set name [template_name $kind $axes]
    set complex {}
    foreach axis {index_1 index_2} vector $axes {
        if {$vector ne ""} {
            lappend complex [list $axis [list $vector]]
        }
    }
    if {[dict exists $templates $name] && [dict get $templates $name complex] ne $complex} {
        quince::fail "template $name stands for two grids"
    }
    if {![dict exists $templates $name]} {
        if {$kind eq "delay"} {
            set variables {variable_1 input_net_transition variable_2 total_output_net_capacitance}
            set template_type lu_table_template
        } else {
            set variables {variable_1 input_transition_time variable_2 total_output_net_capacitance}
            set template_type power_lut_template
        }
        dict set templates $name [group $template_type [list $name] [lrange $variables 0 [expr {2 * [llength $axes] - 1}]] $complex]
    }
    return [group $type [list $name] {} [concat $complex [list [list values $written]]]]
}

# a timing or internal_power group with its tables
proc quince::liberty::arc_group {type entry keys kind allowed what templatesName} {
    upvar 1 $templatesName templates
    check_keys $entry [concat $keys tables] $what
    if {$type eq "timing" && ![dict exists $entry related_pin]} {
        quince::fail "$what has no related_pin"
    }
    if {[optional $entry related_pin] ne ""} {
        append what " from [dict get $entry related_pin]"
    }
    set values {}
    foreach key $keys {
        if {[optional $entry $key] ne ""} {
            dict set values $key [dict get $entry $key]
        }
    }
    set tables {}
    dict for {table contents} [optional $entry tables] {
        if {$table ni $allowed} {
            quince::fail "$what: unknown table $table"
        }
        lappend tables [lookup_table $table $contents $kind "$what $table" templates]
    }
    if {![llength $tables]} {
        quince::fail "$what has no tables"
    }
    return [group $type {} $values {} $tables]
}

proc quince::liberty::header_group {header cells templates} {
    variable header_keys
    check_header $header
    set attributes [dict create delay_model table_lookup]
    set complex {}
    foreach key $header_keys {
        set value [dict get $header $key]
        if {$key eq "capacitive_load_unit"} {
            if {[llength $value] != 2} {
                quince::fail "capacitive_load_unit must be a number and a unit: $value"
            }
            lappend complex [list $key [list [canonical [lindex $value 0]] [lindex $value 1]]]
        } else {
            dict set attributes $key [canonical $value]
        }
    }
    if {[dict exists $header voltage_map]} {
        dict for {name voltage} [dict get $header voltage_map] {
            lappend complex [list voltage_map [list $name [number $voltage "voltage_map $name"]]]
        }
    }
    set groups {}
    if {[dict exists $header operating_conditions]} {
        dict for {name values} [dict get $header operating_conditions] {
            set written {}
            dict for {key value} $values {
                dict set written $key [canonical $value]
            }
            lappend groups [group operating_conditions [list $name] $written]
        }
    }
    if {[dict exists $header default_operating_conditions] && [dict get $header default_operating_conditions] ne ""} {
        dict set attributes default_operating_conditions [dict get $header default_operating_conditions]
    }
    return [group library [list [dict get $header name]] $attributes $complex [concat $groups $templates $cells]]
}

proc quince::liberty::comment_lines {lines} {
    set text ""
    foreach line $lines {
        if {[string match {*\*/*} $line]} {
            quince::fail "a Liberty comment cannot hold */: $line"
        }
        append text "/* $line */\n"
    }
    return $text
}

proc quince::liberty::write_cell {header cell} {
    variable delay_tables
    variable power_tables
    if {![dict exists $header name] || [dict get $header name] eq ""} {
        quince::fail "the Liberty header has no library name"
    }
    check_keys $cell {name area pg_pins pins leakage cell_leakage_power} "cell"
    foreach key {name area pins} {
        if {![dict exists $cell $key] || [dict get $cell $key] eq ""} {
            quince::fail "cell has no $key"
        }
    }
    set name [dict get $cell name]
    set templates {}
    set attributes [dict create area [number [dict get $cell area] "$name area"]]
    if {[dict exists $cell cell_leakage_power] && [dict get $cell cell_leakage_power] ne ""} {
        dict set attributes cell_leakage_power [number [dict get $cell cell_leakage_power] "$name cell_leakage_power"]
    }
    set groups {}

    # power pins
    set pg_keys {name pg_type voltage_name related_bias_pin physical_connection}
    foreach pg [optional $cell pg_pins] {
        check_keys $pg $pg_keys "$name pg_pin"
        if {![dict exists $pg name] || ![dict exists $pg pg_type] || ![dict exists $pg voltage_name]} {
            quince::fail "$name: a pg_pin needs name, pg_type and voltage_name"
        }
        if {![dict exists [optional $header voltage_map] [dict get $pg voltage_name]]} {
            quince::fail "$name: pg_pin [dict get $pg name] names [dict get $pg voltage_name], which the voltage_map lacks"
        }
        set values [dict remove $pg name]
        lappend groups [group pg_pin [list [dict get $pg name]] [dict filter $values value ?*]]
    }

    # leakage
    foreach state [optional $cell leakage] {
        check_keys $state {when value related_pg_pin} "$name leakage_power"
        if {![dict exists $state value]} {
            quince::fail "$name: a leakage_power has no value"
        }
        set values {}
        foreach key {when related_pg_pin} {
            if {[dict exists $state $key] && [dict get $state $key] ne ""} {
                dict set values $key [dict get $state $key]
            }
        }
        dict set values value [number [dict get $state value] "$name leakage_power"]
        lappend groups [group leakage_power {} $values]
    }

    # pins
    set pin_keys {
        name direction capacitance rise_capacitance fall_capacitance max_transition max_capacitance
        function three_state related_power_pin related_ground_pin power_down_function timing internal_power
    }
    set numeric {capacitance rise_capacitance fall_capacitance max_transition max_capacitance}
    foreach pin [dict get $cell pins] {
        check_keys $pin $pin_keys "$name pin"
        if {![dict exists $pin name] || ![dict exists $pin direction]} {
            quince::fail "$name: a pin needs name and direction"
        }
        set pin_name [dict get $pin name]
        if {[dict get $pin direction] ni {input output inout internal}} {
            quince::fail "$name pin $pin_name: unknown direction [dict get $pin direction]"
        }
        set values {}
        foreach key [lrange $pin_keys 1 end-2] {
            if {![dict exists $pin $key] || [dict get $pin $key] eq ""} {
                continue
            }
            set value [dict get $pin $key]
            if {$key in $numeric} {
                set value [number $value "$name pin $pin_name $key"]
            }
            dict set values $key $value
        }
        set children {}
        foreach arc [optional $pin timing] {
            lappend children [arc_group timing $arc {related_pin timing_sense timing_type when sdf_cond} \
                delay $delay_tables "$name pin $pin_name timing" templates]
        }
        foreach power [optional $pin internal_power] {
            lappend children [arc_group internal_power $power {related_pin when} \
                power $power_tables "$name pin $pin_name internal_power" templates]
        }
        lappend groups [group pin [list $pin_name] $values {} $children]
    }

    set body [group cell [list $name] $attributes {} $groups]
    set comments [optional $header comments]
    set templates [lmap key [lsort [dict keys $templates]] {dict get $templates $key}]
    return "[comment_lines $comments][emit [header_group $header [list $body] $templates]]\n"
}

# the tables of a group whose types are listed, by type
proc quince::liberty::child_tables {tree group types} {
    set tables {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] in $types} {
            dict set tables [dict get $child type] [table $tree $child]
        }
    }
    return $tables
}

# reading a written cell back into the dict that write_cell takes
proc quince::liberty::cell_dict {tree name} {
    variable delay_tables
    variable power_tables
    set cell [cell $tree $name]
    set result [dict create name $name area [attribute $cell area]]
    dict set result pg_pins [lmap pg [groups $cell pg_pin] {
        dict merge [dict create name [lindex [dict get $pg names] 0]] [dict get $pg attributes]
    }]
    set pins {}
    foreach pin [groups $cell pin] {
        set entry [dict merge [dict create name [lindex [dict get $pin names] 0]] [dict get $pin attributes]]
        set arcs {}
        foreach timing [groups $pin timing] {
            set arc {}
            foreach key {related_pin timing_sense timing_type when sdf_cond} {
                dict set arc $key [attribute $timing $key]
            }
            dict set arc tables [child_tables $tree $timing $delay_tables]
            lappend arcs $arc
        }
        if {[llength $arcs]} {
            dict set entry timing $arcs
        }
        set powers {}
        foreach power [groups $pin internal_power] {
            set entry_power [dict create related_pin [attribute $power related_pin] when [attribute $power when]]
            dict set entry_power tables [child_tables $tree $power $power_tables]
            lappend powers $entry_power
        }
        if {[llength $powers]} {
            dict set entry internal_power $powers
        }
        lappend pins $entry
    }
    dict set result pins $pins
    dict set result leakage [lmap state [groups $cell leakage_power] {
        dict create when [attribute $state when] value [attribute $state value] \
            related_pg_pin [attribute $state related_pg_pin]
    }]
    dict set result cell_leakage_power [attribute $cell cell_leakage_power]
    return $result
}

# merge

proc quince::liberty::read_note {path} {
    if {![file exists $path]} {
        quince::fail "missing note $path"
    }
    set lines [split [quince::read_file $path] \n]
    if {![regexp {^([^#\s:][^:]*):(.*)$} [lindex $lines 0] -> target rest]} {
        quince::fail "$path: first line is not TARGET: DEPENDENCIES"
    }
    set note [dict create target [string trim $target] digest "" extrapolated "" made {}]
    set dependencies [string trimright $rest \\]
    set continued [string match {*\\} [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {$continued} {
            set continued [string match {*\\} $line]
            append dependencies " " [string trimright $line \\]
            continue
        }
        if {[regexp {^#\s*digest\s+(\S+)\s*$} $line -> digest]} {
            if {![regexp {^[0-9a-f]{64}$} $digest]} {
                quince::fail "$path: digest $digest is not a sha256"
            }
            if {[dict get $note digest] ni [list "" $digest]} {
                quince::fail "$path: two different digest lines"
            }
            dict set note digest $digest
        } elseif {[regexp {^#\s*extrapolated\s+(\S+)\s*$} $line -> flag]} {
            if {$flag ni {yes no}} {
                quince::fail "$path: extrapolated must be yes or no, not $flag"
            }
            dict set note extrapolated $flag
        } elseif {[regexp {^#\s*made\s+(\S+)\s+([^:]+):\s*(.*)$} $line -> kind arc text]} {
            if {$kind ni {scaled fallback non-chain skewed anchor}} {
                quince::fail "$path: an arc is made scaled, fallback, non-chain, skewed or anchor, not $kind"
            }
            dict lappend note made [dict create kind $kind arc [string trim $arc] text $text]
        } elseif {[regexp {^#\s*(digest|made)} $line]} {
            quince::fail "$path: unreadable line: $line"
        }
    }
    if {[dict get $note digest] eq ""} {
        quince::fail "$path has no digest line"
    }
    dict set note dependencies [regexp -all -inline {\S+} $dependencies]
    return $note
}

# Joins the files of the listed cells in a corner folder. A file of a cell
# that is not listed, such as one placed there from outside the build, is refused by name
# rather than taken into the library.
proc quince::liberty::merge {corner cells} {
    set corner [string trimright $corner /]
    if {![file isdirectory $corner]} {
        quince::fail "no corner folder $corner"
    }
    if {![llength $cells]} {
        quince::fail "no cells listed to merge into $corner"
    }
    set files [lsort [glob -nocomplain -directory $corner -types f *.lib]]
    foreach path $files {
        set name [file rootname [file tail $path]]
        if {$name ni $cells} {
            quince::fail "$path: $name is not one of the cells to merge ([join $cells {, }])"
        }
    }
    foreach name $cells {
        if {[file join $corner $name.lib] ni $files} {
            quince::fail "no file for cell $name in $corner"
        }
    }

    set entries {}
    set counts {}
    foreach path $files {
        set note [read_note [file rootname $path].d]
        set tree [parse [quince::read_file $path] $path]
        set own [digest [header $tree]]
        if {$own ne [dict get $note digest]} {
            quince::fail "$path: its header gives digest $own, its note claims [dict get $note digest]"
        }
        lappend entries [list $path $note $tree $own]
        dict incr counts $own
    }

    # the digest most files share is the corner's, so the odd file is the one named
    set digest ""
    dict for {candidate count} $counts {
        if {$digest eq "" || $count > [dict get $counts $digest]} {
            set digest $candidate
        }
    }
    set reference [lindex $entries [lsearch -index 3 -exact $entries $digest]]
    set first [lindex $reference 2]
    foreach entry $entries {
        if {[lindex $entry 3] ne $digest} {
            quince::fail "[lindex $entry 0]: digest [lindex $entry 3] differs from $digest of [lindex $reference 0]"
        }
    }

    set templates {}
    set merged {}
    set flags {}
    foreach entry $entries {
        lassign $entry path note tree
        foreach type {lu_table_template power_lut_template} {
            foreach template [groups $tree $type] {
                set name [lindex [dict get $template names] 0]
                if {[dict exists $templates $name] && [lindex [dict get $templates $name] 0] ne $template} {
                    quince::fail "$path: template $name differs from the one in [lindex [dict get $templates $name] 1]"
                }
                dict set templates $name [list $template $path]
            }
        }
        set names [cell_names $tree]
        if {![llength $names]} {
            quince::fail "$path holds no cell"
        }
        foreach cell [groups $tree cell] {
            set name [lindex [dict get $cell names] 0]
            if {$name ne [file rootname [file tail $path]]} {
                quince::fail "$path holds cell $name, not the cell its name gives"
            }
            if {[dict exists $merged $name]} {
                quince::fail "$path: cell $name is also in another file of $corner"
            }
            if {![llength [groups $cell pin]]} {
                quince::fail "$path: cell $name has no pins"
            }
            dict set merged $name $cell
            if {[dict get $note extrapolated] eq "yes"} {
                lappend flags "$name is extrapolated"
            }
            foreach made [dict get $note made] {
                if {[dict get $made kind] eq "fallback"} {
                    lappend flags "$name arc [dict get $made arc] fallback: [dict get $made text]"
                }
            }
        }
    }

    # header of the first file, then templates and cells
    set kept {}
    foreach child [dict get $first groups] {
        if {[dict get $child type] ni {lu_table_template power_lut_template cell}} {
            lappend kept $child
        }
    }
    foreach name [lsort [dict keys $templates]] {
        lappend kept [lindex [dict get $templates $name] 0]
    }
    foreach name [lsort [dict keys $merged]] {
        lappend kept [dict get $merged $name]
    }
    dict set first groups $kept

    set comments [list "[file tail $corner]: [dict size $merged] cells, digest $digest" {*}$flags]
    set target $corner.lib
    quince::write_file $target "[comment_lines $comments][emit $first]\n"
    return $target
}

proc quince::command::merge {arguments} {
    if {![llength $arguments] || [string match -* [lindex $arguments 0]]} {
        quince::fail "usage: quince merge DIR/CORNER -cells LIST"
    }
    set options [quince::options [lrange $arguments 1 end] {cells "" jobs 2 cache build/cache} {cells}]
    return [quince::liberty::merge [lindex $arguments 0] [dict get $options cells]]
}

# LEF

proc quince::liberty::lef_area {path cell} {
    set text [quince::read_file $path]
    set pattern [string map {. \\. [ \\[ ] \\] + \\+ * \\* ? \\? ( \\( ) \\) $ \\$ ^ \\^ | \\| \{ \\\{ \} \\\}} $cell]
    if {![regexp -indices -line "^\\s*MACRO\\s+$pattern\\s*$" $text start]} {
        quince::fail "no MACRO $cell in $path"
    }
    set from [lindex $start 1]
    if {![regexp -indices -start $from -line "^\\s*END\\s+$pattern\\s*$" $text end]} {
        quince::fail "MACRO $cell in $path has no END"
    }
    set body [string range $text $from [lindex $end 0]]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        quince::fail "MACRO $cell in $path has no SIZE"
    }
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        quince::fail "MACRO $cell in $path: SIZE $width BY $height is not numeric"
    }
    return [format %.10g [expr {$width * $height}]]
}
