# Readers for ngspice logs, wrdata files, noise listings and operating points

namespace eval spiceout {}

proc spiceout::read_text {path} {
    if {![file exists $path]} {
        error "spiceout: no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "spiceout: empty file: $path"
    }
    return $text
}

# A variable that signoff sets for a command bench
proc spiceout::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The files that a command bench on lna_top reads: its run folder, signoff's
# header and netlist, and spice/lna_top.spice under the project's root, in
# that order. Each file must exist and hold text.
proc spiceout::lna_top_inputs {root} {
    set inputs [list [environment SIGNOFF_DIR] [environment SIGNOFF_HEADER] \
        [environment SIGNOFF_NETLIST] [file join $root spice lna_top.spice]]
    foreach path [lrange $inputs 1 end] {
        read_text $path
    }
    return $inputs
}

# Trim pins held through 1k to vdd or to ground, trim1 first
proc spiceout::trim_pins {code} {
    if {![regexp {^[01][01]$} $code]} {
        error "not a trim code: \"$code\""
    }
    set lines {}
    foreach pin {trim1 trim0} bit [split $code ""] {
        set level [expr {$bit eq "1" ? "vdd" : "0"}]
        lappend lines "r$pin $pin $level 1k"
    }
    return $lines
}

# Deck lines of lna_top on the supply {vdd}, grounds at 0, at a trim code
proc spiceout::lna_top_lines {header netlist top {code 10}} {
    return [list ".include $header" ".include $netlist" ".include $top" "" \
        "xtop rfin rfout trim1 trim0 vdd 0 0 lna_top" "vsup vdd 0 {vdd}" "" \
        "* trim code $code" {*}[trim_pins $code] ""]
}

# One batch run of ngspice in a folder (deck and log relative to it). A
# non-zero exit, or a failure that ngspice only writes to its log, is an error.
proc spiceout::run_ngspice {directory deck log} {
    set log [file join $directory $log]
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b -o $log $deck 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck (log in $log)"
    }
    set text [read_text $log]
    foreach pattern {{\merror\M} {singular matrix} {no such vector} {timestep too small}
            {simulation\(s\) aborted}} {
        if {[regexp -nocase -- $pattern $text]} {
            error "ngspice reported a failure in $log"
        }
    }
    return $text
}

proc spiceout::number {text where} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]} {
        error "spiceout: not a number in $where: \"$text\""
    }
    if {abs($value) == Inf} {
        error "spiceout: not a finite number in $where: \"$text\""
    }
    return $value
}

# name = value lines
#
# Names may contain spaces (ngspice's noise component names do), so a line
# is split at its first " = ".
proc spiceout::assignments {path} {
    set pairs {}
    set lineNumber 0
    foreach line [split [read_text $path] \n] {
        incr lineNumber
        set at [string first " = " $line]
        if {$at < 0} {
            continue
        }
        set name [string trim [string range $line 0 [expr {$at - 1}]]]
        set words [regexp -all -inline {\S+} [string range $line [expr {$at + 3}] end]]
        if {$name eq "" || [llength $words] == 0} {
            continue
        }

        # measure results may carry "at= X" or "from= X to= Y" after the value
        if {[llength $words] > 1 && ![regexp {^(at|from|to|targ|trig)=} [lindex $words 1]]} {
            continue
        }
        set text [lindex $words 0]
        lappend pairs $name $text $lineNumber
    }
    return $pairs
}

proc spiceout::log_values {path args} {
    set found [dict create]
    foreach {name text lineNumber} [assignments $path] {
        dict lappend found $name $text
    }

    set names $args
    if {[llength $names] == 0} {
        set names [dict keys $found]
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "spiceout: $name not found in $path"
        }
        set texts [lsort -unique [dict get $found $name]]
        if {[llength $texts] > 1} {
            error "spiceout: $name has more than one value in $path\
                ([join $texts {, }])"
        }
        dict set values $name [number [lindex $texts 0] "$path ($name)"]
    }
    return $values
}

proc spiceout::log_value {path name} {
    return [dict get [log_values $path $name] $name]
}

# wrdata files
#
# Every vector is written as an x column and a y column, so a row holds
# x y1 x y2 ... The x copies must agree. An optional first line of names
# (set wr_vecnames) is skipped.
proc spiceout::wrdata {path {vectors 1}} {
    set width [expr {2 * $vectors}]
    set xs {}
    set columns [lrepeat $vectors {}]
    set lineNumber 0
    foreach line [split [read_text $path] \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $xs] == 0 && $lineNumber == 1 && [header_line $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            error "spiceout: $path line $lineNumber has [llength $fields]\
                fields, expected $width"
        }
        set row {}
        foreach field $fields {
            lappend row [number $field "$path line $lineNumber"]
        }
        set x [lindex $row 0]
        for {set k 0} {$k < $vectors} {incr k} {
            set copy [lindex $row [expr {2 * $k}]]
            if {abs($copy - $x) > 1e-9 * max(abs($x), 1e-30)} {
                error "spiceout: $path line $lineNumber x columns differ\
                    ($x and $copy)"
            }
            lset columns $k [linsert [lindex $columns $k] end \
                [lindex $row [expr {2 * $k + 1}]]]
        }
        lappend xs $x
    }
    if {[llength $xs] < 2} {
        error "spiceout: $path holds fewer than two data rows"
    }
    return [list $xs {*}$columns]
}

proc spiceout::header_line {fields} {
    foreach field $fields {
        if {[string is double -strict $field]} {
            return 0
        }
    }
    return 1
}

# Noise listing of one frequency
#
# The listing is the noise1 plot of a one-point .noise run (with a summary
# point, ... 1 at the end of the line) printed by "print all", without
# sqrnoise, so every onoise vector is a spectral density in V/sqrt(Hz).
# The file must hold that listing once.
# ngspice prints one onoise_DEVICE total and onoise_DEVICE_PART lines for
# its parts. The totals are returned, and each total is checked against the
# root sum of squares of its parts so that a cut or garbled listing fails.
proc spiceout::noise_listing {path} {
    set frequency ""
    set spectrum ""
    set entries {}
    foreach {name text lineNumber} [assignments $path] {
        set where "$path line $lineNumber"
        switch -glob -- $name {
            frequency {
                if {$frequency ne ""} {
                    error "spiceout: $path holds more than one noise listing"
                }
                set frequency [number $text $where]
            }
            onoise_spectrum {
                set spectrum [number $text $where]
            }
            onoise_* {
                lappend entries [string range $name 7 end] [number $text $where]
            }
        }
    }
    if {$frequency eq ""} {
        error "spiceout: no frequency in noise listing $path"
    }
    if {$spectrum eq ""} {
        error "spiceout: no onoise_spectrum in noise listing $path"
    }
    if {[llength $entries] == 0} {
        error "spiceout: no device noise in $path (was the summary point set?)"
    }

    # totals and their parts
    set names [lsort -unique [dict keys $entries]]
    set owners {}
    set totals [dict create]
    foreach name $names {
        set owner ""
        foreach other $names {
            if {$other ne $name && [string match "${other}_*" $name]
                    && [string length $other] > [string length $owner]} {
                set owner $other
            }
        }
        if {$owner eq ""} {
            lappend owners $name
        }
    }
    set parts [dict create]
    foreach {name value} $entries {
        if {$name in $owners} {
            if {[dict exists $totals $name]
                    && [dict get $totals $name] != $value} {
                error "spiceout: $name has two values in $path"
            }
            dict set totals $name $value
            continue
        }
        foreach owner $owners {
            if {[string match "${owner}_*" $name]} {
                dict set parts $owner [expr {
                    ([dict exists $parts $owner] ? [dict get $parts $owner] : 0.0)
                    + $value * $value}]
                break
            }
        }
    }
    dict for {name total} $totals {
        if {![dict exists $parts $name]} {
            continue
        }
        set fromParts [expr {sqrt([dict get $parts $name])}]
        if {abs($fromParts - $total) > 1e-3 * $total + 1e-30} {
            error "spiceout: parts of $name do not add up to its total\
                ($fromParts against $total) in $path"
        }
    }
    return [dict create frequency $frequency spectrum $spectrum devices $totals]
}

# Operating-point fields
#
# Lines such as @n.xtop.xcore.xm1.nsg13_lv_nmos[gm] = 1.23e-03 are returned
# as a dict from the instance path (n.xtop.xcore.xm1.nsg13_lv_nmos) to a
# dict of fields.
proc spiceout::op_fields {path} {
    set fields [dict create]
    foreach {name text lineNumber} [assignments $path] {
        if {![regexp {^@([^\[\]\s]+)\[([^\[\]\s]+)\]$} $name -> device field]} {
            continue
        }
        set value [number $text "$path line $lineNumber"]
        set device [string tolower $device]
        set field [string tolower $field]
        if {[dict exists $fields $device $field]
                && [dict get $fields $device $field] != $value} {
            error "spiceout: @$device\[$field\] has two values in $path"
        }
        dict set fields $device $field $value
    }
    if {[dict size $fields] == 0} {
        error "spiceout: no operating-point fields in $path"
    }
    return $fields
}

proc spiceout::op_value {fields device field} {
    set device [string tolower $device]
    set field [string tolower $field]
    if {![dict exists $fields $device $field]} {
        error "spiceout: operating point has no @$device\[$field\]"
    }
    return [dict get $fields $device $field]
}
