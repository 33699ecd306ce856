# ============================================================================
# converter.tcl   quantizer path over the clock phase, code per cycle
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl channel.tcl]

# Each half of the integrator output steps through these levels (V), a
# window of cycles each: both rings near f0, detuned both ways so that their
# edges walk across both clock edges, then at both clamps.
set levels  {0.0 0.015 -0.015 0.25 -0.25}
set window  200
set quiet   2e-9

set dir    [channel::setting converter SIGNOFF_DIR]
set vdd    [channel::setting converter SIGNOFF_VDD]
set cycles [expr {$window * [llength $levels]}]

# ----------------------------------------------------------------------------
# Input steps, between cycles
# ----------------------------------------------------------------------------
set points [list 0 [lindex $levels 0]]
for {set k 1} {$k < [llength $levels]} {incr k} {
    set at [expr {[channel::edge [expr {$k * $window}]] - $channel::period / 2}]
    lappend points [format %.6g $at] [lindex $levels [expr {$k - 1}]] \
                   [format %.6g [expr {$at + 10e-9}]] [lindex $levels $k]
}

set fields [dict create root $root header [channel::setting converter SIGNOFF_HEADER] \
                netlist [channel::setting converter SIGNOFF_NETLIST] \
                steps "pwl([join $points])" \
                stop [format %.6g [expr {[channel::edge $cycles] + 50e-9}]] \
                data converter.dat]
set names {clk icop icom outp outm d1 d0 kap kam kbp kbm}

if {[catch {
    set deck [channel::fill [file join $root benches converter.sp] $fields]
    file delete -force [file join $dir converter.dat]
    channel::ngspice $dir converter $deck
    set table [meas::read_table [file join $dir converter.dat] $names]
    set time [dict get $table time]
    set level [expr {$vdd / 2}]

    # rising edges from edge 0, the first after reset release
    set start [expr {[channel::edge 0] - $channel::period / 4}]
    set edges {}
    foreach t [meas::crossings $time [dict get $table clk] $level rise] {
        if {$t > $start} { lappend edges $t }
    }
    set falls {}
    foreach t [meas::crossings $time [dict get $table clk] $level fall] {
        if {$t > $start} { lappend falls $t }
    }
    if {[llength $edges] < $cycles} {
        error "[llength $edges] clock edges where $cycles were due"
    }

    # code and keys moving between edges
    set late [channel::midcycle_changes $table $vdd $edges]

    # Each converter's count against its ring's own changes, between two
    # edges that no ring edge comes near. The register takes the converter
    # output of edge k at edge k + 1.
    set lost 0
    set transitions {}
    foreach ring {icop icom} output {outp outm} {
        set changes [lsort -real [concat [meas::crossings $time [dict get $table $ring] $level rise] \
                                         [meas::crossings $time [dict get $table $ring] $level fall]]]
        lappend transitions {*}$changes
        set first [meas::quiet_edge $edges $changes $quiet 1 1]
        set last [meas::quiet_edge $edges $changes $quiet [expr {[llength $edges] - 2}] -1]
        set times {}
        for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
            lappend times [expr {[lindex $edges [expr {$k + 1}]] - 1e-9}]
        }
        set counted 0
        foreach value [meas::sample $time [dict get $table $output] $times] {
            if {$value > $level} { incr counted }
        }
        set due [meas::count_within $changes [lindex $edges $first] [lindex $edges $last]]
        incr lost [expr {abs($due - $counted)}]
    }

    # A unit switches where its two keys cross. The instant of a unit
    # leaving XP, less that of one leaving XM, each from its rising edge,
    # from edge 1 on, since reset leaves all four keys high.
    set leaving [dict create p {} m {}]
    foreach plus {kap kbp} minus {kam kbm} {
        set difference [lmap a [dict get $table $plus] b [dict get $table $minus] { expr {$a - $b} }]
        foreach side {p m} direction {fall rise} {
            foreach t [meas::crossings $time $difference 0.0 $direction] {
                if {$t > [lindex $edges 1]} { dict lappend leaving $side $t }
            }
        }
    }
    foreach side {p m} {
        set delay($side) [meas::plain_mean [meas::delays [dict get $leaving $side] $edges]]
        set moves($side) [llength [dict get $leaving $side]]
    }

    set figures [dict create \
        midcycle_changes  $late \
        counts_lost       $lost \
        key_skew_ns       [expr {1e9 * ($delay(p) - $delay(m))}] \
        key_delay_ns      [expr {1e9 * ($delay(p) + $delay(m)) / 2}] \
        leaving_xp        $moves(p) \
        leaving_xm        $moves(m) \
        ring_changes      [llength $transitions] \
        edge_near_rise_ns [expr {1e9 * [meas::nearest $transitions $edges]}] \
        edge_near_fall_ns [expr {1e9 * [meas::nearest $transitions $falls]}] \
        cycles            [llength $edges]]
} message]} {
    puts stderr "converter: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
