# ============================================================================
# spectrum.test   tests of the SNDR measurement
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl spectrum.tcl]
set cases [file join [file dirname [info script]] cases]

set pi          3.14159265358979323846
set fs          5e6
set band        10e3
set full_scale  0.5
set amplitude   [expr {$full_scale * 10 ** (-3 / 20.0)}]
set length      16384
set tone_bin    11

set white_noise_seed  2718

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Box-Muller, one of the pair
proc gaussian {} {
    expr {sqrt(-2.0 * log(rand())) * cos(2.0 * $::pi * rand())}
}

# amplitude * cos(2 pi bin n / length + phase) plus white noise of sigma
proc sine {length bin amplitude phase {sigma 0.0}} {
    set record {}
    for {set n 0} {$n < $length} {incr n} {
        set x [expr {$amplitude * cos(2.0 * $::pi * (($bin * $n) % $length) / $length + $phase)}]
        if {$sigma > 0} { set x [expr {$x + $sigma * [gaussian]}] }
        lappend record $x
    }
    return $record
}

# First-order loop with a three-level quantizer (thresholds at +/-0.5)
proc first_order {length bin amplitude} {
    set record {}
    set state 0.0
    set code 0
    for {set n 0} {$n < $length} {incr n} {
        set x [expr {$amplitude * sin(2.0 * $::pi * (($bin * $n) % $length) / $length)}]
        set state [expr {$state + $x - $code}]
        set code [expr {$state > 0.5 ? 1 : ($state < -0.5 ? -1 : 0)}]
        lappend record $code
    }
    return $record
}

proc temporary_path {} {
    close [file tempfile path]
    return $path
}

# ----------------------------------------------------------------------------
# Tone choice
# ----------------------------------------------------------------------------
test tone-nearest-prime {the prime bin nearest 1 kHz at both record lengths} -body {
    set short [spectrum::coherent_tone 131072 $fs 1e3]
    set long  [spectrum::coherent_tone 262144 $fs 1e3]
    list [dict get $short bin] [format %.3f [dict get $short frequency]] \
         [dict get $long bin] [format %.3f [dict get $long frequency]]
} -result {29 1106.262 53 1010.895}

test tone-tie {on a tie the lower prime is taken, from either side} -body {
    list [dict get [spectrum::coherent_tone $length $fs [expr {12 * $fs / $length}]] bin] \
         [dict get [spectrum::coherent_tone $length $fs [expr {8.5 * $fs / $length}]] bin] \
         [dict get [spectrum::coherent_tone $length $fs [expr {9.5 * $fs / $length}]] bin]
} -result {11 7 11}

test tone-never-even {a tone near DC gets bin 3, not 2} -body {
    dict get [spectrum::coherent_tone $length $fs 1.0] bin
} -result 3

test tone-above-nyquist {a tone above half the clock fails} -body {
    spectrum::coherent_tone $length $fs 2.6e6
} -returnCodes error -match glob -result {wanted tone 2.6e6 Hz lies outside*}

# ----------------------------------------------------------------------------
# Transform
# ----------------------------------------------------------------------------
test transform-direct {the packed real transform matches a direct DFT} -body {
    set record {0.3 -1.2 0.7 2.0 -0.4 0.1 1.5 -0.9 0.0 0.8 -2.2 0.6 1.1 -0.3 0.4 -1.0}
    lassign [spectrum::real_fft $record] re im
    set worst 0.0
    for {set m 0} {$m <= 8} {incr m} {
        set direct_re 0.0
        set direct_im 0.0
        set n 0
        foreach x $record {
            set direct_re [expr {$direct_re + $x * cos(2.0 * $pi * $m * $n / 16)}]
            set direct_im [expr {$direct_im - $x * sin(2.0 * $pi * $m * $n / 16)}]
            incr n
        }
        set worst [expr {max($worst, abs([lindex $re $m] - $direct_re), abs([lindex $im $m] - $direct_im))}]
    }
    expr {$worst < 1e-12}
} -result 1

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# A 2 MHz band holds 6540 noise bins (5 to 6553, less 9 signal bins), so the
# noise estimate's own scatter is near 0.1 dB, well inside the 0.3 dB allowed.
test sndr-white-noise {a sine in white noise gives its analytic SNDR} -body {
    expr {srand($white_noise_seed)}
    set sigma 1e-3
    set wide 2e6
    set bin [dict get [spectrum::coherent_tone $length $fs 500e3] bin]
    set result [spectrum::measure [sine $length $bin $amplitude 0.0 $sigma] $fs $wide $bin $full_scale cos]
    set noise_bins [expr {6553 - 5 + 1 - 9}]
    set expected [expr {10 * log10(($amplitude ** 2 / 2) / ($sigma ** 2 * $noise_bins / ($length / 2)))}]
    list [dict get $result noise_bins] [expr {abs([dict get $result sndr_db] - $expected) < 0.3}]
} -result {6540 1}

# The plotted level is a sine's amplitude at each bin, so a noise floor reads
# its power per bin times the window's noise bandwidth. For a cosine-sum
# window that bandwidth is (a0^2 + (a1^2 + a2^2 + a3^2) / 2) / a0^2 bins.
test floor-noise-bandwidth {the plotted floor allows for the noise bandwidth} -body {
    expr {srand($white_noise_seed)}
    set sigma 1e-3
    set bin [dict get [spectrum::coherent_tone $length $fs 500e3] bin]
    set result [spectrum::measure [sine $length $bin $amplitude 0.0 $sigma] $fs 2e6 $bin $full_scale cos]
    lassign $spectrum::window_terms a0 a1 a2 a3
    set bandwidth [expr {($a0 ** 2 + ($a1 ** 2 + $a2 ** 2 + $a3 ** 2) / 2) / $a0 ** 2}]
    set expected [expr {10 * log10($sigma ** 2 * 2 / $length * $bandwidth / ($full_scale ** 2 / 2))}]
    set sum 0.0
    set count 0
    for {set m 5} {$m <= 6553} {incr m} {
        if {abs($m - $bin) <= 4} { continue }
        set sum [expr {$sum + 10 ** ([lindex [dict get $result power_dbfs] $m] / 10)}]
        incr count
    }
    set floor [expr {10 * log10($sum / $count)}]
    list [format %.3f $bandwidth] [expr {abs($floor - $expected) < 0.3}]
} -result {2.004 1}

test amplitude-factor-two {half the amplitude reads 6 dB low} -body {
    set full [spectrum::measure [sine $length $tone_bin $amplitude 0.0] $fs $band $tone_bin $full_scale cos]
    set half [spectrum::measure [sine $length $tone_bin [expr {$amplitude / 2}] 0.0] $fs $band $tone_bin $full_scale cos]
    set full_dbfs [dict get $full signal_dbfs]
    set half_dbfs [dict get $half signal_dbfs]
    list [format %.2f $full_dbfs] [format %.2f $half_dbfs] [format %.2f [expr {$full_dbfs - $half_dbfs}]]
} -result {-3.00 -9.02 6.02}

test amplitude-full-scale {a full scale given twice too large reads 6 dB low} -body {
    set result [spectrum::measure [sine $length $tone_bin $amplitude 0.0] $fs $band $tone_bin 1.0 cos]
    format %.2f [dict get $result signal_dbfs]
} -result -9.02

test sign-swapped {a record of the other sign flips the in-phase amplitude} -body {
    set record [sine $length $tone_bin $amplitude [expr {-$pi / 2}]]
    set swapped [lmap x $record {expr {-$x}}]
    set plain [spectrum::measure $record $fs $band $tone_bin $full_scale sin]
    set other [spectrum::measure $swapped $fs $band $tone_bin $full_scale sin]
    list [format %.4f [dict get $plain inphase]] [format %.1f [expr {abs([dict get $plain phase_deg])}]] \
         [format %.4f [dict get $other inphase]] [format %.1f [expr {abs([dict get $other phase_deg])}]] \
         [format %.2f [dict get $other signal_dbfs]]
} -result {0.3540 0.0 -0.3540 180.0 -3.00}

test reference-phase {a numeric reference is the phase of a cosine} -body {
    set record [sine $length $tone_bin $amplitude 0.7]
    set matched [spectrum::measure $record $fs $band $tone_bin $full_scale 0.7]
    set cosine  [spectrum::measure $record $fs $band $tone_bin $full_scale cos]
    list [format %.4f [dict get $matched inphase]] [format %.2f [dict get $cosine phase_deg]]
} -result {0.3540 40.11}

# With white quantization error of a unit step, a first-order loop at an
# oversampling ratio of 250 gives 65.5 dB in the band. Its error is tonal,
# not white, so the figure moves by several dB with the tone and the record
# length, and 60 to 85 dB is taken as plausible. A wrong band edge, window
# or transform moves it by far more.
test sndr-first-order {a three-level first-order stream gives a plausible SNDR} -body {
    set record [first_order $length $tone_bin $amplitude]
    set result [spectrum::measure $record $fs $band $tone_bin $full_scale sin]
    set sndr [dict get $result sndr_db]
    list [lsort -unique -integer $record] [expr {$sndr > 60 && $sndr < 85}] \
         [format %.1f [dict get $result signal_dbfs]] [expr {[dict get $result inphase] > 0}]
} -result {{-1 0 1} 1 -3.0 1}

# ----------------------------------------------------------------------------
# Records and spectrum files
# ----------------------------------------------------------------------------
test record-round-trip {a record written one code a line reads back} -body {
    set path [temporary_path]
    set record [first_order 1024 $tone_bin $amplitude]
    set handle [open $path w]
    puts $handle [join $record \n]
    close $handle
    expr {[spectrum::read_record $path] eq $record}
} -cleanup {
    file delete $path
} -result 1

test record-missing {a missing record fails} -body {
    spectrum::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*no_such_record.txt is missing}

test record-garbled {a line of two words fails with its number} -body {
    spectrum::read_record [file join $cases record_garbled.txt]
} -returnCodes error -match glob -result {*record_garbled.txt line 3: '-1 0' is not one code}

test record-empty {an empty record file fails} -body {
    spectrum::read_record [file join $cases record_empty.txt]
} -returnCodes error -match glob -result {*record_empty.txt is empty}

test spectrum-file {one bin a line, the tone at its own level} -body {
    set path [temporary_path]
    set result [spectrum::measure [sine $length $tone_bin $amplitude 0.0] $fs $band $tone_bin $full_scale cos]
    spectrum::write_spectrum $result $path
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    list [llength $lines] [lindex $lines 0] [lindex $lines [expr {$tone_bin + 1}]]
} -cleanup {
    file delete $path
} -result {8194 {# frequency_hz   power_dbfs} {3356.933594      -3.000}}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
test check-empty {an empty record fails} -body {
    spectrum::measure {} $fs $band $tone_bin $full_scale cos
} -returnCodes error -result {code record is empty}

test check-short {a short record fails} -body {
    spectrum::measure [lrepeat 512 0] $fs $band $tone_bin $full_scale cos
} -returnCodes error -result {record of 512 samples is too short (at least 1024)}

test check-length {a length that is no power of two fails} -body {
    spectrum::measure [lrepeat 3000 0] $fs $band $tone_bin $full_scale cos
} -returnCodes error -result {record length 3000 is not a power of two}

test check-word {a word in the record fails with its sample number} -body {
    spectrum::measure [lreplace [lrepeat $length 0] 16 16 x] $fs $band $tone_bin $full_scale cos
} -returnCodes error -result {sample 17 ('x') is not a number}

test check-nan {NaN is no code} -body {
    spectrum::measure [lreplace [lrepeat $length 0] 99 99 NaN] $fs $band $tone_bin $full_scale cos
} -returnCodes error -result {sample 100 ('NaN') is not a number}

test check-bin-above {a tone whose lobe passes the band edge fails} -body {
    spectrum::measure [lrepeat $length 0] $fs $band 31 $full_scale cos
} -returnCodes error -result {tone bin 31 lies outside the band: its signal bins must lie within bins 5 to 32}

test check-bin-below {a tone whose lobe reaches the DC bins fails} -body {
    spectrum::measure [lrepeat $length 0] $fs $band 7 $full_scale cos
} -returnCodes error -result {tone bin 7 lies outside the band: its signal bins must lie within bins 5 to 32}

test check-reference {a reference that is no phase fails} -body {
    spectrum::measure [lrepeat $length 0] $fs $band $tone_bin $full_scale tan
} -returnCodes error -result {reference 'tan' is neither cos, sin nor a phase in radians}

cleanupTests
