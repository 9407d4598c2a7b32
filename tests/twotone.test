# Tests of the two-tone DFT, IIP3 and tools/iip3.tcl

package require tcltest 2.5
namespace import ::tcltest::*

# scratch files go under the system's temporary directory, never the work tree
set tmpRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $tmpRoot lna_tests_[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools twotone.tcl]
source [file join $here cases twotone_wave.tcl]

set scratch [makeDirectory twotone_scratch]
set iip3Script [file join $here .. tools iip3.tcl]

proc dbm50 {amplitude} {
    return [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

# Cubic amplifier: a1 = 4, a3 = -20, tones of 10 mV peak (-30 dBm on 50 ohm)
set a1 4.0
set a3 -20.0
set tone 0.01
set pin [dbm50 $tone]
set closedIip3 [dbm50 [expr {sqrt(4.0 / 3.0 * abs($a1 / $a3))}]]
set fundamental [expr {$a1 * $tone + 9.0 / 4.0 * $a3 * $tone ** 3}]
set product [expr {3.0 / 4.0 * abs($a3) * $tone ** 3}]
set exactIip3 [expr {$pin + ([dbm50 $fundamental] - [dbm50 $product]) / 2.0}]
set cubicWave [cases::write_wave [file join $scratch cubic.txt] \
    [list cases::cubic $a1 $a3 $tone 2.0e9 2.1e9]]

test twotone-1.1 {source power scale of the test tone} -body {
    near $pin -30.0 1e-9
} -result ok

test twotone-1.2 {cubic IIP3 against the closed form} -body {
    set result [twotone::analyse $cubicWave $pin 2.0e9 2.1e9 10e-9 50]
    list [near [dict get $result iip3_dbm] $exactIip3 0.005] \
        [near [dict get $result iip3_dbm] $closedIip3 0.01]
} -result {ok ok}

test twotone-1.3 {both sides agree for a symmetric cubic} -body {
    set result [twotone::analyse $cubicWave $pin 2.0e9 2.1e9 10e-9 50]
    near [dict get $result iip3_low_dbm] [dict get $result iip3_high_dbm] 0.005
} -result ok

test twotone-1.4 {output tone power into 50 ohm from the peak amplitude} -body {
    set result [twotone::analyse $cubicWave $pin 2.0e9 2.1e9 10e-9 50]
    list [near [dict get $result pout_tone_dbm] [dbm50 $fundamental] 0.005] \
        [near [dict get $result im3_dbc] [expr {[dbm50 $product] - [dbm50 $fundamental]}] 0.01]
} -result {ok ok}

test twotone-1.5 {line amplitudes on bins 19 to 22} -body {
    set triples {1.9e9 0.003 0.2 2.0e9 0.5 1.0 2.1e9 0.25 -0.4 2.2e9 0.001 2.5}
    set path [cases::write_wave [file join $scratch lines.txt] [list cases::lines $triples]]
    lassign [spiceout::wrdata $path] times values
    set samples [twotone::window_samples $times $values 10e-9]
    set found {}
    foreach {frequency amplitude phase} $triples {
        lappend found [near [twotone::amplitude [dict get $samples values] \
            [dict get $samples step] $frequency] $amplitude 1e-9]
    }
    set found
} -result {ok ok ok ok}

test twotone-1.6 {a line off the window's bins is refused} -body {
    lassign [spiceout::wrdata $cubicWave] times values
    set samples [twotone::window_samples $times $values 10e-9]
    twotone::amplitude [dict get $samples values] [dict get $samples step] 2.05e9
} -returnCodes error -match glob -result {*not on a bin*}

# Unequal products, in both orders
proc unequal {lowProduct highProduct} {
    global scratch
    set triples [list 1.9e9 $lowProduct 0.3 2.0e9 0.2 0.0 2.1e9 0.1 1.1 2.2e9 $highProduct -0.6]
    set path [cases::write_wave [file join $scratch unequal.txt] [list cases::lines $triples]]
    return [twotone::analyse $path -30.0 2.0e9 2.1e9 10e-9 50]
}

test twotone-2.1 {the lower side is worst and picked} -body {
    set result [unequal 2e-4 1e-5]
    set low [expr {-30.0 + ([dbm50 0.2] - [dbm50 2e-4]) / 2.0}]
    set high [expr {-30.0 + ([dbm50 0.1] - [dbm50 1e-5]) / 2.0}]
    list [near [dict get $result iip3_low_dbm] $low 0.005] \
        [near [dict get $result iip3_high_dbm] $high 0.005] \
        [near [dict get $result iip3_dbm] $low 0.005] \
        [near [dict get $result pout_tone_dbm] [dbm50 0.2] 0.005]
} -result {ok ok ok ok}

test twotone-2.2 {the upper side is worst and picked} -body {
    set result [unequal 1e-5 2e-4]
    set low [expr {-30.0 + ([dbm50 0.2] - [dbm50 1e-5]) / 2.0}]
    set high [expr {-30.0 + ([dbm50 0.1] - [dbm50 2e-4]) / 2.0}]
    list [near [dict get $result iip3_low_dbm] $low 0.005] \
        [near [dict get $result iip3_high_dbm] $high 0.005] \
        [near [dict get $result iip3_dbm] $high 0.005] \
        [near [dict get $result pout_tone_dbm] [dbm50 0.1] 0.005]
} -result {ok ok ok ok}

test twotone-2.3 {worst side from powers alone, both orders} -body {
    list [dict get [twotone::iip3 -30 -10 -12 -70 -60] iip3_dbm] \
        [dict get [twotone::iip3 -30 -12 -10 -60 -70] iip3_dbm]
} -result {-6.0 -6.0}

# Inputs that must fail
test twotone-3.1 {missing file} -body {
    twotone::analyse [file join $scratch none.txt] -30 2.0e9 2.1e9 10e-9 50
} -returnCodes error -match glob -result {*no such file*}

test twotone-3.2 {empty file} -body {
    set path [makeFile {} empty.txt $scratch]
    twotone::analyse $path -30 2.0e9 2.1e9 10e-9 50
} -returnCodes error -match glob -result {*empty file*}

test twotone-3.3 {garbled line} -body {
    set path [cases::write_wave [file join $scratch garbled.txt] \
        [list cases::cubic $a1 $a3 $tone 2.0e9 2.1e9] -garble 700]
    twotone::analyse $path -30 2.0e9 2.1e9 10e-9 50
} -returnCodes error -match glob -result {*not a number*}

test twotone-3.4 {non-uniform samples} -body {
    set path [cases::write_wave [file join $scratch shifted.txt] \
        [list cases::cubic $a1 $a3 $tone 2.0e9 2.1e9] -shift 900]
    twotone::analyse $path -30 2.0e9 2.1e9 10e-9 50
} -returnCodes error -match glob -result {*not uniform*}

test twotone-3.5 {a dropped sample} -body {
    set path [cases::write_wave [file join $scratch dropped.txt] \
        [list cases::cubic $a1 $a3 $tone 2.0e9 2.1e9] -drop 1200]
    twotone::analyse $path -30 2.0e9 2.1e9 10e-9 50
} -returnCodes error -match glob -result {*not uniform*}

test twotone-3.6 {short window} -body {
    set path [cases::write_wave [file join $scratch short.txt] \
        [list cases::cubic $a1 $a3 $tone 2.0e9 2.1e9] -window 8e-9]
    twotone::analyse $path -30 2.0e9 2.1e9 10e-9 50
} -returnCodes error -match glob -result {*span*window*}

test twotone-3.7 {window one step short (endpoint missing)} -body {
    set path [cases::write_wave [file join $scratch offbyone.txt] \
        [list cases::cubic $a1 $a3 $tone 2.0e9 2.1e9] -window 9.995e-9]
    twotone::analyse $path -30 2.0e9 2.1e9 10e-9 50
} -returnCodes error -match glob -result {*window*}

test twotone-3.8 {a tone with no power} -body {
    set path [cases::write_wave [file join $scratch silent.txt] {cases::lines {}}]
    twotone::analyse $path -30 2.0e9 2.1e9 10e-9 50
} -returnCodes error -match glob -result {*no power*}

test twotone-3.9 {a waveform with one tone only} -body {
    set path [cases::write_wave [file join $scratch single.txt] {cases::lines {2.0e9 0.1 0.0}}]
    twotone::analyse $path -30 2.0e9 2.1e9 10e-9 50
} -returnCodes error -match glob -result {*not a two-tone waveform*}

# The post script
proc runIip3 {directory args} {
    global iip3Script
    set command [list env SIGNOFF_DIR=$directory [info nameofexecutable] $iip3Script {*}$args]
    set failed [catch {exec {*}$command 2>@1} output]
    return [list $failed $output]
}

set goodRun [makeDirectory iip3_good $scratch]
file copy -force $cubicWave [file join $goodRun iip3_wave.txt]

test twotone-4.1 {iip3.tcl prints the figures} -body {
    lassign [runIip3 $goodRun -pin $pin -f1 2.0e9 -f2 2.1e9 -window 10e-9 -load 50] failed output
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    list $failed [lsort [dict keys $values]] [near [dict get $values iip3_dbm] $exactIip3 0.005]
} -result {0 {iip3_dbm iip3_high_dbm iip3_low_dbm im3_dbc pout_tone_dbm} ok}

test twotone-4.2 {iip3.tcl fails without the waveform} -body {
    lassign [runIip3 [makeDirectory iip3_none $scratch] \
        -pin -30 -f1 2.0e9 -f2 2.1e9 -window 10e-9 -load 50] failed output
    list $failed [string match {*no such file*} $output]
} -result {1 1}

test twotone-4.3 {iip3.tcl fails on a missing option} -body {
    lassign [runIip3 $goodRun -pin -30 -f1 2.0e9 -window 10e-9 -load 50] failed output
    list $failed [string match {*missing -f2*} $output]
} -result {1 1}

test twotone-4.4 {iip3.tcl fails without SIGNOFF_DIR} -body {
    set failed [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $iip3Script \
        -pin -30 -f1 2.0e9 -f2 2.1e9 -window 10e-9 -load 50 2>@1} output]
    list $failed [string match {*SIGNOFF_DIR*} $output]
} -result {1 1}

cleanupTests
file delete -force [temporaryDirectory]
