# ============================================================================
# model.tcl   parameters and runs of the real-number model
# ============================================================================
package require Tcl 8.6
source [file join [file dirname [info script]] channel.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval model {
    # differential integrator outputs of the ring curve, V, in run order
    variable levels {0 0.025 -0.025 0.05 -0.05 0.1 -0.1 0.15 -0.15 0.2 -0.2 0.3 -0.3 0.5 -0.5}
    variable settle_time 2e-6
    # windows grow with the level, because the slow ring nears 0.3 MHz at
    # the clamp
    variable window_short 6e-6
    variable window_long 10e-6
    variable window_clamp 14e-6
    # noise band of the SNDR row, Hz
    variable band_low 5.0
    variable band_high 10e3
    # sense-mirror output on INP and INM, as the channel deck holds it, F
    variable source_capacitance 2e-12
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# The numbers after a tag at the start of a log line; a missing or garbled
# line fails.
proc model::log_values {log tag count} {
    if {![regexp -line "^$tag\\s+(.*)$" $log -> rest]} {
        error "the log has no line '$tag'"
    }
    set values [regexp -all -inline {\S+} $rest]
    if {[llength $values] != $count} {
        error "line '$tag' holds [llength $values] values where $count were expected"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "line '$tag': '$value' is not a number"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

# Net currents into XP and XM for each chop and key state, Cint a side, the
# series resistance of its bank, and the capacitance of each input node
# besides Cint.
proc model::array_currents {dir fields} {
    variable source_capacitance
    dict set fields source $source_capacitance
    set deck [channel::fill [file join [dict get $fields root] model dac_currents.sp] $fields]
    set log [channel::ngspice $dir dac_currents $deck]
    set result {}
    foreach chop {0 1} {
        foreach state {plus minus zero_a zero_b} {
            dict set result array $chop $state [log_values $log "state $chop $state" 2]
        }
    }
    dict set result cint [log_values $log cint 1]
    dict set result rs [log_values $log rs 1]
    dict set result cx [log_values $log cx 1]
    return $result
}

# Control current and frequency of both rings at each level of the
# differential integrator output: rows of {v ip im fp fm}.
proc model::ring_curve {dir fields vdd} {
    variable levels
    variable settle_time
    variable window_short
    variable window_long
    variable window_clamp

    # step waveform, 50 ns edges
    set points {0 0}
    set start 0.0
    set windows {}
    foreach level $levels {
        set length [expr {abs($level) > 0.25 ? $window_clamp : (abs($level) > 0.09 ? $window_long : $window_short)}]
        set half [expr {$level / 2.0}]
        lappend points [expr {$start + 50e-9}] $half [expr {$start + $length}] $half
        lappend windows [list $level [expr {$start + $settle_time}] [expr {$start + $length}]]
        set start [expr {$start + $length}]
    }
    dict set fields steps "pwl($points)"
    dict set fields stop $start
    dict set fields data ico_curve.dat
    set deck [channel::fill [file join [dict get $fields root] model ico_curve.sp] $fields]
    file delete -force [file join $dir ico_curve.dat]
    channel::ngspice $dir ico_curve $deck
    set table [meas::read_table [file join $dir ico_curve.dat] {op om ip im dp vcm}]
    set time [dict get $table time]

    set rows {}
    foreach window $windows {
        lassign $window level from to
        set first [lsearch -sorted -real -bisect $time $from]
        set last [lsearch -sorted -real -bisect $time $to]
        set span [lrange $time $first $last]
        set row [list $level]
        set frequencies {}
        foreach ring {op om} current {ip im} {
            set edges [meas::crossings $span [lrange [dict get $table $ring] $first $last] [expr {$vdd / 2}] rise]
            if {[llength $edges] < 3} {
                error "ring $ring gave [llength $edges] edges at [format %+.3f $level] V; three are needed"
            }
            set t0 [lindex $edges 0]
            set t1 [lindex $edges end]
            lappend row [whole_period_mean $span [lrange [dict get $table $current] $first $last] $t0 $t1]
            lappend frequencies [expr {([llength $edges] - 1) / ($t1 - $t0)}]
        }
        # the sense sources read current into the mirror outputs' nodes
        lassign $row level ip im
        lappend rows [list $level [expr {abs($ip)}] [expr {abs($im)}] {*}$frequencies]
    }
    return [lsort -real -index 0 $rows]
}

# Trapezoidal mean of values between t0 and t1, whole ring periods.
proc model::whole_period_mean {time values t0 t1} {
    set sum 0.0
    set previous_t {}
    foreach t $time v $values {
        if {$previous_t ne "" && $t > $t0 && $previous_t < $t1} {
            set a [expr {max($previous_t, $t0)}]
            set b [expr {min($t, $t1)}]
            set va [expr {$previous_v + ($v - $previous_v) * ($a - $previous_t) / ($t - $previous_t)}]
            set vb [expr {$previous_v + ($v - $previous_v) * ($b - $previous_t) / ($t - $previous_t)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# DC gain and unity-gain frequency of the integrator loop, from the ota_loop
# bench deck itself with the run's own models and cells. It prints one set
# of figures a range, range 0 first. The sense-mirror outputs are added
# beside the array's stand-in, as the channel carries them, because the
# loop's unity-gain frequency falls with the capacitance of its input nodes.
proc model::ota {dir fields hirange} {
    variable source_capacitance
    set root [dict get $fields root]
    set handle [open [file join $root benches ota_loop.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set deck {}
    foreach line $lines {
        if {[regexp {^\.include\s+\.\./spice/} $line] || [regexp {^\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend deck $line
        if {[regexp {^XD([PM])\s+(\S+)\s+(\S+)\s} $line -> side node ground]} {
            lappend deck "Csource$side $node $ground $source_capacitance"
        }
        if {[llength $deck] == 1} {
            lappend deck ".include [dict get $fields header]" ".include [dict get $fields netlist]" \
                ".include $root/spice/integrator.spice"
        }
    }
    if {[llength [lsearch -all -glob $deck Csource*]] != 2} {
        error "ota_loop no longer holds the array's stand-ins XDP and XDM"
    }
    set log [channel::ngspice $dir ota_loop [join $deck \n]]
    set gains [regexp -all -inline -line {^dc_gain_db = (\S+)$} $log]
    set ugfs [regexp -all -inline -line {^ugf_mhz = (\S+)$} $log]
    if {[llength $gains] != 4 || [llength $ugfs] != 4} {
        error "ota_loop printed [expr {[llength $gains] / 2}] gains and [expr {[llength $ugfs] / 2}] unity-gain frequencies where 2 of each were expected"
    }
    set gain_db [lindex $gains [expr {2 * $hirange + 1}]]
    set ugf_mhz [lindex $ugfs [expr {2 * $hirange + 1}]]
    foreach value [list $gain_db $ugf_mhz] {
        if {![string is double -strict $value]} {
            error "ota_loop printed '$value', which is not a number"
        }
    }
    return [dict create gain [expr {pow(10.0, $gain_db / 20.0)}] ugf [expr {$ugf_mhz * 1e6}]]
}

# Density of the differential input current Id = I(INP) - I(INM) that gives
# the in-band noise of the array, integrator and transconductor, A/rtHz. The
# analysis drives a floating source between INP and INM, which is half of Id.
proc model::noise {dir fields} {
    variable band_low
    variable band_high
    dict set fields data noise.dat
    set deck [channel::fill [file join [dict get $fields root] model noise.sp] $fields]
    file delete -force [file join $dir noise.dat]
    set log [channel::ngspice $dir noise $deck]
    set inband [log_values $log inband 1]
    set result [dict create density [expr {2.0 * $inband / sqrt($band_high - $band_low)}]]

    # spot densities for the datasheet
    set table [meas::read_table [file join $dir noise.dat] {density}]
    foreach point {10 100 1e3 5e3} {
        dict set result density_$point [expr {2.0 * [meas::interpolate [dict get $table time] [dict get $table density] $point]}]
    }
    return $result
}

# Every parameter of the model at the run's corner, in one range. The ring
# curve does not depend on the range, so a curve already taken at this
# corner can be passed in. A model that runs without noise skips the noise
# analysis, and its parameter file then gives a density of zero.
proc model::parameters {dir fields vdd hirange {curve {}} {with_noise 1}} {
    dict set fields hirange $hirange
    set result [array_currents $dir $fields]
    if {$curve eq ""} {
        set curve [ring_curve $dir $fields $vdd]
    }
    dict set result curve $curve
    dict set result ota [ota $dir $fields $hirange]
    if {$with_noise} {
        dict set result noise [noise $dir $fields]
    } else {
        dict set result noise [dict create density 0.0]
    }
    dict set result hirange $hirange
    return $result
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# Writes the parameters of one or both ranges (a list of parameter dicts);
# the transconductor and ring tables are taken from the first. Rows of a
# ring whose current does not rise by 0.1% over the row before (both sides
# of the clamp) are dropped, because the model reads each ring's frequency
# as a rising table.
proc model::write_parameters {path ranges corner {origin "the block simulations of this run"}} {
    set handle [open $path w]
    puts $handle "# meeqsense model parameters, corner $corner, range [join [lmap p $ranges {dict get $p hirange}] { and }]"
    puts $handle "# written by tcl/model.tcl from $origin"
    foreach parameters $ranges {
        set r [dict get $parameters hirange]
        puts $handle [format "%-10s %d %.6e" cint $r [dict get $parameters cint]]
        puts $handle [format "%-10s %d %.6e" cx $r [dict get $parameters cx]]
        puts $handle [format "%-10s %d %.6e" rs $r [dict get $parameters rs]]
        puts $handle [format "%-10s %d %.6e" ota_gain $r [dict get $parameters ota gain]]
        puts $handle [format "%-10s %d %.6e" ota_ugf $r [dict get $parameters ota ugf]]
        puts $handle [format "%-10s %d %.6e" noise $r [dict get $parameters noise density]]
        foreach chop {0 1} {
            foreach state {plus minus zero_a zero_b} {
                lassign [dict get $parameters array $chop $state] ip im
                puts $handle [format "%-10s %d %d %-7s %.9e %.9e" array $r $chop $state $ip $im]
            }
        }
    }
    set curve [dict get [lindex $ranges 0] curve]
    foreach row $curve {
        lassign $row v ip im
        puts $handle [format "%-10s %+.4f %.6e %.6e" curve $v $ip $im]
    }
    foreach side {p m} current_index {1 2} frequency_index {3 4} {
        set last -1.0
        foreach row [lsort -real -index $current_index $curve] {
            set current [lindex $row $current_index]
            if {$current > 1.001 * $last} {
                puts $handle [format "%-10s %.6e %.6e" ico_$side $current [lindex $row $frequency_index]]
                set last $current
            }
        }
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# Runs the model's testbench in dir with the given plusargs (a dict without
# the plus signs) and returns the codes it wrote, one per clock after reset.
proc model::simulate {dir name root plusargs} {
    set image [file join $dir model_tb.vvp]
    if {![file exists $image]} {
        if {[catch {exec iverilog -g2012 -o $image \
                        [file join $root model meeqsense_model.sv] \
                        [file join $root model model_tb.sv] 2>@1} message]} {
            error "iverilog failed on the model: $message"
        }
    }
    set codes_file [file join $dir $name.codes]
    file delete -force $codes_file
    set arguments [list +codes=$codes_file]
    dict for {key value} $plusargs {
        lappend arguments [expr {$value eq "" ? "+$key" : "+$key=$value"}]
    }
    if {[catch {exec vvp -n $image {*}$arguments > [file join $dir $name.vvp.log] 2>@1} message]} {
        error "the model's run $name failed: $message (see $name.vvp.log)"
    }
    set codes [spectrum::read_record $codes_file]
    if {[dict exists $plusargs cycles] && [llength $codes] != [dict get $plusargs cycles]} {
        error "the model's run $name wrote [llength $codes] codes of [dict get $plusargs cycles]"
    }
    return $codes
}

package provide meeqsense::model 1.0
