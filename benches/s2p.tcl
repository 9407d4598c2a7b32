#!/usr/bin/env tclsh
# s2p: Touchstone file and recorded curves of lna_top at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spiceout.tcl]

namespace eval s2p {
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable referenceKelvin 290.0
    variable portOhm 50.0

    # 0.1 to 10 GHz in 50 MHz steps
    variable grid {1.0e8 5.0e7 199}

    # Source networks of the noise runs: resistance, series inductance and
    # shunt capacitance. The tiny values stand for a missing element, and
    # are kept in the impedance that the fit uses.
    variable sources {
        {50.0 1e-15 1e-18}
        {15.0 1e-15 1e-18}
        {150.0 1e-15 1e-18}
        {50.0 40e-9 1e-18}
        {50.0 4e-9 1e-18}
        {50.0 0.4e-9 1e-18}
        {50.0 1e-15 30e-12}
        {50.0 1e-15 3e-12}
        {50.0 1e-15 0.3e-12}
    }
}

proc s2p::frequencies {} {
    variable grid
    lassign $grid start step count
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$start + $k * $step}]
    }
    return $result
}

proc s2p::point {frequency} {
    variable grid
    lassign $grid start step count
    set index [expr {round(($frequency - $start) / $step)}]
    if {$index < 0 || $index >= $count || abs($start + $index * $step - $frequency) > 1.0} {
        error "the grid has no point at $frequency Hz"
    }
    return $index
}

proc s2p::sweep {} {
    variable grid
    lassign $grid start step count
    return [format "lin %d %.10g %.10g" $count $start [expr {$start + ($count - 1) * $step}]]
}

# Complex helpers on {re im} pairs

proc s2p::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
        [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

# Zs = (R + jwL) parallel 1/(jwC)
proc s2p::source_impedance {source frequency} {
    variable pi
    lassign $source ohm henry farad
    set omega [expr {2.0 * $pi * $frequency}]
    set series [list $ohm [expr {$omega * $henry}]]
    set denominator [list [expr {1.0 - $omega * $farad * $omega * $henry}] [expr {$omega * $farad * $ohm}]]
    return [cdiv $series $denominator]
}

# Decks
#
# circuit holds the lines that place the two-port between rfin and rfout
# with its supply, so the test benches can put a known network there.

proc s2p::sp_deck {path title circuit} {
    variable portOhm
    set channel [open $path w]
    puts $channel "* $title: S-parameters"
    puts $channel $circuit
    puts $channel ""
    puts $channel "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 $portOhm"
    puts $channel "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 $portOhm"
    puts $channel ".options sparse"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "sp [sweep] 1"
    set vectors {}
    foreach pair {11 21 12 22} {
        lassign [split $pair ""] out in
        puts $channel "let s${pair}_mag = mag(s_${out}_${in})"
        puts $channel "let s${pair}_rad = ph(s_${out}_${in})"
        lappend vectors s${pair}_mag s${pair}_rad
    }
    puts $channel "let nfmin_real = real(nfmin)"
    puts $channel "let rn_real = real(rn)"
    lappend vectors nfmin_real rn_real
    puts $channel "wrdata sparam.txt [join $vectors]"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $vectors
}

# The source and load resistors are noiseless, so each run gives the
# two-port's own noise referred to the source EMF, whatever the temperature.
proc s2p::noise_deck {path title circuit} {
    variable sources
    variable portOhm
    set channel [open $path w]
    puts $channel "* $title: noise at [llength $sources] source impedances"
    puts $channel $circuit
    puts $channel ""
    lassign [lindex $sources 0] ohm henry farad
    puts $channel "vsource src 0 dc 0 ac 1"
    puts $channel "rsource src tap $ohm noisy=0"
    puts $channel "lsource tap rfin $henry"
    puts $channel "csource src rfin $farad"
    puts $channel "rload rfout 0 $portOhm noisy=0"
    puts $channel ""
    puts $channel "* KLU breaks .noise, so the sparse solver is named"
    puts $channel ".options sparse"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    set run 0
    foreach source $sources {
        lassign $source ohm henry farad
        puts $channel "alter rsource $ohm"
        puts $channel "alter lsource $henry"
        puts $channel "alter csource $farad"
        puts $channel "noise v(rfout) vsource [sweep]"
        # each run leaves a spectrum plot and an integrated one
        puts $channel "setplot noise[expr {2 * $run + 1}]"
        puts $channel "wrdata noise_$run.txt inoise_spectrum"
        incr run
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc s2p::check_grid {path frequencies} {
    set expected [s2p::frequencies]
    if {[llength $frequencies] != [llength $expected]} {
        error "$path holds [llength $frequencies] points, expected [llength $expected]"
    }
    foreach got $frequencies want $expected {
        if {abs($got - $want) > 1e-6 * $want} {
            error "$path has a point at $got Hz where $want Hz was expected"
        }
    }
}

proc s2p::read_sparams {path vectors} {
    set columns [spiceout::wrdata $path [llength $vectors]]
    check_grid $path [lindex $columns 0]
    set result [dict create]
    foreach name $vectors column [lrange $columns 1 end] {
        dict set result $name $column
    }
    return $result
}

# Inoise densities of every source run, one list a run
proc s2p::read_noise {directory} {
    variable sources
    set result {}
    for {set run 0} {$run < [llength $sources]} {incr run} {
        set path [file join $directory noise_$run.txt]
        lassign [spiceout::wrdata $path] frequencies densities
        check_grid $path $frequencies
        foreach density $densities {
            if {$density <= 0} {
                error "$path holds a noise density of $density"
            }
        }
        lappend result $densities
    }
    return $result
}

# Two-port noise fit
#
# A noisy two-port is a noiseless one behind a series source vn and a
# shunt source in. The EMF-referred noise at source impedance Zs = R + jX is
#   |vn + Zs in|^2 = vn2 + |Zs|^2 in2 + 2 R cr - 2 X ci,
# with c = <in vn*> = cr + j ci. It is linear in the four unknowns, which
# are fitted by least squares over the source runs, each weighted by its
# own density. Returns vn2, in2, cr, ci and the largest relative residual.
proc s2p::noise_fit {impedances squares} {
    variable portOhm
    if {[llength $impedances] != [llength $squares] || [llength $squares] < 4} {
        error "noise fit needs at least four source impedances, each with a density"
    }
    set rows {}
    foreach impedance $impedances square $squares {
        lassign $impedance ohm reactance
        if {$square <= 0} {
            error "noise fit: density squared is $square"
        }
        lappend rows [list [expr {1.0 / $square}] \
            [expr {($ohm * $ohm + $reactance * $reactance) / $portOhm ** 2 / $square}] \
            [expr {2.0 * $ohm / $portOhm / $square}] \
            [expr {-2.0 * $reactance / $portOhm / $square}]]
    }

    # normal equations, every right-hand side 1
    set matrix {}
    for {set i 0} {$i < 4} {incr i} {
        set line {}
        for {set j 0} {$j < 4} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $i]}]
        }
        lappend line $sum
        lappend matrix $line
    }
    set solution [solve $matrix]

    set residual 0.0
    foreach row $rows {
        set fitted 0.0
        foreach a $row x $solution {
            set fitted [expr {$fitted + $a * $x}]
        }
        set residual [expr {max($residual, abs($fitted - 1.0))}]
    }
    lassign $solution vn2 in2 cr ci
    return [dict create vn2 $vn2 in2 [expr {$in2 / $portOhm ** 2}] \
        cr [expr {$cr / $portOhm}] ci [expr {$ci / $portOhm}] residual $residual]
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc s2p::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set largest [lindex $matrix $pivot $column]
        if {$largest == 0.0} {
            error "noise fit: the source impedances do not fix the four unknowns"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $largest}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Noise parameters at a 290 K source from the fitted sources
#
# Returns NFmin in dB, Gamma_opt against the port resistance (magnitude and
# degrees), Rn in ohm and the optimum source admittance.
proc s2p::noise_parameters {fit} {
    variable boltzmann
    variable referenceKelvin
    variable portOhm
    variable pi
    set reference [expr {4.0 * $boltzmann * $referenceKelvin}]
    dict with fit {}
    if {$vn2 <= 0 || $in2 <= 0} {
        error "noise fit gave vn2 = $vn2 and in2 = $in2"
    }

    set rn [expr {$vn2 / $reference}]
    set gcor [expr {$cr / $vn2}]
    set bcor [expr {$ci / $vn2}]
    set gu [expr {($in2 - ($cr * $cr + $ci * $ci) / $vn2) / $reference}]
    set square [expr {$gu / $rn + $gcor * $gcor}]
    if {$square <= 0} {
        error "noise fit gave no positive optimum source conductance"
    }
    set gopt [expr {sqrt($square)}]
    set bopt [expr {-$bcor}]
    set fmin [expr {1.0 + 2.0 * $rn * ($gopt + $gcor)}]
    if {$fmin < 1.0} {
        error "noise fit gave a minimum noise factor of $fmin"
    }

    set y0 [expr {1.0 / $portOhm}]
    set gamma [cdiv [list [expr {$y0 - $gopt}] [expr {-$bopt}]] [list [expr {$y0 + $gopt}] $bopt]]
    lassign $gamma gr gi
    return [dict create nfmin_db [expr {10.0 * log10($fmin)}] \
        gamma_mag [expr {hypot($gr, $gi)}] gamma_deg [expr {atan2($gi, $gr) * 180.0 / $pi}] \
        rn_ohm $rn gopt $gopt bopt $bopt]
}

# Noise figure at a real source resistance, 290 K source
proc s2p::noise_figure_db {emfDensity ohm} {
    variable boltzmann
    variable referenceKelvin
    return [expr {10.0 * log10(1.0 + $emfDensity ** 2 / (4.0 * $boltzmann * $referenceKelvin * $ohm))}]
}

# Noise parameters over the grid: one dict a frequency
proc s2p::noise_table {densities} {
    variable sources
    set table {}
    set index 0
    foreach frequency [frequencies] {
        set impedances {}
        set squares {}
        foreach source $sources run $densities {
            lappend impedances [source_impedance $source $frequency]
            lappend squares [expr {[lindex $run $index] ** 2}]
        }
        set fit [noise_fit $impedances $squares]
        set parameters [noise_parameters $fit]
        dict set parameters residual [dict get $fit residual]
        lappend table $parameters
        incr index
    }
    return $table
}

proc s2p::degrees {radians} {
    variable pi
    return [expr {$radians * 180.0 / $pi}]
}

# Touchstone version 1: option line, S block, then the noise block
proc s2p::touchstone {path comments sparams noise} {
    variable portOhm
    set channel [open $path w]
    foreach line $comments {
        puts $channel "! $line"
    }
    puts $channel "# Hz S MA R [format %g $portOhm]"
    puts $channel "! frequency |S11| ang(S11) |S21| ang(S21) |S12| ang(S12) |S22| ang(S22)"
    set index 0
    foreach frequency [frequencies] {
        set fields [format %.0f $frequency]
        foreach pair {11 21 12 22} {
            append fields [format " %.6e %.4f" [lindex [dict get $sparams s${pair}_mag] $index] \
                [degrees [lindex [dict get $sparams s${pair}_rad] $index]]]
        }
        puts $channel $fields
        incr index
    }
    puts $channel "! frequency NFmin(dB) |Gamma_opt| ang(Gamma_opt) Rn/[format %g $portOhm]"
    foreach frequency [frequencies] parameters $noise {
        puts $channel [format "%.0f %.4f %.6f %.4f %.6f" $frequency [dict get $parameters nfmin_db] \
            [dict get $parameters gamma_mag] [dict get $parameters gamma_deg] \
            [expr {[dict get $parameters rn_ohm] / $portOhm}]]
    }
    close $channel
}

proc s2p::curves {path firstLine sparams nfDb} {
    set channel [open $path w]
    puts $channel $firstLine
    puts $channel "frequency_hz s21_db s11_db s22_db nf_db"
    set index 0
    foreach frequency [frequencies] nf $nfDb {
        set line [format %.0f $frequency]
        foreach pair {21 11 22} {
            append line [format " %.4f" [expr {20.0 * log10([lindex [dict get $sparams s${pair}_mag] $index])}]]
        }
        append line [format " %.4f" $nf]
        puts $channel $line
        incr index
    }
    close $channel
}

# Provenance of the cells, from the comments that signoff writes before each
# subcircuit of the netlist (* NAME, or * NAME, extracted by Magic)
proc s2p::cell_sources {netlistText cells} {
    set result {}
    foreach cell $cells {
        if {[regexp -line "^\\*\\s*$cell,\\s*(extracted\[^\n\]*)\$" $netlistText -> how]} {
            lappend result "$cell [string trim $how]"
        } elseif {[regexp -line "^\\*\\s*$cell\\s*\$" $netlistText]} {
            lappend result "$cell schematic"
        } else {
            error "the netlist does not say where $cell comes from"
        }
    }
    return $result
}

proc s2p::main {} {
    global root
    variable portOhm
    variable sources

    set runDir [spiceout::environment SIGNOFF_DIR]
    set header [spiceout::environment SIGNOFF_HEADER]
    set netlist [spiceout::environment SIGNOFF_NETLIST]
    set corner [spiceout::environment SIGNOFF_CORNER]
    set process [spiceout::environment SIGNOFF_PROCESS]
    set vdd [spiceout::environment SIGNOFF_VDD]
    set celsius [spiceout::environment SIGNOFF_TEMP]
    foreach value [list $vdd $celsius] {
        if {![string is double -strict $value]} {
            error "corner $corner has a supply or temperature that is not a number: $value"
        }
    }
    set passives {}
    foreach name {RES CAP} {
        if {[info exists ::env(SIGNOFF_$name)] && $::env(SIGNOFF_$name) ne ""} {
            lappend passives "[string tolower $name] $::env(SIGNOFF_$name)"
        }
    }
    set top [file join $root spice lna_top.spice]
    spiceout::read_text $header
    spiceout::read_text $top
    set cells [cell_sources [spiceout::read_text $netlist] {lna_core lna_bias lna_match}]

    set circuit [join [spiceout::lna_top_lines $header $netlist $top] \n]

    set vectors [sp_deck [file join $runDir s2p_sp.sp] "lna_top at $corner" $circuit]
    noise_deck [file join $runDir s2p_noise.sp] "lna_top at $corner" $circuit
    spiceout::run_ngspice $runDir s2p_sp.sp s2p_sp.log
    spiceout::run_ngspice $runDir s2p_noise.sp s2p_noise.log

    set sparams [read_sparams [file join $runDir sparam.txt] $vectors]
    set densities [read_noise $runDir]
    set noise [noise_table $densities]
    set residual 0.0
    foreach parameters $noise {
        set residual [expr {max($residual, [dict get $parameters residual])}]
    }
    if {$residual > 1e-4} {
        error "the noise runs do not fit a two-port (relative residual $residual)"
    }

    # 50 ohm NF: the first source run is the plain 50 ohm source
    if {[lindex $sources 0] ne {50.0 1e-15 1e-18}} {
        error "the first source run is not the 50 ohm source"
    }
    set nfDb {}
    foreach density [lindex $densities 0] {
        lappend nfDb [noise_figure_db $density $portOhm]
    }

    set conditions [format "process %s%s, %s V, %s C" $process \
        [expr {[llength $passives] ? ", [join $passives {, }]" : ""}] $vdd $celsius]
    set comments [list \
        "generated by benches/s2p.tcl at $corner ($conditions)" \
        "lna_top at trim code 10, 50 ohm ports, ngspice sp" \
        "cells: [join $cells {; }]" \
        "Noise parameters are referred to a 290 K source. ngspice's own sp noise" \
        "refers them to the circuit temperature, so they are fitted here from .noise" \
        "runs with noiseless source networks at [llength $sources] impedances and a noiseless load."]
    touchstone [file join $runDir lna.s2p] $comments $sparams $noise
    curves [file join $runDir curves.txt] "# generated by benches/s2p.tcl at $corner ($conditions)" \
        $sparams $nfDb

    # figures at 2 GHz and over the band of the NF row
    set at2g [point 2e9]
    set nfBandMax -Inf
    foreach frequency [frequencies] nf $nfDb {
        if {$frequency >= 1e9 - 1 && $frequency <= 5e9 + 1} {
            set nfBandMax [expr {max($nfBandMax, $nf)}]
        }
    }
    set spot [lindex $noise $at2g]
    puts [format "s21_2g_db = %.4f" [expr {20.0 * log10([lindex [dict get $sparams s21_mag] $at2g])}]]
    puts [format "s11_2g_db = %.4f" [expr {20.0 * log10([lindex [dict get $sparams s11_mag] $at2g])}]]
    puts [format "nf_2g_db = %.4f" [lindex $nfDb $at2g]]
    puts [format "nf_max_1g_5g_db = %.4f" $nfBandMax]
    puts [format "nfmin_2g_db = %.4f" [dict get $spot nfmin_db]]
    puts [format "gamma_opt_2g_mag = %.4f" [dict get $spot gamma_mag]]
    puts [format "gamma_opt_2g_deg = %.2f" [dict get $spot gamma_deg]]
    puts [format "rn_2g_ohm = %.3f" [dict get $spot rn_ohm]]
    # ngspice's own figure at the circuit temperature, for comparison
    puts [format "nfmin_sp_2g_db = %.4f" [lindex [dict get $sparams nfmin_real] $at2g]]
    puts [format "noise_fit_residual = %.3g" $residual]
    puts "points = [llength [frequencies]]"
}

# The tests source this file for its procedures, so main runs only as a script.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {s2p::main} message]} {
        puts stderr "s2p: $message"
        exit 1
    }
}
