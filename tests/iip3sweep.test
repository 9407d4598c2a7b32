# Tests of tools/iip3sweep.tcl: the model's IIP3 against the closed form, cards and the transistor table

package require tcltest 2.5
namespace import ::tcltest::*

# scratch files go under the system's temporary directory, never the work tree
set tmpRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $tmpRoot lna_tests_[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set sweepScript [file join $root tools iip3sweep.tcl]
source $sweepScript

set scratch [makeDirectory iip3sweep_scratch]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

# The model is compiled here, so the test does not depend on a build folder.
set osdi [file join $scratch lna.osdi]
exec openvaf [file join $root model lna.va] -o $osdi 2>@1

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
proc cinv {a} {
    return [cdiv {1.0 0.0} $a]
}

# Vx / Es of the input ladder at the VA defaults: 50 ohm source, Cpad to
# ground, Lg with Rg in series, Cc, then Rin parallel Cx at x
proc ladder_gain {frequency} {
    global pi
    set w [expr {2.0 * $pi * $frequency}]
    set zx [cinv [list [expr {1.0 / 70.0}] [expr {$w * 0.8e-12}]]]
    set z1 [cadd [list 0.0 [expr {-1.0 / ($w * 20e-12)}]] $zx]
    set z2 [cadd [list 6.3 [expr {$w * 2.0e-9}]] $z1]
    set zpad [cinv [cadd [list 0.0 [expr {$w * 0.5e-12}]] [cinv $z2]]]
    set gain [cmul [cdiv $zpad [cadd {50.0 0.0} $zpad]] [cdiv $zx $z2]]
    return [expr {hypot([lindex $gain 0], [lindex $gain 1])}]
}

# IIP3 of i = a1 v - a3 v^3 at x, as the two-tone run extrapolates it from
# -30 dBm: fundamental a1 A - 9/4 a3 A^3 against the product 3/4 a3 A^3.
# At small A it is the available power of Es = Ax / |Vx/Es| with
# Ax^2 = 4 a1 / (3 a3).
proc expected_iip3 {a1 a3 frequency} {
    set amplitude [expr {0.02 * [ladder_gain $frequency]}]
    set fundamental [expr {$a1 * $amplitude - 2.25 * $a3 * $amplitude ** 3}]
    set product [expr {0.75 * $a3 * $amplitude ** 3}]
    return [expr {-30.0 + 10.0 * log10($fundamental / $product)}]
}

proc small_signal_iip3 {a1 a3 frequency} {
    set ax2 [expr {4.0 * $a1 / (3.0 * $a3)}]
    set es2 [expr {$ax2 / [ladder_gain $frequency] ** 2}]
    return [expr {10.0 * log10($es2 / (8.0 * 50.0) / 1e-3)}]
}

proc run_sweep {name card frequencies} {
    global scratch osdi sweepScript
    set out [file join $scratch $name.txt]
    set failed [catch {exec [info nameofexecutable] $sweepScript sweep -card $card -out $out \
        -dir [file join $scratch $name] -osdi $osdi -frequencies $frequencies 2>@1} message]
    return [list $failed $out $message]
}

# data rows of a sweep file, comments left out
proc rows {path} {
    return [lsearch -all -inline -not -regexp [lrange [table $path] 1 end] {^(#|frequency_hz)}]
}

proc table {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

set frequencies {1e9 2e9 4e9}
lassign [run_sweep known [file join $cases iip3sweep_known.mod] $frequencies] knownFailed knownOut
lassign [run_sweep double [file join $cases iip3sweep_double.mod] $frequencies] doubleFailed doubleOut

test iip3sweep-1.1 {the closed forms agree at -30 dBm} -body {
    set found {}
    foreach frequency $frequencies {
        lappend found [near [expected_iip3 0.04 0.05 $frequency] [small_signal_iip3 0.04 0.05 $frequency] 0.01]
    }
    set found
} -result {ok ok ok}

test iip3sweep-1.2 {the model's IIP3 against the closed form at 1, 2 and 4 GHz} -body {
    set found [list $knownFailed]
    foreach line [rows $knownOut] frequency $frequencies {
        lassign $line label value
        lappend found $label [near $value [expected_iip3 0.04 0.05 $frequency] 0.05]
    }
    set found
} -result {0 1000000000 ok 2000000000 ok 4000000000 ok}

test iip3sweep-1.3 {twice the cubic term is 3 dB less and misses the bound} -body {
    set found [list $doubleFailed]
    foreach known [rows $knownOut] double [rows $doubleOut] \
            frequency $frequencies {
        set value [lindex $double 1]
        lappend found [near [expr {[lindex $known 1] - $value}] [expr {10.0 * log10(2.0)}] 0.02] \
            [expr {abs($value - [expected_iip3 0.04 0.05 $frequency]) > 0.05}]
    }
    set found
} -result {0 ok 1 ok 1 ok 1}

test iip3sweep-1.4 {file: title line, the card as comments, then the column names} -body {
    set lines [table $knownOut]
    list [string match "# generated by tools/iip3sweep.tcl from *iip3sweep_known.mod*" [lindex $lines 0]] \
        [lindex $lines 2] [lindex $lines 4] [regexp {^1000000000 -?\d+\.\d{4}$} [lindex $lines 5]]
} -result {1 {# card: .model lna_fit lna_model a1=0.04} {frequency_hz iip3_dbm} 1}

test iip3sweep-1.5 {the default grid: 0.6 to 6.0 GHz in 0.2 GHz steps, with 1, 2 and 4 GHz} -body {
    set grid [iip3sweep::grid]
    list [llength $grid] [lindex $grid 0] [lindex $grid end] \
        [expr {[lsearch -exact -real $grid 1e9] >= 0 && [lsearch -exact -real $grid 2e9] >= 0 && [lsearch -exact -real $grid 4e9] >= 0}]
} -result {28 600000000.0 6000000000.0 1}

test iip3sweep-1.6 {deck: 20 mV tones at f and f + 10 MHz, 50 ohm source and load} -body {
    set channel [open [file join $scratch known tone_1000000000.sp] r]
    set text [read $channel]
    close $channel
    list [regexp -line {^vtone1 src1 0 dc 0 sin\(0 0.02 1000000000\)$} $text] \
        [regexp -line {^vtone2 src src1 dc 0 sin\(0 0.02 1010000000\)$} $text] \
        [regexp -line {^rsource src rfin 50$} $text] [regexp -line {^rload rfout 0 50$} $text]
} -result {1 1 1 1}

# Cards

test iip3sweep-2.1 {a card with continuation lines and suffixes} -body {
    set path [makeFile "* card\n.model lna_fit lna_model(a1=40m cc = 20p\n+ a3=0.05)\n" suffixes.mod $scratch]
    set parameters [iip3sweep::read_card $path]
    list [dict get $parameters a1] [dict get $parameters cc] [dict get $parameters a3]
} -result {0.04 2e-11 0.05}

foreach {number name pattern} {
    2 iip3sweep_garbled.mod {*not a number*}
    3 iip3sweep_linear.mod {*no positive a3*}
    4 iip3sweep_twice.mod {*exactly one .model card*}
    5 none.mod {*no fitted card*}
} {
    test iip3sweep-2.$number "a bad card is refused: $name" -body {
        iip3sweep::read_card [file join $cases $name]
    } -returnCodes error -match glob -result $pattern
}

test iip3sweep-2.6 {a missing card: every point written as failed, non-zero exit} -body {
    lassign [run_sweep missing [file join $cases none.mod] {1e9 2e9}] failed out message
    set lines [table $out]
    list $failed [lindex $lines 1] [lindex $lines 3] [lindex $lines 5] \
        [string match "# failed at 1000000000 Hz: no fitted card*" [lindex $lines 2]] \
        [string match "# failed at 2000000000 Hz: no fitted card*" [lindex $lines 4]]
} -result {1 {frequency_hz iip3_dbm} {1000000000 failed} {2000000000 failed} 1 1}

test iip3sweep-2.7 {a garbled card fails the sweep} -body {
    lassign [run_sweep garbled [file join $cases iip3sweep_garbled.mod] {1e9}] failed out message
    list $failed [lindex [table $out] end]
} -result {1 {1000000000 failed}}

test iip3sweep-2.8 {a model that ngspice cannot load fails the point} -body {
    global scratch sweepScript
    set out [file join $scratch noosdi.txt]
    set failed [catch {exec [info nameofexecutable] $sweepScript sweep \
        -card [file join $cases iip3sweep_known.mod] -out $out -dir [file join $scratch noosdi] \
        -osdi [file join $scratch none.osdi] -frequencies 1e9 2>@1} message]
    list $failed [lindex [table $out] end]
} -result {1 {1000000000 failed}}

# Transistor points beside the model

proc run_compare {name points model} {
    global scratch sweepScript
    set out [file join $scratch $name.txt]
    set failed [catch {exec [info nameofexecutable] $sweepScript compare -points $points \
        -model $model -corner tt -out $out 2>@1} message]
    return [list $failed [lrange [table $out] 1 end]]
}

test iip3sweep-3.1 {points against the model, difference model less transistors} -body {
    run_compare points [file join $cases iip3sweep_points.log] [file join $cases iip3sweep_model.txt]
} -result {0 {{frequency_hz iip3_dbm model_iip3_dbm difference_db} {1000000000 -6.5000 -6.0000 0.5000} {2000000000 -7.2500 -7.5000 -0.2500} {4000000000 -9.0000 -8.0000 1.0000}}}

test iip3sweep-3.2 {a point the bench did not print is written as failed} -body {
    run_compare partial [file join $cases iip3sweep_partial.log] [file join $cases iip3sweep_model.txt]
} -result {1 {{frequency_hz iip3_dbm model_iip3_dbm difference_db} {1000000000 -6.5000 -6.0000 0.5000} {# failed at 2000000000 Hz: the iip3_points bench printed no iip3_2g_dbm} {2000000000 failed -7.5000 failed} {4000000000 -9.0000 -8.0000 1.0000}}}

test iip3sweep-3.3 {a failed model point is carried into the table} -body {
    lindex [run_compare failedmodel [file join $cases iip3sweep_points.log] \
        [file join $cases iip3sweep_model_failed.txt]] 1 end
} -result {4000000000 -9.0000 failed failed}

test iip3sweep-3.8 {the bench's own reason for a failed point is kept} -body {
    set lines [lindex [run_compare failedpoints [file join $cases iip3sweep_failed.log] \
        [file join $cases iip3sweep_model.txt]] 1]
    lrange $lines 2 end
} -result {{# failed at 2000000000 Hz: ngspice reported a failure in iip3_2g.log} {2000000000 failed -7.5000 failed} {# failed at 4000000000 Hz: twotone: no power at a line (amplitude 0.0)} {4000000000 failed -8.0000 failed}}

test iip3sweep-3.4 {no bench log: every point failed} -body {
    lassign [run_compare nolog [file join $cases none.log] [file join $cases iip3sweep_model.txt]] failed lines
    list $failed [llength [lsearch -all $lines {*failed}]] [string match {*no such file*} [lindex $lines 1]]
} -result {1 3 1}

test iip3sweep-3.5 {a garbled model sweep is refused} -body {
    set path [makeFile "frequency_hz iip3_dbm\n1000000000 -6.0x\n" garbled_sweep.txt $scratch]
    iip3sweep::read_sweep $path
} -returnCodes error -match glob -result {*garbled*}

test iip3sweep-3.6 {a model sweep with other columns is refused} -body {
    set path [makeFile "frequency_hz s21_db\n1000000000 -6.0\n" other_sweep.txt $scratch]
    iip3sweep::read_sweep $path
} -returnCodes error -match glob -result {*columns*}

test iip3sweep-3.7 {an unknown mode is refused} -body {
    iip3sweep::main {plot -card x}
} -returnCodes error -match glob -result {usage:*}

test iip3sweep-7.1 {tone lines: 20 mV peak for -30 dBm from 50 ohm, the second tone 10 MHz up} -body {
    iip3sweep::tone_lines 2e9
} -result {{vtone1 src1 0 dc 0 sin(0 0.02 2000000000)} {vtone2 src src1 dc 0 sin(0 0.02 2010000000)} {rsource src rfin 50} {rload rfout 0 50}}

test iip3sweep-7.2 {the transient settles 20 ns and covers the 100 ns window in 5 ps steps} -body {
    iip3sweep::tran_line
} -result {tran 5e-12 1.2e-07 2e-08 5e-12}

cleanupTests
