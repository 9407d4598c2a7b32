# Tests of the s2p bench: noise fit, noise parameters at 290 K, Touchstone and curves writers

package require tcltest 2.5
namespace import ::tcltest::*

# scratch files go under the system's temporary directory, never the work tree
set tmpRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $tmpRoot lna_tests_[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
set benchScript [file join $here .. benches s2p.tcl]
source $benchScript

set scratch [makeDirectory s2p_scratch]
set k 1.380649e-23
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

# EMF-referred noise of known sources at a source impedance
proc emf_square {vn2 in2 cr ci impedance} {
    lassign $impedance r x
    return [expr {$vn2 + ($r * $r + $x * $x) * $in2 + 2.0 * $r * $cr - 2.0 * $x * $ci}]
}

proc synthetic_fit {vn2 in2 cr ci} {
    set impedances {{50 0} {15 0} {150 0} {50 40} {50 -40} {20 120}}
    set squares {}
    foreach impedance $impedances {
        lappend squares [emf_square $vn2 $in2 $cr $ci $impedance]
    }
    return [s2p::noise_fit $impedances $squares]
}

# Noise fit on known sources

test s2p-1.1 {fit recovers correlated sources, positive imaginary part} -body {
    set fit [synthetic_fit 4e-19 2e-22 3e-21 5e-21]
    list [near [dict get $fit vn2] 4e-19 1e-27] [near [dict get $fit in2] 2e-22 1e-30] \
        [near [dict get $fit cr] 3e-21 1e-29] [near [dict get $fit ci] 5e-21 1e-29] \
        [expr {[dict get $fit residual] < 1e-9}]
} -result {ok ok ok ok 1}

test s2p-1.2 {fit recovers the sign of a negative imaginary part} -body {
    set fit [synthetic_fit 4e-19 2e-22 -3e-21 -5e-21]
    list [near [dict get $fit cr] -3e-21 1e-29] [near [dict get $fit ci] -5e-21 1e-29]
} -result {ok ok}

test s2p-1.3 {densities that no two-port gives leave a residual} -body {
    set impedances {{50 0} {15 0} {150 0} {50 40} {50 -40}}
    set squares {}
    foreach impedance $impedances {
        lappend squares [emf_square 4e-19 2e-22 0.0 0.0 $impedance]
    }
    lset squares 3 [expr {2.0 * [lindex $squares 3]}]
    expr {[dict get [s2p::noise_fit $impedances $squares] residual] > 0.05}
} -result 1

test s2p-1.4 {three impedances are refused} -body {
    s2p::noise_fit {{50 0} {15 0} {150 0}} {1e-18 1e-18 1e-18}
} -returnCodes error -match glob -result {*at least four*}

test s2p-1.5 {real impedances alone do not fix the imaginary part} -body {
    s2p::noise_fit {{50 0} {15 0} {150 0} {25 0}} {1e-18 2e-18 3e-18 4e-18}
} -returnCodes error -match glob -result {*do not fix*}

# Noise parameters

test s2p-2.1 {uncorrelated sources: Rn, Gopt and Fmin in closed form} -body {
    set reference [expr {4.0 * $k * 290.0}]
    set vn2 [expr {$reference * 20.0}]
    set in2 [expr {$reference / 200.0}]
    set result [s2p::noise_parameters [dict create vn2 $vn2 in2 $in2 cr 0.0 ci 0.0]]
    set gopt [expr {sqrt($in2 / $vn2)}]
    set fmin [expr {1.0 + 2.0 * sqrt($vn2 * $in2) / $reference}]
    list [near [dict get $result rn_ohm] 20.0 1e-9] [near [dict get $result gopt] $gopt 1e-12] \
        [near [dict get $result nfmin_db] [expr {10.0 * log10($fmin)}] 1e-9] \
        [near [dict get $result gamma_deg] 0.0 1e-9] \
        [near [dict get $result gamma_mag] [expr {(0.02 - $gopt) / (0.02 + $gopt)}] 1e-9]
} -result {ok ok ok ok ok}

test s2p-2.2 {Fmin from the fit equals the least F over source impedances} -body {
    set reference [expr {4.0 * $k * 290.0}]
    set vn2 [expr {$reference * 20.0}]
    set in2 [expr {$reference / 100.0}]
    set cr [expr {0.3 * sqrt($vn2 * $in2)}]
    set ci [expr {-0.4 * sqrt($vn2 * $in2)}]
    set result [s2p::noise_parameters [dict create vn2 $vn2 in2 $in2 cr $cr ci $ci]]
    set least Inf
    for {set r 5} {$r <= 300} {incr r} {
        for {set x -200} {$x <= 200} {incr x} {
            set f [expr {1.0 + [emf_square $vn2 $in2 $cr $ci [list $r $x]] / ($reference * $r)}]
            set least [expr {min($least, $f)}]
        }
    }
    near [dict get $result nfmin_db] [expr {10.0 * log10($least)}] 0.002
} -result ok

test s2p-2.3 {a noiseless fit is refused} -body {
    s2p::noise_parameters [dict create vn2 0.0 in2 1e-22 cr 0.0 ci 0.0]
} -returnCodes error -match glob -result {*vn2*}

# A resistive pad in ngspice, at 27 C and at 125 C
#
# A passive network at T has an excess noise factor (T / 290) times that
# of the same network at 290 K. The pad behind a series inductor X gives,
# with Xs = -X at the optimum and e2 / 4kT = a Rs^2 + b Rs + c:
#   Ropt = sqrt(c / a), Fmin = 1 + (T / 290) (2 sqrt(a c) + b).
set padRa 16.6139
set padRb 16.6139
set padRc 66.8588
set padHenry 4e-9

proc pad_expected {celsius frequency} {
    global padRa padRb padRc padHenry pi
    set ratio [expr {($celsius + 273.15) / 290.0}]
    set x [expr {2.0 * $pi * $frequency * $padHenry}]
    set a [expr {$padRb / $padRc ** 2 + 1.0 / $padRc}]
    set b [expr {2.0 * $padRb * ($padRa + $padRc) / $padRc ** 2 + 2.0 * $padRa / $padRc}]
    set c [expr {$padRa + $padRb * ($padRa + $padRc) ** 2 / $padRc ** 2 + $padRa ** 2 / $padRc}]
    set ropt [expr {sqrt($c / $a)}]
    set fmin [expr {1.0 + $ratio * (2.0 * sqrt($a * $c) + $b)}]
    set rn [expr {$ratio * ($padRa + $padRb * (($padRa + $padRc) ** 2 + $x * $x) / $padRc ** 2
        + ($padRa ** 2 + $x * $x) / $padRc)}]
    set f50 [expr {1.0 + $ratio * ($a * 50.0 + $b + $c / 50.0
        + $x * $x * ($padRb / $padRc ** 2 + 1.0 / $padRc) / 50.0)}]
    # Gamma of Zopt = Ropt - jX against 50 ohm
    set gamma [s2p::cdiv [list [expr {$ropt - 50.0}] [expr {-$x}]] [list [expr {$ropt + 50.0}] [expr {-$x}]]]
    lassign $gamma gr gi
    return [dict create nfmin_db [expr {10.0 * log10($fmin)}] rn_ohm $rn \
        nf50_db [expr {10.0 * log10($f50)}] gamma_mag [expr {hypot($gr, $gi)}] \
        gamma_deg [expr {atan2($gi, $gr) * 180.0 / $pi}]]
}

proc pad_run {celsius} {
    global scratch here
    set directory [file join $scratch pad_$celsius]
    file mkdir $directory
    set circuit [join [list ".temp $celsius" ".include [file join $here cases noise_pad.spice]" \
        "xpad rfin rfout noise_pad"] \n]
    set vectors [s2p::sp_deck [file join $directory sp.sp] "pad at $celsius C" $circuit]
    s2p::noise_deck [file join $directory noise.sp] "pad at $celsius C" $circuit
    spiceout::run_ngspice $directory sp.sp sp.log
    spiceout::run_ngspice $directory noise.sp noise.log
    set sparams [s2p::read_sparams [file join $directory sparam.txt] $vectors]
    set densities [s2p::read_noise $directory]
    return [list $sparams $densities [s2p::noise_table $densities]]
}

set s2p::grid {1e9 1e9 3}
foreach celsius {27 125} {
    set padResult($celsius) [pad_run $celsius]
}

foreach celsius {27 125} number {1 2} {
    test s2p-3.$number "pad at $celsius C: noise parameters at a 290 K source" -body {
        lassign $padResult($celsius) sparams densities table
        set found {}
        foreach frequency [s2p::frequencies] parameters $table {
            set expected [pad_expected $celsius $frequency]
            foreach name {nfmin_db gamma_mag gamma_deg rn_ohm} tolerance {0.001 1e-4 0.01 0.001} {
                lappend found [near [dict get $parameters $name] [dict get $expected $name] $tolerance]
            }
        }
        lsort -unique $found
    } -result ok

    test s2p-3.[expr {$number + 2}] "pad at $celsius C: 50 ohm NF at a 290 K source" -body {
        lassign $padResult($celsius) sparams densities table
        set found {}
        foreach frequency [s2p::frequencies] density [lindex $densities 0] {
            lappend found [near [s2p::noise_figure_db $density 50.0] \
                [dict get [pad_expected $celsius $frequency] nf50_db] 0.001]
        }
        lsort -unique $found
    } -result ok
}

# This is why the bench fits its own noise parameters: ngspice's sp noise
# takes the source at the circuit temperature, so the pad's NFmin in ngspice
# is (T / 290) less above 1 than at a 290 K source.
test s2p-3.5 {ngspice sp noise is referred to the circuit temperature} -body {
    set found {}
    foreach celsius {27 125} {
        lassign $padResult($celsius) sparams densities table
        set ratio [expr {($celsius + 273.15) / 290.0}]
        foreach ngspice [dict get $sparams nfmin_real] parameters $table {
            set fmin [expr {10.0 ** ([dict get $parameters nfmin_db] / 10.0)}]
            set atCircuit [expr {10.0 * log10(1.0 + ($fmin - 1.0) / $ratio)}]
            lappend found [near $ngspice $atCircuit 0.001]
        }
    }
    lsort -unique $found
} -result ok

test s2p-3.6 {pad S21 in closed form, and the sign of the inductor's angle} -body {
    lassign $padResult(27) sparams densities table
    set x [expr {2.0 * $pi * 2e9 * $padHenry}]
    set shunt [expr {$padRc * ($padRb + 50.0) / ($padRc + $padRb + 50.0)}]
    set middle [s2p::cdiv [list $shunt 0.0] [list [expr {50.0 + $padRa + $shunt}] $x]]
    lassign $middle real imaginary
    set s21 [expr {2.0 * 50.0 / ($padRb + 50.0) * hypot($real, $imaginary)}]
    set s11Angle [s2p::degrees [lindex [dict get $sparams s11_rad] 1]]
    list [near [lindex [dict get $sparams s21_mag] 1] $s21 1e-6] \
        [expr {$s11Angle > 0.0 && $s11Angle < 180.0}]
} -result {ok 1}

# Writers

test s2p-4.1 {Touchstone: option line, S block of nine columns, noise block of five} -body {
    lassign $padResult(125) sparams densities table
    set path [file join $scratch pad.s2p]
    s2p::touchstone $path {{generated by tests/s2p.test} {pad}} $sparams $table
    set option 0
    set sLines 0
    set noiseLines 0
    set lastS 0
    set firstNoise ""
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index $line 0] eq "!"} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            set option [expr {$line eq "# Hz S MA R 50"}]
            continue
        }
        if {[llength $fields] == 9} {
            incr sLines
            set lastS [lindex $fields 0]
        } elseif {[llength $fields] == 5} {
            incr noiseLines
            if {$firstNoise eq ""} {
                set firstNoise [lindex $fields 0]
            }
        }
    }
    list [string match "! generated by*" [lindex $lines 0]] $option $sLines $noiseLines \
        [expr {$firstNoise <= $lastS}]
} -result {1 1 3 3 1}

test s2p-4.2 {Touchstone noise line: NFmin, Gamma_opt and Rn over 50 ohm} -body {
    lassign $padResult(125) sparams densities table
    set path [file join $scratch pad.s2p]
    s2p::touchstone $path {{generated by tests/s2p.test}} $sparams $table
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lassign [regexp -all -inline {\S+} [lindex $lines end-1]] frequency nfmin gammaMag gammaDeg rn
    set expected [pad_expected 125 2e9]
    list $frequency [near $nfmin [dict get $expected nfmin_db] 0.001] \
        [near $gammaMag [dict get $expected gamma_mag] 1e-4] \
        [near $gammaDeg [dict get $expected gamma_deg] 0.01] \
        [near $rn [expr {[dict get $expected rn_ohm] / 50.0}] 1e-5]
} -result {2000000000 ok ok ok ok}

test s2p-4.3 {curves: title, column names and dB values} -body {
    lassign $padResult(27) sparams densities table
    set path [file join $scratch curves.txt]
    s2p::curves $path "# generated by tests/s2p.test" $sparams {7.0 8.0 9.0}
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lassign [regexp -all -inline {\S+} [lindex $lines 2]] frequency s21 s11 s22 nf
    list [lindex $lines 1] $frequency \
        [near $s21 [expr {20.0 * log10([lindex [dict get $sparams s21_mag] 0])}] 1e-4] \
        [near $s11 [expr {20.0 * log10([lindex [dict get $sparams s11_mag] 0])}] 1e-4] $nf
} -result {{frequency_hz s21_db s11_db s22_db nf_db} 1000000000 ok ok 7.0000}

# Inputs that must fail

set badRun [makeDirectory bad_run $scratch]
proc copy_noise {from to} {
    foreach path [glob -directory $from noise_*.txt] {
        file copy -force $path $to
    }
}
set goodRun [file join $scratch pad_27]

test s2p-5.1 {a missing noise run} -body {
    copy_noise $goodRun $badRun
    file delete [file join $badRun noise_4.txt]
    s2p::read_noise $badRun
} -returnCodes error -match glob -result {*no such file*}

test s2p-5.2 {a garbled noise line} -body {
    copy_noise $goodRun $badRun
    set path [file join $badRun noise_2.txt]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 1 " 2.0000000000e+09  1.2.3e-9"
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    s2p::read_noise $badRun
} -returnCodes error -match glob -result {*not a number*}

test s2p-5.3 {a noise run on another grid} -body {
    copy_noise $goodRun $badRun
    set saved $s2p::grid
    set s2p::grid {1e9 1e9 4}
    set failed [catch {s2p::read_noise $badRun} message]
    set s2p::grid $saved
    list $failed [string match {*3 points, expected 4*} $message]
} -result {1 1}

test s2p-5.4 {a netlist that does not say where a cell comes from} -body {
    s2p::cell_sources "* The cells\n* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends\n" \
        {lna_core lna_bias}
} -returnCodes error -match glob -result {*lna_bias*}

test s2p-5.5 {cell provenance from the netlist comments} -body {
    s2p::cell_sources "* lna_core, extracted by Magic\n.subckt lna_core a\n.ends\n* lna_bias\n" \
        {lna_core lna_bias}
} -result {{lna_core extracted by Magic} {lna_bias schematic}}

test s2p-5.6 {the bench fails without its run folder} -body {
    set failed [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $benchScript 2>@1} output]
    list $failed [string match {*SIGNOFF_DIR*} $output]
} -result {1 1}

test s2p-5.7 {an ngspice error fails the run} -body {
    set directory [makeDirectory broken $scratch]
    set channel [open [file join $directory broken.sp] w]
    puts $channel "* broken deck\nr1 a 0 1k\nxmissing a b nowhere\n.control\nop\n.endc\n.end"
    close $channel
    spiceout::run_ngspice $directory broken.sp broken.log
} -returnCodes error -match glob -result {*broken*}

cleanupTests
