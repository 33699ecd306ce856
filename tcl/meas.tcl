# ============================================================================
# meas.tcl   measurements on ngspice waveform tables
# ============================================================================
package require Tcl 8.6

namespace eval meas {
    namespace export read_table interpolate sample codes triangle_mean plain_mean \
        crossings max_frequency peak_deviation late_crossings delays count_within \
        quiet_edge nearest lag_fit
}

# ----------------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------------

# ngspice's wrdata writes a time column ahead of every vector. All vectors of
# a linearized plot share one time base, so only the first is kept.
proc meas::read_table {path names} {
    if {![file readable $path]} {
        error "waveform table $path is missing"
    }
    set width [expr {2 * [llength $names]}]
    set time {}
    foreach name $names { set columns($name) {} }
    set handle [open $path r]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            close $handle
            error "$path line $number: [llength $words] columns where $width were expected"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $handle
                error "$path line $number: '$word' is not a number"
            }
        }
        lappend time [lindex $words 0]
        set index 1
        foreach name $names {
            lappend columns($name) [lindex $words $index]
            incr index 2
        }
    }
    close $handle
    if {[llength $time] < 2} {
        error "$path holds no waveform"
    }
    set table [dict create time $time]
    foreach name $names { dict set table $name $columns($name) }
    return $table
}

# ----------------------------------------------------------------------------
# Interpolation and sampling
# ----------------------------------------------------------------------------

proc meas::interpolate {time values at} {
    set last [expr {[llength $time] - 1}]
    if {$at < [lindex $time 0] || $at > [lindex $time $last]} {
        error "time $at lies outside the waveform ([lindex $time 0] to [lindex $time $last])"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

proc meas::sample {time values times} {
    set found {}
    foreach at $times {
        lappend found [interpolate $time $values $at]
    }
    return $found
}

# ----------------------------------------------------------------------------
# Output code
# ----------------------------------------------------------------------------

# D1 D0 in two's complement: 01 is +1, 00 is 0, 11 is -1. 10 never occurs.
proc meas::codes {d1 d0 threshold} {
    if {[llength $d1] != [llength $d0]} {
        error "D1 has [llength $d1] samples and D0 [llength $d0]"
    }
    set found {}
    foreach high $d1 low $d0 {
        set pair [expr {$high > $threshold}][expr {$low > $threshold}]
        switch -- $pair {
            01 { lappend found 1 }
            00 { lappend found 0 }
            11 { lappend found -1 }
            default { error "output code D1 D0 = 10 is not a code" }
        }
    }
    return $found
}

# Triangular (sinc2) window over the counted cycles. Weights rise as 1, 2,
# ... and fall back, which takes the quantization residue of a plain mean.
proc meas::triangle_mean {codes} {
    set count [llength $codes]
    if {$count == 0} { error "no codes to average" }
    set sum 0.0
    set weights 0.0
    set index 0
    foreach code $codes {
        set weight [expr {min($index + 1, $count - $index)}]
        set sum [expr {$sum + $weight * $code}]
        set weights [expr {$weights + $weight}]
        incr index
    }
    return [expr {$sum / $weights}]
}

proc meas::plain_mean {codes} {
    set count [llength $codes]
    if {$count == 0} { error "no codes to average" }
    return [expr {[tcl::mathop::+ 0.0 {*}$codes] / $count}]
}

# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

# Times at which values cross level, interpolated between points.
# direction is rise or fall.
proc meas::crossings {time values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    set found {}
    set previous_time [lindex $time 0]
    set previous [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        set up [expr {$previous < $level && $v >= $level}]
        set down [expr {$previous > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
        }
        set previous_time $t
        set previous $v
    }
    return $found
}

proc meas::max_frequency {edges} {
    if {[llength $edges] < 2} {
        error "fewer than two edges, so no period"
    }
    set shortest Inf
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        set period [expr {$second - $first}]
        if {$period <= 0} { error "edges out of order at $first" }
        set shortest [expr {min($shortest, $period)}]
    }
    return [expr {1.0 / $shortest}]
}

# Largest |values - reference| over the samples; reference is a list of the
# same length or one number.
proc meas::peak_deviation {values reference} {
    if {[llength $values] == 0} { error "no samples" }
    if {[llength $reference] == 1} {
        set reference [lrepeat [llength $values] $reference]
    }
    if {[llength $reference] != [llength $values]} {
        error "[llength $values] samples against [llength $reference] reference points"
    }
    set peak 0.0
    foreach v $values r $reference {
        set peak [expr {max($peak, abs($v - $r))}]
    }
    return $peak
}

# ----------------------------------------------------------------------------
# Clocked logic
# ----------------------------------------------------------------------------

# Index of the latest edge at or before t, or -1 before the first.
proc meas::cycle_of {edges t} {
    return [lsearch -sorted -real -bisect $edges $t]
}

# Crossings of level either way that come more than guard after the latest
# edge; crossings before the first edge are not in a cycle and not counted.
proc meas::late_crossings {time values level edges guard} {
    if {[llength $edges] == 0} { error "no clock edges" }
    set late {}
    foreach t [lsort -real [concat [crossings $time $values $level rise] \
                                   [crossings $time $values $level fall]]] {
        set k [cycle_of $edges $t]
        if {$k >= 0 && $t - [lindex $edges $k] > $guard} {
            lappend late $t
        }
    }
    return $late
}

# Delay of each time from the latest edge at or before it.
proc meas::delays {times edges} {
    set found {}
    foreach t $times {
        set k [cycle_of $edges $t]
        if {$k < 0} { error "time $t comes before the first clock edge" }
        lappend found [expr {$t - [lindex $edges $k]}]
    }
    return $found
}

# Number of times in the span (start, stop].
proc meas::count_within {times start stop} {
    if {$stop < $start} { error "span $start to $stop runs backwards" }
    set count 0
    foreach t $times {
        if {$t > $start && $t <= $stop} { incr count }
    }
    return $count
}

# Index of the first edge from index from on, stepping by step (1 or -1),
# that lies more than guard from every one of times.
proc meas::quiet_edge {edges times guard from step} {
    if {$step ni {1 -1}} { error "step must be 1 or -1, not '$step'" }
    for {set k $from} {$k >= 0 && $k < [llength $edges]} {incr k $step} {
        set edge [lindex $edges $k]
        if {[nearest $times [list $edge]] > $guard} { return $k }
    }
    error "no edge lies more than $guard from the given times"
}

# Smallest distance from any of times to any of edges.
proc meas::nearest {times edges} {
    if {[llength $times] == 0 || [llength $edges] == 0} {
        error "no times or no edges to compare"
    }
    set edges [lsort -real $edges]
    set closest Inf
    foreach t $times {
        set k [cycle_of $edges $t]
        foreach index [list $k [expr {$k + 1}]] {
            if {$index >= 0 && $index < [llength $edges]} {
                set closest [expr {min($closest, abs($t - [lindex $edges $index]))}]
            }
        }
    }
    return $closest
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

# Least-squares fit of response(k) = a drive(k) + b drive(k-1) over k = 1 to
# the end; the first response has no drive before it and is left out.
# Returns a and b.
proc meas::lag_fit {response drive} {
    if {[llength $response] != [llength $drive]} {
        error "[llength $response] responses against [llength $drive] drive values"
    }
    if {[llength $drive] < 4} {
        error "[llength $drive] samples are too few for a fit of two terms"
    }
    foreach value [concat $response $drive] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }

    # normal equations
    set xx 0.0
    set xz 0.0
    set zz 0.0
    set xy 0.0
    set zy 0.0
    foreach y [lrange $response 1 end] x [lrange $drive 1 end] z [lrange $drive 0 end-1] {
        set xx [expr {$xx + $x * $x}]
        set xz [expr {$xz + $x * $z}]
        set zz [expr {$zz + $z * $z}]
        set xy [expr {$xy + $x * $y}]
        set zy [expr {$zy + $z * $y}]
    }
    set determinant [expr {$xx * $zz - $xz * $xz}]
    if {$determinant <= 1e-9 * $xx * $zz || $xx == 0.0} {
        error "the drive does not tell its present from its past, so a and b cannot be told apart"
    }
    return [list [expr {($xy * $zz - $zy * $xz) / $determinant}] \
                 [expr {($zy * $xx - $xy * $xz) / $determinant}]]
}

package provide meeqsense::meas 1.0
