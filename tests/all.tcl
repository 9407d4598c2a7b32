#!/usr/bin/env tclsh
# Runs every tests/*.test file in its own interpreter and sums the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set skipReasons {}

foreach testFile [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $testFile]
    set status [catch {exec [info nameofexecutable] $testFile 2>@1} output options]
    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line summary total filePassed fileSkipped fileFailed]} {
            break
        }
    }

    # A file that stops early or exits non-zero has failed, whatever it
    # printed before, so that a crash never reads as zero tests.
    if {$summary eq ""} {
        puts $output
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$status != 0} {
        puts $output
        puts "$name: exited with an error after its summary, counted as one failure"
        set fileFailed [expr {$fileFailed + 1}]
    } elseif {$fileFailed > 0} {
        puts $output
    }
    puts $summary
    set inSkipList 0
    foreach line [split $output \n] {
        if {[string match "Number of tests skipped*" $line]} {
            set inSkipList 1
        } elseif {$inSkipList && [regexp {^\s+(\d+)\s+(\S+)$} $line -> count constraint]} {
            lappend skipReasons "$name: $count skipped for $constraint"
        } else {
            set inSkipList 0
        }
    }
    incr passed $filePassed
    incr skipped $fileSkipped
    incr failed $fileFailed
}

if {$passed + $failed == 0} {
    puts "no test files ran"
    incr failed
}
foreach reason $skipReasons {
    puts $reason
}
puts "$skipped skipped"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
