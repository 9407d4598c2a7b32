#!/usr/bin/env tclsh
# trimcodes: the main figures of the drawn core at each trim code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spiceout.tcl]
source [file join $root tools twotone.tcl]

namespace eval trimcodes {
    variable codes {00 01 10 11}
    variable columns {iref_ua step_pct s21_min_db s21_2g_db s11_max_db nf_max_db iip3_dbm power_mw}

    # a beta multiplier stuck in its zero-current state holds well under this
    variable irefFloorUa 10.0
}

# Pins held through 1k to vdd or to ground, trim1 first
proc trimcodes::pin_lines {code} {
    return [join [spiceout::trim_pins $code] \n]
}

proc trimcodes::deck_head {title code header netlist top} {
    return [join [list "* trimcodes: $title, code $code" \
        {*}[spiceout::lna_top_lines $header $netlist $top $code]] \n]
}

# Operating point and S-parameters
#
# The sweep is linear in 10 MHz steps, so both band edges and 2 GHz are
# points of it and the least and greatest values see them.
proc trimcodes::small_signal_deck {code header netlist top} {
    return [deck_head "operating point and S-parameters" $code $header $netlist $top][join {
        "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50"
        "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50"
        ""
        ".control"
        "set num_threads=1"
        "op"
        "let iref_ua = 1e6*@n.xtop.xbias.xmref.nsg13_lv_nmos[ids]"
        "let power_mw = -1e3*i(vsup)*v(vdd)"
        "print iref_ua power_mw"
        ""
        "sp lin 441 0.6g 5g"
        "let s21_db = db(s_2_1)"
        "let s11_db = db(s_1_1)"
        "meas sp s21_min_db min s21_db from=0.59e9 to=5e9"
        "meas sp s21_2g_db find s21_db at=2e9"
        "meas sp s11_max_db max s11_db from=0.59e9 to=5e9"
        ".endc"
        ".end"
    } \n]
}

# Noise figure against a 290 K source, as the noise bench takes it
proc trimcodes::noise_deck {code header netlist top} {
    return [deck_head "noise figure" $code $header $netlist $top][join {
        "vsrc src 0 dc 0 ac 1"
        "rsource src rfin 50 noisy=0"
        "rload rfout 0 50 noisy=0"
        ""
        "* KLU breaks .noise, so the sparse solver is named"
        ".options sparse"
        ".control"
        "set num_threads=1"
        "noise v(rfout) vsrc lin 41 1g 5g"
        "setplot noise1"
        "let kboltz = 1.380649e-23"
        "let nf_db = 10*log10(1 + inoise_spectrum^2/(4*kboltz*290*50))"
        "let nf_max_db = vecmax(nf_db)"
        "print nf_max_db"
        ".endc"
        ".end"
    } \n]
}

# Two tones at -30 dBm each (20 mV peak EMF), as the iip3 bench runs them
proc trimcodes::two_tone_deck {code header netlist top wave} {
    return [deck_head "two tones at 2.0 and 2.1 GHz" $code $header $netlist $top][join [list \
        "vtone1 src1 0 dc 0 sin(0 20m 2.0g)" \
        "vtone2 src src1 dc 0 sin(0 20m 2.1g)" \
        "rsource src rfin 50" \
        "rload rfout 0 50" \
        "" \
        ".control" \
        "set num_threads=1" \
        "save v(rfout)" \
        "tran 5p 30n 20n 5p" \
        "linearize v(rfout)" \
        "wrdata $wave v(rfout)" \
        ".endc" \
        ".end"] \n]
}

# Runs one deck in the run folder and returns its log
proc trimcodes::run {runDir name text} {
    set deck [file join $runDir $name.sp]
    set log [file join $runDir $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    spiceout::run_ngspice $runDir $deck $log
    check_log $log
    return $log
}

# An operating point that ngspice could not find becomes a transient one
# without an error, and leaves the reference wherever it stopped, so the log
# is refused for that as well.
proc trimcodes::check_log {log} {
    set text [spiceout::read_text $log]
    foreach pattern {{*rror:*} {*singular matrix*} {*no such vector*}
            {*timestep too small*} {*transient op started*}} {
        if {[string match -nocase $pattern $text]} {
            error "ngspice reported a failure in $log ([string trim $pattern *])"
        }
    }
}

proc trimcodes::small_signal_figures {log} {
    set values [spiceout::log_values $log iref_ua power_mw s21_min_db s21_2g_db s11_max_db]
    variable irefFloorUa
    if {[dict get $values iref_ua] < $irefFloorUa} {
        error "Iref is [dict get $values iref_ua] uA in $log, so the reference did not start"
    }
    if {[dict get $values power_mw] <= 0} {
        error "supply power is [dict get $values power_mw] mW in $log"
    }
    return $values
}

# Step of Iref from the code below, in percent; a code whose Iref or whose
# neighbour's is missing gets none
proc trimcodes::steps {figures} {
    variable codes
    set steps [dict create]
    set previous ""
    foreach code $codes {
        if {$previous ne "" && [dict exists $figures $code iref_ua]
                && [dict exists $figures $previous iref_ua]} {
            set low [dict get $figures $previous iref_ua]
            dict set steps $code [expr {100.0 * ([dict get $figures $code iref_ua] - $low) / $low}]
        }
        set previous $code
    }
    return $steps
}

# Table of the run, one code a row; a figure that was not measured reads "failed"
proc trimcodes::table {figures} {
    variable codes
    variable columns
    set header code
    foreach column $columns {
        append header " $column"
    }
    set lines [list $header]
    set steps [steps $figures]
    foreach code $codes {
        set row $code
        foreach column $columns {
            if {$column eq "step_pct"} {
                if {$code eq [lindex $codes 0]} {
                    append row " -"
                } elseif {[dict exists $steps $code]} {
                    append row [format " %.2f" [dict get $steps $code]]
                } else {
                    append row " failed"
                }
            } elseif {[dict exists $figures $code $column]} {
                append row [format " %.2f" [dict get $figures $code $column]]
            } else {
                append row " failed"
            }
        }
        lappend lines $row
    }
    return [join $lines \n]
}

proc trimcodes::main {} {
    global root
    variable codes
    lassign [spiceout::lna_top_inputs $root] runDir header netlist top

    set figures [dict create]
    set failures {}
    foreach code $codes {
        if {[catch {
            set log [run $runDir small_signal_$code [small_signal_deck $code $header $netlist $top]]
            dict for {name value} [small_signal_figures $log] {
                dict set figures $code $name $value
            }
        } message]} {
            lappend failures "code $code, operating point and S-parameters: $message"
        }

        if {[catch {
            set log [run $runDir noise_$code [noise_deck $code $header $netlist $top]]
            dict set figures $code nf_max_db [spiceout::log_value $log nf_max_db]
        } message]} {
            lappend failures "code $code, noise: $message"
        }

        if {[catch {
            set wave [file join $runDir two_tone_$code.txt]
            file delete $wave
            run $runDir two_tone_$code [two_tone_deck $code $header $netlist $top [file tail $wave]]
            set result [twotone::analyse $wave -30.0 2.0e9 2.1e9 10e-9 50.0]
            dict set figures $code iip3_dbm [dict get $result iip3_dbm]
        } message]} {
            lappend failures "code $code, two tones: $message"
        }
    }

    # figures as name = value, then the table for runs/trim
    dict for {code values} $figures {
        dict for {name value} $values {
            puts [format "code%s_%s = %.6g" $code $name $value]
        }
    }
    dict for {code step} [steps $figures] {
        puts [format "code%s_step_pct = %.4f" $code $step]
    }
    set channel [open [file join $runDir trim.txt] w]
    puts $channel [table $figures]
    foreach failure $failures {
        puts $channel "# failed: $failure"
    }
    close $channel

    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr "trimcodes: $failure"
        }
        exit 1
    }
}

# The tests source this file for its procedures, so main runs only as a script.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trimcodes::main} message]} {
        puts stderr "trimcodes: $message"
        exit 1
    }
}
