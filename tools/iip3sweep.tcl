#!/usr/bin/env tclsh
# IIP3 of the fitted Verilog-A model over frequency, and the transistor points beside it

source [file join [file dirname [file normalize [info script]]] twotone.tcl]
source [file join [file dirname [file normalize [info script]]] spiceout.tcl]

namespace eval iip3sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable spacing 10e6
    variable toneDbm -30.0
    variable sourceOhm 50.0
    variable loadOhm 50.0
    variable settle 20e-9
    variable window 100e-9
    variable step 5e-12
    variable pointNames {1e9 iip3_1g_dbm 2e9 iip3_2g_dbm 4e9 iip3_4g_dbm}
}

proc iip3sweep::usage {} {
    return "usage: tclsh tools/iip3sweep.tcl sweep -card CARD -out FILE -dir DIR ?-osdi OSDI? ?-frequencies LIST?\n\
       tclsh tools/iip3sweep.tcl compare -points LOG -model FILE -corner NAME -out FILE"
}

# 0.6 to 6.0 GHz in 0.2 GHz steps, counted in whole steps so that 1, 2 and
# 4 GHz fall on the grid exactly
proc iip3sweep::grid {} {
    set result {}
    for {set k 3} {$k <= 30} {incr k} {
        lappend result [expr {$k * 200e6}]
    }
    return $result
}

proc iip3sweep::options {arguments allowed} {
    if {[llength $arguments] % 2 != 0} {
        error [usage]
    }
    set result [dict create]
    foreach {flag value} $arguments {
        if {$flag ni $allowed} {
            error "unknown option $flag\n[usage]"
        }
        dict set result [string range $flag 1 end] $value
    }
    return $result
}

# Model card
#
# One .model lna_fit lna_model card with + continuations, every parameter
# as name=number (SPICE suffixes allowed). Returns the parameters.
proc iip3sweep::read_card {path} {
    if {![file isfile $path]} {
        error "no fitted card at $path"
    }
    set text [spiceout::read_text $path]

    set statements {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path: a continuation line comes first"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
            continue
        }
        lappend statements $line
    }
    set cards [lsearch -all -inline -regexp $statements {(?i)^\.model\s}]
    if {[llength $cards] != 1 || [llength $statements] != 1} {
        error "$path must hold exactly one .model card and nothing else"
    }

    set card [string map {( " " ) " "} [lindex $cards 0]]
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $card =]]
    if {[string tolower [lindex $words 1]] ne "lna_fit" || [string tolower [lindex $words 2]] ne "lna_model"} {
        error "$path: the card is not .model lna_fit lna_model"
    }
    set parameters [dict create]
    foreach word [lrange $words 3 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name text]} {
            error "$path: not a name=value parameter: \"$word\""
        }
        dict set parameters [string tolower $name] [spice_number $text "$path ($name)"]
    }
    if {![dict exists $parameters a3] || [dict get $parameters a3] <= 0} {
        error "$path: the card sets no positive a3, so the model has no third-order product"
    }
    return $parameters
}

proc iip3sweep::spice_number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$} $lower -> mantissa suffix]} {
        error "not a number in $where: \"$text\""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

proc iip3sweep::tone_volts {} {
    variable toneDbm
    variable sourceOhm
    return [expr {sqrt(8.0 * $sourceOhm * 1e-3 * 10.0 ** ($toneDbm / 10.0))}]
}

# The two tones behind the source resistance, the load, and the transient
# that settles and then covers the window. The transistor points of
# benches/iip3_points.tcl use the same lines.
proc iip3sweep::tone_lines {frequency} {
    variable spacing
    variable sourceOhm
    variable loadOhm
    set volts [format %.6g [tone_volts]]
    return [list \
        "vtone1 src1 0 dc 0 sin(0 $volts [format %.10g $frequency])" \
        "vtone2 src src1 dc 0 sin(0 $volts [format %.10g [expr {$frequency + $spacing}]])" \
        "rsource src rfin [format %g $sourceOhm]" \
        "rload rfout 0 [format %g $loadOhm]"]
}

proc iip3sweep::tran_line {} {
    variable settle
    variable window
    variable step
    return [format "tran %g %g %g %g" $step [expr {$settle + $window}] $settle $step]
}

proc iip3sweep::deck {path card osdi frequency wave} {
    set channel [open $path w]
    puts $channel "* lna_model, two tones at [format %g $frequency] Hz and 10 MHz above"
    puts $channel ".include $card"
    puts $channel "n1 rfin rfout 0 lna_fit"
    puts $channel [join [tone_lines $frequency] \n]
    puts $channel ".control"
    puts $channel "pre_osdi $osdi"
    puts $channel "set num_threads=1"
    puts $channel [tran_line]
    puts $channel "linearize v(rfout)"
    puts $channel "wrdata $wave v(rfout)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc iip3sweep::run_point {directory card osdi frequency} {
    variable spacing
    variable toneDbm
    variable window
    variable loadOhm
    set name [format "tone_%.0f" $frequency]
    set wave [file join $directory ${name}_wave.txt]
    set log [file join $directory $name.log]
    file delete $wave $log
    deck [file join $directory $name.sp] $card $osdi $frequency [file tail $wave]

    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b -o $log $name.sp 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed (log in $log)"
    }
    set text [spiceout::read_text $log]
    foreach pattern {{\merror\M} {singular matrix} {no such vector} {timestep too small} {unknown parameter}} {
        if {[regexp -nocase $pattern $text]} {
            error "ngspice reported a failure in $log"
        }
    }
    return [twotone::analyse $wave $toneDbm $frequency [expr {$frequency + $spacing}] $window $loadOhm]
}

# Writes FILE in every case: a point that fails is written as failed with
# its reason, and the sweep then returns an error.
proc iip3sweep::sweep {arguments} {
    variable root
    set options [options $arguments {-card -out -dir -osdi -frequencies}]
    foreach name {card out dir} {
        if {![dict exists $options $name]} {
            error "missing -$name\n[usage]"
        }
    }
    set out [dict get $options out]
    set card [file normalize [dict get $options card]]
    set directory [file normalize [dict get $options dir]]
    set osdi [file normalize [expr {[dict exists $options osdi] ? [dict get $options osdi]
        : [file join $root build model lna.osdi]}]]
    set frequencies [expr {[dict exists $options frequencies] ? [dict get $options frequencies] : [grid]}]
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "not a frequency: \"$frequency\""
        }
    }

    set lines [list "# generated by tools/iip3sweep.tcl from [dict get $options card]\
        (lna_model, two tones 10 MHz apart at [format %g $iip3sweep::toneDbm] dBm each)"]
    set failures 0
    set cardError ""
    if {[catch {read_card $card} message]} {
        set cardError $message
    } elseif {![file isfile $osdi]} {
        set cardError "no compiled model at $osdi"
    } else {
        # the card goes along, because its file is a build product
        set channel [open $card r]
        foreach line [split [string trim [read $channel]] \n] {
            lappend lines "# card: $line"
        }
        close $channel
    }
    lappend lines "frequency_hz iip3_dbm"
    file mkdir $directory
    foreach frequency $frequencies {
        set label [format %.0f $frequency]
        if {$cardError ne ""} {
            set failed 1
            set result $cardError
        } else {
            set failed [catch {run_point $directory $card $osdi $frequency} result]
        }
        if {$failed} {
            lappend lines "# failed at $label Hz: [string map {\n { }} $result]" "$label failed"
            incr failures
            continue
        }
        lappend lines [format "%s %.4f" $label [dict get $result iip3_dbm]]
    }

    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    if {$failures > 0} {
        error "$failures of [llength $frequencies] points failed (see $out)"
    }
}

# Rows of a frequency_hz iip3_dbm file, with "failed" kept as it is
proc iip3sweep::read_sweep {path} {
    set text [spiceout::read_text $path]
    set rows [dict create]
    set header 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$fields ne {frequency_hz iip3_dbm}} {
                error "$path: the columns are not frequency_hz iip3_dbm"
            }
            set header 1
            continue
        }
        lassign $fields frequency value
        if {[llength $fields] != 2 || ![string is double -strict $frequency]
                || !([string is double -strict $value] || $value eq "failed")} {
            error "$path line $lineNumber is garbled: \"$line\""
        }
        dict set rows [format %.0f $frequency] $value
    }
    if {!$header || [dict size $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# The transistor points of an iip3_points log beside the model sweep
proc iip3sweep::compare {arguments} {
    variable pointNames
    set options [options $arguments {-points -model -corner -out}]
    foreach name {points model corner out} {
        if {![dict exists $options $name]} {
            error "missing -$name\n[usage]"
        }
    }
    set out [dict get $options out]
    set corner [dict get $options corner]
    set lines [list "# generated by tools/iip3sweep.tcl from the iip3_points bench at $corner\
        and [dict get $options model]; difference is model less transistors" \
        "frequency_hz iip3_dbm model_iip3_dbm difference_db"]

    set pointsError ""
    if {[catch {named_values [dict get $options points]} figures]} {
        set pointsError $figures
        set figures {}
    }
    set modelError ""
    if {[catch {read_sweep [dict get $options model]} model]} {
        set modelError $model
        set model {}
    }

    set failures 0
    foreach {frequency name} $pointNames {
        set label [format %.0f $frequency]
        set reasons {}
        if {[dict exists $figures $name]} {
            set transistor [format %.4f [dict get $figures $name]]
        } else {
            set transistor failed
            lappend reasons [point_failure [dict get $options points] $name $pointsError]
        }
        if {[dict exists $model $label] && [dict get $model $label] ne "failed"} {
            set modelValue [format %.4f [dict get $model $label]]
        } else {
            set modelValue failed
            lappend reasons [expr {$modelError ne "" ? $modelError : "the model sweep has no IIP3 at $label Hz"}]
        }
        if {[llength $reasons] > 0} {
            lappend lines "# failed at $label Hz: [join $reasons {; }]"
            lappend lines "$label $transistor $modelValue failed"
            incr failures
            continue
        }
        lappend lines [format "%s %.4f %.4f %.4f" $label $transistor $modelValue \
            [expr {$modelValue - $transistor}]]
    }

    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    if {$failures > 0} {
        error "$failures of [expr {[llength $pointNames] / 2}] points failed (see $out)"
    }
}

# Why a point is missing: the bench's own line for it (4gHz: ...), if any
proc iip3sweep::point_failure {path name readError} {
    if {$readError ne ""} {
        return $readError
    }
    regexp {^iip3_(.+)_dbm$} $name -> label
    set text [spiceout::read_text $path]
    if {[regexp -line "^(?:iip3_points: )?${label}Hz: (.*)\$" $text -> reason]} {
        return $reason
    }
    return "the iip3_points bench printed no $name"
}

# name = number lines of a bench log, each name once
proc iip3sweep::named_values {path} {
    set values [dict create]
    foreach {name text lineNumber} [spiceout::assignments $path] {
        if {![regexp {^iip3_\w+_dbm$} $name]} {
            continue
        }
        set value [spiceout::number $text "$path line $lineNumber"]
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            error "$path gives $name twice"
        }
        dict set values $name $value
    }
    return $values
}

proc iip3sweep::main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        sweep { sweep [lrange $arguments 1 end] }
        compare { compare [lrange $arguments 1 end] }
        default { error [usage] }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {iip3sweep::main $argv} message]} {
        puts stderr "iip3sweep: $message"
        exit 1
    }
}
