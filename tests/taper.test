package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

# Energy Optimization of Tapered Buffers, section 5, Tables 1 and 2
namespace eval taper_test {
    variable wpower 15000.0
    variable wp 1.2
    variable wn 0.4
    variable vdd 3.6
    variable qi 12.25e-15
    variable qe1 9.72e-15
    variable kte 64.83e-3
    variable tfre1 40.2e-12
    variable a [expr {$wpower / ($wp + $wn)}]
}

test taper-1 {equation (10) gives the paper's optimum stage count} -body {
    set n [quince::taper::optimum_stages $taper_test::a $taper_test::vdd $taper_test::qi \
        $taper_test::qe1 $taper_test::kte $taper_test::tfre1]
    expr {abs($n - 3.172) <= 0.001}
} -result 1

test taper-2 {f at the rounded optimum is the paper's 21.08} -body {
    set f [quince::taper::ratio_at $taper_test::a 3]
    list [expr {abs($f - 21.086) <= 0.01}] [format %.3f $f]
} -result {1 21.086}

test taper-3 {f is 96.8 at two stages and 9.84 at four} -body {
    set two [quince::taper::ratio_at $taper_test::a 2]
    set four [quince::taper::ratio_at $taper_test::a 4]
    list [expr {abs($two - 96.8) <= 0.05}] [expr {abs($four - 9.84) <= 0.01}]
} -result {1 1}

test taper-4 {equation (3) equals the sum of equation (1) over the stages} -body {
    set f [quince::taper::ratio_at $taper_test::a 3]
    set closed [quince::taper::paper_energy $taper_test::vdd $f 3 $taper_test::qi $taper_test::qe1]
    set sum 0.0
    foreach i {1 2 3} {
        set sum [expr {$sum + [quince::taper::paper_stage_charge $f $i $taper_test::qi $taper_test::qe1]}]
    }
    expr {abs($closed - $taper_test::vdd * $sum) < 1e-6 * $closed}
} -result 1

# f = 21.086, (f^3 - 1)/(f - 1) = 9374 / 20.086 = 466.69,
# Qi + f Qe1 = 12.25 + 204.96 = 217.21 fC, so E = 3.6 V x 101.37 pC = 364.9 pJ
test taper-5 {the 3-stage chain energy by equation (3) against the figures worked above} -body {
    set f [quince::taper::ratio_at $taper_test::a 3]
    set energy [quince::taper::paper_energy $taper_test::vdd $f 3 $taper_test::qi $taper_test::qe1]
    format %.1f [expr {$energy * 1e12}]
} -result 364.9

# Section 5's design: a = 15000 / (1.2 + 0.4) = 9375 by equation (5), n = 3,
# f = 9375^(1/3) = 21.0858, f^2 = 444.612, f^3 = 9375. Equation (3):
#   (f^3 - 1) / (f - 1) = 9374 / 20.0858 = 466.698
#   Qi + f Qe1 = 12.25 + 21.0858 x 9.72 = 12.25 + 204.954 = 217.204 fC
#   charge = 217.204 x 466.698 = 101368.6 fC
# The stages of equation (1) add up to the same charge:
#   Qi + f Qe1 = 217.204, f Qi + f^2 Qe1 = 258.301 + 4321.625 = 4579.927,
#   f^2 Qi + f^3 Qe1 = 5446.493 + 91125.000 = 96571.493, sum 101368.624 fC
# E = 3.6 V x 101368.624 fC = 364927.0 fJ
test taper-11 {the 3-stage chain energy of the paper's design example by equation (3), in fJ} -body {
    set f [quince::taper::ratio_at $taper_test::a 3]
    set energy [quince::taper::paper_energy $taper_test::vdd $f 3 $taper_test::qi $taper_test::qe1]
    list [format %.4f $taper_test::a] [expr {abs($energy * 1e15 - 364927.0) <= 0.5}]
} -result {9375.0000 1}

test taper-6 {chain energy over sizes agrees with equation (3) on the paper's chain} -body {
    set f [quince::taper::ratio_at $taper_test::a 3]
    set sizes [list 1.0 $f [expr {$f * $f}]]
    set general [quince::taper::chain_energy $taper_test::vdd $sizes [expr {$f ** 3}] $taper_test::qi $taper_test::qe1]
    set closed [quince::taper::paper_energy $taper_test::vdd $f 3 $taper_test::qi $taper_test::qe1]
    expr {abs($general - $closed) < 1e-9 * $closed}
} -result 1

test taper-7 {equation (7) per stage} -body {
    quince::taper::transition 47.6 40.2 2.0
} -result 128.0

test taper-8 {equation (10) refuses a ratio of one or below} -body {
    quince::taper::optimum_stages 1.0 3.6 1e-15 1e-15 1e-3 1e-12
} -returnCodes error -result "equation (10) needs a > 1 and positive Kte and tfre1"

test taper-9 {a chain has a whole number of stages} -body {
    quince::taper::ratio_at 100 2.5
} -returnCodes error -result "a chain has a whole number of stages, not 2.5"

test taper-10 {the load effort needs a positive Qe1} -body {
    quince::taper::load_effort 1e-12 1.8 8 0
} -returnCodes error -result "load effort needs a positive Qe1 and stage size, not 0 and 8"


test effort-qg-1 {the model's load effort divides by Qg} -body {
    expr {[quince::taper::load_effort_qg 20e-15 1.65 8 4.36e-15] == 20e-15 * 1.65 / (8 * 4.36e-15)}
} -result 1

test effort-qg-2 {no load is effort zero, a load just below zero fails} -body {
    list [quince::taper::load_effort_qg 0 1.65 8 4.36e-15] \
        [catch {quince::taper::load_effort_qg -1e-18 1.65 8 4.36e-15} message] $message
} -result {0.0 1 {load must not be negative, not -1e-18}}

test effort-qg-3 {a Qg of zero fails} -body {
    quince::taper::load_effort_qg 20e-15 1.65 8 0
} -returnCodes error -result "load effort needs a positive Qg, stage size and vdd, not 0, 8 and 1.65"

# effort lookup

namespace eval taper_test {
    variable efforts {0 1 4 16 64 256}
    variable table {
        axis {0.01 0.1 0.5}
        transition {
            {1 2 5 14 50 190}
            {3 4 8 18 57 201}
            {7 9 13 25 66 230}
        }
        delay {
            {11 12 15 24 60 200}
            {13 14 18 28 67 211}
            {17 19 23 35 76 240}
        }
        charge {
            {0.5 1.5 4.5 16.5 64.5 256.5}
            {0.6 1.6 4.6 16.6 64.6 256.6}
            {0.7 1.7 4.7 16.7 64.7 256.7}
        }
    }

    proc lookup {quantity x h} {
        variable table
        variable efforts
        quince::taper::lookup $table $quantity $x $h $efforts
    }

    proc near {a b} {
        expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b))}
    }
}

test lookup-1 {off the grid in both axes, first intervals} -body {
    taper_test::near [taper_test::lookup transition 0.04 0.25] [expr {
        (1 - 1.0/3) * (1 - 0.25) * 1 + (1 - 1.0/3) * 0.25 * 2 +
        (1.0/3) * (1 - 0.25) * 3 + (1.0/3) * 0.25 * 4}]
} -result 1

test lookup-2 {off the grid in both axes, last interval of each} -body {
    taper_test::near [taper_test::lookup transition 0.3 160] [expr {
        0.5 * 0.5 * 57 + 0.5 * 0.5 * 201 + 0.5 * 0.5 * 66 + 0.5 * 0.5 * 230}]
} -result 1

test lookup-3 {the named quantity is read, and grid points come back exactly} -body {
    list [taper_test::lookup delay 0.1 16] [taper_test::lookup charge 0.5 256] [taper_test::lookup transition 0.01 0]
} -result {28.0 256.7 1.0}

# 57 + (320 - 64) / (256 - 64) * (201 - 57) = 57 + 4/3 * 144 = 249
test lookup-4 {past the last effort, linear from the last two} -body {
    taper_test::near [taper_test::lookup transition 0.1 320] 249.0
} -result 1

# 18 + (0.7 - 0.1) / (0.5 - 0.1) * (25 - 18) = 18 + 1.5 * 7 = 28.5, and
# 5 + (0.005 - 0.01) / (0.1 - 0.01) * (8 - 5) = 5 - 1/6
test lookup-5 {past either end of the axis, linear from the end interval} -body {
    list [taper_test::near [taper_test::lookup transition 0.7 16] 28.5] \
        [taper_test::near [taper_test::lookup transition 0.005 4] [expr {5 - 1.0/6}]]
} -result {1 1}

# u = 1.5 and v = 4/3 on the cell 0.1 .. 0.5 by 64 .. 256
test lookup-6 {past the axis end and the last effort at once} -body {
    taper_test::near [taper_test::lookup delay 0.7 320] [expr {
        (1 - 1.5) * (1 - 4.0/3) * 67 + (1 - 1.5) * (4.0/3) * 211 +
        1.5 * (1 - 4.0/3) * 76 + 1.5 * (4.0/3) * 240}]
} -result 1

test lookup-7 {an axis that does not increase fails} -body {
    quince::taper::lookup [dict replace $taper_test::table axis {0.01 0.1 0.1}] transition 0.05 2 $taper_test::efforts
} -returnCodes error -result "axis is not increasing: 0.01 0.1 0.1"

test lookup-8 {efforts that do not increase fail} -body {
    quince::taper::lookup $taper_test::table transition 0.05 2 {0 1 4 4 64 256}
} -returnCodes error -result "efforts is not increasing: 0 1 4 4 64 256"

test lookup-9 {a short row fails} -body {
    quince::taper::lookup [dict replace $taper_test::table transition {{1 2 5 14 50 190} {3 4 8 18 57} {7 9 13 25 66 230}}] \
        transition 0.05 2 $taper_test::efforts
} -returnCodes error -result "transition row 2 has 5 entries, not 6"

test lookup-10 {a row short of the axis fails} -body {
    quince::taper::lookup [dict replace $taper_test::table delay {{11 12 15 24 60 200} {13 14 18 28 67 211}}] \
        delay 0.05 2 $taper_test::efforts
} -returnCodes error -result "delay has 2 rows for 3 axis values"

test lookup-11 {an entry that is not a number fails, even away from the cell read} -body {
    quince::taper::lookup [dict replace $taper_test::table charge {{0.5 1.5 4.5 16.5 64.5 256.5} {0.6 1.6 4.6 16.6 64.6 256.6} {0.7 1.7 x 16.7 64.7 256.7}}] \
        charge 0.05 0.5 $taper_test::efforts
} -returnCodes error -result "charge row 3 entry is not a number: 'x'"

test lookup-12 {NaN is not a number} -body {
    quince::taper::lookup [dict replace $taper_test::table axis {0.01 NaN 0.5}] transition 0.05 2 $taper_test::efforts
} -returnCodes error -result "axis value is not a number: 'NaN'"

test lookup-13 {a missing quantity fails} -body {
    quince::taper::lookup [dict remove $taper_test::table delay] delay 0.05 2 $taper_test::efforts
} -returnCodes error -result "effort table has no delay"

test lookup-14 {an empty axis fails} -body {
    quince::taper::lookup [dict replace $taper_test::table axis {}] transition 0.05 2 $taper_test::efforts
} -returnCodes error -result "axis needs two values at least, not 0"

test lookup-15 {an effort just below the first fails, the first itself is read} -body {
    list [taper_test::lookup transition 0.1 0] [catch {taper_test::lookup transition 0.1 -1e-9} message] $message
} -result {3.0 1 {effort -1e-9 is below the first effort 0}}

test lookup-16 {a lookup point that is not a number fails} -body {
    taper_test::lookup transition 0.1ns 2
} -returnCodes error -result "axis value is not a number: '0.1ns'"

# chain model on a synthetic corner

namespace eval taper_test {
    variable slews {1e-11 5.31329e-11 2.23607e-10 1.5e-9 5e-9}
    variable scales {ramp,rise 1.0 ramp,fall 0.8 driven,rise 1.3 driven,fall 1.1 gate_loaded,rise 0.9 gate_loaded,fall 0.7}
    variable gate_efforts {0 1 4 16}

    # Curved in both slew and effort, so an interval read wrongly shows.
    # A rising output's charge carries its load capacitor's h Qg.
    proc synthetic {kind edge {columns ""}} {
        variable slews
        variable efforts
        variable scales
        if {$columns eq ""} {
            set columns $efforts
        }
        set scale [dict get $scales $kind,$edge]
        set share [expr {$edge eq "rise" ? 1.0 : 0.01}]
        set table [dict create axis $slews]
        foreach quantity {transition delay charge} {
            dict set table $quantity [lmap s $slews {
                lmap h $columns {
                    set root [expr {sqrt($h * $s / 1e-11)}]
                    switch $quantity {
                        transition {expr {$scale * (12e-12 + 0.3 * $s + 9e-12 * $h + 2e-12 * $root)}}
                        delay {expr {$scale * (15e-12 + 0.25 * $s + 6e-12 * $h + 1e-12 * $root)}}
                        charge {expr {$scale * (1.2e-15 + 0.4e-15 * sqrt($s / 1e-11)) + $share * $h * 4.36e-15}}
                    }
                }
            }]
        }
        return $table
    }

    variable corner [dict create vdd 1.65 temp 100 process tt efforts $efforts Qg 4.36e-15 Qe1 2.75e-15 Vm 0.81 \
        ramp [dict create rise [synthetic ramp rise] fall [synthetic ramp fall]] \
        driven [dict create rise [synthetic driven rise] fall [synthetic driven fall]] \
        gate_loaded [dict create efforts $gate_efforts rise [synthetic gate_loaded rise $gate_efforts] \
            fall [synthetic gate_loaded fall $gate_efforts]]]

    proc read {kind edge quantity x h} {
        variable corner
        variable efforts
        variable gate_efforts
        set columns [expr {$kind eq "gate_loaded" ? $gate_efforts : $efforts}]
        quince::taper::lookup [dict get $corner $kind $edge] $quantity $x $h $columns
    }

    # equation (7)'s line at slew s, along the axis only
    proc line {kind edge quantity s f} {
        variable corner
        set table [dict get $corner $kind $edge]
        set axis [dict get $table axis]
        set rows [dict get $table $quantity]
        set i [expr {$s < [lindex $axis 1] ? 0 : $s < [lindex $axis 2] ? 1 : $s < [lindex $axis 3] ? 2 : 3}]
        set u [expr {($s - [lindex $axis $i]) / ([lindex $axis $i+1] - [lindex $axis $i])}]
        set at0 [expr {(1 - $u) * [lindex $rows $i 0] + $u * [lindex $rows $i+1 0]}]
        set at1 [expr {(1 - $u) * [lindex $rows $i 1] + $u * [lindex $rows $i+1 1]}]
        return [expr {$at0 + $f * ($at1 - $at0)}]
    }

    variable load 20e-15
    variable h [expr {20e-15 * 1.65 / (8 * 4.36e-15)}]
}

test driven-1 {stage 1 reads the gate-loaded table, stage 2 the driven table at stage 1's transition} -body {
    set result [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise]
    lassign [dict get $result stages] first second
    set t1 [taper_test::read gate_loaded fall transition 1e-10 [expr {8.0 / 3}]]
    set driven [taper_test::read driven rise transition $t1 $taper_test::h]
    set ramp [taper_test::read ramp rise transition $t1 $taper_test::h]
    list [dict get $first table] [dict get $second table] \
        [taper_test::near [dict get $first transition] $t1] [taper_test::near [dict get $second slew] $t1] \
        [taper_test::near [dict get $result transition] $driven] [taper_test::near $driven $ramp]
} -result {gate_loaded driven 1 1 1 0}

test driven-2 {the chain delay sums the driven stage's delay, not the ramp table's} -body {
    set result [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise]
    set t1 [taper_test::read gate_loaded fall transition 1e-10 [expr {8.0 / 3}]]
    set d1 [taper_test::read gate_loaded fall delay 1e-10 [expr {8.0 / 3}]]
    list [taper_test::near [dict get $result delay] [expr {$d1 + [taper_test::read driven rise delay $t1 $taper_test::h]}]] \
        [taper_test::near [dict get $result delay] [expr {$d1 + [taper_test::read ramp rise delay $t1 $taper_test::h]}]]
} -result {1 0}

test qg-1 {efforts are 8/3 and C_L VDD / (8 Qg), never by Qe1} -body {
    set result [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise]
    lassign [dict get $result stages] first second
    list [expr {[dict get $first effort] == 8.0 / 3}] [expr {[dict get $second effort] == 20e-15 * 1.65 / (8 * 4.36e-15)}]
} -result {1 1}

test edges-1 {edges alternate from the input} -body {
    set one [quince::taper::model $taper_test::corner {1} $taper_test::load 1e-10 rise]
    set two [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise]
    list [dict get $one output_edge] [lmap stage [dict get $two stages] {dict get $stage edge}] [dict get $two output_edge]
} -result {fall {fall rise} rise}

test edges-2 {a swapped input edge reads the other tables} -body {
    set rise [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise]
    set fall [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 fall]
    list [dict get $fall output_edge] [expr {[dict get $rise delay] != [dict get $fall delay]}] \
        [expr {[dict get $rise transition] != [dict get $fall transition]}]
} -result {fall 1 1}

test charge-1 {the chain charge sums k_i times each stage's charge} -body {
    set result [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise]
    set t1 [taper_test::read gate_loaded fall transition 1e-10 [expr {8.0 / 3}]]
    set charge [expr {3 * [taper_test::read gate_loaded fall charge 1e-10 [expr {8.0 / 3}]]
        + 8 * [taper_test::read driven rise charge $t1 $taper_test::h]}]
    list [taper_test::near [dict get $result charge] $charge] [taper_test::near [dict get $result energy] [expr {1.65 * $charge}]]
} -result {1 1}

test internal-1 {a rising output's internal energy leaves out C_L VDD^2, a falling one's does not} -body {
    set rise [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise]
    set fall [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 fall]
    list [taper_test::near [dict get $rise internal] [expr {[dict get $rise energy] - 20e-15 * 1.65 * 1.65}]] \
        [expr {[dict get $fall internal] == [dict get $fall energy]}]
} -result {1 1}

test one-stage-1 {a one-stage chain reads the ramp table at the load effort and needs no driven table} -body {
    set result [quince::taper::model [dict remove $taper_test::corner driven] {1} $taper_test::load 1e-10 rise]
    set h [expr {20e-15 * 1.65 / 4.36e-15}]
    taper_test::near [dict get $result delay] [taper_test::read ramp fall delay 1e-10 $h]
} -result 1

test ramp-mode-1 {every stage reads the ramp table at its own input transition} -body {
    set result [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise ramp]
    set f1 [expr {8.0 / 3}]
    set t1 [taper_test::read ramp fall transition 1e-10 $f1]
    set t2 [taper_test::read ramp rise transition $t1 $taper_test::h]
    set delay [expr {[taper_test::read ramp fall delay 1e-10 $f1] + [taper_test::read ramp rise delay $t1 $taper_test::h]}]
    set charge [expr {3 * [taper_test::read ramp fall charge 1e-10 $f1] + 8 * [taper_test::read ramp rise charge $t1 $taper_test::h]}]
    list [lmap stage [dict get $result stages] {dict get $stage table}] [taper_test::near [dict get $result transition] $t2] \
        [taper_test::near [dict get $result delay] $delay] [taper_test::near [dict get $result charge] $charge]
} -result {{ramp ramp} 1 1 1}

test line-mode-1 {equation (7)'s line through efforts 0 and 1 at each stage's own slew} -body {
    set load 100e-15
    set h [expr {$load * 1.65 / (8 * 4.36e-15)}]
    set result [quince::taper::model $taper_test::corner {3 8} $load 3e-10 fall line]
    set f1 [expr {8.0 / 3}]
    set t1 [taper_test::line ramp rise transition 3e-10 $f1]
    set t2 [taper_test::line ramp fall transition $t1 $h]
    set delay [expr {[taper_test::line ramp rise delay 3e-10 $f1] + [taper_test::line ramp fall delay $t1 $h]}]
    set charge [expr {3 * [taper_test::line ramp rise charge 3e-10 $f1] + 8 * [taper_test::line ramp fall charge $t1 $h]}]
    list [taper_test::near [dict get $result transition] $t2] [taper_test::near [dict get $result delay] $delay] \
        [taper_test::near [dict get $result charge] $charge] \
        [taper_test::near [dict get $result transition] [dict get [quince::taper::model $taper_test::corner {3 8} $load 3e-10 fall ramp] transition]]
} -result {1 1 1 0}

test model-1 {an unknown mode fails} -body {
    quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise spline
} -returnCodes error -result "model mode must be tables, ramp or line, not spline"

test model-2 {an unknown input edge fails} -body {
    quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 high
} -returnCodes error -result "input edge must be rise or fall, not high"

test model-3 {a chain with no stages or a stage of size zero fails} -body {
    list [catch {quince::taper::model $taper_test::corner {} $taper_test::load 1e-10 rise} message] $message \
        [catch {quince::taper::model $taper_test::corner {3 0} $taper_test::load 1e-10 rise} message] $message
} -result {1 {a chain needs one stage at least} 1 {stage sizes must be positive, not 3 0}}

test model-4 {tables without Qg fail} -body {
    quince::taper::model [dict remove $taper_test::corner Qg] {3 8} $taper_test::load 1e-10 rise
} -returnCodes error -result "effort tables have no Qg"

test model-5 {a two-stage chain without the driven table fails} -body {
    quince::taper::model [dict remove $taper_test::corner driven] {3 8} $taper_test::load 1e-10 rise
} -returnCodes error -result "effort tables have no driven"

test model-6 {a garbled stage table fails with its name} -body {
    set corner $taper_test::corner
    quince::taper::model [dict set corner driven rise transition {}] {3 8} $taper_test::load 1e-10 rise
} -returnCodes error -result "driven rise table: transition has 0 rows for 5 axis values"

test model-7 {an input slew of zero fails} -body {
    quince::taper::model $taper_test::corner {3 8} $taper_test::load 0 rise
} -returnCodes error -result "input slew must be positive, not 0"

test model-8 {the line mode needs efforts 0 and 1} -body {
    quince::taper::model [dict replace $taper_test::corner efforts {0 2 4 16 64 256}] {3 8} $taper_test::load 1e-10 rise line
} -returnCodes error -result "ramp fall table: the line model needs effort 1 in the efforts, not only 0 2 4 16 64 256"

test model-9 {a stage transition extrapolated to zero or below fails} -body {
    set table [dict create axis {1e-10 2e-10} transition {{1e-11 2e-11} {0.5e-11 1e-11}} \
        delay {{1e-11 2e-11} {1e-11 2e-11}} charge {{1e-15 2e-15} {1e-15 2e-15}}]
    set corner [dict create vdd 1.65 Qg 4.36e-15 efforts {0 1} ramp [dict create rise $table fall $table]]
    quince::taper::model $corner {1} 0 5e-10 rise
} -returnCodes error -result "stage 1 transition came out at -1e-11 s, not above zero"

# the gate-loaded first stage

# the four corners of every table, at efforts 0 and 16 that all tables hold
test gate-load-1 {the synthetic tables differ from each other at all four corners} -body {
    set values {}
    foreach kind {ramp driven gate_loaded} {
        foreach edge {rise fall} {
            foreach x {1e-11 5e-9} {
                foreach h {0 16} {
                    dict lappend values "$x $h" [taper_test::read $kind $edge delay $x $h]
                }
            }
        }
    }
    lmap {corner list} $values {expr {[llength [lsort -unique -real $list]] == 6}}
} -result {1 1 1 1}

test gate-load-2 {the first stage of a two-stage chain reads the gate-loaded table, not the capacitor one} -body {
    set first [lindex [dict get [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise] stages] 0]
    set f1 [expr {8.0 / 3}]
    list [dict get $first table] [taper_test::near [dict get $first delay] [taper_test::read gate_loaded fall delay 1e-10 $f1]] \
        [taper_test::near [dict get $first delay] [taper_test::read ramp fall delay 1e-10 $f1]]
} -result {gate_loaded 1 0}

test gate-load-3 {the last stage of a two-stage chain reads the capacitor-loaded driven table} -body {
    lassign [dict get [quince::taper::model $taper_test::corner {3 8} $taper_test::load 1e-10 rise] stages] first second
    set t1 [dict get $first transition]
    list [dict get $second table] [taper_test::near [dict get $second transition] [taper_test::read driven rise transition $t1 $taper_test::h]] \
        [taper_test::near [dict get $second transition] [taper_test::read gate_loaded rise transition $t1 $taper_test::h]]
} -result {driven 1 0}

test gate-load-4 {a one-stage chain reads the capacitor-loaded ramp table} -body {
    set result [quince::taper::model $taper_test::corner {1} $taper_test::load 1e-10 rise]
    set h [expr {20e-15 * 1.65 / 4.36e-15}]
    list [dict get [lindex [dict get $result stages] 0] table] [taper_test::near [dict get $result delay] [taper_test::read ramp fall delay 1e-10 $h]] \
        [taper_test::near [dict get $result delay] [taper_test::read gate_loaded fall delay 1e-10 $h]]
} -result {ramp 1 0}

test gate-load-5 {stages after the first of a three-stage chain read the driven table} -body {
    lmap stage [dict get [quince::taper::model $taper_test::corner {2 6 18} $taper_test::load 1e-10 rise] stages] {
        dict get $stage table
    }
} -result {gate_loaded driven driven}

# u = (3 - 1.5) / (5 - 1.5) = 3/7 between the last two slews, v = (10 - 4) / 12
# between efforts 4 and 16
test gate-load-6 {the gate-loaded table is read off the grid in both axes, in the last interval of each} -body {
    set rows [dict get $taper_test::corner gate_loaded fall transition]
    set u [expr {3.0 / 7}]
    set v 0.5
    set expected [expr {(1 - $u) * (1 - $v) * [lindex $rows 3 2] + (1 - $u) * $v * [lindex $rows 3 3]
        + $u * (1 - $v) * [lindex $rows 4 2] + $u * $v * [lindex $rows 4 3]}]
    set first [lindex [dict get [quince::taper::model $taper_test::corner {1 10} $taper_test::load 3e-9 rise] stages] 0]
    taper_test::near [dict get $first transition] $expected
} -result 1

# effort 20 on the 0.2236 ns row: y4 + (20 - 4) / (16 - 4) (y16 - y4)
test gate-load-7 {past effort 16 the gate-loaded table goes on linearly from its last two efforts} -body {
    set rows [dict get $taper_test::corner gate_loaded fall delay]
    set expected [expr {[lindex $rows 2 2] + 4.0 / 3 * ([lindex $rows 2 3] - [lindex $rows 2 2])}]
    set first [lindex [dict get [quince::taper::model $taper_test::corner {1 20} $taper_test::load 2.23607e-10 rise] stages] 0]
    taper_test::near [dict get $first delay] $expected
} -result 1

test gate-load-8 {a two-stage chain without the gate-loaded table fails} -body {
    quince::taper::model [dict remove $taper_test::corner gate_loaded] {3 8} $taper_test::load 1e-10 rise
} -returnCodes error -result "effort tables have no gate_loaded"

test gate-load-9 {a gate-loaded table of other efforts than its rows fails with its name} -body {
    set corner $taper_test::corner
    quince::taper::model [dict set corner gate_loaded efforts {0 1 4 16 64}] {3 8} $taper_test::load 1e-10 rise
} -returnCodes error -result "gate_loaded rise table: transition row 1 has 4 entries, not 5"

# the driven table's flat fastest rows

namespace eval taper_test {
    # arriving transitions of a driven table whose two fastest rows are
    # one arriving edge, 0.42 % apart as sky130A's falling output at 1.5 V, 25 C
    proc arriving {axis} {
        variable table
        return [dict replace $table axis $axis]
    }
}

test pool-1 {a second row arriving 0.42 % faster pools with the first into their mean} -body {
    set pooled [quince::taper::pooled [taper_test::arriving {0.05496 0.05473 0.5}] $taper_test::efforts]
    list [lmap value [dict get $pooled axis] {format %.6g $value}] [lindex [dict get $pooled transition] 0] \
        [lindex [dict get $pooled delay] 1] [llength [dict get $pooled charge]]
} -result {{0.054845 0.5} {2.0 3.0 6.5 16.0 53.5 195.5} {17 19 23 35 76 240} 2}

test pool-2 {an increasing axis comes back as it was} -body {
    expr {[quince::taper::pooled $taper_test::table $taper_test::efforts] eq $taper_test::table}
} -result 1

test pool-3 {equal arriving transitions pool} -body {
    dict get [quince::taper::pooled [taper_test::arriving {0.05 0.05 0.5}] $taper_test::efforts] axis
} -result {0.05 0.5}

test pool-4 {a row faster than the two before it pools all three} -body {
    quince::taper::pooled [dict replace $taper_test::table axis {0.1 0.1005 0.0995 0.5} \
        transition {{1 2 5 14 50 190} {3 4 8 18 57 201} {3 4 8 18 57 201} {7 9 13 25 66 230}} \
        delay {{11 12 15 24 60 200} {13 14 18 28 67 211} {13 14 18 28 67 211} {17 19 23 35 76 240}} \
        charge {{0.5 1.5 4.5 16.5 64.5 256.5} {0.6 1.6 4.6 16.6 64.6 256.6} {0.6 1.6 4.6 16.6 64.6 256.6} {0.7 1.7 4.7 16.7 64.7 256.7}}] \
        $taper_test::efforts
} -match glob -result {axis {0.1* 0.5} transition {{2.33333* 3.33333* 7.0 16.66666* 54.66666* 197.33333*} {7 9 13 25 66 230}} *}

test pool-5 {a fall of 1.99 % pools and one of 2.01 % fails, read against the pool limit} -body {
    list [llength [dict get [quince::taper::pooled [taper_test::arriving {0.1 0.0980100 0.5}] $taper_test::efforts] axis]] \
        [catch {quince::taper::pooled [taper_test::arriving {0.1 0.09799 0.5}] $taper_test::efforts} message] $message
} -result {2 1 {axis falls by 2.01 % from row 1 to row 2, past the 2 % of one arriving edge: 0.1 0.09799 0.5}}

test pool-6 {small falls that add up past the limit over three rows fail} -body {
    quince::taper::pooled [dict replace $taper_test::table axis {0.1 0.099 0.0979 0.5} \
        transition {{1 2 5 14 50 190} {3 4 8 18 57 201} {3 4 8 18 57 201} {7 9 13 25 66 230}} \
        delay {{11 12 15 24 60 200} {13 14 18 28 67 211} {13 14 18 28 67 211} {17 19 23 35 76 240}} \
        charge {{0.5 1.5 4.5 16.5 64.5 256.5} {0.6 1.6 4.6 16.6 64.6 256.6} {0.6 1.6 4.6 16.6 64.6 256.6} {0.7 1.7 4.7 16.7 64.7 256.7}}] \
        $taper_test::efforts
} -returnCodes error -result {axis falls by 2.1 % from row 1 to row 3, past the 2 % of one arriving edge: 0.1 0.099 0.0979 0.5}

test pool-7 {rows that all pool into one fail} -body {
    quince::taper::pooled [taper_test::arriving {0.1 0.0995 0.099}] $taper_test::efforts
} -returnCodes error -result {every row pools into one arriving edge: 0.1 0.0995 0.099}

test pool-8 {a garbled entry or a missing axis fails before any pooling} -body {
    list [catch {quince::taper::pooled [dict replace [taper_test::arriving {0.1 0.099 0.5}] charge \
            {{0.5 1.5 4.5 16.5 64.5 256.5} {0.6 1.6 4.6 16.6 64.6 x} {0.7 1.7 4.7 16.7 64.7 256.7}}] $taper_test::efforts} message] $message \
        [catch {quince::taper::pooled [dict remove $taper_test::table axis] $taper_test::efforts} message] $message
} -result {1 {charge row 2 entry is not a number: 'x'} 1 {effort table has no axis}}

# the pooled table read off the grid in both axes, in the last interval of
# each: u = (0.3 - 0.054845) / (0.5 - 0.054845) between the pooled rows,
# v = 0.5 between efforts 64 and 256
test pool-9 {a pooled table is read off the grid in both axes} -body {
    set table [quince::taper::pooled [taper_test::arriving {0.05496 0.05473 0.5}] $taper_test::efforts]
    set u [expr {(0.3 - 0.054845) / (0.5 - 0.054845)}]
    set expected [expr {(1 - $u) * 0.5 * (53.5 + 195.5) + $u * 0.5 * (66 + 230)}]
    taper_test::near [quince::sweep::interpolate [dict get $table axis] $taper_test::efforts \
        [dict get $table transition] 0.3 160] $expected
} -result 1

test pool-10 {the second stage reads the driven table through its pooled rows} -body {
    set flat [dict replace [taper_test::synthetic driven rise] axis {5.496e-11 5.473e-11 2.23607e-10 1.5e-9 5e-9}]
    set corner $taper_test::corner
    dict set corner driven rise $flat
    set second [lindex [dict get [quince::taper::model $corner {3 8} $taper_test::load 1e-10 rise] stages] 1]
    set pooled [quince::taper::pooled $flat $taper_test::efforts]
    list [llength [dict get $pooled axis]] [taper_test::near [dict get $second transition] \
        [quince::sweep::interpolate [dict get $pooled axis] $taper_test::efforts [dict get $pooled transition] \
            [dict get $second slew] $taper_test::h]]
} -result {4 1}

test pool-11 {the model refuses a driven table that falls past the limit, naming it} -body {
    set corner $taper_test::corner
    quince::taper::model [dict set corner driven rise axis {1e-11 0.9e-11 2.23607e-10 1.5e-9 5e-9}] \
        {3 8} $taper_test::load 1e-10 rise
} -returnCodes error -result "driven rise table: axis falls by 10 % from row 1 to row 2, past the 2 % of one arriving edge: 1e-11 0.9e-11 2.23607e-10 1.5e-9 5e-9"

# ramp travel from the 50 % point to Vm

test travel-1 {a rising input reaches a Vm above half after its 50 % point} -body {
    taper_test::near [quince::taper::ramp_travel 1e-9 0.6 0.9 1.65 rise] [expr {(0.9 / 1.65 - 0.5) * 1e-9 / 0.6}]
} -result 1

test travel-2 {signs for both edges and a Vm either side of half} -body {
    lmap {vm edge} {0.9 rise 0.75 rise 0.9 fall 0.75 fall} {
        expr {[quince::taper::ramp_travel 1e-9 1.0 $vm 1.65 $edge] > 0}
    }
} -result {1 0 0 1}

test travel-3 {a falling input at Vm below half, the ramp longer than the slew} -body {
    taper_test::near [quince::taper::ramp_travel 1e-9 0.8 0.75 1.65 fall] [expr {(0.5 - 0.75 / 1.65) * 1e-9 / 0.8}]
} -result 1

test travel-4 {Vm at a rail fails} -body {
    list [catch {quince::taper::ramp_travel 1e-9 1.0 1.65 1.65 rise} message] $message \
        [catch {quince::taper::ramp_travel 1e-9 1.0 0 1.65 rise} message] $message
} -result {1 {Vm 1.65 lies outside the rails 0 and 1.65} 1 {Vm 0 lies outside the rails 0 and 1.65}}

test travel-5 {a ramp share of zero or a garbled slew fails} -body {
    list [catch {quince::taper::ramp_travel 1e-9 0 0.8 1.65 rise} message] $message \
        [catch {quince::taper::ramp_travel 1ns 1.0 0.8 1.65 rise} message] $message
} -result {1 {ramp travel needs a positive slew, ramp share and vdd, not 1e-9, 0 and 1.65} 1 {slew is not a number: '1ns'}}

# scaling rules

test scale-1 {at the anchor every rule returns the anchor entry} -body {
    list [taper_test::near [quince::taper::scale_transition 81e-12 64e-12 64e-12] 81e-12] \
        [taper_test::near [quince::taper::scale_energy 3.1e-14 2.6e-14 2.6e-14] 3.1e-14] \
        [taper_test::near [quince::taper::scale_delay 95e-12 90e-12 90e-12 4e-12 4e-12] 95e-12]
} -result {1 1 1}

test scale-2 {each rule's ratio} -body {
    list [taper_test::near [quince::taper::scale_transition 100e-12 50e-12 60e-12] 120e-12] \
        [taper_test::near [quince::taper::scale_energy 30e-15 20e-15 25e-15] 37.5e-15] \
        [taper_test::near [quince::taper::scale_delay 110e-12 100e-12 120e-12 10e-12 20e-12] [expr {20e-12 + 100e-12 * 100.0 / 90}]]
} -result {1 1 1}

test scale-3 {scaled to the corner and back returns the anchor} -body {
    set transition [quince::taper::scale_transition 81e-12 64e-12 77e-12]
    set energy [quince::taper::scale_energy 3.1e-14 2.6e-14 2.2e-14]
    set delay [quince::taper::scale_delay 95e-12 90e-12 104e-12 4e-12 -7e-12]
    list [taper_test::near [quince::taper::scale_transition $transition 77e-12 64e-12] 81e-12] \
        [taper_test::near [quince::taper::scale_energy $energy 2.2e-14 2.6e-14] 3.1e-14] \
        [taper_test::near [quince::taper::scale_delay $delay 104e-12 90e-12 -7e-12 4e-12] 95e-12]
} -result {1 1 1}

# review row 1: the rise delay at 5 ns and 0.5 fF is -28 ps at the anchor
test scale-4 {a negative anchor delay scales through its response} -body {
    taper_test::near [quince::taper::scale_delay -28e-12 -20e-12 30e-12 -60e-12 -10e-12] [expr {-10e-12 + (-28e-12 + 60e-12) * 40.0 / 40}]
} -result 1

test scale-5 {a model transition at zero fails in either place, just above zero scales} -body {
    list [catch {quince::taper::scale_transition 81e-12 0 64e-12} message] $message \
        [catch {quince::taper::scale_transition 81e-12 64e-12 0} message] $message \
        [expr {[quince::taper::scale_transition 81e-12 64e-12 1e-18] > 0}]
} -result {1 {transition scaling needs positive model transitions, not 0 and 64e-12} 1 {transition scaling needs positive model transitions, not 64e-12 and 0} 1}

test scale-6 {an internal energy at or below zero fails} -body {
    list [catch {quince::taper::scale_energy 3e-14 0 2e-14} message] $message \
        [catch {quince::taper::scale_energy 3e-14 2e-14 -1e-18} message] $message
} -result {1 {energy scaling needs positive model internal energies, not 0 and 2e-14} 1 {energy scaling needs positive model internal energies, not 2e-14 and -1e-18}}

test scale-7 {a delay response at zero fails, just above zero scales} -body {
    list [catch {quince::taper::scale_delay 95e-12 4e-12 90e-12 4e-12 4e-12} message] $message \
        [catch {quince::taper::scale_delay 95e-12 90e-12 3e-12 4e-12 4e-12} message] $message \
        [catch {quince::taper::scale_delay 95e-12 90e-12 5e-12 4e-12 4e-12}]
} -result {1 {delay scaling needs positive model responses after the ramp travel, not 0 and 8.6e-11} 1 {delay scaling needs positive model responses after the ramp travel, not 8.6e-11 and -1e-12} 0}

test scale-8 {a garbled entry fails} -body {
    quince::taper::scale_energy {} 2e-14 2e-14
} -returnCodes error -result "anchor energy is not a number: ''"

cleanupTests
namespace delete taper_test
