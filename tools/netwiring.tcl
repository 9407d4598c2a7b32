# Wiring capacitance of each net in an extracted cells file

source [file join [file dirname [file normalize [info script]]] spiceout.tcl]

namespace eval netwiring {
    variable prefixes {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# A capacitor value in farads
#
# Magic writes plain numbers in farads (2.2512e-16). A SPICE scale letter,
# optionally followed by F, is read as SPICE reads it (12.5f, 0.3pF). Any
# other unit fails, so that a value such as 3meg never passes as farads.
proc netwiring::farads {text where} {
    variable prefixes
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $lower -> number unit]} {
        error "not a capacitance in $where: \"$text\""
    }
    if {$unit eq ""} {
        set scale 1.0
    } else {
        set letter [string index $unit 0]
        set rest [string range $unit 1 end]
        if {![dict exists $prefixes $letter] || $rest ni {"" f}} {
            error "unit not understood in $where: \"$text\""
        }
        set scale [dict get $prefixes $letter]
    }
    set value [expr {double($number) * $scale}]
    if {$value < 0} {
        error "negative capacitance in $where: \"$text\""
    }
    return $value
}

# Wiring by net
#
# Returns a dict from each net to a dict of the nets it couples to and the
# capacitance between them, in farads. Only capacitor lines named Cw... are
# wiring. Continuation lines are joined first, and names are lower case.
proc netwiring::wiring {text where} {
    set lines {}
    set lineNumbers {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
            lappend lineNumbers $lineNumber
        }
    }

    set nets [dict create]
    set subckt ""
    set wiredSubckts {}
    foreach line $lines lineNumber $lineNumbers {
        regsub {\s*(;|\$\s).*} $line {} line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
            continue
        }
        if {$first eq ".ends"} {
            set subckt ""
            continue
        }
        if {![string match cw* $first]} {
            continue
        }

        set at "$where line $lineNumber"
        if {[llength $words] != 4} {
            error "garbled wiring line at $at: \"$line\""
        }
        lassign $words name one two text
        if {$one eq $two} {
            error "wiring from a net to itself at $at: \"$line\""
        }
        set value [farads $text $at]
        foreach {net other} [list $one $two $two $one] {
            dict update nets $net couplings {
                if {![info exists couplings]} {
                    set couplings [dict create]
                }
                dict set couplings $other [expr {
                    ([dict exists $couplings $other] ? [dict get $couplings $other] : 0.0)
                    + $value}]
            }
        }
        if {$subckt ni $wiredSubckts} {
            lappend wiredSubckts $subckt
        }
    }

    # Net names are local to a subcircuit, so two wired cells would mix.
    if {[llength $wiredSubckts] > 1} {
        error "wiring in more than one subcircuit of $where ([join $wiredSubckts {, }])"
    }
    return $nets
}

# Total and largest part of one net, in farads
proc netwiring::summary {nets net} {
    set key [string tolower $net]
    if {![dict exists $nets $key]} {
        error "no wiring on net \"$net\""
    }
    set total 0.0
    set largest ""
    set largestValue -1.0
    foreach other [lsort [dict keys [dict get $nets $key]]] {
        set value [dict get $nets $key $other]
        set total [expr {$total + $value}]
        if {$value > $largestValue} {
            set largest $other
            set largestValue $value
        }
    }
    return [list $total $largest $largestValue]
}

proc netwiring::line {nets net} {
    lassign [summary $nets $net] total largest largestValue
    return [format "%s: %.1f fF, %.1f fF to %s" $net \
        [expr {$total * 1e15}] [expr {$largestValue * 1e15}] $largest]
}

proc netwiring::report {path netNames} {
    set nets [wiring [spiceout::read_text $path] $path]
    set lines {}
    foreach net $netNames {
        if {[catch {line $nets $net} text]} {
            error "$text in $path"
        }
        lappend lines $text
    }
    return [join $lines \n]
}

proc netwiring::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh tools/netwiring.tcl CELLS_FILE NET ..."
    }
    puts [report [lindex $arguments 0] [lrange $arguments 1 end]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netwiring::main $argv} message]} {
        puts stderr "netwiring: $message"
        exit 1
    }
}
