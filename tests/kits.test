package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval kits_test {
    variable top [quince::root]
    variable cases [file join $top tests cases kits]
    variable scratch [file join $top build tests kits]
    file delete -force $scratch
    file mkdir $scratch

    proc within {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance}
    }

    proc stages {chain} {
        lmap stage [dict get $chain stages] {
            list [format %.6g [dict get $stage k]] [format %.6g [dict get $stage wp]] \
                [format %.6g [dict get $stage wn]] [lmap length [dict get $stage l] {format %.6g $length}]
        }
    }

    proc sizes {chain} {
        lmap stage [dict get $chain stages] {format %.6g [dict get $stage k]}
    }

    proc failure {script} {
        list [catch {uplevel 1 $script} message] $message
    }

    # transistor count, types and width measure per gate net after shorts
    proc devices {kit cell path} {
        set circuit [quince::discover::netlist $kit $cell $path]
        set totals {}
        foreach device [dict get $circuit devices] {
            set key [list [dict get $device type] [dict get $device g]]
            if {![dict exists $totals $key]} {
                dict set totals $key 0.0
            }
            dict set totals $key [expr {[dict get $totals $key] + [dict get $device width]}]
        }
        set types [lsort [lmap device [dict get $circuit devices] {dict get $device type}]]
        set sorted {}
        foreach key [lsort [dict keys $totals]] {
            lappend sorted $key [format %.6g [dict get $totals $key]]
        }
        list [llength [dict get $circuit devices]] [lsort -unique $types] $sorted
    }

    proc quince_command {args} {
        variable top
        variable scratch
        set folder [file join $scratch command]
        file mkdir $folder
        set code [catch {exec sh -c "cd [list $folder] && [list [info nameofexecutable]] [list [file join $top bin quince]] $args" 2>@1} output]
        list $code [regsub {\nchild process exited abnormally$} $output {}]
    }

    # a command line as a shell reads it, for options that hold spaces
    proc quince_line {line} {
        variable top
        variable scratch
        set folder [file join $scratch command]
        file mkdir $folder
        set code [catch {exec sh -c "cd [list $folder] && [list [info nameofexecutable]] [list [file join $top bin quince]] $line" 2>@1} output]
        list $code [regsub {\nchild process exited abnormally$} $output {}]
    }

    # kit names and keys
    test kits-name-1 {an unknown kit fails listing the three kits} -body {
        quince::kits::get nokit
    } -returnCodes error -result {unknown kit nokit (known: sky130A, ihp-sg13g2, asap7)}
    test kits-name-2 {a key that a kit lacks fails naming kit and key} -body {
        quince::kits::get asap7 sections
    } -returnCodes error -result {kit asap7 has no sections}
    test kits-name-3 {signoff names, libraries, units and rails} -body {
        lmap kit [quince::kits::names] {
            lmap key {signoff library unit nand2 chains power ground width scale} {quince::kits::get $kit $key}
        }
    } -result {{sky130hd sky130_fd_sc_hd sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_8 {VPWR VPB KAPWR} {VGND VNB} w 1e-6} {ihp-sg13g2 sg13g2_stdcell sg13g2_inv_1 sg13g2_nand2_1 sg13g2_buf_16 VDD VSS w 1} {asap7 asap7sc7p5t INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R BUFx12f_ASAP7_75t_R VDD VSS nfin 1}}
    test kits-name-4 {every kit file of the table is on this machine} -body {
        set missing {}
        foreach kit [quince::kits::names] {
            set entry [quince::kits::get $kit]
            foreach key {spice cdl gds lef magicrc models osdi spiceinit} {
                if {[dict exists $entry $key] && [catch {quince::kits::path $kit $key} message]} {
                    lappend missing $message
                }
            }
            set processes [dict get $entry [expr {[dict exists $entry model_files] ? "model_files" : "sections"}]]
            foreach process [dict keys $processes] {
                if {[catch {quince::kits::model_file $kit $process} message]} {
                    lappend missing $message
                }
            }
        }
        set missing
    } -result {}
    test kits-name-5 {model files by process} -body {
        list [file tail [quince::kits::model_file asap7 tt]] [file tail [quince::kits::model_file asap7 ff]] \
            [file tail [quince::kits::model_file ihp-sg13g2 slow]] [file tail [quince::kits::model_file sky130A tt]] \
            [file tail [quince::kits::path asap7 osdi]] [file tail [quince::kits::path ihp-sg13g2 spiceinit]]
    } -result {7nm_TT.pm 7nm_FF.pm cornerMOSlv.lib sky130.lib.spice bsimcmg.osdi .spiceinit}
    test kits-name-6 {a process that a kit lacks fails listing its own} -body {
        list [failure {quince::kits::model_file asap7 typ}] [failure {quince::kits::model_file ihp-sg13g2 tt}]
    } -result {{1 {kit asap7 has no process typ (known: tt, ss, ff)}} {1 {kit ihp-sg13g2 has no process tt (known: typ, slow, fast)}}}

    # corner names
    test kits-corner-1 {nominal corners in each kit's own pattern} -body {
        lmap kit [quince::kits::names] {quince::kits::nominal $kit}
    } -result {tt_025C_1v80 typ_1p20V_25C tt_0p70V_25C}
    test kits-corner-2 {scaled corners of sky130A} -body {
        list [quince::kits::corner_name sky130A tt 1.80 25] [quince::kits::corner_name sky130A tt 1.75 -10]
    } -result {tt_025C_1v80 tt_n10C_1v75}
    test kits-corner-3 {scaled corners of ihp-sg13g2} -body {
        list [quince::kits::corner_name ihp-sg13g2 typ 1.2 25] [quince::kits::corner_name ihp-sg13g2 typ 1.11 100] \
            [quince::kits::corner_name ihp-sg13g2 typ 1.29 -10]
    } -result {typ_1p20V_25C typ_1p11V_100C typ_1p29V_m10C}
    test kits-corner-4 {scaled corners of asap7} -body {
        list [quince::kits::corner_name asap7 tt 0.70 25] [quince::kits::corner_name asap7 tt 0.63 110] \
            [quince::kits::corner_name asap7 tt 0.74 -10]
    } -result {tt_0p70V_25C tt_0p63V_110C tt_0p74V_m10C}
    test kits-corner-5 {zero and one degree below it, each side of the sign} -body {
        lmap kit [quince::kits::names] {
            list [quince::kits::corner_name $kit x 1 0] [quince::kits::corner_name $kit x 1 -1]
        }
    } -result {{x_000C_1v00 x_n01C_1v00} {x_1p00V_0C x_1p00V_m1C} {x_1p00V_0C x_1p00V_m1C}}
    test kits-corner-6 {a temperature that is not a whole degree fails} -body {
        quince::kits::corner_name ihp-sg13g2 typ 1.2 25.5
    } -returnCodes error -result {temperature 25.5 is not a whole number of degrees}
    test kits-corner-7 {a supply spelled the kit's way is not a number} -body {
        quince::kits::corner_name asap7 tt 0p70 25
    } -returnCodes error -result {supply and temperature must be numbers: 0p70, 25}
    test kits-corner-8 {a supply with a third decimal fails} -body {
        list [failure {quince::kits::corner_name asap7 tt 0.705 25}] [failure {quince::kits::corner_name sky130A tt 1.801 25}]
    } -result {{1 {supply 0.705 V has more than two decimals}} {1 {supply 1.801 V has more than two decimals}}}
    test kits-corner-9 {a supply within 1e-9 V of two decimals is taken and one 2e-9 V off is not} -body {
        list [quince::kits::corner_name asap7 tt 0.7000000005 25] [quince::kits::corner_name ihp-sg13g2 typ 1.080 125] \
            [failure {quince::kits::corner_name asap7 tt 0.700000002 25}]
    } -result {tt_0p70V_25C typ_1p08V_125C {1 {supply 0.700000002 V has more than two decimals}}}
    test kits-corner-10 {a kit name the table lacks fails before the pattern} -body {
        quince::kits::corner_name nokit tt 1.8 25
    } -returnCodes error -match glob -result {unknown kit nokit (known: *)}

    # shipped Liberty
    test kits-shipped-1 {every shipped corner's files exist} -body {
        lmap kit [quince::kits::names] {
            lmap corner [quince::kits::get $kit shipped] {llength [quince::kits::liberty_files $kit $corner]}
        }
    } -result {{1 1 1} {1 1 1} {4 4 4}}
    test kits-shipped-2 {each shipped corner's name matches its file's nominal conditions} -body {
        set result {}
        foreach kit [quince::kits::names] {
            foreach corner [quince::kits::get $kit shipped] {
                set header [quince::liberty::header [quince::liberty::read [lindex [quince::kits::liberty_files $kit $corner] 0]]]
                set process [lindex [split $corner _] 0]
                set name [quince::kits::corner_name $kit $process [dict get $header nom_voltage] [dict get $header nom_temperature]]
                if {$name ne $corner} {
                    lappend result "$corner reads as $name"
                }
            }
        }
        set result
    } -result {}
    test kits-shipped-3 {the first-release cells at the nominal corner} -body {
        set result {}
        foreach {kit cell} {
            sky130A sky130_fd_sc_hd__buf_8 sky130A sky130_fd_sc_hd__a221oi_1 sky130A sky130_fd_sc_hd__ebufn_2
            sky130A sky130_fd_sc_hd__inv_1 sky130A sky130_fd_sc_hd__nand2_1
            ihp-sg13g2 sg13g2_buf_16 ihp-sg13g2 sg13g2_mux2_1 ihp-sg13g2 sg13g2_inv_1 ihp-sg13g2 sg13g2_nand2_1
            asap7 BUFx12f_ASAP7_75t_R asap7 INVx1_ASAP7_75t_R asap7 NAND2xp33_ASAP7_75t_R
        } {
            set path [quince::kits::cell_liberty $kit [quince::kits::nominal $kit] $cell]
            set outputs {}
            dict for {pin entry} [quince::liberty::cell_logic [quince::liberty::read $path] $cell] {
                if {[dict get $entry direction] eq "output"} {
                    lappend outputs $pin [dict get $entry function]
                }
            }
            lappend result [list $cell [file tail $path] $outputs]
        }
        join $result \n
    } -result {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__tt_025C_1v80.lib {X (A)}
sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__tt_025C_1v80.lib {Y {(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)}}
sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__tt_025C_1v80.lib {Z (A)}
sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__tt_025C_1v80.lib {Y (!A)}
sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__tt_025C_1v80.lib {Y {(!A) | (!B)}}
sg13g2_buf_16 sg13g2_stdcell_typ_1p20V_25C.lib {X A}
sg13g2_mux2_1 sg13g2_stdcell_typ_1p20V_25C.lib {X (!S*A0)+(S*A1)}
sg13g2_inv_1 sg13g2_stdcell_typ_1p20V_25C.lib {Y !(A)}
sg13g2_nand2_1 sg13g2_stdcell_typ_1p20V_25C.lib {Y !(A*B)}
BUFx12f_ASAP7_75t_R asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz {Y A}
INVx1_ASAP7_75t_R asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz {Y !A}
NAND2xp33_ASAP7_75t_R asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz {Y {(!A) + (!B)}}}
    test kits-shipped-4 {a cell in none of the corner's files fails} -body {
        list [failure {quince::kits::cell_liberty asap7 tt_0p70V_25C NOCELLx1_ASAP7_75t_R}] \
            [failure {quince::kits::cell_liberty ihp-sg13g2 typ_1p20V_25C sg13g2_nocell_1}]
    } -result {{1 {no shipped Liberty of kit asap7 holds NOCELLx1_ASAP7_75t_R at tt_0p70V_25C}} {1 {no shipped Liberty of kit ihp-sg13g2 holds sg13g2_nocell_1 at typ_1p20V_25C}}}
    test kits-shipped-5 {the one-file lookup serves sky130A and ihp-sg13g2 and refuses asap7} -body {
        list [file tail [quince::kits::liberty sky130A ss_100C_1v60]] [file tail [quince::kits::liberty ihp-sg13g2 fast_1p32V_m40C]] \
            [failure {quince::kits::liberty asap7 ss_0p63V_100C}]
    } -result {sky130_fd_sc_hd__ss_100C_1v60.lib sg13g2_stdcell_fast_1p32V_m40C.lib {1 {kit asap7 ships ss_0p63V_100C in 4 Liberty files, so a cell's file is found by cell_liberty}}}
    test kits-shipped-6 {a corner that the kit does not ship fails} -body {
        quince::kits::liberty_files ihp-sg13g2 typ_1p50V_25C
    } -returnCodes error -result {kit ihp-sg13g2 ships no Liberty at typ_1p50V_25C (shipped: typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C)}
    test kits-shipped-7 {asap7's Liberty needs FLOW_HOME} -setup {
        set saved $::env(FLOW_HOME)
        unset ::env(FLOW_HOME)
    } -body {
        quince::kits::liberty_files asap7 tt_0p70V_25C
    } -cleanup {
        set ::env(FLOW_HOME) $saved
    } -returnCodes error -result {FLOW_HOME is not set}
    test kits-shipped-8 {paths under FLOW_HOME are written from it} -body {
        quince::display_path [lindex [quince::kits::liberty_files asap7 ff_0p77V_0C] 0]
    } -result {$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz}

    # a made-up kit whose corner holds one cell twice
    variable table_before $quince::kits::table
    variable flow_before $::env(FLOW_HOME)
    proc twice_kit {} {
        variable cases
        dict set quince::kits::table twice [dict create flow_keys liberty shipped tt \
            liberty {liberty/first_%s.lib liberty/second_%s.lib}]
        set ::env(FLOW_HOME) $cases
    }
    proc restore {} {
        variable table_before
        variable flow_before
        set quince::kits::table $table_before
        set ::env(FLOW_HOME) $flow_before
    }
    test kits-shipped-9 {a cell in one of two files is found in it} -setup twice_kit -body {
        file tail [quince::kits::cell_liberty twice tt made_up_buf]
    } -cleanup restore -result {second_tt.lib}
    test kits-shipped-10 {a cell in both files fails naming both} -setup twice_kit -body {
        quince::kits::cell_liberty twice tt made_up_inv
    } -cleanup restore -result "made_up_inv is in 2 shipped Liberty files of kit twice at tt: $cases/liberty/first_tt.lib, $cases/liberty/second_tt.lib" \
        -returnCodes error

    # chains by equation (5)
    test kits-chain-1 {sg13g2_buf_16 from the kit's SPICE: W is the total width} -body {
        set chain [quince::discover::chain ihp-sg13g2 sg13g2_buf_16]
        list [dict get $chain n] [stages $chain] [within [dict get $chain f] 2.67 0.005] \
            [within [dict get $chain f] [expr {8.0 / 3}] 1e-9] [dict get $chain input] [dict get $chain output] [dict get $chain lengths]
    } -result {2 {{6 6.72 4.44 0.13} {16 17.92 11.84 0.13}} 1 1 A X equal}
    test kits-chain-2 {sg13g2_buf_16 from the kit's CDL} -body {
        set chain [quince::discover::chain ihp-sg13g2 sg13g2_buf_16 [quince::kits::path ihp-sg13g2 cdl]]
        list [dict get $chain n] [stages $chain] [within [dict get $chain f] [expr {8.0 / 3}] 1e-9] \
            [dict get $chain input] [dict get $chain output]
    } -result {2 {{6 6.72 4.44 0.13} {16 17.92 11.84 0.13}} 1 A X}
    test kits-chain-3 {BUFx12f_ASAP7_75t_R from the kit's parasitic SPICE, by nfin} -body {
        set chain [quince::discover::chain asap7 BUFx12f_ASAP7_75t_R]
        list [dict get $chain n] [stages $chain] [format %.6g [dict get $chain f]] \
            [dict get $chain input] [dict get $chain output] [dict get $chain lengths]
    } -result {2 {{4 12 12 0.02} {12 36 36 0.02}} 3 A Y equal}
    test kits-chain-4 {BUFx12f_ASAP7_75t_R from the CDL has the same stages} -body {
        set spice [quince::discover::chain asap7 BUFx12f_ASAP7_75t_R]
        set cdl [quince::discover::chain asap7 BUFx12f_ASAP7_75t_R [quince::kits::path asap7 cdl]]
        list [stages $cdl] [expr {[stages $cdl] eq [stages $spice]}] [dict get $cdl input] [dict get $cdl output] \
            [format %.6g [dict get $cdl f]]
    } -result {{{4 12 12 0.02} {12 36 36 0.02}} 1 A Y 3}
    test kits-chain-5 {each unit inverter is one stage of size 1 in SPICE and CDL} -body {
        lmap kit {ihp-sg13g2 asap7} {
            set unit [quince::kits::get $kit unit]
            lmap key {spice cdl} {sizes [quince::discover::chain $kit $unit [quince::kits::path $kit $key]]}
        }
    } -result {{1 1} {1 1}}
    test kits-chain-6 {the NAND2 and mux cells are not chains} -body {
        list [quince::discover::chain ihp-sg13g2 sg13g2_nand2_1] [quince::discover::chain ihp-sg13g2 sg13g2_mux2_1] \
            [quince::discover::chain asap7 NAND2xp33_ASAP7_75t_R] \
            [quince::discover::chain asap7 NAND2xp33_ASAP7_75t_R [quince::kits::path asap7 cdl]]
    } -result {{} {} {} {}}
    test kits-chain-7 {the .sp and CDL port orders differ} -body {
        lmap key {spice cdl} {dict get [quince::spice::subckt [quince::kits::path asap7 $key] INVx1_ASAP7_75t_R asap7] ports}
    } -result {{VSS VDD A Y} {A VDD VSS Y}}

    # models by kit
    test kits-models-1 {every model of each kit's netlists is claimed by that kit alone} -body {
        set rules [quince::spice::classifier ""]
        set result {}
        foreach kit {ihp-sg13g2 asap7} {
            foreach key {spice cdl} {
                set models {}
                dict for {name cell} [quince::spice::read [quince::kits::path $kit $key] $kit] {
                    foreach device [dict get $cell devices] {
                        dict set models [dict get $device model] 1
                    }
                    foreach diode [dict get $cell diodes] {
                        dict set models [dict get $diode model] 1
                    }
                }
                foreach model [lsort [dict keys $models]] {
                    set owners {}
                    foreach {pattern kind owner} $rules {
                        if {[string match -nocase $pattern $model]} {
                            lappend owners $owner
                        }
                    }
                    lappend result $kit $key $model [lsort -unique $owners]
                }
            }
        }
        set result
    } -result {ihp-sg13g2 spice dantenna ihp-sg13g2 ihp-sg13g2 spice dpantenna ihp-sg13g2 ihp-sg13g2 spice sg13_lv_nmos ihp-sg13g2 ihp-sg13g2 spice sg13_lv_pmos ihp-sg13g2 ihp-sg13g2 cdl dantenna ihp-sg13g2 ihp-sg13g2 cdl dpantenna ihp-sg13g2 ihp-sg13g2 cdl sg13_lv_nmos ihp-sg13g2 ihp-sg13g2 cdl sg13_lv_pmos ihp-sg13g2 asap7 spice nmos_rvt asap7 asap7 spice pmos_rvt asap7 asap7 cdl nmos_rvt asap7 asap7 cdl pmos_rvt asap7}
    test kits-models-2 {a netlist read without a kit classifies by every kit's patterns} -body {
        set cell [quince::spice::subckt [quince::kits::path ihp-sg13g2 cdl] sg13g2_buf_16]
        lmap device [dict get $cell devices] {list [dict get $device name] [dict get $device type] [format %.6g [dict get $device width]]}
    } -result {{MN0 nmos 4.44} {MN1 nmos 11.84} {MP1 pmos 17.92} {MP0 pmos 6.72}}

    test kits-models-3 {a model that two kits claim fails when no kit is named} -setup {
        dict set quince::kits::table claims [dict create nmos sg13_lv_nmos]
    } -body {
        quince::spice::read $cases/ihp_rails.spice
    } -cleanup restore -returnCodes error \
        -result "$cases/ihp_rails.spice:3: model sg13_lv_nmos matches the kit table as nmos claims, nmos ihp-sg13g2 (name the kit)"

    # faults in each new kit's netlists
    test kits-fault-1 {a cell missing from the ihp-sg13g2 netlist fails} -body {
        quince::discover::chain ihp-sg13g2 sg13g2_buf_99
    } -returnCodes error -result "no subcircuit sg13g2_buf_99 in [quince::kits::path ihp-sg13g2 spice]"
    test kits-fault-2 {a cell missing from the asap7 netlist fails} -body {
        quince::discover::chain asap7 BUFx99_ASAP7_75t_R [quince::kits::path asap7 cdl]
    } -returnCodes error -result "no subcircuit BUFx99_ASAP7_75t_R in [quince::kits::path asap7 cdl]"
    test kits-fault-3 {a .subckt line with a port twice fails with file and line} -body {
        quince::discover::chain ihp-sg13g2 sg13g2_inv_1 $cases/ihp_garbled.spice
    } -returnCodes error -result "$cases/ihp_garbled.spice:2: port Y appears twice in .subckt sg13g2_inv_1"
    test kits-fault-4 {an M card without its bulk fails with file and line} -body {
        quince::discover::chain asap7 INVx1_ASAP7_75t_R $cases/asap7_garbled.spice
    } -returnCodes error -result "$cases/asap7_garbled.spice:3: M0 needs four nets (d g s b) and a model"
    test kits-fault-5 {an ihp-sg13g2 cell without a VSS port fails} -body {
        quince::discover::chain ihp-sg13g2 sg13g2_inv_1 $cases/ihp_rails.spice
    } -returnCodes error -result {sg13g2_inv_1 has no ground port (kit ihp-sg13g2 names VSS)}
    test kits-fault-6 {an asap7 cell without a VDD port fails} -body {
        quince::discover::chain asap7 INVx1_ASAP7_75t_R $cases/asap7_rails.spice
    } -returnCodes error -result {INVx1_ASAP7_75t_R has no power port (kit asap7 names VDD)}
    test kits-fault-7 {an asap7 transistor without nfin fails} -body {
        quince::discover::chain asap7 INVx1_ASAP7_75t_R $cases/asap7_nfin.spice
    } -returnCodes error -result "$cases/asap7_nfin.spice:4: transistor M1 has no nfin"

    # netlists prepared for ngspice
    test kits-prepare-1 {the asap7 copy holds the same transistors as the kit's .sp} -body {
        set result {}
        foreach cell {BUFx12f_ASAP7_75t_R INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R} {
            set copy [quince::kits::prepare asap7 $cell [file join $scratch build]]
            set kit [devices asap7 $cell [quince::kits::path asap7 spice]]
            set prepared [devices asap7 $cell $copy]
            lappend result $cell [lrange $kit 0 1] [expr {$kit eq $prepared}]
        }
        set result
    } -result {BUFx12f_ASAP7_75t_R {32 {nmos pmos}} 1 INVx1_ASAP7_75t_R {2 {nmos pmos}} 1 NAND2xp33_ASAP7_75t_R {4 {nmos pmos}} 1}
    test kits-prepare-2 {nfin totals per gate net of BUFx12f after the parasitic shorts} -body {
        lindex [devices asap7 BUFx12f_ASAP7_75t_R [quince::kits::prepare asap7 BUFx12f_ASAP7_75t_R [file join $scratch build]]] 2
    } -result {{nmos A} 12 {nmos N_M10_g} 36 {pmos A} 12 {pmos N_M10_g} 36}
    test kits-prepare-3 {the copy has N cards without W, and the .sp port order} -body {
        set copy [quince::kits::prepare asap7 INVx1_ASAP7_75t_R [file join $scratch build]]
        set lines [split [string trim [quince::read_file $copy]] \n]
        set cards [lsearch -all -inline -regexp $lines {^[MmNn]}]
        list [file tail [file dirname $copy]] [llength $cards] [llength [lsearch -all -regexp $cards {^N}]] \
            [llength [lsearch -all -regexp -nocase $lines {\sw=}]] [lsearch -inline $lines {.subckt INVx1*}] \
            [llength [lsearch -all $lines {.subckt *}]]
    } -result {asap7 2 2 0 {.subckt INVx1_ASAP7_75t_R VSS VDD A Y} 3}
    test kits-prepare-4 {the copy reads back with its subcircuits before the cell} -body {
        set copy [quince::kits::prepare asap7 INVx1_ASAP7_75t_R [file join $scratch build]]
        set cells [quince::spice::read $copy asap7]
        list [dict keys $cells] [lmap device [dict get $cells INVx1_ASAP7_75t_R devices] {
            list [dict get $device name] [dict get $device model] [dict get $device params]
        }]
    } -result {{PM_INVx1_ASAP7_75t_R%A PM_INVx1_ASAP7_75t_R%Y INVx1_ASAP7_75t_R} {{N0 nmos_rvt {l 2e-08 nfin 3}} {N1 pmos_rvt {l 2e-08 nfin 3}}}}
    test kits-prepare-5 {ihp-sg13g2 cells need no copy} -body {
        expr {[quince::kits::prepare ihp-sg13g2 sg13g2_inv_1 [file join $scratch build]] eq [quince::kits::path ihp-sg13g2 spice]}
    } -result 1
    test kits-prepare-6 {a cell missing from the asap7 netlist is not prepared} -body {
        quince::kits::prepare asap7 BUFx99_ASAP7_75t_R [file join $scratch build]
    } -returnCodes error -result "no subcircuit BUFx99_ASAP7_75t_R in [quince::kits::path asap7 spice]"

    # simulation keys
    test kits-simulation-1 {sky130A has every simulation key} -body {
        dict keys [quince::kits::simulation sky130A]
    } -result {window_ohm step_ohm unit_gate settle_floor stack_hold}
    test kits-simulation-2 {the new kits are refused where a key is asked for} -body {
        list [failure {quince::kits::simulation ihp-sg13g2}] [failure {quince::kits::models asap7 tt $scratch}] \
            [failure {quince::kits::section ihp-sg13g2 typ}]
    } -result {{1 {kit ihp-sg13g2 is not simulated yet (pending row quince:kit:ihp-sg13g2)}} {1 {kit asap7 is not simulated yet (pending row quince:kit:asap7)}} {1 {kit ihp-sg13g2 is not simulated yet (pending row quince:kit:ihp-sg13g2)}}}
    test kits-simulation-3 {the unit benches of both new kits stop in one line before any run} -body {
        list [quince_command units -kit ihp-sg13g2 -vdd 1.2 -temp 25] [quince_command units -kit asap7 -vdd 0.7 -temp 25] \
            [glob -nocomplain -directory [file join $scratch command] -tails *]
    } -result {{1 {quince: kit ihp-sg13g2 is not simulated yet (pending row quince:kit:ihp-sg13g2)}} {1 {quince: kit asap7 is not simulated yet (pending row quince:kit:asap7)}} {}}

    # refusal of the kits that are not simulated yet, before any folder or netlist
    test kits-refuse-1 {an unknown kit is still refused as unknown} -body {
        quince_command units -kit nokit -vdd 1.2 -temp 25
    } -result {1 {quince: unknown kit nokit (known: sky130A, ihp-sg13g2, asap7)}}
    test kits-refuse-2 {units refuses ihp-sg13g2 and names its pending row} -body {
        quince_line {units -kit ihp-sg13g2 -vdd "1.08 1.2 1.32" -temp "-40 25 125"}
    } -result {1 {quince: kit ihp-sg13g2 is not simulated yet (pending row quince:kit:ihp-sg13g2)}}
    test kits-refuse-3 {units refuses asap7 and names its pending row} -body {
        quince_line {units -kit asap7 -vdd "0.63 0.7 0.77" -temp "0 25 100"}
    } -result {1 {quince: kit asap7 is not simulated yet (pending row quince:kit:asap7)}}
    test kits-refuse-4 {scale refuses ihp-sg13g2 and names its pending row} -body {
        quince_command scale -kit ihp-sg13g2 -cell sg13g2_buf_16 -vdd 1.11 -temp 100 -lib refused-ihp
    } -result {1 {quince: kit ihp-sg13g2 is not simulated yet (pending row quince:kit:ihp-sg13g2)}}
    test kits-refuse-5 {scale refuses asap7 and names its pending row} -body {
        quince_command scale -kit asap7 -cell BUFx12f_ASAP7_75t_R -vdd 0.63 -temp 110 -lib refused-asap7
    } -result {1 {quince: kit asap7 is not simulated yet (pending row quince:kit:asap7)}}
    test kits-refuse-6 {a refused scale of ihp-sg13g2 makes no -lib folder} -body {
        quince_command scale -kit ihp-sg13g2 -cell sg13g2_buf_16 -vdd 1.11 -temp 100 -lib refused-ihp
        file exists [file join $scratch command refused-ihp]
    } -result 0
    test kits-refuse-7 {a refused scale of asap7 makes no -lib folder} -body {
        quince_command scale -kit asap7 -cell BUFx12f_ASAP7_75t_R -vdd 0.63 -temp 110 -lib refused-asap7
        file exists [file join $scratch command refused-asap7]
    } -result 0
    test kits-refuse-8 {a refused scale of asap7 prepares no netlist} -body {
        quince_command scale -kit asap7 -cell BUFx12f_ASAP7_75t_R -vdd 0.63 -temp 110 -lib refused-asap7
        file exists [file join $scratch command build]
    } -result 0
    test kits-refuse-9 {sky130A is simulated} -body {
        quince::kits::simulated sky130A
    } -result {}
    foreach {number command arguments} {
        10 refine {-cell sg13g2_buf_16}
        11 prove {}
        12 grids {-cells sg13g2_buf_16}
        13 inversion {}
        14 gates {-corner typ_1p11V_100C -lib refused}
        15 report {-signoff report.json -parts parts.tsv}
        16 bench {-cell sg13g2_buf_16}
    } {
        test kits-refuse-$number "$command refuses ihp-sg13g2 and names its pending row" -body {
            catch {quince::command::$command [concat -kit ihp-sg13g2 $arguments]} message
            set message
        } -result {kit ihp-sg13g2 is not simulated yet (pending row quince:kit:ihp-sg13g2)}
    }
    test kits-refuse-17 {discovery of a kit that is not simulated still runs} -body {
        dict get [quince::command::discover {-kit asap7 -cell INVx1_ASAP7_75t_R -format tcl}] chain output
    } -result Y

    file delete -force $scratch
}
cleanupTests
