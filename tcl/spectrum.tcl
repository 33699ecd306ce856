# ============================================================================
# spectrum.tcl   SNDR of a modulator code record
# ============================================================================
package require Tcl 8.6

namespace eval spectrum {
    namespace export coherent_tone read_record measure write_spectrum

    # The 4-term Blackman-Harris window keeps its sidelobes below -92 dB,
    # so neither the shaped noise above the band, which is far stronger
    # than the noise in it, nor a spur off the bin grid leaks into the band
    # by an amount that counts. Every bin of its main lobe (half-width 4
    # bins) is counted as signal around the tone and as DC from bin 0. A
    # coherent tone fills only 3 bins either side, and the fourth keeps a
    # tone that is a fraction of a bin off out of the noise.
    variable lobe_bins        4
    variable minimum_length   1024
    variable window_terms     {0.35875 0.48829 0.14128 0.01168}

    # Bins with no power at all are shown at this floor, not at -Inf.
    variable floor_dbfs       -300.0

    variable pi               3.14159265358979323846
}

# ----------------------------------------------------------------------------
# Tone choice
# ----------------------------------------------------------------------------

proc spectrum::is_prime {n} {
    if {$n < 2} { return 0 }
    if {$n % 2 == 0} { return [expr {$n == 2}] }
    for {set d 3} {$d * $d <= $n} {incr d 2} {
        if {$n % $d == 0} { return 0 }
    }
    return 1
}

# The prime bin nearest to the wanted frequency, the lower one on a tie.
# Bin 2 is never taken, so the bin is odd and shares no factor with the
# record length.
proc spectrum::coherent_tone {length fs wanted} {
    check_length $length
    if {!($fs > 0)} { error "clock frequency $fs must be positive" }
    if {!($wanted > 0 && $wanted < $fs / 2.0)} {
        error "wanted tone $wanted Hz lies outside 0 to [expr {$fs / 2.0}] Hz"
    }

    # Candidates d bins from the rounded target lie within d +/- 0.5 bins
    # of it, so the search can stop one ring after the first prime.
    set target [expr {$wanted * $length / $fs}]
    set centre [expr {round($target)}]
    set found {}
    set stop -1
    for {set d 0} {$stop < 0 || $d <= $stop} {incr d} {
        if {$centre - $d < 3 && $centre + $d >= $length / 2} {
            error "no odd prime bin below [expr {$length / 2}] for $wanted Hz"
        }
        foreach candidate [lsort -unique -integer [list [expr {$centre - $d}] [expr {$centre + $d}]]] {
            if {$candidate >= 3 && $candidate < $length / 2 && [is_prime $candidate]} {
                lappend found [list [expr {abs($candidate - $target)}] $candidate]
                if {$stop < 0} { set stop [expr {$d + 1}] }
            }
        }
    }
    set bin [lindex [lsort -real -index 0 [lsort -integer -index 1 $found]] 0 1]
    return [dict create bin $bin frequency [expr {double($bin) * $fs / $length}]]
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc spectrum::check_length {length} {
    variable minimum_length
    if {![string is entier -strict $length]} {
        error "record length '$length' is not a whole number"
    }
    if {$length < $minimum_length} {
        error "record of $length samples is too short (at least $minimum_length)"
    }
    if {$length & ($length - 1)} {
        error "record length $length is not a power of two"
    }
}

# Plain decimal numbers only. Tcl's own test also takes NaN, Inf, hex and
# padded words, none of which a code can be.
proc spectrum::is_number {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# One code per line. Blank lines are refused as well, because a skipped
# line would shift every later sample.
proc spectrum::read_record {path} {
    if {![file exists $path]} {
        error "code record $path is missing"
    }
    set handle [open $path r]
    set codes {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set word [string trim $line]
        if {![is_number $word]} {
            close $handle
            error "$path line $number: '$line' is not one code"
        }
        lappend codes $word
    }
    close $handle
    if {[llength $codes] == 0} {
        error "code record $path is empty"
    }
    return $codes
}

# ----------------------------------------------------------------------------
# Transform
# ----------------------------------------------------------------------------

# Radix-2 decimation in time, in place on the lists re and im.
proc spectrum::fft {re_name im_name} {
    upvar 1 $re_name re $im_name im
    variable pi
    set size [llength $re]

    # bit reversal
    set j 0
    for {set i 0} {$i < $size - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
        set bit [expr {$size >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # butterflies
    for {set span 1} {$span < $size} {set span [expr {2 * $span}]} {
        set step [expr {2 * $span}]
        for {set k 0} {$k < $span} {incr k} {
            set angle [expr {-$pi * $k / $span}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set a $k} {$a < $size} {incr a $step} {
                set b [expr {$a + $span}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
}

# Bins 0 to N/2 of a real record of even length N. The record is packed
# into one complex record of half the length, which halves the work.
proc spectrum::real_fft {samples} {
    variable pi
    set length [llength $samples]
    set half [expr {$length / 2}]

    set re {}
    set im {}
    foreach {even odd} $samples {
        lappend re $even
        lappend im $odd
    }
    fft re im
    lappend re [lindex $re 0]
    lappend im [lindex $im 0]

    # unpack
    set out_re {}
    set out_im {}
    for {set m 0} {$m <= $half} {incr m} {
        set zr [lindex $re $m]
        set zi [lindex $im $m]
        set cr [lindex $re [expr {$half - $m}]]
        set ci [expr {-[lindex $im [expr {$half - $m}]]}]
        set er [expr {($zr + $cr) / 2.0}]
        set ei [expr {($zi + $ci) / 2.0}]
        set dr [expr {($zi - $ci) / 2.0}]
        set di [expr {($cr - $zr) / 2.0}]
        set angle [expr {-$pi * $m / $half}]
        set wr [expr {cos($angle)}]
        set wi [expr {sin($angle)}]
        lappend out_re [expr {$er + $wr * $dr - $wi * $di}]
        lappend out_im [expr {$ei + $wr * $di + $wi * $dr}]
    }
    return [list $out_re $out_im]
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# full_scale is the code amplitude of a full-scale sine, which is 0.5 here
# because the mean code is +/-0.5 at full scale. reference is the phase
# (rad) of the cosine that the tone is held against, or the word cos or
# sin. The in-phase amplitude is in codes and changes sign with the record.
proc spectrum::measure {codes fs band bin full_scale reference} {
    variable lobe_bins
    variable window_terms
    variable floor_dbfs
    variable pi

    # arguments
    set length [llength $codes]
    if {$length == 0} { error "code record is empty" }
    check_length $length
    if {!($fs > 0)} { error "clock frequency $fs must be positive" }
    if {!($band > 0 && $band < $fs / 2.0)} {
        error "band edge $band Hz lies outside 0 to [expr {$fs / 2.0}] Hz"
    }
    if {!($full_scale > 0)} { error "full-scale amplitude $full_scale must be positive" }
    switch -- $reference {
        cos     { set phase 0.0 }
        sin     { set phase [expr {-$pi / 2}] }
        default {
            if {![is_number $reference]} {
                error "reference '$reference' is neither cos, sin nor a phase in radians"
            }
            set phase $reference
        }
    }
    set top [expr {int(floor($band * $length / $fs))}]
    set first [expr {$lobe_bins + 1}]
    if {![string is entier -strict $bin]
            || $bin - $lobe_bins < $first || $bin + $lobe_bins > $top} {
        error "tone bin $bin lies outside the band: its signal bins must lie within bins $first to $top"
    }

    # window
    lassign $window_terms a0 a1 a2 a3
    set windowed {}
    set sum_w 0.0
    set sum_w2 0.0
    set index 0
    foreach code $codes {
        if {![is_number $code]} {
            error "sample [expr {$index + 1}] ('$code') is not a number"
        }
        set x [expr {2.0 * $pi * $index / $length}]
        set w [expr {$a0 - $a1 * cos($x) + $a2 * cos(2.0 * $x) - $a3 * cos(3.0 * $x)}]
        lappend windowed [expr {$w * $code}]
        set sum_w [expr {$sum_w + $w}]
        set sum_w2 [expr {$sum_w2 + $w * $w}]
        incr index
    }
    lassign [real_fft $windowed] re im

    # Power per bin, scaled by the window's sum of squares so that a sum
    # over bins gives the power of what lies in them. A tone summed over
    # its lobe gives A^2/2, and white noise gives its variance times the
    # share of bins counted.
    set full_power [expr {$full_scale * $full_scale / 2.0}]
    set scale [expr {2.0 / ($length * $sum_w2)}]
    set noise_bandwidth [expr {$length * $sum_w2 / ($sum_w * $sum_w)}]
    set half [expr {$length / 2}]
    set power {}
    for {set m 0} {$m <= $half} {incr m} {
        set r [lindex $re $m]
        set i [lindex $im $m]
        set p [expr {$scale * ($r * $r + $i * $i)}]
        if {$m == 0 || $m == $half} { set p [expr {$p / 2.0}] }
        lappend power $p
    }

    # signal and noise
    set signal 0.0
    set noise 0.0
    for {set m $first} {$m <= $top} {incr m} {
        if {abs($m - $bin) <= $lobe_bins} {
            set signal [expr {$signal + [lindex $power $m]}]
        } else {
            set noise [expr {$noise + [lindex $power $m]}]
        }
    }
    set smallest [expr {10.0 ** ($floor_dbfs / 10.0)}]
    set signal [expr {max($signal, $smallest * $full_power)}]
    set noise [expr {max($noise, $smallest * $full_power)}]

    # tone against the reference
    set tone_re [expr {2.0 * [lindex $re $bin] / $sum_w}]
    set tone_im [expr {2.0 * [lindex $im $bin] / $sum_w}]
    set inphase [expr {$tone_re * cos($phase) + $tone_im * sin($phase)}]
    set quadrature [expr {$tone_im * cos($phase) - $tone_re * sin($phase)}]
    set phase_deg [expr {atan2($quadrature, $inphase) * 180.0 / $pi}]

    # One bin per line for the plot. The level is that of a sine centred on
    # the bin, so the tone's peak reads its own dBFS and a noise floor reads
    # its power per bin times the noise bandwidth (2.00 bins).
    set frequency {}
    set power_dbfs {}
    set m 0
    foreach p $power {
        lappend frequency [expr {double($m) * $fs / $length}]
        set level [expr {$p * $noise_bandwidth / $full_power}]
        lappend power_dbfs [expr {$level > $smallest ? 10.0 * log10($level) : $floor_dbfs}]
        incr m
    }

    return [dict create \
        sndr_db          [expr {10.0 * log10($signal / $noise)}] \
        signal_dbfs      [expr {10.0 * log10($signal / $full_power)}] \
        noise_dbfs       [expr {10.0 * log10($noise / $full_power)}] \
        inphase          $inphase \
        phase_deg        $phase_deg \
        tone_hz          [expr {double($bin) * $fs / $length}] \
        band_bins        [list $first $top] \
        noise_bins       [expr {$top - $first + 1 - (2 * $lobe_bins + 1)}] \
        noise_bandwidth  $noise_bandwidth \
        frequency        $frequency \
        power_dbfs       $power_dbfs]
}

# ----------------------------------------------------------------------------
# Spectrum file
# ----------------------------------------------------------------------------

proc spectrum::write_spectrum {result path} {
    foreach key {frequency power_dbfs} {
        if {![dict exists $result $key]} {
            error "result holds no $key, so no spectrum to write"
        }
    }
    set handle [open $path w]
    puts $handle [format "# %-14s %s" frequency_hz power_dbfs]
    foreach f [dict get $result frequency] p [dict get $result power_dbfs] {
        puts $handle [format "%-16.6f %.3f" $f $p]
    }
    close $handle
    return $path
}

package provide meeqsense::spectrum 1.0
