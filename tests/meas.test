# ============================================================================
# meas.test   tests of the waveform measurements
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl meas.tcl]
set cases [file join [file dirname [info script]] cases]

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
test table-good {two vectors on one time base} -body {
    set table [meas::read_table [file join $cases table_good.dat] {a b}]
    list [dict get $table time] [dict get $table a] [dict get $table b]
} -result {{0.0e+00 1.0e-09 2.0e-09} {0.1 0.3 0.5} {1.0 2.0 3.0}}

test table-missing {a missing table fails} -body {
    meas::read_table [file join $cases no_such_table.dat] {a}
} -returnCodes error -match glob -result {*is missing}

test table-garbled {a word that is no number fails} -body {
    meas::read_table [file join $cases table_garbled.dat] {a b}
} -returnCodes error -match glob -result {*line 2: 'nan?' is not a number}

test table-short {a line with too few columns fails} -body {
    meas::read_table [file join $cases table_short.dat] {a b}
} -returnCodes error -match glob -result {*line 2: 2 columns where 4 were expected}

test table-empty {an empty table fails} -body {
    meas::read_table [file join $cases table_empty.dat] {a b}
} -returnCodes error -match glob -result {*holds no waveform}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
test interpolate-between {linear between points} -body {
    format %.6f [meas::interpolate {0 1 2} {0.0 10.0 30.0} 1.25]
} -result 15.000000

test interpolate-outside {a time outside the waveform fails} -body {
    meas::interpolate {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result {*outside the waveform*}

# ----------------------------------------------------------------------------
# Codes and means
# ----------------------------------------------------------------------------
test codes-decode {01 is +1, 00 is 0, 11 is -1} -body {
    meas::codes {0.0 0.0 1.8 0.1} {1.8 0.0 1.8 1.7} 0.9
} -result {1 0 -1 1}

test codes-invalid {10 is no code} -body {
    meas::codes {1.8} {0.0} 0.9
} -returnCodes error -match glob -result {*10 is not a code}

test codes-lengths {unequal sample counts fail} -body {
    meas::codes {0 0} {0} 0.9
} -returnCodes error -match glob -result {*D1 has 2 samples and D0 1}

test triangle-weights {weights 1 2 2 1} -body {
    format %.6f [meas::triangle_mean {1 0 0 0}]
} -result 0.166667

test triangle-constant {a constant code keeps its value} -body {
    format %.6f [meas::triangle_mean [lrepeat 400 -1]]
} -result -1.000000

test triangle-against-plain {early ones weigh less under the window} -body {
    set codes [concat {1 1} [lrepeat 8 0]]
    list [format %.4f [meas::plain_mean $codes]] [format %.4f [meas::triangle_mean $codes]]
} -result {0.2000 0.1000}

test plain-mean {plain mean} -body {
    format %.4f [meas::plain_mean {1 1 0 -1}]
} -result 0.2500

test means-empty {no codes fail} -body {
    meas::triangle_mean {}
} -returnCodes error -result {no codes to average}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
set ramp_time   {0 1 2 3 4 5 6}
set ramp_values {0 2 0 2 0 2 0}

test crossings-rise {rising crossings only} -body {
    meas::crossings $ramp_time $ramp_values 1.5 rise
} -result {0.75 2.75 4.75}

test crossings-fall {falling crossings only} -body {
    meas::crossings $ramp_time $ramp_values 1.5 fall
} -result {1.25 3.25 5.25}

test crossings-direction {a wrong direction fails} -body {
    meas::crossings $ramp_time $ramp_values 1.5 up
} -returnCodes error -match glob -result {direction must be*}

test frequency-shortest-first {the shortest period wins, first} -body {
    format %.3f [meas::max_frequency {0.0 0.5 1.5 2.5}]
} -result 2.000

test frequency-shortest-last {the shortest period wins, last} -body {
    format %.3f [meas::max_frequency {0.0 1.0 2.0 2.5}]
} -result 2.000

test frequency-one-edge {one edge gives no period} -body {
    meas::max_frequency {1.0}
} -returnCodes error -match glob -result {fewer than two edges*}

test deviation-both-orders {the larger deviation wins in either order} -body {
    list [meas::peak_deviation {0.9 1.2 0.4} 0.9] [meas::peak_deviation {0.4 1.2 0.9} 0.9]
} -result {0.5 0.5}

test deviation-reference-list {a reference list is taken point by point} -body {
    format %.3f [meas::peak_deviation {1.0 1.0} {0.8 1.3}]
} -result 0.300

cleanupTests
