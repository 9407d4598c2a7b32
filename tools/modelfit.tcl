# Closed form and per-corner fit of the behavioural model in model/lna.va

package require math::optimize
source [file join [file dirname [info script]] spiceout.tcl]

namespace eval modelfit {
    variable pi [expr {acos(-1.0)}]
    variable z0 50.0
    variable boltzmann 1.380649e-23
    variable referenceKelvin 290.0

    # card order, as declared in model/lna.va
    variable names {cpad lg rg cc rin cx a1 a3 rnode fp1 fp2 fp3 rout cout vn2 fcv in2 fci}
    variable inputNames {cpad lg rg cc rin cx}
    variable outputNames {rout cout}

    # design values, the start of every fit
    variable design {
        cpad 0.49e-12 lg 2.0e-9 rg 6.28 cc 20e-12 rin 70.0 cx 0.8e-12
        a1 0.04 a3 0.0 rnode 1e3 fp1 5e9 fp2 10e9 fp3 20e9
        rout 10.0 cout 15e-12
        vn2 1e-18 fcv 1e12 in2 1e-23 fci 1e12
    }

    # fit weights: outside the band, inside it, and the 2 GHz point on top
    variable band {0.6e9 5e9}
    variable centre 2e9
    variable weightOutside 1.0
    variable weightBand 10.0
    variable weightCentre 100.0

    # simplex rounds and the size of each round
    variable rounds 4
    variable iterations 800

    # noise fit band, and the corner that stands for no f^2 term
    variable noiseBand {0.6e9 6e9}
    variable noCorner 1e15
}

# Complex numbers as {re im}

proc modelfit::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc modelfit::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc modelfit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc modelfit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "modelfit: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc modelfit::cinv {a} {
    return [cdiv {1.0 0.0} $a]
}

proc modelfit::cabs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc modelfit::db {a} {
    set magnitude [cabs $a]
    if {$magnitude <= 0.0} {
        error "modelfit: dB of zero"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# ln(a / b): log-magnitude and phase of the ratio, phase in (-pi, pi]
proc modelfit::logratio {a b} {
    lassign [cdiv $a $b] re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0.0} {
        error "modelfit: log of zero"
    }
    return [list [expr {log($magnitude)}] [expr {atan2($im, $re)}]]
}

# Parameters

proc modelfit::check_params {params} {
    variable names
    foreach name $names {
        if {![dict exists $params $name]} {
            error "modelfit: parameter $name is missing"
        }
        set value [dict get $params $name]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]
                || abs($number) == Inf} {
            error "modelfit: parameter $name is not a number: \"$value\""
        }
        if {$number < 0.0 || ($number == 0.0 && $name ni {cpad lg rg cx a3 vn2 in2})} {
            error "modelfit: parameter $name out of range: $value"
        }
    }
    dict for {name value} $params {
        if {$name ni $names} {
            error "modelfit: unknown parameter $name"
        }
    }
}

proc modelfit::check_grid {freqs} {
    variable band
    variable centre
    if {[llength $freqs] < 3} {
        error "modelfit: only [llength $freqs] frequencies"
    }
    set last -Inf
    foreach f $freqs {
        if {![string is double -strict $f] || [catch {expr {double($f)}} number]
                || abs($number) == Inf} {
            error "modelfit: not a frequency: \"$f\""
        }
        if {$number <= $last} {
            error "modelfit: frequencies do not increase at $f Hz"
        }
        set last $number
    }
    if {[lindex $freqs 0] > [lindex $band 0] * (1.0 + 1e-6)
            || [lindex $freqs end] < [lindex $band 1] * (1.0 - 1e-6)} {
        error "modelfit: frequencies [lindex $freqs 0] to [lindex $freqs end] Hz\
            do not span the band [lindex $band 0] to [lindex $band 1] Hz"
    }
    index_of $freqs $centre
}

# Index of a grid point, which must be on the grid
proc modelfit::index_of {freqs f} {
    set index 0
    foreach point $freqs {
        if {abs($point - $f) <= 1e-6 * $f} {
            return $index
        }
        incr index
    }
    error "modelfit: $f Hz is not a point of the frequency grid"
}

# Closed form
#
# Each line follows model/lna.va. The noise sources are zero in small
# signal, so the pad node is rfin. vx is V(x) per volt of source EMF.
proc modelfit::ladder {params f} {
    variable pi
    variable z0
    set w [expr {2.0 * $pi * $f}]
    foreach name {cpad lg rg cc rin cx} {
        set $name [dict get $params $name]
    }

    # Cpad, Lg with Rg, Cc, then Rin parallel Cx
    set zx [cinv [list [expr {1.0 / $rin}] [expr {$w * $cx}]]]
    set zseries [cadd [list $rg [expr {$w * $lg - 1.0 / ($w * $cc)}]] $zx]
    set zin [cinv [cadd [list 0.0 [expr {$w * $cpad}]] [cinv $zseries]]]
    set s11 [cdiv [cadd $zin [list -$z0 0.0]] [cadd $zin [list $z0 0.0]]]
    set vpad [cdiv $zin [cadd $zin [list $z0 0.0]]]
    return [list $s11 [cmul $vpad [cdiv $zx $zseries]]]
}

# Thevenin output, V(n3) behind Rout and Cout: S22 and V(rfout) / V(n3)
proc modelfit::follower {params f} {
    variable pi
    variable z0
    set w [expr {2.0 * $pi * $f}]
    set zout [list [dict get $params rout] [expr {-1.0 / ($w * [dict get $params cout])}]]
    set s22 [cdiv [cadd $zout [list -$z0 0.0]] [cadd $zout [list $z0 0.0]]]
    return [list $s22 [cdiv [list $z0 0.0] [cadd $zout [list $z0 0.0]]]]
}

proc modelfit::response {params f} {
    lassign [ladder $params $f] s11 vx

    # inverting transconductance into three RC nodes
    set vn [cmul $vx [list [expr {-[dict get $params a1] * [dict get $params rnode]}] 0.0]]
    foreach name {fp1 fp2 fp3} {
        set vn [cdiv $vn [list 1.0 [expr {$f / [dict get $params $name]}]]]
    }

    lassign [follower $params $f] s22 transfer
    set s21 [cmul [cmul $vn $transfer] {2.0 0.0}]
    return [dict create s11 $s11 s21 $s21 s22 $s22 vx $vx]
}

proc modelfit::sparams {params freqs} {
    check_params $params
    set curve [dict create freq $freqs s11 {} s21 {} s22 {} vx {}]
    foreach f $freqs {
        if {$f <= 0.0} {
            error "modelfit: frequency must be positive, got $f"
        }
        set point [response $params $f]
        foreach key {s11 s21 s22 vx} {
            dict lappend curve $key [dict get $point $key]
        }
    }
    return $curve
}

# Weights over a grid
proc modelfit::weights {freqs} {
    variable band
    variable centre
    variable weightOutside
    variable weightBand
    variable weightCentre
    lassign $band low high
    set weights {}
    foreach f $freqs {
        if {abs($f - $centre) <= 1e-6 * $centre} {
            lappend weights $weightCentre
        } elseif {$f >= $low * (1.0 - 1e-6) && $f <= $high * (1.0 + 1e-6)} {
            lappend weights $weightBand
        } else {
            lappend weights $weightOutside
        }
    }
    return $weights
}

# Simplex in log space
#
# The simplex restarts from its best point a fixed number of times,
# because one Nelder-Mead run tends to collapse along a valley.
proc modelfit::minimise {cost start} {
    variable rounds
    variable iterations
    set x {}
    set scale {}
    foreach value $start {
        lappend x [expr {log($value)}]
        lappend scale 0.3
    }
    set best [{*}$cost {*}$x]
    for {set round 0} {$round < $rounds} {incr round} {
        set result [math::optimize::nelderMead $cost $x -maxiter $iterations \
            -ftol 1e-12 -scale $scale]
        if {[dict get $result y] <= $best} {
            set best [dict get $result y]
            set x [dict get $result x]
        }
        set scale [lmap value $scale {expr {$value * 0.5}}]
    }
    if {![string is double -strict $best] || $best != $best} {
        error "modelfit: the fit ended on a cost that is not a number"
    }
    return [lmap value $x {expr {exp($value)}}]
}

proc modelfit::with_values {params names values} {
    foreach name $names value $values {
        dict set params $name $value
    }
    return $params
}

# One port network against its measured reflection (complex difference):
# the input ladder against S11, the output follower against S22
proc modelfit::port_cost {params names network key target weights args} {
    set trial [with_values $params $names [lmap value $args {expr {exp($value)}}]]
    set total 0.0
    foreach f [dict get $target freq] measured [dict get $target $key] weight $weights {
        lassign [csub [lindex [$network $trial $f] 0] $measured] re im
        set total [expr {$total + $weight * ($re * $re + $im * $im)}]
    }
    return $total
}

# Gain and poles against S21
#
# With the input and output fixed, ln(S21 model / S21) is ln(a1) plus a
# fixed part less the three pole terms. The fixed part is taken once, and
# ln(a1) is the weighted mean that cancels the log-magnitude error.
proc modelfit::gain_terms {params target} {
    set unit [dict merge $params {a1 1.0 fp1 Inf fp2 Inf fp3 Inf}]
    set terms {}
    foreach f [dict get $target freq] s21 [dict get $target s21] {
        set point [response $unit $f]
        lappend terms [logratio [dict get $point s21] $s21]
    }
    return $terms
}

proc modelfit::gain_residuals {terms freqs weights poles} {
    variable pi
    set magnitudes {}
    set phases {}
    set sum 0.0
    set weightSum 0.0
    foreach term $terms f $freqs weight $weights {
        lassign $term magnitude phase
        foreach pole $poles {
            set ratio [expr {$f / $pole}]
            set magnitude [expr {$magnitude - 0.5 * log(1.0 + $ratio * $ratio)}]
            set phase [expr {$phase - atan($ratio)}]
        }
        set phase [expr {$phase - 2.0 * $pi * round($phase / (2.0 * $pi))}]
        lappend magnitudes $magnitude
        lappend phases $phase
        set sum [expr {$sum + $weight * $magnitude}]
        set weightSum [expr {$weightSum + $weight}]
    }
    set logGain [expr {-$sum / $weightSum}]
    set total 0.0
    foreach magnitude $magnitudes phase $phases weight $weights {
        set total [expr {$total + $weight * (($magnitude + $logGain) ** 2 + $phase ** 2)}]
    }
    return [list $total $logGain]
}

proc modelfit::gain_cost {terms freqs weights args} {
    set poles [lmap value $args {expr {exp($value)}}]
    return [lindex [gain_residuals $terms $freqs $weights $poles] 0]
}

proc modelfit::check_curve {curve keys} {
    if {![dict exists $curve freq]} {
        error "modelfit: curve has no frequencies"
    }
    set freqs [dict get $curve freq]
    check_grid $freqs
    foreach key $keys {
        if {![dict exists $curve $key]} {
            error "modelfit: curve has no $key"
        }
        if {[llength [dict get $curve $key]] != [llength $freqs]} {
            error "modelfit: $key has [llength [dict get $curve $key]] points\
                for [llength $freqs] frequencies"
        }
        foreach value [dict get $curve $key] {
            if {[llength $value] != 2} {
                error "modelfit: $key holds \"$value\", not a complex number"
            }
            foreach part $value {
                if {![string is double -strict $part] || [catch {expr {double($part)}} number]
                        || abs($number) == Inf} {
                    error "modelfit: $key holds \"$part\", not a number"
                }
            }
        }
    }
}

# Fit of every small-signal parameter to the transistors' S-parameters
#
# The input network goes first against S11, the output against S22, then
# a1 and the three poles against S21 through the fitted networks. The
# poles come back in rising order, because the three nodes are alike.
proc modelfit::fit_sparams {target {start {}}} {
    variable design
    variable inputNames
    variable outputNames
    check_curve $target {s11 s21 s22}
    set params [dict merge $design $start]
    check_params $params
    set freqs [dict get $target freq]
    set weights [weights $freqs]

    # input network
    set values [minimise [list modelfit::port_cost $params $inputNames modelfit::ladder s11 $target $weights] \
        [lmap name $inputNames {dict get $params $name}]]
    set params [with_values $params $inputNames $values]

    # output network
    set values [minimise [list modelfit::port_cost $params $outputNames modelfit::follower s22 $target $weights] \
        [lmap name $outputNames {dict get $params $name}]]
    set params [with_values $params $outputNames $values]

    # gain and poles
    set terms [gain_terms $params $target]
    set poles [minimise [list modelfit::gain_cost $terms $freqs $weights] \
        [list [dict get $params fp1] [dict get $params fp2] [dict get $params fp3]]]
    set poles [lsort -real $poles]
    lassign [gain_residuals $terms $freqs $weights $poles] total logGain
    set params [with_values $params {a1 fp1 fp2 fp3} [list [expr {exp($logGain)}] {*}$poles]]
    check_params $params
    return $params
}

# Cubic term from IIP3
#
# The EMF amplitude of one tone at IIP3 is As = sqrt(8 Rs P). At x it is
# Ax = |vx / vs| As at the tones' centre, and a cubic i = a1 v - a3 v^3
# meets its third-order product there when a3 = 4 a1 / (3 Ax^2).
proc modelfit::cubic_term {params iip3Dbm f1 f2} {
    variable z0
    check_params $params
    foreach {name value} [list IIP3 $iip3Dbm f1 $f1 f2 $f2] {
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]
                || abs($number) == Inf} {
            error "modelfit: $name is not a number: \"$value\""
        }
    }
    if {$f1 <= 0.0 || $f2 <= $f1} {
        error "modelfit: tones $f1 and $f2 Hz are not two rising frequencies"
    }
    set centre [expr {0.5 * ($f1 + $f2)}]
    set gainX [cabs [dict get [response $params $centre] vx]]
    set sourceAmplitude [expr {sqrt(8.0 * $z0 * 10.0 ** (($iip3Dbm - 30.0) / 10.0))}]
    set amplitudeX [expr {$gainX * $sourceAmplitude}]
    return [expr {4.0 * [dict get $params a1] / (3.0 * $amplitudeX ** 2)}]
}

# Input-referred noise
#
# e50 and e200 are inoise spectra with noiseless 50 and 200 ohm sources.
# The uncorrelated split gives in2 and vn2 at every point, so vn2 + in2 *
# 50^2 is exactly e50^2. Each is then fitted as a + b f^2 over the noise
# band, weighted by 1 / e50^4, so that the fit keeps the noise at 50 ohm
# right in relative terms.
proc modelfit::noise_split {freqs e50 e200} {
    variable z0
    variable noiseBand
    variable noCorner
    if {[llength $freqs] < 3} {
        error "modelfit: only [llength $freqs] noise frequencies"
    }
    if {[llength $e50] != [llength $freqs] || [llength $e200] != [llength $freqs]} {
        error "modelfit: noise spectra of [llength $e50] and [llength $e200] points\
            for [llength $freqs] frequencies"
    }
    set last -Inf
    foreach f $freqs a $e50 b $e200 {
        foreach value [list $f $a $b] {
            if {![string is double -strict $value] || [catch {expr {double($value)}} number]
                    || abs($number) == Inf} {
                error "modelfit: not a number in the noise spectra: \"$value\""
            }
        }
        if {$f <= $last} {
            error "modelfit: noise frequencies do not increase at $f Hz"
        }
        set last $f
        if {$a <= 0.0 || $b <= 0.0} {
            error "modelfit: noise spectrum not positive at $f Hz"
        }
    }
    lassign $noiseBand low high
    if {[lindex $freqs 0] > $low * (1.0 + 1e-6) || [lindex $freqs end] < $high * (1.0 - 1e-6)} {
        error "modelfit: noise frequencies do not span $low to $high Hz"
    }

    set high200 [expr {200.0 ** 2 - $z0 ** 2}]
    set points {}
    foreach f $freqs a $e50 b $e200 {
        if {$f < $low * (1.0 - 1e-6) || $f > $high * (1.0 + 1e-6)} {
            continue
        }
        set current [expr {($b * $b - $a * $a) / $high200}]
        set voltage [expr {$a * $a - $current * $z0 ** 2}]
        lappend points [list $f $voltage [expr {$current * $z0 ** 2}] [expr {$a ** 4}]]
    }
    if {[llength $points] < 3} {
        error "modelfit: only [llength $points] noise points in the fit band"
    }

    set result [dict create clamped 0]
    foreach {column white corner scale} [list 1 vn2 fcv 1.0 2 in2 fci [expr {1.0 / $z0 ** 2}]] {
        # weighted least squares of y = a + b x, x = f^2 in GHz^2
        set s0 0.0; set s1 0.0; set s2 0.0; set t0 0.0; set t1 0.0
        foreach point $points {
            set x [expr {([lindex $point 0] / 1e9) ** 2}]
            set y [lindex $point $column]
            set weight [expr {1.0 / [lindex $point 3]}]
            set s0 [expr {$s0 + $weight}]
            set s1 [expr {$s1 + $weight * $x}]
            set s2 [expr {$s2 + $weight * $x * $x}]
            set t0 [expr {$t0 + $weight * $y}]
            set t1 [expr {$t1 + $weight * $x * $y}]
        }
        set determinant [expr {$s0 * $s2 - $s1 * $s1}]
        if {$determinant <= 0.0} {
            error "modelfit: noise points do not fix a line in f^2"
        }
        set a [expr {($s2 * $t0 - $s1 * $t1) / $determinant * $scale}]
        set b [expr {($s0 * $t1 - $s1 * $t0) / $determinant * $scale}]

        # A negative white part is clamped, and a falling or absent f^2
        # term moves the corner out of reach.
        if {$a < 0.0} {
            set a 0.0
            dict set result clamped 1
        }
        if {$b > 0.0 && $a > 0.0} {
            set fc [expr {1e9 * sqrt($a / $b)}]
        } else {
            set fc $noCorner
        }
        dict set result $white $a
        dict set result $corner [expr {min($fc, $noCorner)}]
    }
    return $result
}

# inoise of the model at a source resistance
proc modelfit::model_inoise {params f sourceOhm} {
    dict with params {}
    set voltage [expr {$vn2 * (1.0 + ($f / $fcv) ** 2)}]
    set current [expr {$in2 * (1.0 + ($f / $fci) ** 2)}]
    return [expr {sqrt($voltage + $current * $sourceOhm ** 2)}]
}

# NF with a 290 K, 50 ohm source from inoise of a noiseless one
proc modelfit::nf_db {inoise} {
    variable boltzmann
    variable referenceKelvin
    variable z0
    return [expr {10.0 * log10(1.0 + $inoise ** 2 / (4.0 * $boltzmann * $referenceKelvin * $z0))}]
}

# Model card
proc modelfit::card {params corner} {
    variable names
    check_params $params
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        error "modelfit: not a corner name: \"$corner\""
    }
    set lines [list "* generated by benches/model.tcl: lna_model fitted to the transistors at corner $corner"]
    set fields [lmap name $names {format "%s=%.8g" $name [dict get $params $name]}]
    lappend lines ".model lna_fit lna_model [join [lrange $fields 0 5]]"
    for {set first 6} {$first < [llength $fields]} {incr first 6} {
        lappend lines "+ [join [lrange $fields $first [expr {$first + 5}]]]"
    }
    return "[join $lines \n]\n"
}

proc modelfit::write_card {path params corner} {
    set text [card $params $corner]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Readers of the bench's wrdata files
#
# S-parameters come as six vectors (re and im of s11, s21, s22), noise as
# one (inoise_spectrum).
proc modelfit::read_sparams {path} {
    lassign [spiceout::wrdata $path 6] freqs r11 i11 r21 i21 r22 i22
    check_grid $freqs
    set curve [dict create freq $freqs]
    foreach key {s11 s21 s22} re [list $r11 $r21 $r22] im [list $i11 $i21 $i22] {
        dict set curve $key [lmap a $re b $im {list $a $b}]
    }
    check_curve $curve {s11 s21 s22}
    return $curve
}

proc modelfit::read_noise {path} {
    lassign [spiceout::wrdata $path 1] freqs inoise
    check_grid $freqs
    foreach value $inoise {
        if {$value <= 0.0} {
            error "modelfit: $path holds a noise density that is not positive: $value"
        }
    }
    return [list $freqs $inoise]
}

# Worst absolute difference of two curves over a band, both in dB
proc modelfit::worst_difference {freqs first second low high} {
    set worst -1.0
    foreach f $freqs a $first b $second {
        if {$f < $low * (1.0 - 1e-6) || $f > $high * (1.0 + 1e-6)} {
            continue
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    if {$worst < 0.0} {
        error "modelfit: no point between $low and $high Hz"
    }
    return $worst
}
