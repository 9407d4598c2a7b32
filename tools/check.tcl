#!/usr/bin/env tclsh
# Runs the tcltest suites, builds the layout and the model and runs the whole
# sign-off of each configuration, and closes with one count. Each build is one
# check, and each sign-off counts as one passed check for SIGNOFF PASS or
# SIGNOFF OPEN (every miss on signoff/pending) with exit status 0, else as one
# failed check.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir build

# Runs a command, echoing its output as it comes, and returns {status output}.
proc run_logged {command logFile} {
    set log [open $logFile w]
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -buffering line
    set text ""
    while {[gets $pipe line] >= 0} {
        puts $line
        puts $log $line
        append text $line \n
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    close $log
    return [list $status $text]
}

# tcltest suites
lassign [run_logged [list [info nameofexecutable] tests/all.tcl] build/tests.log] testStatus testText
set passed 0
set failed 1
foreach line [split $testText \n] {
    regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed
}
if {$testStatus != 0 && $failed == 0} {
    set failed 1
}

# layout and model from source
foreach target {layout model} {
    lassign [run_logged [list make $target] build/$target.log] buildStatus buildText
    if {$buildStatus == 0} {
        incr passed
    } else {
        incr failed
    }
}

# whole sign-off of each configuration
set verdicts {}
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    set name [file rootname [file tail $config]]
    lassign [run_logged [list signoff run $config] build/signoff.$name.log] signoffStatus signoffText
    set verdict [lindex [split [string trimright $signoffText \n] \n] end]
    if {$signoffStatus == 0 && [regexp {^SIGNOFF (PASS|OPEN)\y} $verdict]} {
        incr passed
    } else {
        incr failed
    }
    lappend verdicts $config $verdict
}

puts ""
puts "pending list (signoff/pending):"
set pending [open signoff/pending r]
foreach line [split [read $pending] \n] {
    if {[string trim $line] ne "" && ![string match "#*" [string trimleft $line]]} {
        puts "  $line"
    }
}
close $pending
puts ""
foreach {config verdict} $verdicts {
    puts "sign-off verdict of $config: $verdict"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
