# ============================================================================
# logic.tcl   digital top against the model in Icarus
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl channel.tcl]
source [file join $root tcl logic.tcl]

set dir [channel::setting logic SIGNOFF_DIR]

if {[catch {
    set figures [logic::figures [logic::run $root $dir]]
} message]} {
    puts stderr "logic: $message"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
