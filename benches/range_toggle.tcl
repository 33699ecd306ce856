# ============================================================================
# range_toggle.tcl   charge count across a RANGE change while running
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl channel.tcl]

set vdd    [channel::setting range_toggle SIGNOFF_VDD]
set idiff  2e-6
set toggle 200
set fields [dict create root $root header [channel::setting range_toggle SIGNOFF_HEADER] \
                netlist [channel::setting range_toggle SIGNOFF_NETLIST]]
set fields [channel::input $fields $idiff]

# RANGE rises 5 ns after clock edge 200, so that cycle is wholly in the
# +/-10 uA range. Each run gives its RANGE waveform and the time from which
# the +/-10 uA range holds.
set rise [expr {[channel::edge $toggle] + 5e-9}]
set runs [dict create \
    low    [list "0"                                            Inf] \
    high   [list "{vdd}"                                        0] \
    toggle [list "pwl(0 0 $rise 0 [expr {$rise + 1e-9}] {vdd})" $rise]]

if {[catch {
    dict for {name run} $runs {
        lassign $run wave from
        set table [channel::simulate [channel::setting range_toggle SIGNOFF_DIR] $name [dict replace $fields range $wave]]
        set full {}
        foreach at [channel::sample_times] {
            lappend full [expr {$at > $from ? 10e-6 : 2.5e-6}]
        }
        set error [channel::charge_error_pc [channel::codes $table $vdd] $full $idiff]
        puts [format "%s_err_pc = %.4g" $name $error]
    }
} message]} {
    puts stderr "range_toggle: $message"
    exit 1
}
