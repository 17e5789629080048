package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval scale_test {
    variable top [quince::root]
    variable scratch [file join $top build tests scale]
    file delete -force $scratch
    file mkdir $scratch
    variable rails [file join $top tests cases scale rails.spice]

    proc context {cell} {
        variable rails
        return [dict create cell $cell netlist $rails power {VPWR VPB} ground {VGND VNB}]
    }

    # an arc whose tables end at the given loads
    proc arc {args} {
        set tables {}
        foreach {name last} $args {
            dict set tables $name [dict create index_1 {0.01 1} index_2 [list 0.001 $last] values {{1 2} {3 4}}]
        }
        return [dict create related_pin A tables $tables]
    }

    # a group of a pin whose tables end at the given slews
    proc slews {pin args} {
        set tables {}
        foreach {name last} $args {
            dict set tables $name [dict create index_1 [list 0.01 $last] index_2 {0.001 0.1} values {{1 2} {3 4}}]
        }
        return [dict create related_pin $pin tables $tables]
    }

    # an arc whose tables hold the given entries
    proc entries {args} {
        set tables {}
        foreach {name values} $args {
            dict set tables $name [dict create index_1 {0.01 1} index_2 {0.001 0.1} values $values]
        }
        return [dict create related_pin A tables $tables]
    }
}

# rails of the written pins

test rails-1 {an output takes the rails its stage reaches} -body {
    quince::scale::pin_rails sky130A [scale_test::context good_buf] X output
} -result {related_power_pin VPWR related_ground_pin VGND}

test rails-2 {an output whose pull-up reaches only the n-well is refused} -body {
    quince::scale::pin_rails sky130A [scale_test::context well_buf] X output
} -returnCodes error -result {well_buf pin X reaches 0 primary_power rails in the netlist, not one (its stage reaches VPB)}

test rails-3 {an input takes the cell's primary rails} -body {
    quince::scale::pin_rails sky130A [scale_test::context well_buf] A input
} -result {related_power_pin VPWR related_ground_pin VGND}

test rails-4 {a cell without a primary ground port is refused} -body {
    quince::scale::pin_rails sky130A [dict replace [scale_test::context good_buf] ground VNB] A input
} -returnCodes error -result {good_buf pin A reaches 0 primary_ground rails in the netlist, not one (its stage reaches VNB)}

# max_capacitance is the largest load the tables were characterised at

test largest-load-1 {the larger last load wins, in either order} -body {
    list [quince::scale::largest_load [list [scale_test::arc cell_rise 0.5 cell_fall 0.7]]] \
        [quince::scale::largest_load [list [scale_test::arc cell_rise 0.7] [scale_test::arc cell_rise 0.5]]]
} -result {0.7 0.7}

test largest-load-2 {tables without a load index fail} -body {
    quince::scale::largest_load [list [dict create related_pin A tables {cell_rise {values {{1}}}}]]
} -returnCodes error -result {an output has no table with a load index}

# an input's max_transition is the least last slew of the tables that read it

test last-slew-1 {the smaller last slew of two arcs wins, in either order} -body {
    set short [scale_test::slews A cell_rise 1.5 cell_fall 1.5]
    set long [scale_test::slews A cell_rise 5 cell_fall 5]
    list [quince::scale::last_slew A [list $short $long]] [quince::scale::last_slew A [list $long $short]]
} -result {1.5 1.5}

test last-slew-2 {the smaller last slew of two tables of one arc wins, in either order} -body {
    list [quince::scale::last_slew A [list [scale_test::slews A cell_rise 1.5 rise_power 5]]] \
        [quince::scale::last_slew A [list [scale_test::slews A cell_rise 5 rise_power 1.5]]]
} -result {1.5 1.5}

test last-slew-3 {another pin's tables are not read} -body {
    set other [scale_test::slews B cell_rise 0.5]
    set own [scale_test::slews A cell_rise 1.5]
    list [quince::scale::last_slew A [list $other $own]] [quince::scale::last_slew A [list $own $other]]
} -result {1.5 1.5}

test last-slew-4 {a pin that no table reads fails} -body {
    quince::scale::last_slew A [list [scale_test::slews B cell_rise 1.5]]
} -returnCodes error -result {input A has no table that reads it}

test last-slew-5 {a table without a slew index fails} -body {
    quince::scale::last_slew A [list [dict create related_pin A tables {cell_rise {index_2 {0.001 0.1} values {{1 2}}}}]]
} -returnCodes error -result {input A: its cell_rise table has no slew index}

test last-slew-6 {a garbled last slew fails} -body {
    quince::scale::last_slew A [list [scale_test::slews A cell_rise 1.5x]]
} -returnCodes error -result {the last slew of A's cell_rise table is not a number: '1.5x'}

# an output's max_transition is the largest entry of its transition tables

test largest-transition-1 {the larger transition of two arcs wins, in either order} -body {
    set low [scale_test::entries rise_transition {{0.1 0.2} {0.3 0.4}}]
    set high [scale_test::entries rise_transition {{0.1 0.2} {0.3 0.9}}]
    list [quince::scale::largest_transition [list $low $high]] [quince::scale::largest_transition [list $high $low]]
} -result {0.9 0.9}

test largest-transition-2 {the larger of the rise and fall tables wins, in either order} -body {
    list [quince::scale::largest_transition [list [scale_test::entries rise_transition {{0.1 0.7}} fall_transition {{0.2 0.5}}]]] \
        [quince::scale::largest_transition [list [scale_test::entries rise_transition {{0.1 0.5}} fall_transition {{0.2 0.7}}]]]
} -result {0.7 0.7}

test largest-transition-3 {the largest entry wins wherever it lies in the table} -body {
    list [quince::scale::largest_transition [list [scale_test::entries fall_transition {{0.8 0.2} {0.3 0.4}}]]] \
        [quince::scale::largest_transition [list [scale_test::entries fall_transition {{0.1 0.2} {0.8 0.4}}]]]
} -result {0.8 0.8}

test largest-transition-4 {delay tables are not read} -body {
    quince::scale::largest_transition [list [scale_test::entries cell_rise {{3 4}} rise_transition {{0.1 0.2}}]]
} -result 0.2

test largest-transition-5 {an output without a transition table fails} -body {
    quince::scale::largest_transition [list [scale_test::entries cell_rise {{3 4}}]]
} -returnCodes error -result {an output has no transition table}

test largest-transition-6 {a transition table without values fails} -body {
    quince::scale::largest_transition [list [dict create related_pin A tables {fall_transition {index_1 {0.01 1}}}]]
} -returnCodes error -result {a fall_transition table of A has no values}

test largest-transition-7 {a garbled transition entry fails} -body {
    quince::scale::largest_transition [list [scale_test::entries rise_transition {{0.1 0.2} {0.3 nan}}]]
} -returnCodes error -result {a rise_transition entry of A is not a number: 'nan'}

# supplies and temperatures

test conditions-1 {numbers come back in one form} -body {
    quince::kits::conditions {1.80 1.6} {25.0 -40}
} -result {{1.8 1.6} {25 -40}}

test conditions-2 {a supply of zero is refused} -body {
    quince::kits::conditions {1.8 0} {25}
} -returnCodes error -result {supply 0 V is not above zero}

test conditions-3 {a negative supply is refused} -body {
    quince::kits::conditions {-1} {25}
} -returnCodes error -result {supply -1 V is not above zero}

test conditions-4 {the smallest positive supply passes the check} -body {
    quince::kits::conditions {1e-300} {25}
} -result {1e-300 25}

test conditions-5 {a supply given twice in two spellings is refused} -body {
    quince::kits::conditions {1.8 1.6 1.80} {25}
} -returnCodes error -result {supply 1.8 is given twice}

test conditions-6 {a temperature given twice is refused} -body {
    quince::kits::conditions {1.8} {25 125 25.0}
} -returnCodes error -result {temperature 25 is given twice}

test conditions-7 {a garbled temperature is refused} -body {
    quince::kits::conditions {1.8} {hot}
} -returnCodes error -result {temperature hot is not a number}

test conditions-8 {an empty list is refused} -body {
    quince::kits::conditions {} {25}
} -returnCodes error -result {no supply given}

test conditions-9 {units refuses a supply of zero before any run} -body {
    set before [dict get [quince::engine::statistics] processes]
    set code [catch {quince::command::units {-kit sky130A -vdd {0 1.8} -temp {25}}} message]
    list $code $message [expr {[dict get [quince::engine::statistics] processes] - $before}]
} -result {1 {supply 0 V is not above zero} 0}

# write failures before the first run

test writable-1 {scale refuses an output folder that is a file before a job is queued} -setup {
    # the command sets the engine's cache for this interpreter, which later test files share
    set saved_cache $quince::engine::cache
} -cleanup {
    quince::engine::configure -cache $saved_cache
} -body {
    set blocker [file join $scale_test::scratch blocker]
    quince::write_file $blocker "a file, not a folder\n"
    set before [dict get [quince::engine::statistics] processes]
    set code [catch {quince::command::scale [list -kit sky130A -cell sky130_fd_sc_hd__inv_1 -vdd 1.80 -temp 25 \
        -lib $blocker -cache [file join $scale_test::scratch cache]]} message]
    list $code [expr {$message eq "cannot write into $blocker/tt_025C_1v80, because $blocker is a file"}] [llength [split $message \n]] \
        [expr {[dict get [quince::engine::statistics] processes] - $before}]
} -result {1 1 1 0}

test writable-2 {a write under a file fails in one line} -body {
    set blocker [file join $scale_test::scratch blocker]
    quince::write_file $blocker "a file, not a folder\n"
    set code [catch {quince::write_file [file join $blocker x.lib] "library\n"} message]
    list $code [string match "cannot write $blocker/x.lib: *" $message] [llength [split $message \n]]
} -result {1 1 1}

test writable-3 {the check makes no folder} -body {
    set folder [file join $scale_test::scratch unmade corner]
    quince::writable $folder
    file exists [file dirname $folder]
} -result 0

# a failed scale and its corner folder

test scale-folder-1 {a scale that fails after its checks leaves no corner folder} -setup {
    set saved_cache $quince::engine::cache
} -cleanup {
    quince::engine::configure -cache $saved_cache
} -body {
    set lib [file join $scale_test::scratch failed-lib]
    catch {quince::command::scale [list -kit sky130A -cell sky130_fd_sc_hd__o211ai_1 -vdd 1.65 -temp 100 \
        -netlist [file join $scale_test::scratch absent.spice] -lib $lib -cache [file join $scale_test::scratch cache]]}
    file exists $lib
} -result 0

test scale-folder-2 {a scale that fails leaves the earlier file of its corner in place} -setup {
    set saved_cache $quince::engine::cache
} -cleanup {
    quince::engine::configure -cache $saved_cache
} -body {
    set lib [file join $scale_test::scratch earlier-lib]
    set good [file join $lib tt_100C_1v65 sky130_fd_sc_hd__o211ai_1.lib]
    quince::write_file $good "earlier good file\n"
    catch {quince::command::scale [list -kit sky130A -cell sky130_fd_sc_hd__o211ai_1 -vdd 1.65 -temp 100 \
        -netlist [file join $scale_test::scratch absent.spice] -lib $lib -cache [file join $scale_test::scratch cache]]}
    quince::read_file $good
} -result "earlier good file\n"

# sources

test sources-1 {a missing source is an error} -body {
    quince::sources {kits.tcl nothing_here.tcl}
} -returnCodes error -result "missing source [file join [quince::root] lib quince nothing_here.tcl]"

test sources-2 {every listed source exists} -body {
    llength [quince::sources]
} -result [expr {[llength $quince::sources] + 1}]

# Every file a note names has a rule or is a source: notes from a built
# copy of the project, then its build folder removed, and make -n lib.
test make-2 {make -n lib succeeds after the build folder is removed} -body {
    set copy [file join $scale_test::scratch copy]
    file delete -force $copy
    file mkdir $copy
    foreach name {Makefile bin lib decks magic} {
        file copy [file join $scale_test::top $name] $copy
    }
    file mkdir [file join $copy build extracted]
    set here [pwd]
    cd $copy
    set status [catch {
        foreach cell {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1} {
            set netlist [file join build extracted $cell.spice]
            if {![file exists [file join $scale_test::top $netlist]]} {
                quince::extract::cell sky130A $cell [file join $scale_test::top build]
            }
            file copy [file join $scale_test::top $netlist] $netlist
            set context [dict create kit sky130A netlist [file normalize $netlist] \
                models [quince::kits::models sky130A tt [file join $copy build]]]
            set target [file join out tt_025C_1v80 $cell.lib]
            quince::write_file $target "library\n"
            quince::write_file [file rootname $target].d [quince::scale::note $target $context]
        }
        file delete -force build
        exec make -n lib 2>@1
    } output]
    cd $here
    list $status [regexp {No rule to make target} $output]
} -result {0 0}

cleanupTests
namespace delete scale_test
