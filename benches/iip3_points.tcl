#!/usr/bin/env tclsh
# iip3_points: two-tone IIP3 of lna_top at 1, 2 and 4 GHz, tones 10 MHz apart

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spiceout.tcl]
source [file join $root tools twotone.tcl]

namespace eval points {
    variable frequencies {1e9 2e9 4e9}
    variable spacing 10e6
    variable toneDbm -30.0
    variable sourceOhm 50.0
    variable loadOhm 50.0
    variable settle 20e-9
    variable window 100e-9
    variable step 5e-12
}

proc points::label {frequency} {
    return [format %gg [expr {$frequency / 1e9}]]
}

# Peak EMF of a tone whose available power from the source is toneDbm
proc points::tone_volts {} {
    variable toneDbm
    variable sourceOhm
    return [expr {sqrt(8.0 * $sourceOhm * 1e-3 * 10.0 ** ($toneDbm / 10.0))}]
}

proc points::deck {path circuit frequency wave} {
    variable spacing
    variable sourceOhm
    variable loadOhm
    variable settle
    variable window
    variable step
    set volts [format %.6g [tone_volts]]
    set stop [expr {$settle + $window}]
    set channel [open $path w]
    puts $channel "* lna_top, two tones at [label $frequency]Hz and 10 MHz above, [format %g $points::toneDbm] dBm each"
    puts $channel $circuit
    puts $channel ""
    puts $channel "vtone1 src1 0 dc 0 sin(0 $volts [format %.10g $frequency])"
    puts $channel "vtone2 src src1 dc 0 sin(0 $volts [format %.10g [expr {$frequency + $spacing}]])"
    puts $channel "rsource src rfin [format %g $sourceOhm]"
    puts $channel "rload rfout 0 [format %g $loadOhm]"
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "save v(rfout)"
    puts $channel "* settling, then a window of whole periods of the tone spacing"
    puts $channel [format "tran %g %g %g %g" $step $stop $settle $step]
    puts $channel "linearize v(rfout)"
    puts $channel "wrdata $wave v(rfout)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc points::main {} {
    global root
    variable frequencies
    variable spacing
    variable toneDbm
    variable window
    variable loadOhm

    set runDir [spiceout::environment SIGNOFF_DIR]
    set header [spiceout::environment SIGNOFF_HEADER]
    set netlist [spiceout::environment SIGNOFF_NETLIST]
    set top [file join $root spice lna_top.spice]
    foreach path [list $header $netlist $top] {
        spiceout::read_text $path
    }
    set circuit [join [list \
        ".include $header" \
        ".include $netlist" \
        ".include $top" \
        "" \
        "xtop rfin rfout trim1 trim0 vdd 0 0 lna_top" \
        "vsup vdd 0 {vdd}" \
        "* trim code 10" \
        "rtrim1 trim1 vdd 1k" \
        "rtrim0 trim0 0 1k"] \n]

    # One run a frequency, one after another. A failed run does not stop
    # the others, so that every point that can be had is printed.
    set failures {}
    foreach frequency $frequencies {
        set name iip3_[label $frequency]
        set wave [file join $runDir ${name}_wave.txt]
        file delete $wave
        if {[catch {
            deck [file join $runDir $name.sp] $circuit $frequency [file tail $wave]
            spiceout::run_ngspice $runDir $name.sp $name.log
            twotone::analyse $wave $toneDbm $frequency [expr {$frequency + $spacing}] $window $loadOhm
        } result]} {
            lappend failures "[label $frequency]Hz: $result"
            continue
        }
        puts [format "%s_dbm = %.4f" $name [dict get $result iip3_dbm]]
        puts [format "%s_im3_dbc = %.3f" $name [dict get $result im3_dbc]]
    }
    if {[llength $failures] > 0} {
        error [join $failures "\n"]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {points::main} message]} {
        puts stderr "iip3_points: $message"
        exit 1
    }
}
