package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval mapping_test {
    variable root [quince::root]
    variable scratch [file join $root build tests mapping]
    variable cases [file join $root tests cases mapping]
    variable library [file join $cases test.lib]
    variable design [file join $cases compare2.v]
    file delete -force $scratch
    file mkdir $scratch

    # bin/quince in a child process, as exit status and stderr lines
    proc child {arguments {environment {}}} {
        variable root
        variable scratch
        set errors [file join $scratch stderr.txt]
        set command [list env {*}$environment [info nameofexecutable] [file join $root bin quince] {*}$arguments]
        set status [catch {exec {*}$command > /dev/null 2> $errors}]
        set channel [open $errors]
        set text [string trimright [read $channel] \n]
        close $channel
        return [list $status [split $text \n]]
    }

    proc log {name text} {
        variable scratch
        set path [file join $scratch $name.log]
        quince::write_file $path $text
        return $path
    }

    proc stat {name text} {
        variable scratch
        set path [file join $scratch $name.json]
        quince::write_file $path $text
        return $path
    }

    variable cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_8}
    variable success "prove.tcl: proved compare2\nSAT proof finished - no model found: SUCCESS!\n"
}

# mapping and proof on the test library

test mapping-map-1 {compare2 maps on the test library with two cell kinds or more, and is proved equal} -body {
    set result [quince::mapping::check $mapping_test::library $mapping_test::design compare2 sky130A \
        [file join $mapping_test::scratch good]]
    set foreign {}
    foreach kind [dict keys [dict get $result cells]] {
        if {$kind ni $mapping_test::cells} {
            lappend foreign $kind
        }
    }
    list [expr {[dict size [dict get $result cells]] >= 2}] $foreign [dict get $result verdict]
} -result {1 {} {equal to the RTL, SAT found no counterexample}}

test mapping-map-2 {the reference models come from the kit netlist, never from the library} -body {
    set text [quince::read_file [file join $mapping_test::scratch good models.v]]
    list [regexp {4'b0111} $text] [regexp {function|!\(} $text]
} -result {1 0}

test mapping-command-1 {quince mapping prints the cell kinds, their counts and the verdict} -body {
    set output [exec [info nameofexecutable] [file join $mapping_test::root bin quince] mapping -lib $mapping_test::library]
    set lines [split $output \n]
    list [llength $lines] [regexp {^  sky130_fd_sc_hd__\S+ +\d+$} [lindex $lines 1]] [lindex $lines end]
} -result {4 1 {proof: equal to the RTL, SAT found no counterexample}}

# planted fault

test mapping-fault-1 {the NAND2 written as an AND2 fails the proof} -body {
    set copy [file join $mapping_test::scratch nand_as_and.lib]
    file copy -force $mapping_test::library $copy
    exec patch --quiet $copy [file join $mapping_test::root tests faults nand_as_and.patch]
    if {![regexp {function : "\(A&B\)"} [quince::read_file $copy]]} {
        error "the patch did not reach the copy"
    }
    quince::mapping::check $copy $mapping_test::design compare2 sky130A [file join $mapping_test::scratch fault]
} -returnCodes error -match glob -result "the mapped compare2 differs from its RTL, SAT found a counterexample (log *)"

# missing and garbled inputs

test mapping-missing-1 {a missing library file fails in one line} -body {
    mapping_test::child [list mapping -lib [file join $mapping_test::scratch nothere.lib]]
} -result [list 1 [list "quince: missing library [file join $mapping_test::scratch nothere.lib]"]]

test mapping-missing-2 {yosys missing from PATH fails in one line} -body {
    set empty [file join $mapping_test::scratch empty]
    file mkdir $empty
    mapping_test::child [list mapping -lib $mapping_test::library] [list PATH=$empty]
} -result {1 {{quince: yosys is not on PATH}}}

test mapping-missing-3 {a missing design fails} -body {
    quince::mapping::check $mapping_test::library [file join $mapping_test::scratch nothere.v] compare2
} -returnCodes error -result "missing design [file join $mapping_test::scratch nothere.v]"

test mapping-missing-4 {a top that the design lacks fails} -body {
    quince::mapping::check $mapping_test::library $mapping_test::design nosuch sky130A [file join $mapping_test::scratch nosuch]
} -returnCodes error -match glob -result "mapping of nosuch with test.lib failed: ERROR: Module `nosuch' not found! (log *)"

test mapping-garbled-1 {a library that does not parse fails in one line} -body {
    set path [file join $mapping_test::scratch garbled.lib]
    quince::write_file $path "library (x) \{\n  cell (\"a\") \{\n"
    mapping_test::child [list mapping -lib $path]
} -result [list 1 [list "quince: [file join $mapping_test::scratch garbled.lib]:2: group cell is not closed"]]

test mapping-options-1 {-lib is required} -body {
    quince::command::mapping {}
} -returnCodes error -result "option -lib is required"

test mapping-options-2 {an unknown kit fails} -body {
    quince::command::mapping [list -lib $mapping_test::library -kit nokit]
} -returnCodes error -match glob -result "unknown kit nokit *"

# one cell class, one cell kind

test mapping-class-1 {a library of one cell class is refused by abc} -body {
    quince::mapping::check [file join $mapping_test::cases one_cell.lib] $mapping_test::design compare2 sky130A \
        [file join $mapping_test::scratch one_cell]
} -returnCodes error -match glob -result "mapping of compare2 with one_cell.lib failed: *(Library with only 1 cell classes cannot be used) (log *)"

test mapping-kinds-1 {a design that maps to one cell kind fails} -body {
    quince::mapping::check $mapping_test::library [file join $mapping_test::cases invert.v] invert sky130A \
        [file join $mapping_test::scratch invert]
} -returnCodes error -result "the mapped invert uses 1 cell kind of the library (sky130_fd_sc_hd__inv_1), and the check needs at least two"

test mapping-kinds-2 {two kinds pass, in both orders} -body {
    set first [mapping_test::stat first {{"modules": {"\\top": {"num_cells_by_type": {"sky130_fd_sc_hd__nand2_1": 3, "sky130_fd_sc_hd__inv_1": 2}}}}}]
    set second [mapping_test::stat second {{"modules": {"\\top": {"num_cells_by_type": {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nand2_1": 3}}}}}]
    list [quince::mapping::cells $first top $mapping_test::cells] [quince::mapping::cells $second top $mapping_test::cells]
} -result {{sky130_fd_sc_hd__inv_1 2 sky130_fd_sc_hd__nand2_1 3} {sky130_fd_sc_hd__inv_1 2 sky130_fd_sc_hd__nand2_1 3}}

test mapping-kinds-3 {one kind fails} -body {
    set path [mapping_test::stat one {{"modules": {"\\top": {"num_cells_by_type": {"sky130_fd_sc_hd__nand2_1": 5}}}}}]
    quince::mapping::cells $path top $mapping_test::cells
} -returnCodes error -result "the mapped top uses 1 cell kind of the library (sky130_fd_sc_hd__nand2_1), and the check needs at least two"

test mapping-kinds-4 {no cell at all fails} -body {
    set path [mapping_test::stat none {{"modules": {"\\top": {"num_cells_by_type": {}}}}}]
    quince::mapping::cells $path top $mapping_test::cells
} -returnCodes error -result "the mapped top uses 0 cell kinds of the library (), and the check needs at least two"

test mapping-kinds-5 {a cell that is not in the library fails} -body {
    set path [mapping_test::stat foreign {{"modules": {"\\top": {"num_cells_by_type": {"sky130_fd_sc_hd__inv_1": 2, "$_AND_": 1, "sky130_fd_sc_hd__nand2_1": 3}}}}}]
    quince::mapping::cells $path top $mapping_test::cells
} -returnCodes error -result "the mapped top uses \$_AND_, which is not a cell of the library"

test mapping-kinds-6 {garbled statistics fail} -body {
    set path [mapping_test::stat garbled {{"modules": {"\\top": [1, }}}]
    quince::mapping::cells $path top $mapping_test::cells
} -returnCodes error -match glob -result "cannot read the statistics in *"

test mapping-kinds-7 {statistics without the top module fail} -body {
    set path [mapping_test::stat other {{"modules": {"\\other": {"num_cells_by_type": {"sky130_fd_sc_hd__inv_1": 2}}}}}]
    quince::mapping::cells $path top $mapping_test::cells
} -returnCodes error -match glob -result "the statistics in * give no cell counts for top"

test mapping-kinds-8 {missing statistics fail} -body {
    quince::mapping::cells [file join $mapping_test::scratch nothere.json] top $mapping_test::cells
} -returnCodes error -match glob -result "yosys wrote no statistics *"

test mapping-kinds-9 {a count that is not a positive whole number fails} -body {
    set path [mapping_test::stat zero {{"modules": {"\\top": {"num_cells_by_type": {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nand2_1": 0}}}}}]
    quince::mapping::cells $path top $mapping_test::cells
} -returnCodes error -result "the statistics give '0' cells of sky130_fd_sc_hd__nand2_1"

# reading the proof

test mapping-verdict-1 {a zero exit with the SAT success line and the script's last line passes} -body {
    quince::mapping::verdict 0 [mapping_test::log pass $mapping_test::success] compare2
} -result "equal to the RTL, SAT found no counterexample"

test mapping-verdict-2 {a nonzero exit is never a pass, whatever the log says} -body {
    quince::mapping::verdict 1 [mapping_test::log crash "$mapping_test::success\nERROR: something broke\n"] compare2
} -returnCodes error -match glob -result "the proof of compare2 is undecided: ERROR: something broke (log *)"

test mapping-verdict-3 {the success line without the script's last line fails} -body {
    quince::mapping::verdict 0 [mapping_test::log half "SAT proof finished - no model found: SUCCESS!\n"] compare2
} -returnCodes error -match glob -result "the proof of compare2 gave no verdict although yosys exited normally *"

test mapping-verdict-4 {the script's last line without the success line fails} -body {
    quince::mapping::verdict 0 [mapping_test::log other "prove.tcl: proved compare2\n"] compare2
} -returnCodes error -match glob -result "the proof of compare2 gave no verdict *"

test mapping-verdict-5 {a counterexample fails} -body {
    quince::mapping::verdict 1 [mapping_test::log counter "ERROR: Called with -verify and proof did fail!\nSAT proof finished - model found: FAIL!\n"] compare2
} -returnCodes error -match glob -result "the mapped compare2 differs from its RTL, SAT found a counterexample *"

test mapping-verdict-6 {a solver time-out is undecided, even with a zero exit and the script's last line} -body {
    quince::mapping::verdict 0 [mapping_test::log timeout "Interrupted SAT solver: TIMEOUT!\nprove.tcl: proved compare2\n"] compare2
} -returnCodes error -match glob -result "the proof of compare2 is undecided: the SAT solver timed out *"

test mapping-verdict-7 {an empty log fails} -body {
    quince::mapping::verdict 0 [mapping_test::log empty ""] compare2
} -returnCodes error -match glob -result "the proof of compare2 gave no verdict *"

test mapping-verdict-8 {a missing log fails} -body {
    quince::mapping::verdict 1 [file join $mapping_test::scratch nothere.log] compare2
} -returnCodes error -match glob -result "the proof of compare2 is undecided: no log was written *"

test mapping-verdict-9 {the last line of another top is not a pass} -body {
    quince::mapping::verdict 0 [mapping_test::log wrong_top "prove.tcl: proved compare\nSAT proof finished - no model found: SUCCESS!\n"] compare2
} -returnCodes error -match glob -result "the proof of compare2 gave no verdict *"

test mapping-prove-1 {prove.tcl refuses a design with a flop, and that is read as undecided} -body {
    set design [file join $mapping_test::scratch flop.v]
    quince::write_file $design "module flop (input clk, input d, output reg q);\n    always @(posedge clk) q <= d;\nendmodule\n"
    set models [file join $mapping_test::scratch flop_models.v]
    quince::write_file $models "\n"
    set log [file join $mapping_test::scratch flop_prove.log]
    set status [quince::mapping::yosys prove.tcl $log [list $design flop $design $models]]
    list [expr {$status != 0}] [catch {quince::mapping::verdict $status $log flop} message] \
        [string match "the proof of flop is undecided: ERROR: Assertion failed: selection is not empty:*" $message]
} -result {1 1 1}

test mapping-prove-2 {a mapped netlist with a cell that has no reference model is undecided} -body {
    set models [file join $mapping_test::scratch inverter_only.v]
    set logic [dict create cell sky130_fd_sc_hd__inv_1 inputs A outputs Y pins {Y {table {1 0} floating {0 0}}}]
    quince::write_file $models [quince::mapping::model $logic]
    set log [file join $mapping_test::scratch partial_prove.log]
    set status [quince::mapping::yosys prove.tcl $log \
        [list $mapping_test::design compare2 [file join $mapping_test::scratch good mapped.v] $models]]
    list [expr {$status != 0}] [catch {quince::mapping::verdict $status $log compare2} message] \
        [string match "the proof of compare2 is undecided: ERROR: Module `*sky130_fd_sc_hd__nand2_1' referenced in module `*compare2' in cell `*' is not part of the design.*" $message]
} -result {1 1 1}

# reference models

test mapping-model-1 {a NAND2 becomes its truth table, first input fastest} -body {
    quince::mapping::model [dict create cell nand inputs {A B} outputs Y pins {Y {table {1 1 1 0} floating {0 0 0 0}}}]
} -result "module nand (A, B, Y);\n    input A;\n    input B;\n    output Y;\n    wire \[3:0\] Y_table = 4'b0111;\n    assign Y = Y_table\[{B, A}\];\nendmodule\n"

test mapping-model-2 {an output that can float fails} -body {
    quince::mapping::model [dict create cell ebuf inputs {A TE_B} outputs Z pins {Z {table {0 1 0 0} floating {0 0 1 1}}}]
} -returnCodes error -result "ebuf: output Z can float, and the proof takes two-valued cells only"

test mapping-model-3 {a table of the wrong length fails} -body {
    quince::mapping::model [dict create cell nand inputs {A B} outputs Y pins {Y {table {1 1 1} floating {0 0 0}}}]
} -returnCodes error -result "nand: output Y has 3 rows for 2 inputs"

test mapping-model-4 {a cell without inputs drives a constant} -body {
    quince::mapping::model [dict create cell tie inputs {} outputs HI pins {HI {table 1 floating 0}}]
} -result "module tie (HI);\n    output HI;\n    assign HI = 1'b1;\nendmodule\n"

test mapping-model-5 {a name that Verilog cannot take plain fails} -body {
    quince::mapping::model [dict create cell {a/b} inputs A outputs Y pins {Y {table {1 0} floating {0 0}}}]
} -returnCodes error -result "a/b of a/b is not a plain Verilog name"

cleanupTests
