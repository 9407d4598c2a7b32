#!/usr/bin/env tclsh
# nfcheck: .noise at 2 GHz, device by device, against the closed-form noise factor

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spiceout.tcl]
source [file join $root tools nfclosed.tcl]
source [file join $root tools coregroups.tcl]

set frequency 2.0e9
set sourceOhm 50.0
set loadOhm 50.0
set referenceKelvin 290.0
set boltzmann 1.380649e-23

set reportGroups {l1 rf m1 rd mf rsf m2 m2c m3 rs3 rd3 rbleed rl mb rsb rbias}
set biasGroups {rb1 rbf rb3 rbb}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc mos_device {path kind model} {
    if {$kind eq "x"} {
        switch -- $model {
            sg13_lv_nmos { return "n.$path.nsg13_lv_nmos" }
            sg13_lv_pmos { return "n.$path.nsg13_lv_pmos" }
        }
    }
    error "not a kit MOS: $path ($model)"
}

proc resistor_vector {path kind model} {
    if {$kind eq "r"} {
        return "@r.$path\[resistance\]"
    }
    if {$model in {rppd rsil rhigh}} {
        return "@n.$path.nr1\[r_dc\]"
    }
    error "not a resistor: $path ($model)"
}

# Parameters of one MOS group: parallel members add, and the body
# transconductance is dropped when the bulk sits on the source.
proc mos_group {fields entry} {
    set merged [dict create gm 0.0 gds 0.0 gmb 0.0 sid 0.0 sfl 0.0 rg 0.0]
    set rgNoise 0.0
    foreach name [dict get $entry members] {
        set device [mos_device xtop.xcore.$name [dict get $entry kind] [dict get $entry model]]
        foreach field $nfclosed::mosFields {
            set op($field) [spiceout::op_value $fields $device $field]
        }
        foreach field {gm gds gmb sid sfl} {
            dict set merged $field [expr {[dict get $merged $field] + $op($field)}]
        }
        set rgNoise [expr {$rgNoise + $op(rg) * $op(gm) ** 2}]
    }
    # parallel copies: one gate resistance that gives the same noise
    dict set merged rg [expr {$rgNoise / [dict get $merged gm] ** 2}]
    if {[dict get $entry bulk_on_source]} {
        dict set merged gmb 0.0
    }
    return $merged
}

proc main {} {
    global root frequency sourceOhm loadOhm referenceKelvin boltzmann
    global reportGroups biasGroups

    set runDir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set celsius [environment SIGNOFF_TEMP]
    if {![string is double -strict $celsius]} {
        error "SIGNOFF_TEMP is not a number: $celsius"
    }
    set top [file join $root spice lna_top.spice]
    spiceout::read_text $top
    spiceout::read_text $header
    set netlistText [spiceout::read_text $netlist]
    set kelvin [expr {$celsius + 273.15}]

    # devices of the closed form
    set groups [coregroups::assign [coregroups::instances $netlistText lna_core]]
    set owners [coregroups::owners $groups]
    set printLines {}
    dict for {group entry} $groups {
        if {$group eq "rest"} {
            continue
        }
        foreach name [dict get $entry members] {
            set path xtop.xcore.$name
            if {[dict get $entry class] in {nmos pmos}} {
                set device [mos_device $path [dict get $entry kind] [dict get $entry model]]
                set vectors {}
                foreach field $nfclosed::mosFields {
                    lappend vectors "@$device\[$field\]"
                }
                lappend printLines "print [join $vectors]"
            } else {
                lappend printLines "print [resistor_vector $path [dict get $entry kind] [dict get $entry model]]"
            }
        }
    }

    # L1 loss: every resistor of lna_match is taken as in series with L1
    set matchResistors {}
    set lossInstances {}
    foreach instance [coregroups::instances $netlistText lna_match] {
        if {[dict get $instance class] eq "resistor"} {
            set name [dict get $instance name]
            set vector [resistor_vector xtop.xmatch.$name [dict get $instance kind] [dict get $instance model]]
            lappend matchResistors $vector
            lappend lossInstances $name
            lappend printLines "print $vector"
        }
    }

    # deck
    set deck [file join $runDir nfcheck.sp]
    set log [file join $runDir nfcheck.log]
    set channel [open $deck w]
    puts $channel "* nfcheck: .noise at 2 GHz with the operating point of every device"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $top"
    puts $channel ""
    puts $channel "* The source resistor sits at 290 K through dtemp, because ngspice 45"
    puts $channel "* adds an instance temp= to the circuit temperature as if it were dtemp."
    puts $channel [format "rsource src rfin %g dtemp=%.6g" $sourceOhm [expr {$referenceKelvin - $kelvin}]]
    puts $channel "vsource src 0 dc 0 ac 1"
    puts $channel "xtop rfin rfout trim1 trim0 vdd 0 0 lna_top"
    puts $channel "rload rfout 0 $loadOhm"
    puts $channel ""
    puts $channel "* trim code 10"
    puts $channel "rtrim1 trim1 vdd 10k"
    puts $channel "rtrim0 trim0 0 10k"
    puts $channel "vdd vdd 0 {vdd}"
    puts $channel ""
    puts $channel "* KLU breaks .noise, so the sparse solver is named"
    puts $channel ".options sparse"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel [join $printLines \n]
    puts $channel "noise v(rfout) vsource lin 1 $frequency $frequency 1"
    puts $channel "setplot noise1"
    puts $channel "print all"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    # run
    set here [pwd]
    cd $runDir
    set failed [catch {exec ngspice -b -o $log $deck 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck (log in $log)"
    }
    set logText [spiceout::read_text $log]
    foreach pattern {{*rror:*} {*singular matrix*} {*no such vector*}} {
        if {[string match -nocase $pattern $logText]} {
            error "ngspice reported an error in $log"
        }
    }

    # operating point
    set fields [spiceout::op_fields $log]
    set params [dict create rs $sourceOhm rload $loadOhm temp $kelvin frequency $frequency]
    dict for {group entry} $groups {
        if {$group eq "rest"} {
            continue
        }
        if {[dict get $entry class] in {nmos pmos}} {
            dict set params $group [mos_group $fields $entry]
            continue
        }
        # segments of a chain add, chains in parallel add as conductance
        set conductance 0.0
        foreach chain [dict get $entry chains] {
            set ohm 0.0
            foreach name $chain {
                set ohm [expr {$ohm + [spiceout::log_value $log [resistor_vector xtop.xcore.$name \
                    [dict get $entry kind] [dict get $entry model]]]}]
            }
            set conductance [expr {$conductance + 1.0 / $ohm}]
        }
        dict set params $group [expr {1.0 / $conductance}]
    }
    set seriesLoss 0.0
    foreach vector $matchResistors {
        set seriesLoss [expr {$seriesLoss + [spiceout::log_value $log $vector]}]
    }
    dict set params ri $seriesLoss

    # simulated contributions
    set listing [spiceout::noise_listing $log]
    if {[dict get $listing frequency] != $frequency} {
        error "noise listing is at [dict get $listing frequency] Hz"
    }
    set devices [dict get $listing devices]
    foreach name {rsource rload} {
        if {![dict exists $devices $name]} {
            error "no onoise_$name in the noise listing"
        }
    }
    set total [dict get $listing spectrum]
    set inputLog [spiceout::log_value $log inoise_spectrum]
    set sourceNoise [dict get $devices rsource]
    set sourceKelvin [expr {($sourceNoise * $inputLog / $total) ** 2 / (4.0 * $boltzmann * $sourceOhm)}]
    if {abs($sourceKelvin - $referenceKelvin) > 0.5} {
        error "the source resistor is at $sourceKelvin K, not $referenceKelvin K"
    }
    set reference [expr {$sourceNoise ** 2 * $referenceKelvin / $sourceKelvin}]

    set simulated [dict create]
    foreach group [concat $reportGroups rest load] {
        dict set simulated $group 0.0
    }
    set sumSquares 0.0
    dict for {name noise} $devices {
        set sumSquares [expr {$sumSquares + $noise ** 2}]
        if {$name eq "rsource"} {
            continue
        }
        if {$name eq "rload"} {
            set group load
        } elseif {[regexp {^[a-z]\.xtop\.xmatch\.([^.]+)} $name -> instance]
                && $instance in $lossInstances} {
            set group l1
        } elseif {[regexp {^[a-z]\.xtop\.xcore\.([^.]+)} $name -> instance]
                && [dict exists $owners $instance]} {
            set group [dict get $owners $instance]
            if {$group in $biasGroups} {
                set group rbias
            }
        } else {
            set group rest
        }
        dict set simulated $group [expr {[dict get $simulated $group] + $noise ** 2 / $reference}]
    }
    if {abs(sqrt($sumSquares) - $total) > 0.01 * $total} {
        error "device noise ([expr {sqrt($sumSquares)}]) does not add up to onoise_spectrum ($total)"
    }

    set factorSim [expr {($total ** 2 - [dict get $devices rload] ** 2
        - $sourceNoise ** 2) / $reference + $referenceKelvin / $sourceKelvin}]
    set nfSim [expr {10.0 * log10($factorSim)}]

    # closed form
    set budget [nfclosed::budget $params]
    set nfClosed [dict get $budget nf_db]
    set terms [dict get $budget terms]

    puts [format "nf_sim_db = %.4f" $nfSim]
    puts [format "nf_closed_db = %.4f" $nfClosed]
    puts [format "nf_error_db = %.4f" [expr {abs($nfSim - $nfClosed)}]]
    foreach group $reportGroups {
        puts [format "%s_sim = %.4f" $group [dict get $simulated $group]]
        puts [format "%s_closed = %.4f" $group [dict get $terms $group]]
    }
    # The bias block, line filters, decoupling and capacitor losses are taken
    # as silent in the closed form, because they reach no signal node at 2 GHz.
    puts [format "rest_sim = %.4f" [dict get $simulated rest]]
    puts [format "load_sim = %.4f" [dict get $simulated load]]
    puts [format "load_closed = %.4f" [dict get $terms load]]
    puts [format "source_temp_k = %.3f" $sourceKelvin]
    puts [format "rin_closed_ohm = %.3f" [dict get $budget rin]]
    puts [format "gain_sim_db = %.3f" [expr {20.0 * log10(2.0 * $total / $inputLog)}]]
    puts [format "gain_closed_db = %.3f" [expr {20.0 * log10(2.0 * abs([dict get $budget gain]))}]]
    puts [format "gm3e_closed_ms = %.3f" [expr {1e3 * [dict get $budget gm3e]}]]
    puts [format "alpha_closed = %.4f" [dict get $budget alpha]]
    foreach device {mf m3 mb} {
        puts [format "%s_bulk_on_source = %d" $device [dict get $groups $device bulk_on_source]]
    }
    dict for {device value} [dict get $budget gamma] {
        puts [format "gamma_%s = %.4f" $device $value]
    }
}

# The tests source this file for its procedures, so main runs only as a script.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "nfcheck: $message"
        exit 1
    }
}
