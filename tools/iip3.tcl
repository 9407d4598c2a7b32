#!/usr/bin/env tclsh
# IIP3 of the iip3 deck's output waveform ($SIGNOFF_DIR/iip3_wave.txt)

source [file join [file dirname [info script]] twotone.tcl]

proc usage {} {
    return "usage: tclsh tools/iip3.tcl -pin DBM -f1 HZ -f2 HZ -window S -load OHM"
}

proc main {argv} {
    set options [dict create]
    if {[llength $argv] % 2 != 0} {
        error [usage]
    }
    foreach {flag text} $argv {
        if {$flag ni {-pin -f1 -f2 -window -load}} {
            error "unknown option $flag\n[usage]"
        }
        if {![string is double -strict $text]} {
            error "$flag needs a number, got \"$text\""
        }
        dict set options [string range $flag 1 end] $text
    }
    foreach name {pin f1 f2 window load} {
        if {![dict exists $options $name]} {
            error "missing -$name\n[usage]"
        }
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }

    set wave [file join $::env(SIGNOFF_DIR) iip3_wave.txt]
    dict with options {
        set result [twotone::analyse $wave $pin $f1 $f2 $window $load]
    }
    foreach name {iip3_dbm iip3_low_dbm iip3_high_dbm pout_tone_dbm im3_dbc} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "iip3: $message"
    exit 1
}
