# ============================================================================
# cases.tcl   whole-channel cases beyond the locked DC points
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl channel.tcl]

# ----------------------------------------------------------------------------
# Case
# ----------------------------------------------------------------------------
# frac is the input in full-scale units and share the part of it that flows
# into INP (1 drives INP alone, 0 INM alone). A burst other than 0 is held
# for the first 150 cycles after reset release, and the input then steps to
# frac.
set burst_cycles 150
set recovery     100

set vdd     [channel::setting cases SIGNOFF_VDD]
set hirange [channel::setting cases SIGNOFF_HIRANGE]
set frac    [channel::setting cases SIGNOFF_FRAC]
set share   [channel::setting cases SIGNOFF_SHARE]
set burst   [channel::setting cases SIGNOFF_BURST]
foreach name {hirange frac share burst} {
    if {![string is double -strict [set $name]]} {
        puts stderr "cases: $name '[set $name]' is not a number"
        exit 2
    }
}
set full    [expr {2.5e-6 * (1 + 3 * $hirange)}]
set fields  [dict create root $root header [channel::setting cases SIGNOFF_HEADER] \
                 netlist [channel::setting cases SIGNOFF_NETLIST] range "{$hirange * vdd}"]

# ----------------------------------------------------------------------------
# Input and windows
# ----------------------------------------------------------------------------
# The step falls half a period before clock edge 150, so 150 cycles after
# reset release and clear of the sampling edges. Counting starts 100 cycles
# after the step and keeps the dc bench's 400 counted cycles.
if {$burst == 0} {
    set fields [channel::input $fields [expr {$frac * $full}] $share]
} else {
    set step [expr {[channel::edge $burst_cycles] - $channel::period / 2}]
    set fields [channel::step_input $fields [expr {$burst * $full}] [expr {$frac * $full}] \
                    $step $share]
    set channel::settle [expr {$burst_cycles + $recovery}]
}

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------
if {[catch {
    set table [channel::simulate [channel::setting cases SIGNOFF_DIR] cases $fields]
    set figures [channel::figures $table $frac $vdd]

    # The burst itself is judged over its last 110 cycles, after 40
    # settling cycles, to show how far the loop was overdriven.
    if {$burst != 0} {
        set channel::settle 40
        set channel::counted [expr {$burst_cycles - 40}]
        dict for {figure value} [channel::figures $table $burst $vdd] {
            dict set figures burst_$figure $value
        }
    }
} message]} {
    puts stderr "cases: $message"
    exit 1
}
dict for {figure value} $figures {
    puts [format "%s = %.6g" $figure $value]
}
