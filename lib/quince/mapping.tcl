package require json

namespace eval quince::mapping {
    variable design tests/cases/mapping/compare2.v
    variable top compare2
}

proc quince::mapping::script {name} {
    set path [file join [quince::root] yosys $name]
    if {![file isfile $path]} {
        quince::fail "missing Yosys script $path"
    }
    return $path
}

# Runs one Yosys Tcl script with its arguments and returns its exit status.
# abc can hang under a long TMPDIR when TERM is unset or dumb, so Yosys
# always gets TMPDIR=/tmp.
proc quince::mapping::yosys {script log arguments} {
    if {[auto_execok yosys] eq ""} {
        quince::fail "yosys is not on PATH"
    }
    set command [list env TMPDIR=/tmp yosys -c [script $script] -- {*}$arguments]
    set status [catch {exec {*}$command < /dev/null >& $log} message options]
    if {!$status} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    if {[lindex $code 0] eq "CHILDKILLED"} {
        quince::fail "yosys was killed by [lindex $code 2] (log $log)"
    }
    quince::fail "yosys could not be run: $message"
}

# The last line of a log that says why a script stopped. ABC's refusal of
# a small library is kept as well, because Yosys reports it only as a
# script that did not complete.
proc quince::mapping::reason {log} {
    if {![file exists $log]} {
        return "no log was written"
    }
    set reason ""
    set refusal ""
    foreach line [split [quince::read_file $log] \n] {
        if {[regexp {^(map|prove)\.tcl: } $line] || [string match {ERROR: *} $line]} {
            if {![string match {ERROR: TCL interpreter returned an error*} $line]} {
                set reason $line
            }
        }
        if {[regexp {^(ABC: )?(Library with only .* cannot be used)} $line -> prefix text]} {
            set refusal $text
        }
    }
    if {$reason eq ""} {
        set reason "no error line in the log"
    }
    if {$refusal ne ""} {
        append reason " ($refusal)"
    }
    return $reason
}

# cell kinds and counts of the top module, from the stat -json output
proc quince::mapping::cells {path top library_cells} {
    if {![file exists $path]} {
        quince::fail "yosys wrote no statistics ($path)"
    }
    if {[catch {json::json2dict [quince::read_file $path]} stat]} {
        quince::fail "cannot read the statistics in $path: $stat"
    }
    if {![dict exists $stat modules \\$top num_cells_by_type]} {
        quince::fail "the statistics in $path give no cell counts for $top"
    }
    set counts [dict get $stat modules \\$top num_cells_by_type]
    set cells {}
    dict for {kind count} $counts {
        if {$kind ni $library_cells} {
            quince::fail "the mapped $top uses $kind, which is not a cell of the library"
        }
        if {![string is integer -strict $count] || $count < 1} {
            quince::fail "the statistics give '$count' cells of $kind"
        }
        dict set cells $kind $count
    }
    if {[dict size $cells] < 2} {
        quince::fail "the mapped $top uses [dict size $cells] cell kind[expr {[dict size $cells] == 1 ? "" : "s"}]\
            of the library ([join [dict keys $cells] {, }]), and the check needs at least two"
    }
    return [lsort -stride 2 $cells]
}

# A Verilog module of a cell from its function in the kit's transistor
# netlist, each output as a truth table indexed by the inputs.
proc quince::mapping::model {logic} {
    set cell [dict get $logic cell]
    set inputs [dict get $logic inputs]
    set outputs [dict get $logic outputs]
    foreach name [concat $cell $inputs $outputs] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            quince::fail "$name of $cell is not a plain Verilog name"
        }
    }
    set lines [list "module $cell ([join [concat $inputs $outputs] {, }]);"]
    foreach input $inputs {
        lappend lines "    input $input;"
    }
    foreach output $outputs {
        lappend lines "    output $output;"
    }
    set index [join [lreverse $inputs] {, }]
    foreach output $outputs {
        set pin [dict get $logic pins $output]
        if {1 in [dict get $pin floating]} {
            quince::fail "$cell: output $output can float, and the proof takes two-valued cells only"
        }
        set bits [dict get $pin table]
        if {[llength $bits] != (1 << [llength $inputs])} {
            quince::fail "$cell: output $output has [llength $bits] rows for [llength $inputs] inputs"
        }
        if {![llength $inputs]} {
            lappend lines "    assign $output = 1'b$bits;"
            continue
        }
        lappend lines "    wire \[[expr {[llength $bits] - 1}]:0\] ${output}_table = [llength $bits]'b[join [lreverse $bits] {}];"
        lappend lines "    assign $output = ${output}_table\[{$index}\];"
    }
    lappend lines endmodule
    return [join $lines \n]\n
}

# The proof's verdict from the exit status and log of prove.tcl. Only a
# zero exit with both SAT's success line and the script's own last line is
# a pass, so a crash, a time-out or a missing line is never read as one.
proc quince::mapping::verdict {status log top} {
    set lines [expr {[file exists $log] ? [split [quince::read_file $log] \n] : {}}]
    set shown [quince::display_path $log]
    if {"Interrupted SAT solver: TIMEOUT!" in $lines} {
        quince::fail "the proof of $top is undecided: the SAT solver timed out (log $shown)"
    }
    if {"SAT proof finished - model found: FAIL!" in $lines} {
        quince::fail "the mapped $top differs from its RTL, SAT found a counterexample (log $shown)"
    }
    set success [expr {"SAT proof finished - no model found: SUCCESS!" in $lines}]
    set finished [expr {"prove.tcl: proved $top" in $lines}]
    if {$status == 0 && $success && $finished} {
        return "equal to the RTL, SAT found no counterexample"
    }
    if {$status == 0} {
        quince::fail "the proof of $top gave no verdict although yosys exited normally (log $shown)"
    }
    quince::fail "the proof of $top is undecided: [reason $log] (log $shown)"
}

proc quince::mapping::check {library design top {kit sky130A} {folder ""}} {
    foreach {what path} [list library $library design $design] {
        if {![file isfile $path]} {
            quince::fail "missing $what $path"
        }
    }
    set library [file normalize $library]
    set design [file normalize $design]
    if {$folder eq ""} {
        set folder [file join [quince::root] build mapping [file rootname [file tail $library]]]
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set library_cells [quince::liberty::cell_names [quince::liberty::read $library]]

    # map
    set log [file join $folder map.log]
    set status [yosys map.tcl $log [list $library $design $top $folder]]
    if {$status != 0} {
        quince::fail "mapping of $top with [file tail $library] failed: [reason $log] (log [quince::display_path $log])"
    }
    set mapped [file join $folder mapped.v]
    if {![file exists $mapped]} {
        quince::fail "yosys wrote no mapped netlist (log [quince::display_path $log])"
    }
    set cells [cells [file join $folder stat.json] $top $library_cells]

    # Every cell used is modelled by its function in the kit's transistor
    # netlist. abc maps by the library's own function attribute, so a proof
    # on that attribute could never catch a wrong one.
    set netlist [quince::kits::path $kit spice]
    set models ""
    foreach cell [dict keys $cells] {
        append models [model [quince::discover::logic $kit $cell $netlist]]
    }
    set models_path [file join $folder models.v]
    quince::write_file $models_path $models

    # proof
    set log [file join $folder prove.log]
    set status [yosys prove.tcl $log [list $design $top $mapped $models_path]]
    set verdict [verdict $status $log $top]
    return [dict create top $top library $library cells $cells verdict $verdict folder $folder]
}

proc quince::command::mapping {argv} {
    variable ::quince::mapping::design
    variable ::quince::mapping::top
    set defaults [dict create lib "" kit sky130A design [file join [quince::root] $design] top $top jobs 2 cache build/cache]
    set options [quince::options $argv $defaults lib]
    quince::kits::get [dict get $options kit]
    set result [quince::mapping::check [dict get $options lib] [dict get $options design] \
        [dict get $options top] [dict get $options kit]]
    set lines [list "[dict get $result top] mapped with [quince::display_path [dict get $result library]]"]
    dict for {cell count} [dict get $result cells] {
        lappend lines [format "  %-32s %d" $cell $count]
    }
    lappend lines "proof: [dict get $result verdict]"
    return [join $lines \n]
}
