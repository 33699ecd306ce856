# ============================================================================
# model_params.tcl   model parameters of both ranges at one corner
# ============================================================================
# make model_nominal copies the typical corner's file to model/nominal.params.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl model.tcl]

set dir     [channel::setting model_params SIGNOFF_DIR]
set vdd     [channel::setting model_params SIGNOFF_VDD]
set corner  [channel::setting model_params SIGNOFF_CORNER]
set fields  [dict create root $root header [channel::setting model_params SIGNOFF_HEADER] \
                 netlist [channel::setting model_params SIGNOFF_NETLIST]]

if {[catch {
    set ranges {}
    set curve {}
    foreach hirange {0 1} {
        file mkdir [file join $dir range$hirange]
        set parameters [model::parameters [file join $dir range$hirange] $fields $vdd $hirange $curve]
        set curve [dict get $parameters curve]
        lappend ranges $parameters
    }
    model::write_parameters [file join $dir model.params] $ranges $corner \
        "the block simulations of benches/model_params.tcl (make model_nominal); do not edit"
} message]} {
    puts stderr "model_params: $message"
    exit 1
}
foreach parameters $ranges {
    puts [format "noise_density_pa = %.4g" [expr {1e12 * [dict get $parameters noise density]}]]
    puts [format "cint_pf = %.4g" [expr {1e12 * [dict get $parameters cint]}]]
}
