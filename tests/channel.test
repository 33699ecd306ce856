# ============================================================================
# channel.test   tests of the whole-channel figures
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl channel.tcl]

# A run of the dc bench's length on a 10 ns grid, 4 ns before each rising
# edge, so that the register's outputs cross 1 ns after it: the code repeats
# pattern, the keys follow it, the oscillators are triangle waves of the
# given frequencies, the integrator outputs sit at fixed offsets from VCM,
# and the inputs at xcm (V) from VCM with 40 mV between them.
proc synthetic {pattern fp fm offp offm {xcm 0.0}} {
    set vdd 1.8
    set vcm 0.9
    set table [dict create]
    foreach name {time d1 d0 intp intm vcm_list icop icom xp xm kap kam kbp kbm} { set $name {} }
    set steps [expr {int(88.55e-6 / 10e-9)}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * 10e-9 + 6e-9}]
        set cycle [expr {int(floor(($t - 500e-9) / 200e-9))}]
        set code 0
        if {$cycle >= 0} { set code [lindex $pattern [expr {$cycle % [llength $pattern]}]] }
        lappend time $t
        lappend d1 [expr {$code < 0 ? $vdd : 0.0}]
        lappend d0 [expr {$code != 0 ? $vdd : 0.0}]
        lappend kap [expr {$code >= 0 ? $vdd : 0.0}]
        lappend kam [expr {$code < 0 ? $vdd : 0.0}]
        lappend kbp [expr {$code > 0 ? $vdd : 0.0}]
        lappend kbm [expr {$code <= 0 ? $vdd : 0.0}]
        lappend intp [expr {$vcm + $offp}]
        lappend intm [expr {$vcm + $offm}]
        lappend vcm_list $vcm
        lappend xp [expr {$vcm + $xcm + 0.02}]
        lappend xm [expr {$vcm + $xcm - 0.02}]
        foreach name {icop icom} f [list $fp $fm] {
            set phase [expr {$t * $f - floor($t * $f)}]
            lappend $name [expr {$vdd * 2.0 * abs($phase - 0.5)}]
        }
    }
    foreach name {time d1 d0 intp intm icop icom xp xm kap kam kbp kbm} { dict set table $name [set $name] }
    dict set table vcm $vcm_list
    return $table
}

proc figure {figures name} {
    format %.2f [dict get $figures $name]
}

set plus  {1 0 0 1 0 0 1 0 0 0}
set minus {-1 0 0 -1 0 0 -1 0 0 0}

test dc-positive {mean code 0.3 is +60% of full scale} -body {
    set figures [channel::figures [synthetic $plus 1.5e6 1.0e6 0.10 -0.25] 0.6 1.8]
    list [figure $figures err_pct] [figure $figures plain_err_pct]
} -result {0.00 0.00}

test dc-negative {mean code -0.3 is -60% of full scale} -body {
    set figures [channel::figures [synthetic $minus 1.5e6 1.0e6 0.10 -0.25] -0.6 1.8]
    figure $figures err_pct
} -result 0.00

test dc-sign {a code of the wrong sign shows as a large error} -body {
    set figures [channel::figures [synthetic $plus 1.5e6 1.0e6 0.10 -0.25] -0.6 1.8]
    figure $figures err_pct
} -result 120.00

test dc-scale {a code mean equal to the input, not half, is an error of the input} -body {
    set figures [channel::figures [synthetic $plus 1.5e6 1.0e6 0.10 -0.25] 0.3 1.8]
    figure $figures err_pct
} -result 30.00

test fico-both-orders {the faster oscillator gives fico_max in either order} -body {
    list [figure [channel::figures [synthetic $plus 1.5e6 1.0e6 0.1 -0.25] 0.6 1.8] fico_max_mhz] \
         [figure [channel::figures [synthetic $plus 1.0e6 1.5e6 0.1 -0.25] 0.6 1.8] fico_max_mhz]
} -result {1.50 1.50}

test swing-both-orders {the larger side gives swing_v in either order} -body {
    list [figure [channel::figures [synthetic $plus 1.5e6 1.0e6 0.10 -0.25] 0.6 1.8] swing_v] \
         [figure [channel::figures [synthetic $plus 1.5e6 1.0e6 0.25 -0.10] 0.6 1.8] swing_v]
} -result {0.25 0.25}

test xcm-known {inputs 30 mV above VCM give xcm_mv of 30} -body {
    figure [channel::figures [synthetic $plus 1.5e6 1.0e6 0.1 -0.25 0.030] 0.6 1.8] xcm_mv
} -result 30.00

test xcm-sign {inputs below VCM give a negative xcm_mv} -body {
    figure [channel::figures [synthetic $plus 1.5e6 1.0e6 0.1 -0.25 -0.045] 0.6 1.8] xcm_mv
} -result -45.00

test input-split {the share of a DC input into INP, the rest drawn from INM} -body {
    set fields [channel::input {} 4e-6 0.75]
    list [format %.2g [dict get $fields inp]] [format %.2g [dict get $fields inm]]
} -result {3e-06 -1e-06}

test step-known {a step from +150% to +30% FS, split evenly, at 30.4 us} -body {
    set fields [channel::step_input {} 3.75e-6 0.75e-6 30.4e-6]
    list [dict get $fields inp] [dict get $fields inm]
} -result {{pwl(0 1.875e-06 3.04e-05 1.875e-06 3.041e-05 3.75e-07)} {pwl(0 -1.875e-06 3.04e-05 -1.875e-06 3.041e-05 -3.75e-07)}}

test step-negative {a negative burst into INP alone leaves INM at zero} -body {
    set fields [channel::step_input {} -3.75e-6 0.75e-6 30.4e-6 1.0]
    list [dict get $fields inp] [dict get $fields inm]
} -result {{pwl(0 -3.75e-06 3.04e-05 -3.75e-06 3.041e-05 7.5e-07)} {pwl(0 0 3.04e-05 0 3.041e-05 -0)}}

test step-garbled {a step level that is not a number fails} -body {
    channel::step_input {} 3.75u 0.75e-6 30.4e-6
} -returnCodes error -result {step input: before '3.75u' is not a number}

test step-missing-time {a step with no time fails} -body {
    channel::step_input {} 3.75e-6 0.75e-6 {}
} -returnCodes error -result {step input: at '' is not a number}

test step-at-zero {a step at time 0 leaves no burst and fails} -body {
    channel::step_input {} 3.75e-6 0.75e-6 0
} -returnCodes error -match glob -result {*after time 0*}

test dc-short-run {a run that stops before the counted window ends fails} -body {
    set table [synthetic $plus 1.5e6 1.0e6 0.1 -0.25]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 0 5000]
    }
    channel::figures $table 0.6 1.8
} -returnCodes error -match glob -result {*outside the waveform*}

test charge-known {codes of 0.5 at 2.5 uA against 2 uA: 1 pC over 10 cycles} -body {
    format %.3f [channel::charge_error_pc [lrepeat 10 0.5] [lrepeat 10 2.5e-6] 2e-6]
} -result 1.000

test charge-range {a full scale of 10 uA counts four times the charge} -body {
    format %.3f [channel::charge_error_pc {1 0 1 0} {2.5e-6 2.5e-6 10e-6 10e-6} 2e-6]
} -result 3.400

test charge-lengths {codes and full-scale lists must match} -body {
    channel::charge_error_pc {1 0} {2.5e-6} 2e-6
} -returnCodes error -match glob -result {2 codes against 1 full-scale values}

# ----------------------------------------------------------------------------
# Charge balance and chop waveform
# ----------------------------------------------------------------------------
# One side's integrator output ramped by slope (V/s) over the whole run.
proc ramped {table side slope} {
    dict set table $side [lmap t [dict get $table time] v [dict get $table $side] {
        expr {$v + $slope * $t}
    }]
    return $table
}

proc count_error {table frac unit_v} {
    format %.2f [channel::count_error $table [channel::codes $table 1.8] $frac $unit_v]
}

test count-flat {a constant integrator state leaves the plain mean} -body {
    count_error [synthetic $plus 1.5e6 1.0e6 0.10 -0.25] 0.6 0.1
} -result 0.00

test count-both-sides {0.4 V across the window is four codes of state, either side} -body {
    set table [synthetic $plus 1.5e6 1.0e6 0.10 -0.25]
    list [count_error [ramped $table intp [expr {0.4 / 80e-6}]] 0.6 0.1] \
         [count_error [ramped $table intm [expr {0.4 / 80e-6}]] 0.6 0.1]
} -result {-2.00 2.00}

test count-unit {a code unit twice as large halves the correction} -body {
    count_error [ramped [synthetic $plus 1.5e6 1.0e6 0.10 -0.25] intp [expr {0.4 / 80e-6}]] 0.6 0.2
} -result -1.00

test count-input-node {a virtual ground that moves with its output leaves Cint's charge alone} -body {
    set table [synthetic $plus 1.5e6 1.0e6 0.10 -0.25]
    set table [ramped [ramped $table intp [expr {0.4 / 80e-6}]] xp [expr {0.4 / 80e-6}]]
    count_error $table 0.6 0.1
} -result 0.00

test count-garbled-unit {a code unit that is no positive number fails} -body {
    list [catch {count_error [synthetic $plus 1.5e6 1.0e6 0.10 -0.25] 0.6 abc} message] $message \
         [catch {count_error [synthetic $plus 1.5e6 1.0e6 0.10 -0.25] 0.6 -0.1}]
} -result {1 {code unit 'abc' V is not a positive number} 1}

test count-short {fewer codes than the counted window fails} -body {
    set table [synthetic $plus 1.5e6 1.0e6 0.10 -0.25]
    channel::count_error $table [lrange [channel::codes $table 1.8] 1 end] 0.6 0.1
} -returnCodes error -result {399 codes where 400 were counted}

# ----------------------------------------------------------------------------
# Count by chop state
# ----------------------------------------------------------------------------
# A pattern of five cycles fills every 25-cycle chop window exactly.
set five {1 0 1 0 0}

# intp ramped by slope (V/s) only while CHOP is at level (low or high). The
# grid does not fall on the edges, so the state read there is off by about
# 0.01% FS.
proc chopped {table level slope} {
    set spans {}
    for {set first $channel::chop_first} {$first < 450} {incr first $channel::chop_half} {
        set held [expr {(($first - $channel::chop_first) / $channel::chop_half) % 2 ? "low" : "high"}]
        if {$held eq $level} {
            lappend spans [channel::edge $first] [channel::edge [expr {$first + $channel::chop_half}]]
        }
    }
    dict set table intp [lmap t [dict get $table time] v [dict get $table intp] {
        set inside 0.0
        foreach {start stop} $spans {
            set inside [expr {$inside + max(0.0, min($t, $stop) - $start)}]
        }
        expr {$v + $slope * $inside}
    }]
    return $table
}

proc by_chop {table frac unit_v} {
    set found [channel::count_by_chop $table [channel::codes $table 1.8] $frac $unit_v]
    lmap level {low high} { expr {round(10 * [dict get $found $level]) / 10.0} }
}

test chop-flat {a constant state leaves the code mean in both chop states} -body {
    by_chop [synthetic $five 1.5e6 1.0e6 0.10 -0.25] 0.8 0.1
} -result {0.0 0.0}

test chop-high {one code of state lost in each CHOP-high window is -8% FS there} -body {
    by_chop [chopped [synthetic $five 1.5e6 1.0e6 0.10 -0.25] high [expr {0.1 / 5e-6}]] 0.8 0.1
} -result {0.0 -8.0}

test chop-low {the same in each CHOP-low window shows in the low figure} -body {
    by_chop [chopped [synthetic $five 1.5e6 1.0e6 0.10 -0.25] low [expr {0.1 / 5e-6}]] 0.8 0.1
} -result {-8.0 0.0}

test chop-whole {the whole window counts the high cycles outside the split too} -body {
    set table [chopped [synthetic $five 1.5e6 1.0e6 0.10 -0.25] high [expr {0.1 / 5e-6}]]
    count_error $table 0.8 0.1
} -result -4.00

test span-outside {a span beyond the counted window fails} -body {
    set table [synthetic $five 1.5e6 1.0e6 0.10 -0.25]
    channel::span_error $table [channel::codes $table 1.8] [list [expr {$channel::settle - 10}] 60] 0.8 0.1
} -returnCodes error -result "cycles [expr {$channel::settle - 10}] to 60 lie outside the counted window"

# ----------------------------------------------------------------------------
# Code held over the cycle
# ----------------------------------------------------------------------------
test midcycle-none {outputs that move 1 ns after each edge are whole} -body {
    dict get [channel::figures [synthetic $plus 1.5e6 1.0e6 0.1 -0.25] 0.6 1.8] midcycle_changes
} -result 0

# name high from step first to step last, in the middle of a cycle
proc pulsed {table name first last} {
    dict set table $name [lreplace [dict get $table $name] $first $last {*}[lrepeat [expr {$last - $first + 1}] 1.8]]
    return $table
}

test midcycle-glitch {a key pulsed high mid-cycle is two changes} -body {
    set table [synthetic $minus 1.5e6 1.0e6 0.1 -0.25]
    channel::midcycle_changes [pulsed $table kap 2058 2060] 1.8
} -result 2

test midcycle-late {D0 set 50 ns into a cycle and held to the next edge is one change} -body {
    set table [synthetic {0} 1.5e6 1.0e6 0.1 -0.25]
    channel::midcycle_changes [pulsed $table d0 2015 2029] 1.8
} -result 1

test midcycle-given-edges {measured edges 60 ns late put every code change mid-cycle} -body {
    set table [synthetic $minus 1.5e6 1.0e6 0.1 -0.25]
    set edges {}
    for {set k 0} {$k < 440} {incr k} { lappend edges [expr {[channel::edge $k] + 60e-9}] }
    expr {[channel::midcycle_changes $table 1.8 $edges] > 0}
} -result 1

test midcycle-before-reset {changes before edge 0 are not counted} -body {
    set table [synthetic $minus 1.5e6 1.0e6 0.1 -0.25]
    channel::midcycle_changes [pulsed $table kbm 20 22] 1.8
} -result 0

test chop-source {CHOP turns after edge 24, then every 25 periods} -body {
    channel::chop_source
} -result {pulse(0 {vdd} 5.3005e-06 0.5n 0.5n 4.9995e-06 1e-05)}

# ----------------------------------------------------------------------------
# Lag of the first integrator
# ----------------------------------------------------------------------------
# The state of a record whose codes repeat pattern, grown by a x(k) + b x(k-1)
# a cycle in codes of unit (V) and written on the given outputs (intp, intm or
# both, split evenly). It moves only from 20 ns to 180 ns into each cycle, so
# the grid points around the edges read it exactly.
proc lagging {pattern frac a b unit {sides {intp}}} {
    set table [synthetic $pattern 1.5e6 1.0e6 0.10 -0.25]
    set states {0.0}
    set before [expr {$frac / 2.0}]
    for {set k 0} {$k < 445} {incr k} {
        set x [expr {$frac / 2.0 - [lindex $pattern [expr {$k % [llength $pattern]}]]}]
        lappend states [expr {[lindex $states end] + $a * $x + $b * $before}]
        set before $x
    }
    set share [expr {1.0 / [llength $sides]}]
    foreach side $sides {
        set sign [expr {$side eq "intp" ? -1.0 : 1.0}]
        dict set table $side [lmap t [dict get $table time] v [dict get $table $side] {
            set position [expr {($t - [channel::edge 0]) / $channel::period}]
            set u 0.0
            if {$position > 0} {
                set k [expr {int(floor($position))}]
                set moved [expr {min(1.0, max(0.0, (($position - $k) * 200.0 - 20.0) / 160.0))}]
                set u [expr {[lindex $states $k] + $moved * ([lindex $states [expr {$k + 1}]] - [lindex $states $k])}]
            }
            expr {$v + $sign * $share * $u * $unit}
        }]
    }
    return $table
}

proc lag {table frac unit} {
    set found [channel::lag $table [channel::codes $table 1.8] $frac $unit]
    list [format %.3f [dict get $found a]] [format %.3f [dict get $found b]]
}

# codes of mean 0.3 with no period shorter than ten cycles
set mixed {1 0 0 1 1 0 -1 1 0 0}

test lag-known {a = 0.9 and b = 0.1 on intp are found} -body {
    lag [lagging $mixed 0.6 0.9 0.1 0.1] 0.6 0.1
} -result {0.900 0.100}

test lag-swapped {a = 0.1 and b = 0.9 are found, not their exchange} -body {
    lag [lagging $mixed 0.6 0.1 0.9 0.1] 0.6 0.1
} -result {0.100 0.900}

test lag-both-sides {the state split between intp and intm reads the same} -body {
    lag [lagging $mixed 0.6 0.9 0.1 0.1 {intp intm}] 0.6 0.1
} -result {0.900 0.100}

test lag-intm {the state on intm alone reads the same} -body {
    lag [lagging $mixed 0.6 0.9 0.1 0.1 intm] 0.6 0.1
} -result {0.900 0.100}

test lag-unit {a code unit twice as large halves a and b} -body {
    lag [lagging $mixed 0.6 0.9 0.1 0.1] 0.6 0.2
} -result {0.450 0.050}

test lag-sign {a state that grows with the code gives negative terms} -body {
    lag [lagging $mixed 0.6 -0.9 -0.1 0.1] 0.6 0.1
} -result {-0.900 -0.100}

test lag-negative-input {a = 0.92 and b = 0.08 at -60% FS} -body {
    lag [lagging [lmap code $mixed { expr {-$code} }] -0.6 0.92 0.08 0.1] -0.6 0.1
} -result {0.920 0.080}

test lag-states {a = 0.8 and b = 0.2 from states given in codes} -body {
    set found [channel::state_lag {0 0.5 0.4 0.9 0.8 1.3} {-1 0 -1 0 -1} -0.6]
    lmap name {a b} { format %.3f [dict get $found $name] }
} -result {0.800 0.200}

test lag-short-codes {fewer codes than the counted window fails} -body {
    set table [lagging $mixed 0.6 0.9 0.1 0.1]
    channel::lag $table [lrange [channel::codes $table 1.8] 1 end] 0.6 0.1
} -returnCodes error -result {399 codes where 400 were counted}

test lag-garbled-code {a code other than -1, 0 or 1 fails} -body {
    channel::state_lag {0 0.1 0.2 0.3 0.4 0.5} {1 0 2 0 1} 0.6
} -returnCodes error -result {'2' is not a code}

test lag-garbled-state {a state that is no number fails} -body {
    channel::state_lag {0 0.1 nan? 0.3 0.4 0.5} {1 0 -1 0 1} 0.6
} -returnCodes error -result {state '0.1' or 'nan?' is not a number}

test lag-garbled-input {an input that is no number fails} -body {
    channel::state_lag {0 0.1 0.2 0.3 0.4 0.5} {1 0 -1 0 1} 60%
} -returnCodes error -result {input '60%' is not a number}

test lag-garbled-unit {a code unit that is no positive number fails} -body {
    set table [lagging $mixed 0.6 0.9 0.1 0.1]
    channel::lag $table [channel::codes $table 1.8] 0.6 0
} -returnCodes error -result {code unit '0' V is not a positive number}

test lag-missing-state {as many states as codes fails} -body {
    channel::state_lag {0 0.1 0.2 0.3 0.4} {1 0 -1 0 1} 0.6
} -returnCodes error -match glob -result {5 states for 5 codes*}

test lag-too-short {two cycles are too few for the fit} -body {
    channel::state_lag {0 0.1 0.2} {1 0} 0.6
} -returnCodes error -match glob -result {2 samples are too few*}

test lag-missing-output {a table without intm fails} -body {
    set table [lagging $mixed 0.6 0.9 0.1 0.1]
    dict unset table intm
    channel::lag $table [channel::codes $table 1.8] 0.6 0.1
} -returnCodes error -match glob -result {*intm*}

test lag-short-run {a run that stops before the last edge fails} -body {
    set table [lagging $mixed 0.6 0.9 0.1 0.1]
    set end [expr {[channel::edge [expr {$channel::settle + $channel::counted}]] - $channel::period / 2}]
    set last [lsearch -sorted -real -bisect [dict get $table time] $end]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 0 $last]
    }
    channel::lag $table [lrepeat 400 0] 0.6 0.1
} -returnCodes error -match glob -result {*outside the waveform*}

cleanupTests
