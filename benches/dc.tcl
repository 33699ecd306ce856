# ============================================================================
# dc.tcl   whole-channel DC transfer at one corner and input
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl model.tcl]

# The model's mean is taken over a record fifty times the transistors', so
# that its own quantization residue stays near 0.01% FS and the comparison
# carries only the scatter of the 400-cycle transistor figure.
set model_cycles 20000

set dir     [channel::setting dc SIGNOFF_DIR]
set frac    [channel::setting dc SIGNOFF_FRAC]
set hirange [channel::range_index dc [channel::setting dc SIGNOFF_HIRANGE]]
set vdd     [channel::setting dc SIGNOFF_VDD]
set corner  [channel::setting dc SIGNOFF_CORNER]
set full    [expr {2.5e-6 * (1 + 3 * $hirange)}]
set idiff   [expr {$frac * $full}]
set fields  [dict create root $root header [channel::setting dc SIGNOFF_HEADER] \
                 netlist [channel::setting dc SIGNOFF_NETLIST] range "{$hirange * vdd}"]

if {[catch {
    # transistors
    set table [channel::simulate $dir dc [channel::input $fields $idiff]]
    set figures [channel::figures $table $frac $vdd]

    # model from the block simulations of this corner, without noise
    set parameters [model::parameters $dir $fields $vdd $hirange {} 0]
    model::write_parameters [file join $dir model.params] [list $parameters] $corner \
        "the block simulations of this run, without the noise analysis"
    set settle $channel::settle
    set model_codes [model::simulate $dir dc_model $root [dict create \
        params [file join $dir model.params] hirange $hirange idiff $idiff \
        states [file join $dir dc_model.states] cycles [expr {$settle + $model_cycles}]]]
    set model_mean [meas::triangle_mean [lrange $model_codes $settle end]]
    dict set figures model_mean_code $model_mean

    # charge balance, with the code unit of this corner from the array's
    # full-scale step (both chop states) and Cint
    set step 0.0
    foreach chop {0 1} {
        lassign [dict get $parameters array $chop plus] plus_p plus_m
        lassign [dict get $parameters array $chop minus] minus_p minus_m
        set step [expr {$step + abs(($plus_p - $plus_m) - ($minus_p - $minus_m)) / 4.0}]
    }
    set unit_v [expr {$step * $channel::period / [dict get $parameters cint]}]
    set codes [channel::codes $table $vdd]
    dict set figures count_err_pct [channel::count_error $table $codes $frac $unit_v]
    dict for {level value} [channel::count_by_chop $table $codes $frac $unit_v] {
        dict set figures count_${level}_pct $value
    }
    dict set figures agree_pct [expr {200.0 * ($model_mean - [dict get $figures mean_code])}]

    # lag of the first integrator, transistors and model
    dict set figures lag_b [dict get [channel::lag $table $codes $frac $unit_v] b]
    set model_states [lmap across [lrange [spectrum::read_record [file join $dir dc_model.states]] $settle end] {
        expr {-$across / $unit_v}
    }]
    dict set figures model_lag_b [dict get [channel::state_lag $model_states [lrange $model_codes $settle end-1] $frac] b]
} message]} {
    puts stderr "dc: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
