#!/usr/bin/env tclsh
# iip3_points: two-tone IIP3 of lna_top at 1, 2 and 4 GHz, tones 10 MHz apart

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools iip3sweep.tcl]

# The tones, source, load, settling and window are those of the model's
# sweep in tools/iip3sweep.tcl, so that the two can be set side by side.
namespace eval points {
    variable frequencies {1e9 2e9 4e9}
}

proc points::label {frequency} {
    return [format %gg [expr {$frequency / 1e9}]]
}

proc points::deck {path circuit frequency wave} {
    set channel [open $path w]
    puts $channel "* lna_top, two tones at [label $frequency]Hz and 10 MHz above, [format %g $iip3sweep::toneDbm] dBm each"
    puts $channel $circuit
    puts $channel ""
    puts $channel [join [iip3sweep::tone_lines $frequency] \n]
    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "save v(rfout)"
    puts $channel "* settling, then a window of whole periods of the tone spacing"
    puts $channel [iip3sweep::tran_line]
    puts $channel "linearize v(rfout)"
    puts $channel "wrdata $wave v(rfout)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc points::main {} {
    global root
    variable frequencies
    namespace upvar ::iip3sweep spacing spacing toneDbm toneDbm window window loadOhm loadOhm

    lassign [spiceout::lna_top_inputs $root] runDir header netlist top
    set circuit [join [spiceout::lna_top_lines $header $netlist $top] \n]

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
