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

# ----------------------------------------------------------------------------
# Clocked logic
# ----------------------------------------------------------------------------
# Edges every 10 time units; a level that rises 2 before edge 0, falls 9.5
# after it, rises 1 after edge 10 and falls 5.5 after edge 20.
set logic_time   {-3 -1 9 10 12 25 26 30}
set logic_values { 0  1 1  0  1  1  0  0}
set logic_edges  {0 10 20 30}

test late-known {the changes 9.5 and 5.5 after their edges are late with a guard of 4} -body {
    meas::late_crossings $logic_time $logic_values 0.5 $logic_edges 4
} -result {9.5 25.5}

test late-guard {a guard between the two late delays keeps the later one} -body {
    meas::late_crossings $logic_time $logic_values 0.5 $logic_edges 6
} -result 9.5

test late-before-edges {a crossing before the first edge is in no cycle} -body {
    meas::late_crossings {-3 -1 5} {0 1 1} 0.5 {0 10} 0
} -result {}

test late-no-edges {no clock edges fails} -body {
    meas::late_crossings $logic_time $logic_values 0.5 {} 4
} -returnCodes error -result {no clock edges}

test delays-known {each time from its own edge} -body {
    meas::delays {1.0 13.5 29.0} {0 10 20}
} -result {1.0 3.5 9.0}

test delays-before {a time before the first edge fails} -body {
    meas::delays {-1.0} {0 10}
} -returnCodes error -match glob -result {*before the first clock edge}

test within-known {the span is open at its start and closed at its end} -body {
    meas::count_within {10 11 15 20 21} 10 20
} -result 3

test within-backwards {a span that runs backwards fails} -body {
    meas::count_within {1 2} 5 3
} -returnCodes error -match glob -result {*runs backwards}

test quiet-forward {the first edge clear of every time, forwards} -body {
    meas::quiet_edge {0 10 20 30} {0.5 9.8 25} 1 0 1
} -result 2

test quiet-backward {the same, backwards from the last} -body {
    meas::quiet_edge {0 10 20 30} {0.5 29.5 25} 1 3 -1
} -result 2

test quiet-none {no clear edge fails} -body {
    meas::quiet_edge {0 10} {0.1 10.1} 1 0 1
} -returnCodes error -match glob -result {no edge lies more than 1*}

test quiet-step {a step other than 1 or -1 fails} -body {
    meas::quiet_edge {0 10} {5} 1 0 2
} -returnCodes error -match glob -result {step must be 1 or -1*}

test nearest-both-orders {the closest pair wins in either order} -body {
    list [meas::nearest {3.0 9.5 14.0} {0 10 20}] [meas::nearest {14.0 9.5 3.0} {20 10 0}]
} -result {0.5 0.5}

test nearest-empty {no times fails} -body {
    meas::nearest {} {0 10}
} -returnCodes error -match glob -result {no times or no edges*}

# ----------------------------------------------------------------------------
# Lag fit
# ----------------------------------------------------------------------------
# response(k) = a drive(k) + b drive(k-1) on a drive that repeats 1 0 0 -1 0
proc lagged {a b {count 40}} {
    set pattern {1 0 0 -1 0}
    set drive {}
    set response {}
    set before 0
    for {set k 0} {$k < $count} {incr k} {
        set now [lindex $pattern [expr {$k % 5}]]
        lappend drive $now
        lappend response [expr {$a * $now + $b * $before}]
        set before $now
    }
    return [list $response $drive]
}

proc fitted {response drive} {
    lmap value [meas::lag_fit $response $drive] { format %.3f $value }
}

test lag-known {a = 0.9 and b = 0.1 are found} -body {
    fitted {*}[lagged 0.9 0.1]
} -result {0.900 0.100}

test lag-swapped {a = 0.1 and b = 0.9 are not taken for each other} -body {
    fitted {*}[lagged 0.1 0.9]
} -result {0.100 0.900}

test lag-sign {a response against its drive gives negative terms} -body {
    fitted {*}[lagged -0.6 -0.4]
} -result {-0.600 -0.400}

test lag-lengths {responses and drive of unequal length fail} -body {
    lassign [lagged 0.9 0.1] response drive
    meas::lag_fit [lrange $response 1 end] $drive
} -returnCodes error -result {39 responses against 40 drive values}

test lag-short {three samples are too few} -body {
    meas::lag_fit {1 0 -1} {1 0 -1}
} -returnCodes error -match glob -result {3 samples are too few*}

test lag-garbled {a value that is no number fails} -body {
    meas::lag_fit {1 0 x -1 0} {1 0 0 -1 0}
} -returnCodes error -result {'x' is not a number}

test lag-constant {a drive that never changes cannot split a from b} -body {
    meas::lag_fit [lrepeat 20 1.0] [lrepeat 20 1.0]
} -returnCodes error -match glob -result {*cannot be told apart}

cleanupTests
