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

cleanupTests
namespace delete taper_test
