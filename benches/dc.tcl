# ============================================================================
# dc.tcl   whole-channel DC transfer at one corner and input
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl channel.tcl]

set frac    [channel::setting dc SIGNOFF_FRAC]
set hirange [channel::setting dc SIGNOFF_HIRANGE]
set vdd     [channel::setting dc SIGNOFF_VDD]
set full    [expr {2.5e-6 * (1 + 3 * $hirange)}]
set fields  [dict create root $root header [channel::setting dc SIGNOFF_HEADER] \
                 netlist [channel::setting dc SIGNOFF_NETLIST] range "{$hirange * vdd}"]
set fields  [channel::input $fields [expr {$frac * $full}]]

if {[catch {
    set table [channel::simulate [channel::setting dc SIGNOFF_DIR] dc $fields]
    set figures [channel::figures $table $frac $vdd]
} message]} {
    puts stderr "dc: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
