# ============================================================================
# sndr.tcl   model SNDR with injected noise at one corner and range
# ============================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl model.tcl]

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
# 2^20 codes leave about 2090 noise bins in the band, so the figure repeats
# within 0.3 dB from one noise seed to the next. The first 1000 codes, from
# reset, are dropped.
set length      1048576
set drop        1000
set clock_hz    5e6
set band_hz     10e3
set wanted_hz   1e3
set level_dbfs  -3.0

# one named noise seed a range; make sndr_seeds sets others by name
set noise_seeds [dict create low_range 20261 high_range 20262 \
                     second 11 third 22 fourth 33 fifth 44 sixth 55]

set dir     [channel::setting sndr SIGNOFF_DIR]
set hirange [channel::range_index sndr [channel::setting sndr SIGNOFF_HIRANGE]]
set vdd     [channel::setting sndr SIGNOFF_VDD]
set corner  [channel::setting sndr SIGNOFF_CORNER]
set full    [expr {2.5e-6 * (1 + 3 * $hirange)}]
set seed_name [expr {$hirange ? "high_range" : "low_range"}]
if {[info exists ::env(MEEQSENSE_NOISE_SEED)]} {
    set seed_name $::env(MEEQSENSE_NOISE_SEED)
}
if {![dict exists $noise_seeds $seed_name]} {
    puts stderr "sndr: no noise seed is named '$seed_name'"
    exit 2
}
set seed [dict get $noise_seeds $seed_name]
set fields  [dict create root $root header [channel::setting sndr SIGNOFF_HEADER] \
                 netlist [channel::setting sndr SIGNOFF_NETLIST]]

if {[catch {
    set parameters [model::parameters $dir $fields $vdd $hirange]

    # An ideal OTA (120 dB, 1 GHz) in place of the measured one, for the
    # recorded comparison of make ota_compare.
    set origin "the block simulations of this run"
    if {[info exists ::env(MEEQSENSE_OTA)] && $::env(MEEQSENSE_OTA) eq "ideal"} {
        dict set parameters ota [dict create gain 1e6 ugf 1e9]
        append origin ", with an ideal OTA (120 dB, 1 GHz) in place of the measured one"
    }
    # Cint divided by a factor raises the loop coefficient g by it, for the
    # recorded margin runs of make loop_margin.
    if {[info exists ::env(MEEQSENSE_G_SCALE)]} {
        set scale $::env(MEEQSENSE_G_SCALE)
        if {![string is double -strict $scale] || $scale <= 0} {
            error "MEEQSENSE_G_SCALE '$scale' is not a positive number"
        }
        dict set parameters cint [expr {[dict get $parameters cint] / $scale}]
        append origin ", with Cint divided by $scale"
    }
    model::write_parameters [file join $dir model.params] [list $parameters] $corner $origin

    set tone [spectrum::coherent_tone $length $clock_hz $wanted_hz]
    set bin [dict get $tone bin]
    set tone_hz [dict get $tone frequency]
    set amplitude [expr {$full * pow(10.0, $level_dbfs / 20.0)}]
    set plusargs [dict create params [file join $dir model.params] hirange $hirange \
        amplitude $amplitude frequency $tone_hz cycles [expr {$drop + $length}] noise_seed $seed]

    # Noise off only for the recorded comparison of make ota_compare.
    if {!([info exists ::env(MEEQSENSE_NOISE)] && $::env(MEEQSENSE_NOISE) eq "off")} {
        dict set plusargs inject_noise ""
    }
    set codes [model::simulate $dir sndr_model $root $plusargs]
    set record [lrange $codes $drop end]

    # Code j of the record follows the input applied 600 ns + (drop + j)
    # periods after the start, a sine of phase -pi/2 against a cosine.
    set start [expr {600e-9 + $drop / $clock_hz}]
    set reference [expr {2.0 * acos(-1.0) * $tone_hz * $start - acos(-1.0) / 2.0}]
    set result [spectrum::measure $record $clock_hz $band_hz $bin 0.5 $reference]
    spectrum::write_spectrum $result [file join $dir spectrum.dat]

    # A loop that lost the tone or turned its sign is broken, whatever the SNDR.
    set level [dict get $result signal_dbfs]
    if {abs($level - $level_dbfs) > 0.5 || [dict get $result inphase] <= 0} {
        error [format "tone read at %.2f dBFS with in-phase amplitude %.4f, not %.1f dBFS in phase" \
                   $level [dict get $result inphase] $level_dbfs]
    }
} message]} {
    puts stderr "sndr: $message"
    exit 1
}
puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "signal_dbfs = %.3f" [dict get $result signal_dbfs]]
puts [format "noise_dbfs = %.3f" [dict get $result noise_dbfs]]
puts [format "noise_density_pa = %.4g" [expr {1e12 * [dict get $parameters noise density]}]]
puts [format "tone_hz = %.2f" $tone_hz]
