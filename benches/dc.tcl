# ============================================================================
# dc.tcl   whole-channel DC transfer at one corner and input
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl channel.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "dc: $name is not set; run this bench through signoff"
        exit 2
    }
    return $::env($name)
}

set frac    [setting SIGNOFF_FRAC]
set hirange [setting SIGNOFF_HIRANGE]
set vdd     [setting SIGNOFF_VDD]
set full    [expr {2.5e-6 * (1 + 3 * $hirange)}]
set fields  [dict create root $root header [setting SIGNOFF_HEADER] \
                 netlist [setting SIGNOFF_NETLIST] idiff [expr {$frac * $full}] \
                 range "{$hirange * vdd}"]

if {[catch {
    set table [channel::simulate [setting SIGNOFF_DIR] dc $fields]
    set figures [channel::figures $table $frac $vdd]
} message]} {
    puts stderr "dc: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
