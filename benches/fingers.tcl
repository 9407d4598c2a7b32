#!/usr/bin/env tclsh
# fingers: runs a bench deck whose core device probes are summed over the fingers
# Usage: tclsh benches/fingers.tcl DECK

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spiceout.tcl]
source [file join $root tools fingerdeck.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc main {arguments} {
    global root
    if {[llength $arguments] != 1} {
        error "usage: fingers.tcl DECK"
    }
    set source [file normalize [lindex $arguments 0]]
    set runDir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]

    set fingers [fingerdeck::fingers [spiceout::read_text $netlist]]
    set text [fingerdeck::rewrite [spiceout::read_text $source] $fingers $header $netlist $root]
    set name [file rootname [file tail $source]]
    set deck [file join $runDir $name.sp]
    set log [file join $runDir $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    set here [pwd]
    cd $runDir
    set failed [catch {exec ngspice -b -o $log $deck 2>@1} message]
    cd $here
    set logText [spiceout::read_text $log]
    if {$failed} {
        error "ngspice failed on $deck (log in $log)"
    }
    foreach pattern {{*rror:*} {*singular matrix*} {*no such vector*} {*timestep too small*}} {
        if {[string match -nocase $pattern $logText]} {
            error "ngspice reported a failure in $log"
        }
    }
    puts -nonewline $logText
}

if {[catch {main $argv} message]} {
    puts stderr "fingers: $message"
    exit 1
}
