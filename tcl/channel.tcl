# ============================================================================
# channel.tcl   figures of a whole-channel transient
# ============================================================================
package require Tcl 8.6
source [file join [file dirname [info script]] meas.tcl]

namespace eval channel {
    # clock and counting windows of the dc bench
    variable period       200e-9
    variable first_edge   500e-9
    variable settle       20
    variable counted      400
    # CHOP turns at every 25th rising edge after reset release, starting
    # at edge 24, as the logic's generator does from the decimator's count
    variable chop_half    25
    variable chop_first   24
    # the register's outputs may move only this soon after a rising edge
    variable guard        5e-9
    variable registered   {d1 d0 kap kam kbp kbm}
}

# A value that signoff passes to a command bench in its environment. A
# bench run by hand has none, and stops here.
proc channel::setting {bench name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "$bench: $name is not set; run this bench through signoff"
        exit 2
    }
    return $::env($name)
}

# The RANGE parameter as 0 or 1; signoff may pass it as 0.0 or 1.0.
proc channel::range_index {bench value} {
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        puts stderr "$bench: RANGE parameter '$value' is neither 0 nor 1"
        exit 2
    }
    return [expr {int($value)}]
}

# Rising clock edge k after reset release; codes settle within the cycle
# and are read half a period later.
proc channel::edge {k} {
    variable period
    variable first_edge
    return [expr {$first_edge + $k * $period}]
}

proc channel::sample_times {} {
    variable period
    variable settle
    variable counted
    set times {}
    for {set k $settle} {$k < $settle + $counted} {incr k} {
        lappend times [expr {[edge $k] + $period / 2}]
    }
    return $times
}

# Source waveform of the CHOP pin: a flip-flop's output turning 0.5 ns
# after the edges given by chop_first and chop_half, with 0.5 ns edges.
proc channel::chop_source {} {
    variable period
    variable chop_half
    variable chop_first
    set delay [expr {[edge $chop_first] + 0.5e-9}]
    set width [expr {$chop_half * $period - 0.5e-9}]
    return [format "pulse(0 {vdd} %.6g 0.5n 0.5n %.6g %.6g)" $delay $width [expr {2 * $chop_half * $period}]]
}

proc channel::stop_time {} {
    variable settle
    variable counted
    return [expr {[edge [expr {$settle + $counted}]] + 50e-9}]
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Runs the channel deck benches/dc.sp in dir and returns its waveform table.
# fields fills the deck: header, netlist, root, range (a source value or
# waveform of the RANGE pin), and inp and inm, the source values or waveforms
# of the currents into INP and INM (A).
proc channel::simulate {dir name fields} {
    dict set fields stop [stop_time]
    dict set fields chop [chop_source]
    dict set fields data $name.dat
    set deck [fill [file join [dict get $fields root] benches dc.sp] $fields]
    file delete -force [file join $dir $name.dat]
    ngspice $dir $name $deck
    return [meas::read_table [file join $dir $name.dat] {d1 d0 intp intm vcm icop icom xp xm kap kam kbp kbm}]
}

# Fills the @...@ fields of a deck template from a dict of field names (in
# lower case) and values.
proc channel::fill {template fields} {
    if {![file readable $template]} {
        error "deck template $template is missing"
    }
    set handle [open $template r]
    set deck [read $handle]
    close $handle
    set map {}
    dict for {name value} $fields {
        lappend map @[string toupper $name]@ $value
    }
    set deck [string map $map $deck]
    if {[regexp {@[A-Z]+@} $deck field]} {
        error "deck field $field of $template was not filled"
    }
    return $deck
}

# Writes deck as name.sp in dir, runs it there and returns its log. A log
# line that reports an error or a failed step fails the run.
proc channel::ngspice {dir name deck} {
    set handle [open [file join $dir $name.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp: $message"
    }
    set handle [open [file join $dir $name.log] r]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|ERROR|error:|Timestep too small|simulation\(s\) aborted|failed).*$} $log line]} {
        error "ngspice reported in $name.log: $line"
    }
    return $log
}

# Source values of a DC input idiff (A) with the given share into INP and the
# rest drawn from INM.
proc channel::input {fields idiff {share 0.5}} {
    dict set fields inp [expr {$share * $idiff}]
    dict set fields inm [expr {-(1.0 - $share) * $idiff}]
    return $fields
}

# Source waveforms of an input that steps from before to after (A) at time
# at (s) with a 10 ns edge, split between INP and INM as by channel::input.
proc channel::step_input {fields before after at {share 0.5}} {
    foreach {name value} [list before $before after $after at $at share $share] {
        if {![string is double -strict $value]} {
            error "step input: $name '$value' is not a number"
        }
    }
    if {$at <= 0} {
        error "step input: the step must come after time 0, not at $at s"
    }
    set low [input {} $before $share]
    set high [input {} $after $share]
    set end [expr {$at + 10e-9}]
    foreach side {inp inm} {
        dict set fields $side [format "pwl(0 %.6g %.6g %.6g %.6g %.6g)" \
            [dict get $low $side] $at [dict get $low $side] $end [dict get $high $side]]
    }
    return $fields
}

# The counted codes of one run.
proc channel::codes {table vdd} {
    set time [dict get $table time]
    set times [sample_times]
    return [meas::codes [meas::sample $time [dict get $table d1] $times] \
                [meas::sample $time [dict get $table d0] $times] [expr {$vdd / 2}]]
}

# Charge counted by the codes less the charge that flowed, in pC. Each code
# stands for 2 IFS over one period; full lists IFS of each counted cycle.
proc channel::charge_error_pc {codes full idiff} {
    variable period
    if {[llength $codes] != [llength $full]} {
        error "[llength $codes] codes against [llength $full] full-scale values"
    }
    set counted 0.0
    foreach code $codes scale $full {
        set counted [expr {$counted + 2.0 * $code * $scale * $period}]
    }
    return [expr {($counted - $idiff * [llength $codes] * $period) * 1e12}]
}

# Integrator state u at time at, in codes: minus the differential voltage
# across Cint (output less input node, a side) in units of unit_v, the step
# of that voltage for one code over one period.
proc channel::state {table at unit_v} {
    set time [dict get $table time]
    set across 0.0
    foreach {output input sign} {intp xp 1.0 intm xm -1.0} {
        set across [expr {$across + $sign * ([meas::interpolate $time [dict get $table $output] $at] -
                                             [meas::interpolate $time [dict get $table $input] $at])}]
    }
    return [expr {-$across / $unit_v}]
}

# The code unit and the codes of the counted window, checked.
proc channel::check_window {codes unit_v} {
    variable counted
    if {![string is double -strict $unit_v] || $unit_v <= 0} {
        error "code unit '$unit_v' V is not a positive number"
    }
    if {[llength $codes] != $counted} {
        error "[llength $codes] codes where $counted were counted"
    }
}

# Error of the count by the charge balance, in % FS. The codes of cycles
# first to last sum to their count times Id / (2 IFS) less the change of the
# integrator state from edge first to edge last + 1. spans lists pairs of
# cycle numbers from edge 0; codes holds the counted cycles from settle on.
proc channel::span_error {table codes spans frac unit_v} {
    variable settle
    variable counted
    check_window $codes $unit_v
    set total 0.0
    set cycles 0
    foreach {first last} $spans {
        if {$first < $settle || $last >= $settle + $counted || $last < $first} {
            error "cycles $first to $last lie outside the counted window"
        }
        foreach code [lrange $codes [expr {$first - $settle}] [expr {$last - $settle}]] {
            set total [expr {$total + $code}]
        }
        set total [expr {$total + [state $table [edge [expr {$last + 1}]] $unit_v] -
                                  [state $table [edge $first] $unit_v]}]
        incr cycles [expr {$last - $first + 1}]
    }
    return [expr {100.0 * (2.0 * $total / $cycles - $frac)}]
}

# The whole counted window.
proc channel::count_error {table codes frac unit_v} {
    variable settle
    variable counted
    return [span_error $table $codes [list $settle [expr {$settle + $counted - 1}]] $frac $unit_v]
}

# The count split at the chop edges: every whole half period of CHOP in the
# counted window, summed by the CHOP level it held. Returns low and high.
proc channel::count_by_chop {table codes frac unit_v} {
    variable settle
    variable counted
    variable chop_half
    variable chop_first
    set spans [dict create low {} high {}]
    set level high
    for {set first $chop_first} {$first + $chop_half <= $settle + $counted} {incr first $chop_half} {
        if {$first >= $settle} {
            dict lappend spans $level $first [expr {$first + $chop_half - 1}]
        }
        set level [expr {$level eq "high" ? "low" : "high"}]
    }
    return [dict create \
        low  [span_error $table $codes [dict get $spans low] $frac $unit_v] \
        high [span_error $table $codes [dict get $spans high] $frac $unit_v]]
}

# Lag of the first integrator: the least-squares fit of du(k) = a x(k) +
# b x(k-1), with du(k) the change of the state from edge k to edge k + 1 and
# x(k) = frac / 2 - code(k). The code of cycle k is the one that D1 and D0
# show half a period after edge k, which the keys hold from edge k to edge
# k + 1. states lists the state at edges 0 to n, in codes, and codes the n
# codes of cycles 0 to n - 1. Returns a and b.
proc channel::state_lag {states codes frac} {
    if {![string is double -strict $frac]} {
        error "input '$frac' is not a number"
    }
    if {[llength $states] != [llength $codes] + 1} {
        error "[llength $states] states for [llength $codes] codes; one more state than codes is needed"
    }
    set steps {}
    set drive {}
    foreach before [lrange $states 0 end-1] after [lrange $states 1 end] code $codes {
        if {![string is double -strict $before] || ![string is double -strict $after]} {
            error "state '$before' or '$after' is not a number"
        }
        if {$code ni {-1 0 1}} {
            error "'$code' is not a code"
        }
        lappend steps [expr {$after - $before}]
        lappend drive [expr {$frac / 2.0 - $code}]
    }
    lassign [meas::lag_fit $steps $drive] a b
    return [dict create a $a b $b]
}

# The same over the counted window of a run, the state read from the table
# at each rising edge.
proc channel::lag {table codes frac unit_v} {
    variable settle
    variable counted
    check_window $codes $unit_v
    set states {}
    for {set k $settle} {$k <= $settle + $counted} {incr k} {
        lappend states [state $table [edge $k] $unit_v]
    }
    return [state_lag $states $codes $frac]
}

# Crossings of the register's outputs more than guard after a rising edge,
# from edge 0 to the end of the run. edges, where given, are the measured
# rising edges; the channel deck's own edges stand in otherwise.
proc channel::midcycle_changes {table vdd {edges {}}} {
    variable registered
    variable guard
    set time [dict get $table time]
    if {[llength $edges] == 0} {
        for {set k 0} {[edge $k] < [lindex $time end]} {incr k} {
            lappend edges [edge $k]
        }
    }
    set late 0
    foreach name $registered {
        incr late [llength [meas::late_crossings $time [dict get $table $name] [expr {$vdd / 2}] $edges $guard]]
    }
    return $late
}

# Figures of one run: table holds time, d1, d0, intp, intm, vcm, icop, icom,
# xp, xm and the four keys; frac is the input in full-scale units (mean code frac / 2).
proc channel::figures {table frac vdd} {
    variable settle
    variable counted
    set time [dict get $table time]
    set codes [codes $table $vdd]
    set mean [meas::triangle_mean $codes]
    set plain [meas::plain_mean $codes]

    # counted window
    set start [edge $settle]
    set stop [edge [expr {$settle + $counted}]]
    set first [lsearch -sorted -real -bisect $time $start]
    set last [lsearch -sorted -real -bisect $time $stop]
    if {$first < 0 || $last < $first + 1} {
        error "the waveform does not cover the counted window $start to $stop s"
    }
    set window [lrange $time $first $last]
    set vcm [lrange [dict get $table vcm] $first $last]
    set swing [expr {max([meas::peak_deviation [lrange [dict get $table intp] $first $last] $vcm],
                         [meas::peak_deviation [lrange [dict get $table intm] $first $last] $vcm])}]
    # input common mode against VCM, on the linearized time grid
    set offset 0.0
    foreach p [lrange [dict get $table xp] $first $last] m [lrange [dict get $table xm] $first $last] v $vcm {
        set offset [expr {$offset + ($p + $m) / 2.0 - $v}]
    }
    set xcm [expr {$offset / [llength $vcm]}]

    set fmax 0.0
    foreach name {icop icom} {
        set edges [meas::crossings $window [lrange [dict get $table $name] $first $last] [expr {$vdd / 2}] rise]
        set fmax [expr {max($fmax, [meas::max_frequency $edges])}]
    }
    return [dict create \
        midcycle_changes [midcycle_changes $table $vdd] \
        mean_code        $mean \
        err_pct          [expr {100.0 * (2.0 * $mean - $frac)}] \
        plain_err_pct    [expr {100.0 * (2.0 * $plain - $frac)}] \
        swing_v          $swing \
        xcm_mv           [expr {1e3 * $xcm}] \
        fico_max_mhz     [expr {$fmax / 1e6}]]
}

package provide meeqsense::channel 1.0
