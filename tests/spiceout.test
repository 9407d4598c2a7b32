# Tests of the ngspice log and wrdata readers

package require tcltest 2.5
namespace import ::tcltest::*

# scratch files go under the system's temporary directory, never the work tree
set tmpRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $tmpRoot lna_tests_[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools spiceout.tcl]

set scratch [makeDirectory spiceout_scratch]

set logText {
Circuit: lna bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
s21_db              =  1.312345e+01 at=  2.000000e+09
nf_db = 3.71
gain_db = -2.5e+00
power_mw = 2.31e+01
}

test spiceout-1.1 {name = value lines} -body {
    set path [makeFile $logText run.log $scratch]
    spiceout::log_values $path nf_db gain_db power_mw
} -result {nf_db 3.71 gain_db -2.5 power_mw 23.1}

test spiceout-1.2 {a measure result with its abscissa} -body {
    spiceout::log_value [makeFile $logText run.log $scratch] s21_db
} -result 13.12345

test spiceout-1.3 {one value} -body {
    spiceout::log_value [makeFile $logText run.log $scratch] power_mw
} -result 23.1

test spiceout-1.4 {a missing name fails} -body {
    spiceout::log_values [makeFile $logText run.log $scratch] nf_db iref_ua
} -returnCodes error -match glob -result {*iref_ua not found*}

test spiceout-1.5 {a non-numeric value fails} -body {
    set path [makeFile [string map {3.71 3.7.1} $logText] garbled.log $scratch]
    spiceout::log_value $path nf_db
} -returnCodes error -match glob -result {*not a number*(nf_db)*}

test spiceout-1.6 {two different values of one name fail} -body {
    set path [makeFile "$logText\nnf_db = 4.02\n" twice.log $scratch]
    spiceout::log_value $path nf_db
} -returnCodes error -match glob -result {*nf_db has more than one value*}

test spiceout-1.7 {missing and empty files} -body {
    list [catch {spiceout::log_value [file join $scratch none.log] nf_db} one] \
        [string match {*no such file*} $one] \
        [catch {spiceout::log_value [makeFile "  \n" blank.log $scratch] nf_db} two] \
        [string match {*empty file*} $two]
} -result {1 1 1 1}

test spiceout-1.8 {infinite values fail} -body {
    spiceout::log_value [makeFile "nf_db = inf\n" inf.log $scratch] nf_db
} -returnCodes error -match glob -result {*not a finite number*}

# wrdata: the x column is repeated before every vector
set wrdataText { 0.000000e+00  1.000000e-01  0.000000e+00 -2.000000e-01
 1.000000e-09  1.500000e-01  1.000000e-09 -2.500000e-01
 2.000000e-09  2.000000e-01  2.000000e-09 -3.000000e-01
}

test spiceout-2.1 {two vectors} -body {
    spiceout::wrdata [makeFile $wrdataText two.txt $scratch] 2
} -result {{0.0 1e-9 2e-9} {0.1 0.15 0.2} {-0.2 -0.25 -0.3}}

test spiceout-2.2 {a header line of names is skipped} -body {
    set path [makeFile "time v(a) time v(b)\n$wrdataText" named.txt $scratch]
    lindex [spiceout::wrdata $path 2] 2
} -result {-0.2 -0.25 -0.3}

test spiceout-2.3 {the wrong number of columns fails} -body {
    spiceout::wrdata [makeFile $wrdataText two.txt $scratch] 1
} -returnCodes error -match glob -result {*line 1 has 4 fields, expected 2*}

test spiceout-2.4 {x copies that disagree fail} -body {
    set path [makeFile [string map {"1.000000e-09 -2.5" "1.100000e-09 -2.5"} $wrdataText] \
        skew.txt $scratch]
    spiceout::wrdata $path 2
} -returnCodes error -match glob -result {*line 2 x columns differ*}

test spiceout-2.5 {a garbled number fails} -body {
    set path [makeFile [string map {1.500000e-01 1.5O0000e-01} $wrdataText] garbled.txt $scratch]
    spiceout::wrdata $path 2
} -returnCodes error -match glob -result {*not a number in*line 2*}

test spiceout-2.6 {a text line after the data fails} -body {
    set path [makeFile "$wrdataText\ntimestep too small\n" tail.txt $scratch]
    spiceout::wrdata $path 2
} -returnCodes error -match glob -result {*has 3 fields*}

test spiceout-2.7 {a single row fails} -body {
    spiceout::wrdata [makeFile "0 1\n" one.txt $scratch] 1
} -returnCodes error -match glob -result {*fewer than two data rows*}

test spiceout-2.8 {missing and empty files} -body {
    list [catch {spiceout::wrdata [file join $scratch none.txt]} one] \
        [string match {*no such file*} $one] \
        [catch {spiceout::wrdata [makeFile "" empty.txt $scratch]} two] \
        [string match {*empty file*} $two]
} -result {1 1 1 1}

# Deck lines of lna_top shared by the command benches

test spiceout-9.1 {trim pins, trim1 first, high to vdd} -body {
    list [spiceout::trim_pins 10] [spiceout::trim_pins 01]
} -result {{{rtrim1 trim1 vdd 1k} {rtrim0 trim0 0 1k}} {{rtrim1 trim1 0 1k} {rtrim0 trim0 vdd 1k}}}

test spiceout-9.2 {a code that is not two bits fails} -body {
    spiceout::trim_pins 2
} -returnCodes error -match glob -result {not a trim code*}

test spiceout-9.3 {lna_top lines: includes in order, the top, the supply and the code's pins} -body {
    set lines [spiceout::lna_top_lines H.spice N.spice T.spice 01]
    list [lrange $lines 0 2] [lindex $lines 4] [lindex $lines 5] [lrange $lines end-2 end-1]
} -result {{{.include H.spice} {.include N.spice} {.include T.spice}} {xtop rfin rfout trim1 trim0 vdd 0 0 lna_top} {vsup vdd 0 {vdd}} {{rtrim1 trim1 0 1k} {rtrim0 trim0 vdd 1k}}}

test spiceout-9.4 {lna_top lines default to the mid code} -body {
    lrange [spiceout::lna_top_lines H N T] end-3 end-1
} -result {{* trim code 10} {rtrim1 trim1 vdd 1k} {rtrim0 trim0 0 1k}}

proc with_signoff_env {dir header netlist script} {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} { unset -nocomplain ::env($name) }
    foreach {name value} [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist] {
        if {$value ne ""} { set ::env($name) $value }
    }
    set code [catch {uplevel 1 $script} result]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} { unset -nocomplain ::env($name) }
    array set ::env $saved
    return -code $code $result
}

set inputRoot [makeDirectory input_root $scratch]
file mkdir [file join $inputRoot spice]
makeFile "* top\n" lna_top.spice [file join $inputRoot spice]
set headerFile [makeFile "* header\n" header.spice $scratch]
set netlistFile [makeFile "* netlist\n" netlist.spice $scratch]

test spiceout-9.5 {inputs come back in order: folder, header, netlist, top} -body {
    with_signoff_env $scratch $headerFile $netlistFile {
        spiceout::lna_top_inputs $inputRoot
    }
} -result [list $scratch $headerFile $netlistFile [file join $inputRoot spice lna_top.spice]]

test spiceout-9.6 {an unset header fails} -body {
    with_signoff_env $scratch "" $netlistFile {
        spiceout::lna_top_inputs $inputRoot
    }
} -returnCodes error -result {SIGNOFF_HEADER is not set}

test spiceout-9.7 {a netlist that is not there fails} -body {
    with_signoff_env $scratch $headerFile [file join $scratch none.spice] {
        spiceout::lna_top_inputs $inputRoot
    }
} -returnCodes error -match glob -result {*no such file*none.spice}

test spiceout-9.8 {a project without spice/lna_top.spice fails} -body {
    with_signoff_env $scratch $headerFile $netlistFile {
        spiceout::lna_top_inputs $scratch
    }
} -returnCodes error -match glob -result {*no such file*lna_top.spice}

cleanupTests
file delete -force [temporaryDirectory]
