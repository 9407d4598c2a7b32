# Two-tone DFT and IIP3

source [file join [file dirname [info script]] spiceout.tcl]

namespace eval twotone {
    variable pi [expr {acos(-1.0)}]
}

# Window check
#
# The waveform must span the window exactly, first and last sample
# included (t0 and t0 + window, as linearize writes a cut-out range). The
# last sample starts the next period, so it is dropped and the DFT runs on
# the window / step samples before it.
proc twotone::window_samples {times values window} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "twotone: [llength $values] values for $count sample times"
    }
    if {$count < 3} {
        error "twotone: only $count samples"
    }
    if {$window <= 0} {
        error "twotone: window must be positive, got $window"
    }

    set first [lindex $times 0]
    set span [expr {[lindex $times end] - $first}]
    set step [expr {$span / ($count - 1)}]
    if {$step <= 0} {
        error "twotone: sample times do not increase"
    }
    for {set k 1} {$k < $count} {incr k} {
        set expected [expr {$first + $k * $step}]
        if {abs([lindex $times $k] - $expected) > 1e-3 * $step} {
            error "twotone: samples are not uniform near t = [lindex $times $k]\
                (step $step)"
        }
    }
    if {abs($span - $window) > 1e-3 * $step} {
        error "twotone: samples span $span s, not the $window s window"
    }
    return [dict create step $step values [lrange $values 0 end-1]]
}

# Peak amplitude of one line
#
# The frequency must fall on a bin of the window, otherwise the tone leaks
# into its neighbours and the product bins read leakage.
proc twotone::amplitude {values step frequency} {
    variable pi
    set count [llength $values]
    set cycles [expr {$frequency * $count * $step}]
    if {abs($cycles - round($cycles)) > 1e-6 * max(1.0, $cycles)} {
        error "twotone: $frequency Hz is not on a bin of a\
            [expr {$count * $step}] s window ($cycles periods)"
    }
    set bin [expr {round($cycles)}]
    if {$bin <= 0 || 2 * $bin >= $count} {
        error "twotone: $frequency Hz is outside the window's band"
    }

    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $values {
        set phase [expr {2.0 * $pi * (($bin * $n) % $count) / $count}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr n
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

proc twotone::dbm {amplitude load} {
    if {$amplitude <= 0} {
        error "twotone: no power at a line (amplitude $amplitude)"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $load) / 1e-3)}]
}

# IIP3 from tone and product powers
#
# The lower product (2 f1 - f2) is taken against f1 and the upper one
# (2 f2 - f1) against f2. The worse of the two sides is the result.
proc twotone::iip3 {pin fundLow fundHigh productLow productHigh} {
    set low [expr {$pin + ($fundLow - $productLow) / 2.0}]
    set high [expr {$pin + ($fundHigh - $productHigh) / 2.0}]
    if {$low <= $high} {
        set worst $low
        set tone $fundLow
        set product $productLow
    } else {
        set worst $high
        set tone $fundHigh
        set product $productHigh
    }
    return [dict create iip3_dbm $worst iip3_low_dbm $low iip3_high_dbm $high \
        pout_tone_dbm $tone im3_dbc [expr {$product - $tone}]]
}

proc twotone::analyse {path pin f1 f2 window load} {
    if {$f2 <= $f1} {
        error "twotone: f2 ($f2) must lie above f1 ($f1)"
    }
    if {$load <= 0} {
        error "twotone: load must be positive, got $load"
    }
    lassign [spiceout::wrdata $path 1] times values
    set samples [window_samples $times $values $window]
    set step [dict get $samples step]
    set values [dict get $samples values]

    set lines {}
    foreach frequency [list $f1 $f2 [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] {
        lappend lines [dbm [amplitude $values $step $frequency] $load]
    }
    lassign $lines fundLow fundHigh productLow productHigh

    # Equal input tones leave the output tones within a dB or so of each
    # other, so a wider gap means one tone is missing from the waveform.
    if {abs($fundLow - $fundHigh) > 20.0} {
        error "twotone: output tones differ by [format %.1f [expr {abs($fundLow - $fundHigh)}]] dB,\
            not a two-tone waveform"
    }
    return [iip3 $pin $fundLow $fundHigh $productLow $productHigh]
}
