package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval liberty_test {}
set cases [file join [file dirname [file normalize [info script]]] cases liberty]
set scratch [file join [quince::root] build tests liberty]
file delete -force $scratch
file mkdir $scratch

set kit_header [quince::liberty::header [quince::liberty::read [quince::kits::liberty sky130A tt_025C_1v80]]]
set header $kit_header
dict set header name quince_test
dict set header comments {"made-up cells for the liberty tests"}

# made-up tables

proc liberty_test::vector {first count step} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [format %.6g [expr {$first * pow($step, $index)}]]
    }
    return $result
}

proc liberty_test::lookup {slews loads base} {
    set rows {}
    set row_index 0
    foreach slew $slews {
        set row {}
        set column 0
        foreach load $loads {
            lappend row [format %.7g [expr {$base + 0.0137 * $row_index + 0.00291 * $column + $slew * $load}]]
            incr column
        }
        lappend rows $row
        incr row_index
    }
    return [dict create index_1 $slews index_2 $loads values $rows]
}

proc liberty_test::buffer_cell {name slews loads} {
    set arc [dict create related_pin A timing_sense positive_unate timing_type combinational when "" sdf_cond "" \
        tables [dict create \
            cell_rise [liberty_test::lookup $slews $loads 0.0412] cell_fall [liberty_test::lookup $slews $loads 0.0388] \
            rise_transition [liberty_test::lookup $slews $loads 0.0175] fall_transition [liberty_test::lookup $slews $loads 0.0163]]]
    set power [dict create related_pin A when "" \
        tables [dict create rise_power [liberty_test::lookup $slews $loads 0.0213] fall_power [liberty_test::lookup $slews $loads 0.0197]]]
    return [dict create name $name area 4.3776 \
        pg_pins {
            {name VGND pg_type primary_ground voltage_name VGND}
            {name VPWR pg_type primary_power voltage_name VPWR}
        } \
        pins [list \
            {name A direction input capacitance 0.00231 rise_capacitance 0.00242 fall_capacitance 0.00219} \
            [dict create name X direction output function A three_state "" timing [list $arc] internal_power [list $power]]] \
        leakage {{when A value 0.00317} {when !A value 0.00289}} cell_leakage_power 0.00303]
}

proc liberty_test::three_state_cell {name} {
    set slews [liberty_test::vector 0.01 7 2.3]
    set enable_loads [liberty_test::vector 0.0005 5 3.1]
    set data [liberty_test::lookup $slews [liberty_test::vector 0.0005 7 2.5] 0.052]
    set enable [liberty_test::lookup $slews $enable_loads 0.061]
    set arcs [list \
        [dict create related_pin A timing_sense positive_unate timing_type combinational when "" sdf_cond "" \
            tables [dict create cell_rise $data cell_fall $data rise_transition $data fall_transition $data]] \
        [dict create related_pin TE_B timing_sense negative_unate timing_type three_state_enable when A sdf_cond A==1'b1 \
            tables [dict create cell_rise $enable rise_transition $enable]] \
        [dict create related_pin TE_B timing_sense positive_unate timing_type three_state_disable when A sdf_cond "" \
            tables [dict create cell_fall $enable fall_transition {values {{0}}}]]]
    set input_power [dict create tables [dict create \
        rise_power [dict create index_1 $slews values [list [liberty_test::vector 0.0091 7 1.07]]] \
        fall_power [dict create index_1 $slews values [list [liberty_test::vector 0.0182 7 1.05]]]]]
    return [dict create name $name area 11.2608 \
        pg_pins {
            {name VGND pg_type primary_ground voltage_name VGND}
            {name VPWR pg_type primary_power voltage_name VPWR}
        } \
        pins [list \
            [dict create name A direction input capacitance 0.00249 internal_power [list $input_power]] \
            {name TE_B direction input capacitance 0.00687 rise_capacitance 0.00748 fall_capacitance 0.00626} \
            [dict create name Z direction output capacitance 0.0052 function A three_state TE_B timing $arcs]] \
        leakage {{when "A&TE_B" value 0.00397} {when "!A&TE_B" value 0.00238} {when "A&!TE_B" value 0.00304} {when "!A&!TE_B" value 0.00405}}]
}

proc liberty_test::close_enough {left right} {
    if {[llength $left] != [llength $right]} {
        return 0
    }
    foreach a $left b $right {
        if {[llength $a] > 1 || [llength $b] > 1} {
            if {![liberty_test::close_enough $a $b]} {
                return 0
            }
        } elseif {abs($a - $b) > 1e-9 * max(abs($a), abs($b), 1e-12)} {
            return 0
        }
    }
    return 1
}

proc liberty_test::pin_of {cell name} {
    foreach pin [dict get $cell pins] {
        if {[dict get $pin name] eq $name} {
            return $pin
        }
    }
    error "no pin $name"
}

# a cell file and its note, as scale writes them
proc liberty_test::place {folder cell {cell_header ""} {note_digest ""} {extrapolated no}} {
    if {$cell_header eq ""} {
        set cell_header $::header
    }
    if {$note_digest eq ""} {
        set note_digest [quince::liberty::digest $cell_header]
    }
    set name [dict get $cell name]
    file mkdir $folder
    quince::write_file [file join $folder $name.lib] [quince::liberty::write_cell $cell_header $cell]
    quince::write_file [file join $folder $name.d] \
        "[file join $folder $name.lib]: lib/quince/liberty.tcl\n# digest $note_digest\n# extrapolated $extrapolated\n"
}

proc liberty_test::count {pattern text} {
    return [regexp -all -line $pattern $text]
}

# reader

test liberty-header-1 {units and thresholds of the kit's typical corner} -body {
    set result {}
    foreach key {time_unit capacitive_load_unit slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall input_threshold_pct_rise
            input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall slew_derate_from_library} {
        set value [dict get $kit_header $key]
        lappend result $key [lmap word $value {expr {[string is double -strict $word] ? double($word) : $word}}]
    }
    set result
} -result {time_unit 1ns capacitive_load_unit {1.0 pf} slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_derate_from_library 1.0}

test liberty-header-2 {nominal conditions, operating conditions and voltage map of the kit} -body {
    list [expr {double([dict get $kit_header nom_voltage])}] [expr {double([dict get $kit_header nom_temperature])}] \
        [dict get $kit_header default_operating_conditions] [dict keys [dict get $kit_header operating_conditions]] \
        [expr {double([dict get $kit_header voltage_map VPWR])}] [expr {double([dict get $kit_header voltage_map VGND])}]
} -result {1.8 25.0 tt_025C_1v80 tt_025C_1v80 1.8 0.0}

test liberty-index-1 {buf_8's grid is 7 slews from 0.01 to 5 and 7 loads from 0.0005 to 5} -body {
    set vectors [quince::liberty::index_vectors [quince::liberty::read [quince::kits::liberty sky130A tt_025C_1v80]] sky130_fd_sc_hd__buf_8]
    set slews [dict get $vectors index_1]
    set loads [dict get $vectors index_2]
    list [llength $slews] [expr {double([lindex $slews 0])}] [expr {double([lindex $slews end])}] \
        [llength $loads] [expr {double([lindex $loads 0])}] [expr {double([lindex $loads end])}] \
        [llength [dict get $vectors power index_1]] [llength [dict get $vectors power index_2]]
} -result {7 0.01 5.0 7 0.0005 5.0 7 7}

test liberty-index-2 {a cell that is not in the library fails} -body {
    quince::liberty::index_vectors [quince::liberty::read [quince::kits::liberty sky130A tt_025C_1v80]] sky130_fd_sc_hd__nocell_1
} -returnCodes error -result {no cell sky130_fd_sc_hd__nocell_1 in library sky130_fd_sc_hd__tt_025C_1v80}

test liberty-index-3 {a cell without power tables fails} -body {
    quince::liberty::index_vectors [quince::liberty::parse [quince::read_file [file join $cases features.lib]]] made_up_inv
} -returnCodes error -result {cell made_up_inv has no output power table beside its timing tables}

test liberty-index-4 {a cell without timing tables fails} -body {
    set text [quince::read_file [file join $cases features.lib]]
    set text [regsub {timing \(\) \{.*?\n            \}\n} $text {}]
    quince::liberty::index_vectors [quince::liberty::parse $text] made_up_inv
} -returnCodes error -result {cell made_up_inv has no two-dimensional timing table}

test liberty-cells-1 {the kit's cell list holds buf_8 and inv_1} -body {
    set names [quince::liberty::cell_names [quince::liberty::read [quince::kits::liberty sky130A tt_025C_1v80]]]
    list [expr {"sky130_fd_sc_hd__buf_8" in $names}] [expr {"sky130_fd_sc_hd__inv_1" in $names}] [expr {[llength $names] > 100}]
} -result {1 1 1}

test liberty-parse-1 {comments, continuations, define and complex attributes} -body {
    set tree [quince::liberty::parse [quince::read_file [file join $cases features.lib]] features.lib]
    list [dict get $tree names] [dict get $tree complex] \
        [quince::liberty::attribute $tree sim_opt] [quince::liberty::attribute $tree bus_naming_style] \
        [quince::liberty::attribute $tree slew_upper_threshold_pct_fall]
} -result {features {{define {sim_opt library string}} {technology cmos} {capacitive_load_unit {1.0000000000 pf}} {voltage_map {VPWR 1.75}} {voltage_map {VGND 0.0}}} {runlvl=5 // not a comment} {%s[%d]} 70}

test liberty-parse-2 {values rows, a continued string and the template's vectors} -body {
    set tree [quince::liberty::parse [quince::read_file [file join $cases features.lib]] features.lib]
    set arc [lindex [dict get [liberty_test::pin_of [quince::liberty::cell_dict $tree made_up_inv] Y] timing] 0]
    dict get $arc tables
} -result {cell_rise {index_1 {0.5 1.5} index_2 {0.25 0.5 0.75} values {{1.0 2.0 3.0} {4.0 5.0 6.0}}} cell_fall {index_1 {0.5 2.5} index_2 {0.25 0.5 1.0} values {{1.5 2.5 3.5} {4.5 5.5 6.5}}}}

test liberty-parse-3 {a garbled file fails with its name and line} -body {
    quince::liberty::parse [quince::read_file [file join $cases garbled.lib]] garbled.lib
} -returnCodes error -result {garbled.lib:7: attribute direction is not ended by ;}

test liberty-parse-4 {an unclosed group fails with the line it opened on} -body {
    quince::liberty::parse "library (x) \{\n  time_unit : \"1ns\";\n  cell (a) \{\n    area : 1;\n\}\n" open.lib
} -returnCodes error -result {open.lib:1: group library is not closed}

test liberty-parse-5 {an extra closing brace fails} -body {
    quince::liberty::parse "library (x) \{\n  area : 1;\n\}\n\}\n" extra.lib
} -returnCodes error -result "extra.lib:4: unmatched \}"

test liberty-parse-6 {an unterminated string fails} -body {
    quince::liberty::parse "library (x) \{\n  cell (\"a) \{\n  \}\n\}\n" string.lib
} -returnCodes error -result {string.lib:2: unclosed ( after cell}

test liberty-parse-7 {an unterminated comment fails} -body {
    quince::liberty::parse "library (x) \{\n  area : 1;\n  /* open\n\}\n" comment.lib
} -returnCodes error -match glob -result {comment.lib:3: unexpected text*}

test liberty-parse-8 {an attribute without a value fails} -body {
    quince::liberty::parse "library (x) \{\n  area : ;\n\}\n" empty.lib
} -returnCodes error -result {empty.lib:2: attribute area has no value}

test liberty-parse-9 {text outside the library group fails} -body {
    quince::liberty::parse "area : 1;\nlibrary (x) \{\n\}\n" outside.lib
} -returnCodes error -result {outside.lib: expected one library group and nothing outside it}

test liberty-parse-10 {an empty file fails} -body {
    quince::liberty::parse "/* nothing */\n" empty.lib
} -returnCodes error -result {empty.lib: expected one library group and nothing outside it}

test liberty-read-1 {the kit file is read in a few seconds and then kept} -body {
    set path [quince::kits::liberty sky130A ff_n40C_1v95]
    set start [clock milliseconds]
    set tree [quince::liberty::read $path]
    set first [expr {[clock milliseconds] - $start}]
    set start [clock milliseconds]
    quince::liberty::read $path
    set second [expr {[clock milliseconds] - $start}]
    list [expr {$first < 8000}] [expr {$second < 50}] [llength [quince::liberty::cell_names $tree]]
} -result {1 1 428}

test liberty-read-2 {a gzipped file is read through zlib} -body {
    set path [file join $scratch features.lib.gz]
    set channel [open $path wb]
    puts -nonewline $channel [zlib gzip [quince::read_file [file join $cases features.lib]]]
    close $channel
    dict get [quince::liberty::header [quince::liberty::read $path]] voltage_map
} -result {VPWR 1.75 VGND 0.0}

test liberty-read-3 {a .gz file that is not gzip data fails} -body {
    set path [file join $scratch plain.lib.gz]
    quince::write_file $path [quince::read_file [file join $cases features.lib]]
    quince::liberty::read $path
} -returnCodes error -match glob -result "$scratch/plain.lib.gz: not a readable gzip file*"

test liberty-read-4 {a changed file is read again} -body {
    set path [file join $scratch changing.lib]
    set text [quince::read_file [file join $cases features.lib]]
    quince::write_file $path $text
    set before [quince::liberty::cell_names [quince::liberty::read $path]]
    quince::write_file $path [string map {made_up_inv made_up_inverter} $text]
    set after [quince::liberty::cell_names [quince::liberty::read $path]]
    list $before $after
} -result {made_up_inv made_up_inverter}

test liberty-read-5 {a missing file fails} -body {
    quince::liberty::read [file join $scratch absent.lib]
} -returnCodes error -result "missing Liberty file $scratch/absent.lib"

foreach {index line key} {
    1 {    time_unit : "1ns";   // trailing comment} time_unit
    2 {    capacitive_load_unit(1.0000000000, "pf");} capacitive_load_unit
    3 {    slew_upper_threshold_pct_fall : 70} slew_upper_threshold_pct_fall
    4 {    input_threshold_pct_rise : 50.0;} input_threshold_pct_rise
    5 {    nom_voltage : 1.75;} nom_voltage
    6 {    slew_derate_from_library : 0.5;} slew_derate_from_library
} {
    test liberty-header-missing-$index "a library without $key fails" -body {
        set text [string map [list $line\n ""] [quince::read_file [file join $cases features.lib]]]
        quince::liberty::header [quince::liberty::parse $text]
    } -returnCodes error -match glob -result "library features has no $key*"
}

test liberty-header-3 {a threshold that is not a number fails} -body {
    set text [string map {{input_threshold_pct_fall : 50.0} {input_threshold_pct_fall : fifty}} [quince::read_file [file join $cases features.lib]]]
    quince::liberty::header [quince::liberty::parse $text]
} -returnCodes error -result {library features: input_threshold_pct_fall is not a number: fifty}

# writer

test liberty-write-1 {a written cell reads back with the same values} -body {
    set cell [liberty_test::buffer_cell made_up_buf [liberty_test::vector 0.01 7 2.8] [liberty_test::vector 0.0005 9 3.2]]
    set back [quince::liberty::cell_dict [quince::liberty::parse [quince::liberty::write_cell $header $cell]] made_up_buf]
    set result {}
    lappend result [liberty_test::close_enough [dict get $back area] [dict get $cell area]]
    foreach key {capacitance rise_capacitance fall_capacitance} {
        lappend result [liberty_test::close_enough [dict get [liberty_test::pin_of $back A] $key] [dict get [liberty_test::pin_of $cell A] $key]]
    }
    set written [liberty_test::pin_of $cell X]
    set read [liberty_test::pin_of $back X]
    lappend result [dict get $read function]
    set arc [lindex [dict get $read timing] 0]
    lappend result [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc timing_type]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        foreach part {index_1 index_2 values} {
            lappend result [liberty_test::close_enough [dict get $arc tables $table $part] \
                [dict get [lindex [dict get $written timing] 0] tables $table $part]]
        }
    }
    foreach table {rise_power fall_power} {
        lappend result [liberty_test::close_enough [dict get [lindex [dict get $read internal_power] 0] tables $table values] \
            [dict get [lindex [dict get $written internal_power] 0] tables $table values]]
    }
    lappend result [lmap state [dict get $back leakage] {dict get $state when}]
    lappend result [liberty_test::close_enough [lmap state [dict get $back leakage] {dict get $state value}] {0.00317 0.00289}]
    lappend result [liberty_test::close_enough [dict get $back cell_leakage_power] 0.00303]
} -result {1 1 1 1 A A positive_unate combinational 1 1 1 1 1 1 1 1 1 1 1 1 1 1 {A !A} 1 1}

test liberty-write-2 {a three-state cell keeps its conditions, scalar and one-axis tables} -body {
    set cell [liberty_test::three_state_cell made_up_ebuf]
    set back [quince::liberty::cell_dict [quince::liberty::parse [quince::liberty::write_cell $header $cell]] made_up_ebuf]
    set z [liberty_test::pin_of $back Z]
    set arcs [dict get $z timing]
    list [dict get $z three_state] [lmap arc $arcs {dict get $arc timing_type}] \
        [dict get [lindex $arcs 1] when] [dict get [lindex $arcs 1] sdf_cond] \
        [dict get [lindex $arcs 2] tables fall_transition] \
        [liberty_test::close_enough [dict get [lindex [dict get [liberty_test::pin_of $back A] internal_power] 0] tables rise_power values] \
            [list [liberty_test::vector 0.0091 7 1.07]]] \
        [dict keys [dict get [lindex [dict get [liberty_test::pin_of $back A] internal_power] 0] tables rise_power]]
} -result {TE_B {combinational three_state_enable three_state_disable} A A==1'b1 {values 0} 1 {index_1 values}}

test liberty-write-3 {the written header gives the digest of the header it was written from} -body {
    set text [quince::liberty::write_cell $header [liberty_test::buffer_cell made_up_buf [liberty_test::vector 0.01 3 10] [liberty_test::vector 0.001 4 10]]]
    expr {[quince::liberty::digest [quince::liberty::header [quince::liberty::parse $text]]] eq [quince::liberty::digest $header]}
} -result 1

test liberty-write-rails-1 {pin rails, leakage rail and max_capacitance are written and read back} -body {
    set cell [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}]
    set pins [lmap pin [dict get $cell pins] {
        set pin [dict merge $pin {related_power_pin VPWR related_ground_pin VGND}]
        if {[dict get $pin direction] eq "output"} {
            dict set pin max_capacitance 0.1
        }
        set pin
    }]
    dict set cell pins $pins
    dict set cell leakage [lmap state [dict get $cell leakage] {dict merge $state {related_pg_pin VPWR}}]
    set back [quince::liberty::cell_dict [quince::liberty::parse [quince::liberty::write_cell $header $cell]] made_up_buf]
    set x [liberty_test::pin_of $back X]
    list [dict get [liberty_test::pin_of $back A] related_power_pin] [dict get $x related_ground_pin] \
        [dict get $x max_capacitance] [lsort -unique [lmap state [dict get $back leakage] {dict get $state related_pg_pin}]]
} -result {VPWR VGND 0.1 VPWR}

# the committed sample, as quince scale writes it
test sample-1 {the sample library carries pin rails, leakage rails and max_capacitance} -body {
    set path [file join [quince::root] reports samples sky130_fd_sc_hd__buf_8.tt_025C_1v80.lib]
    set back [quince::liberty::cell_dict [quince::liberty::read $path] sky130_fd_sc_hd__buf_8]
    set result {}
    foreach pin [dict get $back pins] {
        lappend result [dict get $pin name] [dict get $pin related_power_pin] [dict get $pin related_ground_pin]
        if {[dict get $pin direction] eq "output"} {
            lappend result [dict get $pin max_capacitance]
        }
    }
    lappend result [lsort -unique [lmap state [dict get $back leakage] {dict get $state related_pg_pin}]]
} -result {A VPWR VGND X VPWR VGND 5 VPWR}

test liberty-write-6 {templates are named after their vectors} -body {
    set text [quince::liberty::write_cell $header [liberty_test::buffer_cell made_up_buf [liberty_test::vector 0.01 7 2.8] [liberty_test::vector 0.0005 9 3.2]]]
    list [regexp -all -line {^  lu_table_template \("delay_7x9_[0-9a-f]{8}"\) \{$} $text] \
        [regexp -all -line {^  power_lut_template \("power_7x9_[0-9a-f]{8}"\) \{$} $text]
} -result {1 1}

test liberty-write-7 {one grid gives one name, another grid another} -body {
    set same [quince::liberty::template_name delay {{0.01, 0.1} {0.001, 0.01}}]
    list [expr {$same eq [quince::liberty::template_name delay {{0.01, 0.1} {0.001, 0.01}}]}] \
        [expr {$same eq [quince::liberty::template_name delay {{0.01, 0.1} {0.001, 0.011}}]}] \
        [expr {$same eq [quince::liberty::template_name delay {{0.001, 0.01} {0.01, 0.1}}]}] \
        [regexp {^delay_2x2_[0-9a-f]{8}$} $same]
} -result {1 0 0 1}

test liberty-write-8 {a numerically equal grid written from other text gets the same name} -body {
    set first [quince::liberty::write_cell $header [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01}]]
    set second [quince::liberty::write_cell $header [liberty_test::buffer_cell made_up_buf {1e-2 0.10 1.0} {1.0e-3 0.010}]]
    expr {[regexp -inline {delay_3x2_[0-9a-f]{8}} $first] eq [regexp -inline {delay_3x2_[0-9a-f]{8}} $second]}
} -result 1

proc liberty_test::broken {path value} {
    set cell [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}]
    set pins [dict get $cell pins]
    set output [lindex $pins 1]
    set arc [lindex [dict get $output timing] 0]
    dict set arc tables cell_rise {*}$path $value
    dict set output timing [list $arc]
    dict set cell pins [lreplace $pins 1 1 $output]
    quince::liberty::write_cell $::header $cell
}

test liberty-write-fail-1 {a row one value short fails} -body {
    liberty_test::broken values {{0.1 0.2 0.3} {0.1 0.2} {0.1 0.2 0.3}}
} -returnCodes error -result {made_up_buf pin X timing from A cell_rise has a row of 2 values where its grid needs 3}

test liberty-write-fail-2 {a row one value long fails} -body {
    liberty_test::broken values {{0.1 0.2 0.3} {0.1 0.2 0.3 0.4} {0.1 0.2 0.3}}
} -returnCodes error -result {made_up_buf pin X timing from A cell_rise has a row of 4 values where its grid needs 3}

test liberty-write-fail-3 {a missing row fails} -body {
    liberty_test::broken values {{0.1 0.2 0.3} {0.1 0.2 0.3}}
} -returnCodes error -result {made_up_buf pin X timing from A cell_rise has 2 value rows where its grid needs 3}

test liberty-write-fail-4 {an extra row fails} -body {
    liberty_test::broken values {{0.1 0.2 0.3} {0.1 0.2 0.3} {0.1 0.2 0.3} {0.1 0.2 0.3}}
} -returnCodes error -result {made_up_buf pin X timing from A cell_rise has 4 value rows where its grid needs 3}

test liberty-write-fail-5 {a value that is not a number fails} -body {
    liberty_test::broken values {{0.1 0.2 0.3} {0.1 x 0.3} {0.1 0.2 0.3}}
} -returnCodes error -result {made_up_buf pin X timing from A cell_rise value is not a finite number: x}

test liberty-write-fail-6 {a value that is not finite fails} -body {
    liberty_test::broken values {{0.1 0.2 0.3} {0.1 NaN 0.3} {0.1 0.2 0.3}}
} -returnCodes error -result {made_up_buf pin X timing from A cell_rise value is not a finite number: NaN}

test liberty-write-fail-7 {an index that repeats a point fails} -body {
    liberty_test::broken index_2 {0.001 0.01 0.01}
} -returnCodes error -result {made_up_buf pin X timing from A cell_rise: index_2 does not increase at 0.01}

test liberty-write-fail-8 {an index that falls fails} -body {
    liberty_test::broken index_1 {0.01 0.1 0.05}
} -returnCodes error -result {made_up_buf pin X timing from A cell_rise: index_1 does not increase at 0.05}

test liberty-write-fail-9 {an unknown table fails} -body {
    set cell [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}]
    set output [lindex [dict get $cell pins] 1]
    set arc [lindex [dict get $output timing] 0]
    dict set arc tables rise_delay [dict get $arc tables cell_rise]
    dict set output timing [list $arc]
    dict set cell pins [lreplace [dict get $cell pins] 1 1 $output]
    quince::liberty::write_cell $header $cell
} -returnCodes error -result {made_up_buf pin X timing from A: unknown table rise_delay}

test liberty-write-fail-10 {an unknown pin key fails} -body {
    set cell [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}]
    dict set cell pins [lreplace [dict get $cell pins] 0 0 {name A direction input capacitence 0.002}]
    quince::liberty::write_cell $header $cell
} -returnCodes error -match glob -result {made_up_buf pin has an unknown key capacitence *}

test liberty-write-fail-11 {a cell without area fails} -body {
    quince::liberty::write_cell $header [dict remove [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}] area]
} -returnCodes error -result {cell has no area}

test liberty-write-fail-12 {a header without a unit fails} -body {
    quince::liberty::write_cell [dict remove $header current_unit] [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}]
} -returnCodes error -result {library quince_test has no current_unit}

test liberty-write-fail-13 {a comment that would end the comment early fails} -body {
    set bad $header
    dict set bad comments {"a */ b"}
    quince::liberty::write_cell $bad [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}]
} -returnCodes error -result {a Liberty comment cannot hold */: a */ b}

test liberty-write-fail-14 {a power pin whose voltage the voltage_map lacks fails} -body {
    set cell [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}]
    dict set cell pg_pins {{name VDD pg_type primary_power voltage_name VDD}}
    quince::liberty::write_cell $header $cell
} -returnCodes error -result {made_up_buf: pg_pin VDD names VDD, which the voltage_map lacks}

test liberty-write-fail-15 {an arc without tables fails} -body {
    set cell [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}]
    set output [lindex [dict get $cell pins] 1]
    dict set output timing {{related_pin A timing_sense positive_unate tables {}}}
    dict set cell pins [lreplace [dict get $cell pins] 1 1 $output]
    quince::liberty::write_cell $header $cell
} -returnCodes error -result {made_up_buf pin X timing from A has no tables}

test liberty-write-fail-16 {an arc without a related pin fails} -body {
    set cell [liberty_test::buffer_cell made_up_buf {0.01 0.1 1} {0.001 0.01 0.1}]
    set output [lindex [dict get $cell pins] 1]
    dict set output timing [list [dict remove [lindex [dict get $output timing] 0] related_pin]]
    dict set cell pins [lreplace [dict get $cell pins] 1 1 $output]
    quince::liberty::write_cell $header $cell
} -returnCodes error -result {made_up_buf pin X timing has no related_pin}

# digest

test liberty-digest-1 {cells of different grids share a digest} -body {
    set small [quince::liberty::write_cell $header [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1 1}]]
    set large [quince::liberty::write_cell $header [liberty_test::buffer_cell made_up_b [liberty_test::vector 0.01 7 2.8] [liberty_test::vector 0.0005 7 3.2]]]
    expr {[quince::liberty::digest [quince::liberty::header [quince::liberty::parse $small]]]
        eq [quince::liberty::digest [quince::liberty::header [quince::liberty::parse $large]]]}
} -result 1

test liberty-digest-2 {a time unit of 1ps gives another digest} -body {
    set other $header
    dict set other time_unit 1ps
    expr {[quince::liberty::digest $other] eq [quince::liberty::digest $header]}
} -result 0

test liberty-digest-3 {a threshold one percent off gives another digest} -body {
    set other $header
    dict set other slew_upper_threshold_pct_rise 81
    expr {[quince::liberty::digest $other] eq [quince::liberty::digest $header]}
} -result 0

test liberty-digest-4 {the library name and comments are not part of the digest} -body {
    set other $header
    dict set other name another_name
    dict set other comments {"extrapolated yes"}
    expr {[quince::liberty::digest $other] eq [quince::liberty::digest $header]}
} -result 1

test liberty-digest-5 {a supply in the voltage map enters the digest} -body {
    set other $header
    dict set other voltage_map VPWR 1.75
    expr {[quince::liberty::digest $other] eq [quince::liberty::digest $header]}
} -result 0

test liberty-digest-6 {a header without a nominal value fails} -body {
    quince::liberty::digest [dict remove $header nom_temperature]
} -returnCodes error -result {library quince_test has no nom_temperature}

# merge, design review 6

test liberty-merge-1 {cells of different grids merge, each template kept once} -body {
    set folder [file join $scratch merge1 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_buf_8 [liberty_test::vector 0.01 7 2.8] [liberty_test::vector 0.0005 7 4.3]]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a221oi [liberty_test::vector 0.01 3 10] [liberty_test::vector 0.001 4 3.7]]
    liberty_test::place $folder [liberty_test::three_state_cell made_up_ebufn] "" "" yes
    set target [quince::liberty::merge $folder {made_up_buf_8 made_up_a221oi made_up_ebufn}]
    set text [quince::read_file $target]
    set tree [quince::liberty::parse $text $target]
    set templates [lmap group [concat [quince::liberty::groups $tree lu_table_template] [quince::liberty::groups $tree power_lut_template]] {
        lindex [dict get $group names] 0
    }]
    list [file tail $target] [quince::liberty::cell_names $tree] \
        [lsort [lmap name $templates {regsub {_[0-9a-f]{8}$} $name {}}]] \
        [llength $templates] [llength [lsort -unique $templates]] \
        [expr {[quince::liberty::digest [quince::liberty::header $tree]] eq [quince::liberty::digest $header]}] \
        [liberty_test::count {^/\* made_up_ebufn is extrapolated \*/$} $text]
} -result {tt_025C_1v80.lib {made_up_a221oi made_up_buf_8 made_up_ebufn} {delay_3x4 delay_7x5 delay_7x7 delay_7x7 power_3x4 power_7 power_7x7} 7 7 1 1}

test liberty-merge-2 {two cells of one grid share one template} -body {
    set folder [file join $scratch merge2 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_first {0.01 0.1 1} {0.001 0.01 0.1}]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_second {0.01 0.1 1} {0.001 0.01 0.1}]
    set text [quince::read_file [quince::liberty::merge $folder {made_up_first made_up_second}]]
    list [liberty_test::count {^  lu_table_template \(} $text] [liberty_test::count {^  power_lut_template \(} $text] [liberty_test::count {^  cell \(} $text]
} -result {1 1 2}

# the odd file is named whether it sorts first or last
foreach {index odd} {1 aa_made_up_ps 2 zz_made_up_ps} {
    test liberty-merge-unit-$index "a file whose header has a time unit of 1ps is refused ($odd)" -body {
        set folder [file join $scratch merge-unit-$index tt_025C_1v80]
        set picoseconds $header
        dict set picoseconds time_unit 1ps
        liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
        liberty_test::place $folder [liberty_test::buffer_cell made_up_b {0.01 0.1 1} {0.001 0.01 0.1}]
        liberty_test::place $folder [liberty_test::buffer_cell $odd {0.01 0.1 1} {0.001 0.01 0.1}] $picoseconds
        set status [catch {quince::liberty::merge $folder [list made_up_a made_up_b $odd]} message]
        list $status [string match "$folder/$odd.lib: digest * differs from *" $message] [file exists $folder.lib]
    } -result {1 1 0}
}

test liberty-merge-4 {a file without its note is refused} -body {
    set folder [file join $scratch merge4 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_b {0.01 0.1 1} {0.001 0.01 0.1}]
    file delete [file join $folder made_up_b.d]
    quince::liberty::merge $folder {made_up_a made_up_b}
} -returnCodes error -result "missing note $scratch/merge4/tt_025C_1v80/made_up_b.d"

test liberty-merge-5 {a note whose digest the header does not give is refused} -body {
    set folder [file join $scratch merge5 tt_025C_1v80]
    set picoseconds $header
    dict set picoseconds time_unit 1ps
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_b {0.01 0.1 1} {0.001 0.01 0.1}] $picoseconds [quince::liberty::digest $header]
    quince::liberty::merge $folder {made_up_a made_up_b}
} -returnCodes error -match glob -result "$scratch/merge5/tt_025C_1v80/made_up_b.lib: its header gives digest *, its note claims *"

test liberty-merge-6 {one template name with two grids is refused} -body {
    set folder [file join $scratch merge6 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_b {0.01 0.1 1} {0.001 0.01 0.1}]
    set path [file join $folder made_up_b.lib]
    set text [quince::read_file $path]
    set at [string first {index_1 ("0.01, 0.1, 1");} $text]
    quince::write_file $path [string replace $text $at [expr {$at + 27}] {index_1 ("0.01, 0.2, 1");}]
    quince::liberty::merge $folder {made_up_a made_up_b}
} -returnCodes error -match glob -result "$scratch/merge6/tt_025C_1v80/made_up_b.lib: template delay_3x3_* differs from the one in $scratch/merge6/tt_025C_1v80/made_up_a.lib"

test liberty-merge-7 {a listed cell without a file fails} -body {
    set folder [file join $scratch merge7 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    quince::liberty::merge $folder {made_up_a made_up_b}
} -returnCodes error -result "no file for cell made_up_b in $scratch/merge7/tt_025C_1v80"

test liberty-merge-8 {a missing corner fails} -body {
    quince::liberty::merge [file join $scratch merge8 tt_025C_1v80] {made_up_a}
} -returnCodes error -result "no corner folder $scratch/merge8/tt_025C_1v80"

test liberty-merge-9 {a file that holds another cell than its name fails} -body {
    set folder [file join $scratch merge9 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    file copy [file join $folder made_up_a.lib] [file join $folder made_up_copy.lib]
    file copy [file join $folder made_up_a.d] [file join $folder made_up_copy.d]
    quince::liberty::merge $folder {made_up_a made_up_copy}
} -returnCodes error -result "$scratch/merge9/tt_025C_1v80/made_up_copy.lib holds cell made_up_a, not the cell its name gives"

test liberty-merge-10 {a garbled cell file fails with its line} -body {
    set folder [file join $scratch merge10 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    set path [file join $folder made_up_a.lib]
    quince::write_file $path [string map {{area : 4.3776;} {area 4.3776;}} [quince::read_file $path]]
    quince::liberty::merge $folder {made_up_a}
} -returnCodes error -match glob -result "$scratch/merge10/tt_025C_1v80/made_up_a.lib:*: unexpected text*"

test liberty-merge-11 {the merge command writes the corner's library} -body {
    set folder [file join $scratch merge11 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    list [quince::command::merge [list $folder/ -cells made_up_a -jobs 2]] [file exists $folder.lib]
} -result [list $scratch/merge11/tt_025C_1v80.lib 1]

test liberty-merge-12 {the merge command without a corner fails} -body {
    quince::command::merge {}
} -returnCodes error -result {usage: quince merge DIR/CORNER -cells LIST}

test liberty-merge-13 {a stray file in the corner folder is refused by name} -body {
    set folder [file join $scratch merge13 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_inv_2 {0.01 0.1 1} {0.001 0.01 0.1}]
    list [catch {quince::liberty::merge $folder {made_up_a}} message] $message [file exists $folder.lib]
} -result [list 1 "$scratch/merge13/tt_025C_1v80/made_up_inv_2.lib: made_up_inv_2 is not one of the cells to merge (made_up_a)" 0]

test liberty-merge-14 {the merge command needs its cell list} -body {
    set folder [file join $scratch merge14 tt_025C_1v80]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    quince::command::merge [list $folder]
} -returnCodes error -result {option -cells is required}

test liberty-merge-15 {the merged library's comment keeps each fallback line, and no other made line} -body {
    set folder [file join $scratch merge15 tt_110C_1v90]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_a {0.01 0.1 1} {0.001 0.01 0.1}]
    liberty_test::place $folder [liberty_test::buffer_cell made_up_b {0.01 0.1 1} {0.001 0.01 0.1}]
    set note [file join $folder made_up_a.d]
    quince::write_file $note "[quince::read_file $note]# made fallback A-X: the model missed at cell_rise at slew 5, load 0.0005\n"
    set note [file join $folder made_up_b.d]
    quince::write_file $note "[quince::read_file $note]# made scaled A-X: from tt_025C_1v80\n"
    set text [quince::read_file [quince::liberty::merge $folder {made_up_a made_up_b}]]
    list [liberty_test::count {^/\* made_up_a arc A-X fallback: the model missed at cell_rise at slew 5, load 0.0005 \*/$} $text] \
        [liberty_test::count {made_up_b arc} $text]
} -result {1 0}

# notes

proc liberty_test::note {text} {
    set path [file join $::scratch note.d]
    quince::write_file $path $text
    quince::liberty::read_note $path
}

set good_digest [string repeat 0123456789abcdef 4]

test liberty-note-1 {a note gives its target, dependencies, digest and flag} -body {
    liberty_test::note "out/c.lib: a.spice \\\n  b.tcl\n# digest $good_digest\n# extrapolated yes\n# other comment\n"
} -result [list target out/c.lib digest $good_digest extrapolated yes made {} dependencies {a.spice b.tcl}]

test liberty-note-2 {a note without a digest line fails} -body {
    liberty_test::note "out/c.lib: a.spice\n# extrapolated no\n"
} -returnCodes error -result "$scratch/note.d has no digest line"

test liberty-note-3 {a digest one digit short fails} -body {
    liberty_test::note "out/c.lib: a.spice\n# digest [string range $good_digest 1 end]\n"
} -returnCodes error -match glob -result "$scratch/note.d: digest * is not a sha256"

test liberty-note-4 {a digest one digit long fails} -body {
    liberty_test::note "out/c.lib: a.spice\n# digest ${good_digest}0\n"
} -returnCodes error -match glob -result "$scratch/note.d: digest * is not a sha256"

test liberty-note-5 {a note whose first line is not a make rule fails} -body {
    liberty_test::note "# digest $good_digest\nout/c.lib: a.spice\n"
} -returnCodes error -result "$scratch/note.d: first line is not TARGET: DEPENDENCIES"

test liberty-note-6 {an extrapolation flag other than yes or no fails} -body {
    liberty_test::note "out/c.lib: a.spice\n# digest $good_digest\n# extrapolated maybe\n"
} -returnCodes error -result "$scratch/note.d: extrapolated must be yes or no, not maybe"

test liberty-note-7 {a note gives each arc's making, by kind} -body {
    set note [liberty_test::note "out/c.lib: a.spice\n# digest $good_digest\n# made fallback A-X: the model missed at cell_rise\n# made scaled B-X when !A: from tt_025C_1v80\n"]
    lmap made [dict get $note made] {list [dict get $made kind] [dict get $made arc] [dict get $made text]}
} -result {{fallback A-X {the model missed at cell_rise}} {scaled {B-X when !A} {from tt_025C_1v80}}}

test liberty-note-8 {an arc made in a way the note does not know fails} -body {
    liberty_test::note "out/c.lib: a.spice\n# digest $good_digest\n# made guessed A-X: from nowhere\n"
} -returnCodes error -result "$scratch/note.d: an arc is made scaled, fallback, non-chain, skewed or anchor, not guessed"

test liberty-note-9 {a made line without its arc fails} -body {
    liberty_test::note "out/c.lib: a.spice\n# digest $good_digest\n# made fallback\n"
} -returnCodes error -result "$scratch/note.d: unreadable line: # made fallback"

# arcs as written

proc liberty_test::arcs {tree cell pin} {
    lmap arc [dict get [quince::liberty::cell_logic $tree $cell] $pin timing] {
        list [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc timing_type] [dict get $arc when]
    }
}

test liberty-logic-1 {pins of a mux with when arcs, and a table that is not read} -body {
    set tree [quince::liberty::read [file join $cases arcs.lib]]
    set pins [quince::liberty::cell_logic $tree made_up_mux2]
    list [dict keys $pins] [lmap pin [dict keys $pins] {dict get $pins $pin direction}] \
        [dict get $pins X function] [dict get $pins X three_state] [liberty_test::arcs $tree made_up_mux2 X] \
        [dict get $pins S timing]
} -result {{A0 A1 S X} {input input input output} {(A0&!S) | (A1&S)} {} {{A0 positive_unate combinational {}} {A1 positive_unate combinational {}} {S negative_unate combinational A0&!A1} {S positive_unate combinational !A0&A1}} {}}

test liberty-logic-2 {non_unate arcs, one without a timing_type, and a group of two pins} -body {
    set tree [quince::liberty::read [file join $cases arcs.lib]]
    set pins [quince::liberty::cell_logic $tree made_up_xor2]
    list [dict keys $pins] [dict get $pins B direction] [dict get $pins Y function] [liberty_test::arcs $tree made_up_xor2 Y]
} -result {{A B Y} input A^B {{A non_unate combinational {}} {B non_unate combinational {}}}}

test liberty-logic-3 {a three_state pin with its enable and disable arcs} -body {
    set tree [quince::liberty::read [file join $cases arcs.lib]]
    set pins [quince::liberty::cell_logic $tree made_up_ebufn]
    list [dict get $pins Z function] [dict get $pins Z three_state] [liberty_test::arcs $tree made_up_ebufn Z]
} -result {(A) (TE_B) {{A positive_unate combinational {}} {TE_B negative_unate three_state_enable A} {TE_B positive_unate three_state_disable {}}}}

test liberty-logic-4 {the same arcs from a gzipped copy} -body {
    set path [file join $scratch arcs.lib.gz]
    set channel [open $path wb]
    puts -nonewline $channel [zlib gzip [quince::read_file [file join $cases arcs.lib]]]
    close $channel
    set plain [quince::liberty::read [file join $cases arcs.lib]]
    set packed [quince::liberty::read $path]
    list [liberty_test::arcs $packed made_up_ebufn Z] \
        [expr {[quince::liberty::cell_logic $packed made_up_mux2] eq [quince::liberty::cell_logic $plain made_up_mux2]}]
} -result {{{A positive_unate combinational {}} {TE_B negative_unate three_state_enable A} {TE_B positive_unate three_state_disable {}}} 1}

test liberty-logic-5 {a cut gzipped copy fails} -body {
    set path [file join $scratch cut.lib.gz]
    set data [zlib gzip [quince::read_file [file join $cases arcs.lib]]]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    quince::liberty::cell_logic [quince::liberty::read $path] made_up_mux2
} -returnCodes error -match glob -result "$scratch/cut.lib.gz: not a readable gzip file*"

test liberty-logic-6 {a garbled file fails with its line} -body {
    quince::liberty::cell_logic [quince::liberty::read [file join $cases garbled.lib]] made_up_inv
} -returnCodes error -result "$cases/garbled.lib:7: attribute direction is not ended by ;"

test liberty-logic-7 {a cell that the file lacks fails} -body {
    quince::liberty::cell_logic [quince::liberty::read [file join $cases arcs.lib]] made_up_nand2
} -returnCodes error -result {no cell made_up_nand2 in library arcs}

foreach {number cell message} {
    8 made_up_no_direction {cell made_up_no_direction pin A has no direction}
    9 made_up_sideways {cell made_up_sideways pin A has direction "sideways", not input, output, inout or internal}
    10 made_up_no_related {cell made_up_no_related pin Y has a timing group without related_pin}
    11 made_up_bad_sense {cell made_up_bad_sense pin Y has timing_sense "negative" from A}
    12 made_up_empty_type {cell made_up_empty_type pin Y has an empty timing_type from A}
    13 made_up_twice {cell made_up_twice has pin A twice}
    14 made_up_bus {cell made_up_bus has bus groups, which the arc reader does not read}
    15 made_up_no_pins {cell made_up_no_pins has no pins}
} {
    test liberty-logic-$number "$cell fails" -body {
        quince::liberty::cell_logic [quince::liberty::read [file join $cases arcs.lib]] $cell
    } -returnCodes error -result $message
}

# LEF

test liberty-lef-1 {buf_8 and inv_1 areas from the kit's LEF} -body {
    set lef [quince::kits::path sky130A lef]
    list [quince::liberty::lef_area $lef sky130_fd_sc_hd__buf_8] [quince::liberty::lef_area $lef sky130_fd_sc_hd__inv_1]
} -result {15.0144 3.7536}

test liberty-lef-2 {a macro that is not in the LEF fails} -body {
    quince::liberty::lef_area [quince::kits::path sky130A lef] sky130_fd_sc_hd__nocell_1
} -returnCodes error -match glob -result {no MACRO sky130_fd_sc_hd__nocell_1 in *}

test liberty-lef-3 {a macro without SIZE fails and does not take the next macro's} -body {
    quince::liberty::lef_area [file join $cases no_size.lef] made_up_unsized
} -returnCodes error -match glob -result {MACRO made_up_unsized in * has no SIZE}

test liberty-lef-4 {the macros on either side of it still read} -body {
    set lef [file join $cases no_size.lef]
    list [quince::liberty::lef_area $lef made_up_sized] [quince::liberty::lef_area $lef made_up_after]
} -result {3 12}

test liberty-lef-5 {a missing LEF fails} -body {
    quince::liberty::lef_area [file join $scratch absent.lef] made_up_sized
} -returnCodes error -result "missing file $scratch/absent.lef"

file delete -force $scratch

# a cell of two arcs, each on its own vectors
test liberty-arcs-1 {two arcs keep their own vectors, and one interpolates off its grid and in its last interval} -body {
    set cell [liberty_test::buffer_cell made_up_and {0.01 0.1 1} {0.001 0.01 0.1}]
    set pins [dict get $cell pins]
    set output [lindex $pins 1]
    set second [dict create related_pin B timing_sense positive_unate timing_type combinational when "" sdf_cond "" \
        tables [dict create cell_rise [liberty_test::lookup {0.02 0.2 2 4} {0.002 0.02} 0.0512] \
            cell_fall [liberty_test::lookup {0.02 0.2 2 4} {0.002 0.02} 0.0488] \
            rise_transition [liberty_test::lookup {0.02 0.2 2 4} {0.002 0.02} 0.0275] \
            fall_transition [liberty_test::lookup {0.02 0.2 2 4} {0.002 0.02} 0.0263]]]
    dict set output timing [concat [dict get $output timing] [list $second]]
    dict set output internal_power [concat [dict get $output internal_power] [list [dict create related_pin B when "" \
        tables [dict create rise_power [liberty_test::lookup {0.02 0.2 2 4} {0.002 0.02} 0.0313] \
            fall_power [liberty_test::lookup {0.02 0.2 2 4} {0.002 0.02} 0.0297]]]]]
    dict set output function "A&B"
    set pins [list [lindex $pins 0] {name B direction input capacitance 0.00231 rise_capacitance 0.00242 fall_capacitance 0.00219} $output]
    dict set cell pins $pins
    dict set cell leakage {{when A&B value 0.00317} {when !A&B value 0.00289} {when A&!B value 0.003} {when !A&!B value 0.0028}}
    set tree [quince::liberty::parse [quince::liberty::write_cell $header $cell]]
    set tables {}
    foreach pin [quince::liberty::groups [quince::liberty::cell $tree made_up_and] pin] {
        foreach group [quince::liberty::groups $pin timing] {
            dict set tables [quince::liberty::attribute $group related_pin] \
                [quince::liberty::table $tree [lindex [quince::liberty::groups $group cell_rise] 0]]
        }
    }
    set table [dict get $tables B]
    set value [quince::sweep::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] 3.0 0.011]
    # the last interval in slew (2 to 4) and the only one in load (0.002 to 0.02), both at their middle
    set corners [lmap slew {2 4} {lmap load {0.002 0.02} {expr {0.0512 + 0.0137 * [lsearch {0.02 0.2 2 4} $slew] + 0.00291 * [lsearch {0.002 0.02} $load] + $slew * $load}}}]
    set expected [expr {0.25 * ([lindex $corners 0 0] + [lindex $corners 0 1] + [lindex $corners 1 0] + [lindex $corners 1 1])}]
    list [dict get $tables A index_1] [dict get $tables B index_1] [dict get $tables B index_2] \
        [expr {abs($value - $expected) < 1e-6}]
} -result {{0.01 0.1 1} {0.02 0.2 2 4} {0.002 0.02} 1}

cleanupTests
