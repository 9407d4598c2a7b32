# Tests of the model's closed form, its fit, the noise split, the cubic term and the card

package require tcltest 2.5
namespace import ::tcltest::*

# scratch files go under the system's temporary directory, never the work tree
set tmpRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $tmpRoot lna_tests_[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools modelfit.tcl]

set scratch [makeDirectory modelfit_scratch]
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected within [expr {100.0 * $tolerance}] %"
}

# the bench's grid, 0.1 to 10 GHz in 100 MHz steps
set grid {}
for {set k 1} {$k <= 100} {incr k} {
    lappend grid [expr {$k * 1e8}]
}

# every parameter given; the noise part plays no role in the S-parameters
set known [dict create cpad 0.6e-12 lg 1.7e-9 rg 5.0 cc 12e-12 rin 80.0 cx 0.5e-12 \
    a1 0.006 a3 0.0 rnode 1e3 fp1 1.6e9 fp2 12e9 fp3 25e9 rout 14.0 cout 12e-12 \
    vn2 1e-18 fcv 1e12 in2 1e-23 fci 1e12]

# the same as wrdata writes it: x re x im for each of s11, s21, s22
proc write_sparams {path curve} {
    set channel [open $path w]
    foreach f [dict get $curve freq] s11 [dict get $curve s11] s21 [dict get $curve s21] \
            s22 [dict get $curve s22] {
        set row {}
        foreach value [list {*}$s11 {*}$s21 {*}$s22] {
            lappend row [format %.12e $f] [format %.12e $value]
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc worst_s21_db {first second low high} {
    set freqs [dict get $first freq]
    return [modelfit::worst_difference $freqs \
        [lmap value [dict get $first s21] {modelfit::db $value}] \
        [lmap value [dict get $second s21] {modelfit::db $value}] $low $high]
}

# A matched ladder: Rin 50 ohm alone at x, so vx = vs / 2 and S11 = 0
set matched [dict merge $known {cpad 0.0 lg 0.0 rg 0.0 cc 1.0 cx 0.0 rin 50.0
    a1 0.01 fp1 1e30 fp2 1e30 fp3 1e30 rout 50.0 cout 1.0}]

test modelfit-1.1 {matched ladder: S11, S22, vx and S21 by hand} -body {
    set point [modelfit::response $matched 2e9]
    list [near [modelfit::cabs [dict get $point s11]] 0.0 1e-9] \
        [near [modelfit::cabs [dict get $point s22]] 0.0 1e-9] \
        [near [lindex [dict get $point vx] 0] 0.5 1e-9] \
        [near [lindex [dict get $point s21] 0] -5.0 1e-9] \
        [near [lindex [dict get $point s21] 1] 0.0 1e-9]
} -result {ok ok ok ok ok}

test modelfit-1.2 {one pole at the test frequency: -3.01 dB and -45 degrees} -body {
    set params [dict replace $matched fp2 3e9]
    set reference [dict get [modelfit::response $matched 3e9] s21]
    lassign [modelfit::logratio [dict get [modelfit::response $params 3e9] s21] $reference] \
        magnitude phase
    list [near [expr {20.0 * $magnitude / log(10.0)}] [expr {-10.0 * log10(2.0)}] 1e-9] \
        [near [expr {$phase * 180.0 / $pi}] -45.0 1e-9]
} -result {ok ok}

test modelfit-1.3 {series Rg into a 50 ohm ladder: Zin = 100 ohm} -body {
    set params [dict replace $matched rg 50.0]
    set point [modelfit::response $params 1e9]
    list [near [lindex [dict get $point s11] 0] [expr {1.0 / 3.0}] 1e-9] \
        [near [lindex [dict get $point vx] 0] [expr {1.0 / 3.0}] 1e-9]
} -result {ok ok}

test modelfit-1.4 {output network: Rout 10 ohm with Cout in series} -body {
    set params [dict merge $matched {rout 10.0 cout 10e-12}]
    set f 1e9
    set reactance [expr {-1.0 / (2.0 * $pi * $f * 10e-12)}]
    set expected [modelfit::cdiv [list -40.0 $reactance] [list 60.0 $reactance]]
    set s22 [dict get [modelfit::response $params $f] s22]
    list [near [lindex $s22 0] [lindex $expected 0] 1e-12] \
        [near [lindex $s22 1] [lindex $expected 1] 1e-12]
} -result {ok ok}

test modelfit-1.5 {each ladder element at the frequency where its reactance is 50 ohm} -body {
    set f 1e9
    set w [expr {2.0 * $pi * $f}]
    set found {}
    foreach {change s11 vx} [list \
            [list cx [expr {1.0 / (50.0 * $w)}]] {-0.2 -0.4} {0.4 -0.2} \
            [list lg [expr {50.0 / $w}]] {0.2 0.4} {} \
            [list cc [expr {1.0 / (50.0 * $w)}]] {0.2 -0.4} {0.4 0.2} \
            [list cpad [expr {1.0 / (50.0 * $w)}]] {-0.2 -0.4} {0.4 -0.2}] {
        set point [modelfit::response [dict merge $matched $change] $f]
        foreach {key expected} [list s11 $s11 vx $vx] {
            if {$expected eq ""} {
                continue
            }
            lappend found [near [lindex [dict get $point $key] 0] [lindex $expected 0] 1e-9] \
                [near [lindex [dict get $point $key] 1] [lindex $expected 1] 1e-9]
        }
    }
    lsort -unique $found
} -result ok

# Fit back a response of known parameters
set target [modelfit::sparams $known $grid]
set fitted [modelfit::fit_sparams $target]
set fittedCurve [modelfit::sparams $fitted $grid]

test modelfit-2.1 {fitted S21 at 2 GHz and over the band} -body {
    list [near [worst_s21_db $target $fittedCurve 2e9 2e9] 0.0 0.01] \
        [near [worst_s21_db $target $fittedCurve 0.6e9 5e9] 0.0 0.05]
} -result {ok ok}

test modelfit-2.2 {fitted input and output networks} -body {
    lmap name {cpad lg rin cx rout cout} {
        relative [dict get $fitted $name] [dict get $known $name] 0.03
    }
} -result {ok ok ok ok ok ok}

test modelfit-2.3 {fitted gain and first pole} -body {
    list [relative [dict get $fitted a1] [dict get $known a1] 0.03] \
        [relative [dict get $fitted fp1] [dict get $known fp1] 0.03]
} -result {ok ok}

test modelfit-2.4 {poles come back in rising order} -body {
    expr {[dict get $fitted fp1] <= [dict get $fitted fp2]
        && [dict get $fitted fp2] <= [dict get $fitted fp3]}
} -result 1

test modelfit-2.5 {poles started in falling order still come back rising} -body {
    set reversed [modelfit::fit_sparams $target {fp1 25e9 fp2 12e9 fp3 1.6e9}]
    list [expr {[dict get $reversed fp1] <= [dict get $reversed fp2]
        && [dict get $reversed fp2] <= [dict get $reversed fp3]}] \
        [relative [dict get $reversed fp1] [dict get $known fp1] 0.03]
} -result {1 ok}

# Twice the gain: the fit must follow it, not stay at its start
set doubled [dict replace $known a1 0.012]
set doubledFit [modelfit::fit_sparams [modelfit::sparams $doubled $grid]]

test modelfit-3.1 {a factor of 2 in gain is fitted as such} -body {
    list [relative [dict get $doubledFit a1] 0.012 0.03] \
        [near [worst_s21_db $target [modelfit::sparams $doubledFit $grid] 2e9 2e9] \
            [expr {20.0 * log10(2.0)}] 0.05]
} -result {ok ok}

# The pole of x (Rin with Cx) and the pole of n1 swapped: x now at 1.6 GHz
# and n1 at 3.98 GHz, which moves S11 and the shape of S21.
set xPole [expr {1.0 / (2.0 * $pi * [dict get $known rin] * [dict get $known cx])}]
set swapped [dict merge $known [list fp1 $xPole \
    cx [expr {1.0 / (2.0 * $pi * [dict get $known rin] * [dict get $known fp1])}]]]
set swappedTarget [modelfit::sparams $swapped $grid]
set swappedFit [modelfit::fit_sparams $swappedTarget]

test modelfit-3.2 {swapped poles change the response} -body {
    expr {[worst_s21_db $target $swappedTarget 0.6e9 5e9] > 1.0}
} -result 1

test modelfit-3.3 {swapped poles are fitted to their new nodes} -body {
    list [relative [dict get $swappedFit cx] [dict get $swapped cx] 0.03] \
        [relative [dict get $swappedFit fp1] $xPole 0.03] \
        [near [worst_s21_db $swappedTarget [modelfit::sparams $swappedFit $grid] 0.6e9 5e9] \
            0.0 0.05]
} -result {ok ok ok}

# Noise split on exact spectra
proc spectra {freqs vn2 fcv in2 fci} {
    set e50 {}
    set e200 {}
    foreach f $freqs {
        set voltage [expr {$vn2 * (1.0 + ($f / $fcv) ** 2)}]
        set current [expr {$in2 * (1.0 + ($f / $fci) ** 2)}]
        lappend e50 [expr {sqrt($voltage + $current * 50.0 ** 2)}]
        lappend e200 [expr {sqrt($voltage + $current * 200.0 ** 2)}]
    }
    return [list $e50 $e200]
}

test modelfit-4.1 {white parts and corners come back} -body {
    lassign [spectra $grid 5e-19 4e9 2e-22 8e9] e50 e200
    set noise [modelfit::noise_split $grid $e50 $e200]
    list [relative [dict get $noise vn2] 5e-19 1e-6] [relative [dict get $noise fcv] 4e9 1e-6] \
        [relative [dict get $noise in2] 2e-22 1e-6] [relative [dict get $noise fci] 8e9 1e-6] \
        [dict get $noise clamped]
} -result {ok ok ok ok 0}

test modelfit-4.2 {the voltage and current parts are not swapped} -body {
    lassign [spectra $grid 2e-18 9e9 5e-23 3e9] e50 e200
    set noise [modelfit::noise_split $grid $e50 $e200]
    list [relative [dict get $noise vn2] 2e-18 1e-6] [relative [dict get $noise fcv] 9e9 1e-6] \
        [relative [dict get $noise in2] 5e-23 1e-6] [relative [dict get $noise fci] 3e9 1e-6]
} -result {ok ok ok ok}

test modelfit-4.3 {no f^2 term puts the corner at 1e15 Hz} -body {
    lassign [spectra $grid 5e-19 1e20 2e-22 8e9] e50 e200
    expr {[dict get [modelfit::noise_split $grid $e50 $e200] fcv] == 1e15}
} -result 1

test modelfit-4.4 {a negative white part is clamped and flagged} -body {
    # in2 = -1e-23 + 1e-22 (f / 1 GHz)^2, so e50 and e200 stay positive
    set e50 {}
    set e200 {}
    foreach f $grid {
        set current [expr {-1e-23 + 1e-22 * ($f / 1e9) ** 2}]
        lappend e50 [expr {sqrt(1e-18 + $current * 2500.0)}]
        lappend e200 [expr {sqrt(1e-18 + $current * 40000.0)}]
    }
    set noise [modelfit::noise_split $grid $e50 $e200]
    list [dict get $noise in2] [dict get $noise clamped] [relative [dict get $noise vn2] 1e-18 1e-6]
} -result {0.0 1 ok}

test modelfit-4.5 {NF of a noiseless amplifier is 0 dB, of kT at 290 K 3.01 dB} -body {
    set thermal [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    list [near [modelfit::nf_db 0.0] 0.0 1e-12] \
        [near [modelfit::nf_db $thermal] [expr {10.0 * log10(2.0)}] 1e-9]
} -result {ok ok}

test modelfit-4.6 {model inoise at 50 ohm is the fitted e50} -body {
    lassign [spectra $grid 5e-19 4e9 2e-22 8e9] e50 e200
    set params [dict merge $known [modelfit::noise_split $grid $e50 $e200]]
    dict unset params clamped
    relative [modelfit::model_inoise $params 3e9 50.0] [lindex $e50 29] 1e-6
} -result ok

test modelfit-4.7 {noise spectra of unequal length fail} -body {
    lassign [spectra $grid 5e-19 4e9 2e-22 8e9] e50 e200
    modelfit::noise_split $grid $e50 [lrange $e200 0 end-1]
} -returnCodes error -match glob -result {*99 points for 100 frequencies*}

test modelfit-4.8 {a NaN in a noise spectrum fails} -body {
    lassign [spectra $grid 5e-19 4e9 2e-22 8e9] e50 e200
    modelfit::noise_split $grid [lreplace $e50 10 10 NaN] $e200
} -returnCodes error -match glob -result {*not a number*NaN*}

# Cubic term: through the matched ladder vx = vs / 2. At IIP3 = -10 dBm the
# EMF is 0.2 V, so Ax = 0.1 V and a3 = 4 a1 / 0.03.
test modelfit-5.1 {a3 from a known IIP3} -body {
    relative [modelfit::cubic_term $matched -10.0 2.0e9 2.1e9] [expr {4.0 * 0.01 / 0.03}] 1e-9
} -result ok

test modelfit-5.2 {a3 falls by 10 dB for an IIP3 10 dB higher} -body {
    relative [expr {[modelfit::cubic_term $matched -10.0 2.0e9 2.1e9]
        / [modelfit::cubic_term $matched 0.0 2.0e9 2.1e9]}] 10.0 1e-9
} -result ok

test modelfit-5.3 {tones out of order fail} -body {
    modelfit::cubic_term $matched -10.0 2.1e9 2.0e9
} -returnCodes error -match glob -result {*not two rising frequencies*}

# Worst difference, larger on either side
test modelfit-6.1 {worst difference in both orders} -body {
    set freqs {1e9 2e9 3e9 6e9}
    list [modelfit::worst_difference $freqs {1.0 5.0 2.0 9.0} {1.5 3.0 2.0 0.0} 0.6e9 5e9] \
        [modelfit::worst_difference $freqs {1.5 3.0 2.0 0.0} {1.0 5.0 2.0 9.0} 0.6e9 5e9] \
        [modelfit::worst_difference $freqs {1.0 3.0 2.0 9.0} {1.5 3.0 5.5 0.0} 0.6e9 5e9]
} -result {2.0 2.0 3.5}

test modelfit-6.2 {a band without points fails} -body {
    modelfit::worst_difference {1e9 2e9} {1.0 2.0} {1.0 2.0} 3e9 4e9
} -returnCodes error -match glob -result {*no point*}

# Card
test modelfit-7.1 {card: generated line, corner and every parameter back} -body {
    set text [modelfit::card $fitted ss_hot]
    set lines [split [string trimright $text \n] \n]
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set values $name $value
        }
    }
    list [string match "* generated by benches/model.tcl*corner ss_hot" [lindex $lines 0]] \
        [string match ".model lna_fit lna_model *" [lindex $lines 1]] \
        [llength [lsearch -all -not -glob [lrange $lines 2 end] "+ *"]] \
        [lsort [dict keys $values]] \
        [lsort -unique [lmap name [dict keys $values] {
            relative [dict get $values $name] [dict get $fitted $name] 1e-7
        }]]
} -result {1 1 0 {a1 a3 cc cout cpad cx fci fcv fp1 fp2 fp3 in2 lg rg rin rnode rout vn2} ok}

test modelfit-7.2 {card with a garbled parameter fails} -body {
    modelfit::card [dict replace $fitted rin 7O.0] tt
} -returnCodes error -match glob -result {*rin is not a number*}

test modelfit-7.3 {card with a missing parameter fails} -body {
    modelfit::card [dict remove $fitted cout] tt
} -returnCodes error -match glob -result {*cout is missing*}

# Readers and bad inputs
set goodFile [write_sparams [file join $scratch good.txt] $target]

test modelfit-8.1 {S-parameter file round trip} -body {
    set curve [modelfit::read_sparams $goodFile]
    list [llength [dict get $curve freq]] \
        [near [lindex [dict get $curve s21] 19 0] [lindex [dict get $target s21] 19 0] 1e-9] \
        [near [lindex [dict get $curve s11] 49 1] [lindex [dict get $target s11] 49 1] 1e-9]
} -result {100 ok ok}

test modelfit-8.2 {a missing file fails} -body {
    modelfit::read_sparams [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no such file*}

test modelfit-8.3 {a garbled field fails} -body {
    set lines [split [string trim [viewFile good.txt $scratch]] \n]
    lset lines 20 [string map {e-01 e-O1 e+00 e+O0} [lindex $lines 20]]
    modelfit::read_sparams [makeFile [join $lines \n] garbled.txt $scratch]
} -returnCodes error -match glob -result {*not a number*line 21*}

test modelfit-8.4 {a row with a column missing fails} -body {
    set lines [split [string trim [viewFile good.txt $scratch]] \n]
    lset lines 30 [lrange [lindex $lines 30] 0 end-1]
    modelfit::read_sparams [makeFile [join $lines \n] short_row.txt $scratch]
} -returnCodes error -match glob -result {*line 31 has 11 fields, expected 12*}

test modelfit-8.5 {a curve that stops at 1 GHz fails} -body {
    set lines [split [string trim [viewFile good.txt $scratch]] \n]
    modelfit::read_sparams [makeFile [join [lrange $lines 0 9] \n] short.txt $scratch]
} -returnCodes error -match glob -result {*do not span the band*}

test modelfit-8.6 {frequencies out of order fail} -body {
    set lines [split [string trim [viewFile good.txt $scratch]] \n]
    set swappedLines [lreplace $lines 40 41 [lindex $lines 41] [lindex $lines 40]]
    modelfit::read_sparams [makeFile [join $swappedLines \n] order.txt $scratch]
} -returnCodes error -match glob -result {*do not increase*}

test modelfit-8.11 {a repeated frequency fails} -body {
    set lines [split [string trim [viewFile good.txt $scratch]] \n]
    modelfit::read_sparams [makeFile [join [linsert $lines 50 [lindex $lines 50]] \n] twice.txt $scratch]
} -returnCodes error -match glob -result {*do not increase*}

test modelfit-8.7 {a NaN in the file fails} -body {
    set lines [split [string trim [viewFile good.txt $scratch]] \n]
    set row [lindex $lines 5]
    lset lines 5 [lreplace $row 3 3 nan]
    modelfit::read_sparams [makeFile [join $lines \n] nan.txt $scratch]
} -returnCodes error -match glob -result {*not a number*}

test modelfit-8.8 {a grid without 2 GHz fails} -body {
    modelfit::check_grid {0.5e9 1.5e9 2.5e9 3.5e9 5.5e9}
} -returnCodes error -match glob -result {*2e9 Hz is not a point*}

test modelfit-8.9 {a noise file with a negative density fails} -body {
    set rows {}
    foreach f $grid {
        lappend rows [format "%.6e %.6e" $f [expr {$f == 3e9 ? -1e-9 : 1e-9}]]
    }
    modelfit::read_noise [makeFile [join $rows \n] noise.txt $scratch]
} -returnCodes error -match glob -result {*not positive*}

test modelfit-8.10 {a curve with a missing S22 fails the fit} -body {
    modelfit::fit_sparams [dict remove $target s22]
} -returnCodes error -match glob -result {*no s22*}

cleanupTests
