# Tests of the trim-code bench's pins, readers, steps and table

package require tcltest 2.5
namespace import ::tcltest::*

# scratch files go under the system's temporary directory, never the work tree
set tmpRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $tmpRoot lna_tests_[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches trimcodes.tcl]
set cases [file join $here cases trim]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

# Pins
test trimcodes-1.1 {code 10 holds trim1 high and trim0 low, as the other benches do} -body {
    trimcodes::pin_lines 10
} -result "rtrim1 trim1 vdd 1k\nrtrim0 trim0 0 1k"

test trimcodes-1.2 {code 01 is not code 10 with the bits swapped} -body {
    trimcodes::pin_lines 01
} -result "rtrim1 trim1 0 1k\nrtrim0 trim0 vdd 1k"

test trimcodes-1.3 {codes 00 and 11} -body {
    list [trimcodes::pin_lines 00] [trimcodes::pin_lines 11]
} -result [list "rtrim1 trim1 0 1k\nrtrim0 trim0 0 1k" "rtrim1 trim1 vdd 1k\nrtrim0 trim0 vdd 1k"]

test trimcodes-1.4 {not a code} -body {
    trimcodes::pin_lines 2
} -returnCodes error -match glob -result {*not a trim code*}

# Log readers
test trimcodes-2.1 {figures of a whole log} -body {
    set values [trimcodes::small_signal_figures [file join $cases small_signal_good.log]]
    list [dict get $values iref_ua] [dict get $values power_mw] [dict get $values s21_min_db] \
        [dict get $values s21_2g_db] [dict get $values s11_max_db]
} -result {100.217 23.9836 2.25791 10.1034 -8.38072}

test trimcodes-2.2 {a figure missing from the log} -body {
    trimcodes::small_signal_figures [file join $cases small_signal_no_2g.log]
} -returnCodes error -match glob -result {*s21_2g_db not found*}

test trimcodes-2.3 {a reference left in its zero-current state} -body {
    trimcodes::small_signal_figures [file join $cases small_signal_reference_off.log]
} -returnCodes error -match glob -result {*did not start*}

test trimcodes-2.4 {an operating point that fell back to a transient} -body {
    trimcodes::check_log [file join $cases small_signal_transient_op.log]
} -returnCodes error -match glob -result {*transient op started*}

test trimcodes-2.5 {a clean log passes the check} -body {
    trimcodes::check_log [file join $cases small_signal_good.log]
} -result {}

test trimcodes-2.6 {missing log} -body {
    trimcodes::check_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no such file*}

# Steps, rising and falling
test trimcodes-3.1 {steps from the code below, in percent} -body {
    set figures [dict create 00 {iref_ua 80.0} 01 {iref_ua 88.0} 10 {iref_ua 99.0} 11 {iref_ua 108.9}]
    set steps [trimcodes::steps $figures]
    list [dict keys $steps] [near [dict get $steps 01] 10.0 1e-9] \
        [near [dict get $steps 10] 12.5 1e-9] [near [dict get $steps 11] 10.0 1e-9]
} -result {{01 10 11} ok ok ok}

test trimcodes-3.2 {a step that goes down comes out negative} -body {
    set figures [dict create 00 {iref_ua 100.0} 01 {iref_ua 90.0} 10 {iref_ua 99.0} 11 {iref_ua 108.9}]
    near [dict get [trimcodes::steps $figures] 01] -10.0 1e-9
} -result ok

test trimcodes-3.3 {no step next to a code without Iref} -body {
    set figures [dict create 00 {iref_ua 80.0} 01 {nf_max_db 5.0} 10 {iref_ua 99.0} 11 {iref_ua 108.9}]
    dict keys [trimcodes::steps $figures]
} -result {11}

# Table
test trimcodes-4.1 {table rows in code order, failed figures marked} -body {
    set figures [dict create \
        10 {iref_ua 100.0 s21_min_db 2.25 s21_2g_db 10.1 s11_max_db -8.38 nf_max_db 5.79 iip3_dbm -7.15 power_mw 23.98} \
        00 {iref_ua 80.0 s21_min_db 1.3 s21_2g_db 9.36 s11_max_db -8.39 nf_max_db 6.14 power_mw 22.36} \
        11 {iref_ua 110.0 s21_min_db 2.69 s21_2g_db 10.44 s11_max_db -8.38 nf_max_db 5.65 iip3_dbm -7.07 power_mw 24.83}]
    split [trimcodes::table $figures] \n
} -result [list \
    "code iref_ua step_pct s21_min_db s21_2g_db s11_max_db nf_max_db iip3_dbm power_mw" \
    "00 80.00 - 1.30 9.36 -8.39 6.14 failed 22.36" \
    "01 failed failed failed failed failed failed failed failed" \
    "10 100.00 failed 2.25 10.10 -8.38 5.79 -7.15 23.98" \
    "11 110.00 10.00 2.69 10.44 -8.38 5.65 -7.07 24.83"]

cleanupTests
