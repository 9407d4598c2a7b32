# Tests of tools/netwiring.tcl

package require tcltest 2.5
namespace import ::tcltest::*

# scratch files go under the system's temporary directory, never the work tree
set tmpRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $tmpRoot lna_tests_[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tools netwiring.tcl]
source $script

set scratch [makeDirectory netwiring_scratch]
set cases [file join $here cases]
set known [file join $cases netwiring_known.spice]

proc wired {path args} {
    netwiring::report $path $args
}

# known answer
test netwiring-1.1 {totals and the largest part, largest last and in the middle} -body {
    wired $known a b
} -result "a: 65.0 fF, 40.0 fF to vss\nb: 90.0 fF, 60.0 fF to c"

test netwiring-1.2 {largest part first} -body {
    wired $known c
} -result {c: 70.0 fF, 60.0 fF to b}

test netwiring-1.3 {both ends of a line and repeated pairs add up} -body {
    set nets [netwiring::wiring [spiceout::read_text $known] known]
    list [format %.3g [dict get $nets a vss]] [format %.3g [dict get $nets vss a]] \
        [format %.3g [dict get $nets vss c]]
} -result {4e-14 4e-14 1e-14}

test netwiring-1.4 {devices, kit capacitors and plain C lines are not wiring} -body {
    set nets [netwiring::wiring [spiceout::read_text $known] known]
    list [dict keys [dict get $nets a]] [dict exists $nets a c]
} -result {{vss b} 0}

test netwiring-1.5 {net names in any case} -body {
    wired $known A
} -result {A: 65.0 fF, 40.0 fF to vss}

# units
test netwiring-2.1 {pF against fF, farads and fF with its F} -body {
    wired [file join $cases netwiring_units.spice] p q r
} -result "p: 35.0 fF, 20.0 fF to q\nq: 37.5 fF, 20.0 fF to p\nr: 32.5 fF, 17.5 fF to q"

test netwiring-2.2 {scale letters} -body {
    lmap text {1e-15 1f 1fF 0.001p 1e-6n 1000a 1.5E-15} {
        format %.4g [netwiring::farads $text test]
    }
} -result {1e-15 1e-15 1e-15 1e-15 1e-15 1e-15 1.5e-15}

test netwiring-2.3 {a unit that is not a capacitance fails} -body {
    wired [file join $cases netwiring_unit.spice] a
} -returnCodes error -match glob -result {*unit not understood*line 4*"2meg"*}

test netwiring-2.4 {values that are not numbers fail} -body {
    lmap text {1.2.3f f -- 3x 1e} {
        list [catch {netwiring::farads $text test}]
    }
} -result {1 1 1 1 1}

test netwiring-2.5 {a negative value fails} -body {
    netwiring::farads -2f test
} -returnCodes error -match glob -result {*negative capacitance*}

# bad input
test netwiring-3.1 {a wiring line without its value fails} -body {
    wired [file join $cases netwiring_garbled.spice] a
} -returnCodes error -match glob -result {*garbled wiring line*line 4*}

test netwiring-3.2 {a wiring line with a fifth field fails} -body {
    set path [makeFile ".subckt one a b\nCw0 a b 1f m=2\n.ends one\n" five.spice $scratch]
    wired $path a
} -returnCodes error -match glob -result {*garbled wiring line*line 2*}

test netwiring-3.3 {a net wired to itself fails} -body {
    set path [makeFile ".subckt one a b\nCw0 a a 1f\n.ends one\n" self.spice $scratch]
    wired $path a
} -returnCodes error -match glob -result {*to itself*}

test netwiring-3.4 {a net without wiring fails, rather than reading zero} -body {
    wired $known a d
} -returnCodes error -match glob -result {no wiring on net "d" in *netwiring_known.spice}

test netwiring-3.5 {a file without any wiring fails} -body {
    set path [makeFile ".subckt one a b\nX1 a b cap_cmim w=30u l=30u\n.ends one\n" none.spice $scratch]
    wired $path a
} -returnCodes error -match glob -result {no wiring on net "a" in *}

test netwiring-3.6 {wiring in two subcircuits fails} -body {
    set path [makeFile ".subckt one a b\nCw0 a b 1f\n.ends one\n.subckt two a b\nCw0 a b 2f\n.ends two\n" \
        two.spice $scratch]
    wired $path a
} -returnCodes error -match glob -result {*more than one subcircuit*(one, two)*}

test netwiring-3.7 {missing and empty files fail} -body {
    list [catch {wired [file join $scratch missing.spice] a} one] \
        [string match {*no such file*} $one] \
        [catch {wired [makeFile "  \n" blank.spice $scratch] a} two] \
        [string match {*empty file*} $two]
} -result {1 1 1 1}

# command line
test netwiring-4.1 {one line a net} -body {
    exec [info nameofexecutable] $script $known b c
} -result "b: 90.0 fF, 60.0 fF to c\nc: 70.0 fF, 60.0 fF to b"

test netwiring-4.2 {a failure exits non-zero} -body {
    list [catch {exec [info nameofexecutable] $script $known a typo} message] \
        [string match {*no wiring on net "typo"*} $message]
} -result {1 1}

test netwiring-4.3 {no net named exits non-zero} -body {
    list [catch {exec [info nameofexecutable] $script $known} message] \
        [string match {*usage*} $message]
} -result {1 1}

cleanupTests
file delete -force [temporaryDirectory]
