#!/usr/bin/env tclsh
# model: fits the Verilog-A model to the transistors at one corner and compares the two

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools modelfit.tcl]
source [file join $root tools twotone.tcl]

set grid {lin 100 0.1g 10g}
set toneLow 2.0e9
set toneHigh 2.1e9
set tonePin -30.0
set toneWindow 10e-9
set loadOhm 50.0
set checkPoint 2e9
set noiseBand {1e9 5e9}

# One ngspice run in the run folder; any error in its log fails the bench
proc run_deck {runDir name lines} {
    set channel [open [file join $runDir $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    spiceout::run_ngspice $runDir $name.sp $name.log
}

# Decks of the transistors
proc transistor_circuit {header netlist top} {
    return [spiceout::lna_top_lines $header $netlist $top]
}

# Decks of the fitted model
proc model_circuit {card} {
    return [list ".include $card" "" "n1 rfin rfout 0 lna_fit" ""]
}

proc sparam_lines {title circuit osdi output} {
    global grid
    set lines [list "* $title" {*}$circuit \
        "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50" "" ".control"]
    if {$osdi ne ""} {
        lappend lines "pre_osdi $osdi"
    }
    lappend lines "sp $grid" \
        "wrdata $output real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_2_2) imag(s_2_2)" \
        ".endc" ".end"
    return $lines
}

# .noise with noiseless source and load, at each source resistance in turn.
# Every noise run adds a spectrum and an integrated plot, so the spectra are
# noise1, noise3 and so on.
proc noise_lines {title circuit osdi outputs} {
    global grid
    set lines [list "* $title" {*}$circuit \
        "vsource src 0 dc 0 ac 1" "rsource src rfin 50 noisy=0" "rload rfout 0 50 noisy=0" "" \
        "* KLU breaks .noise, so the sparse solver is named" ".options sparse" ".control"]
    if {$osdi ne ""} {
        lappend lines "pre_osdi $osdi"
    }
    set plot 1
    foreach {sourceOhm output} $outputs {
        lappend lines "alter rsource $sourceOhm" "noise v(rfout) vsource $grid" \
            "setplot noise$plot" "wrdata $output inoise_spectrum"
        incr plot 2
    }
    lappend lines ".endc" ".end"
    return $lines
}

# Two tones of -30 dBm each, 20 ns to settle, then exactly 10 ns on a 5 ps grid
proc tone_lines {title circuit osdi output} {
    set lines [list "* $title" {*}$circuit \
        "vtone1 src1 0 dc 0 sin(0 20m 2.0g)" "vtone2 src src1 dc 0 sin(0 20m 2.1g)" \
        "rsource src rfin 50" "rload rfout 0 50" "" ".control"]
    if {$osdi ne ""} {
        lappend lines "pre_osdi $osdi"
    }
    lappend lines "save v(rfout)" "tran 5p 30n 20n 5p" "linearize v(rfout)" \
        "wrdata $output v(rfout)" ".endc" ".end"
    return $lines
}

# Curves in dB on the common grid
proc curves {sparams inoise} {
    set rows {}
    foreach f [dict get $sparams freq] s11 [dict get $sparams s11] s21 [dict get $sparams s21] \
            s22 [dict get $sparams s22] noise $inoise {
        lappend rows [list $f [modelfit::db $s21] [modelfit::db $s11] [modelfit::db $s22] \
            [modelfit::nf_db $noise]]
    }
    return $rows
}

proc write_curves {path rows} {
    set channel [open $path w]
    puts $channel "frequency_ghz s21_db s11_db s22_db nf_db"
    foreach row $rows {
        lassign $row f s21 s11 s22 nf
        puts $channel [format "%.4f %.4f %.4f %.4f %.4f" [expr {$f / 1e9}] $s21 $s11 $s22 $nf]
    }
    close $channel
}

proc column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

proc main {} {
    global root grid toneLow toneHigh tonePin toneWindow loadOhm checkPoint noiseBand

    lassign [spiceout::lna_top_inputs $root] runDir header netlist top
    set corner [spiceout::environment SIGNOFF_CORNER]
    set osdi [file normalize [file join $root build model lna.osdi]]
    if {![file exists $osdi]} {
        error "no compiled model at $osdi (make model)"
    }

    # transistors
    set circuit [transistor_circuit $header $netlist $top]
    run_deck $runDir transistor_sp [sparam_lines "model: transistors, S-parameters" \
        $circuit "" transistor_sp.txt]
    run_deck $runDir transistor_noise [noise_lines "model: transistors, .noise at 50 and 200 ohm" \
        $circuit "" {50 transistor_noise50.txt 200 transistor_noise200.txt}]
    run_deck $runDir transistor_tone [tone_lines "model: transistors, two tones at 2.0 and 2.1 GHz" \
        $circuit "" transistor_wave.txt]

    set target [modelfit::read_sparams [file join $runDir transistor_sp.txt]]
    lassign [modelfit::read_noise [file join $runDir transistor_noise50.txt]] noiseFreqs e50
    lassign [modelfit::read_noise [file join $runDir transistor_noise200.txt]] noiseFreqs200 e200
    set freqs [dict get $target freq]
    foreach other [list $noiseFreqs $noiseFreqs200] {
        if {[llength $other] != [llength $freqs]
                || [modelfit::worst_difference $freqs $freqs $other 0 Inf] > 1.0} {
            error "the noise and S-parameter runs are not on one grid"
        }
    }
    set transistorTone [twotone::analyse [file join $runDir transistor_wave.txt] \
        $tonePin $toneLow $toneHigh $toneWindow $loadOhm]
    set transistorIip3 [dict get $transistorTone iip3_dbm]

    # fit
    set params [modelfit::fit_sparams $target]
    set noise [modelfit::noise_split $freqs $e50 $e200]
    foreach name {vn2 fcv in2 fci} {
        dict set params $name [dict get $noise $name]
    }
    dict set params a3 [modelfit::cubic_term $params $transistorIip3 $toneLow $toneHigh]
    set card [file join $runDir lna_model.mod]
    modelfit::write_card $card $params $corner

    # fitted model
    set circuit [model_circuit $card]
    run_deck $runDir model_sp [sparam_lines "model: fitted lna_model, S-parameters" \
        $circuit $osdi model_sp.txt]
    run_deck $runDir model_noise [noise_lines "model: fitted lna_model, .noise at 50 ohm" \
        $circuit $osdi {50 model_noise50.txt}]
    run_deck $runDir model_tone [tone_lines "model: fitted lna_model, two tones at 2.0 and 2.1 GHz" \
        $circuit $osdi model_wave.txt]

    set simulated [modelfit::read_sparams [file join $runDir model_sp.txt]]
    lassign [modelfit::read_noise [file join $runDir model_noise50.txt]] modelNoiseFreqs modelNoise
    if {[llength [dict get $simulated freq]] != [llength $freqs]
            || [llength $modelNoiseFreqs] != [llength $freqs]
            || [modelfit::worst_difference $freqs $freqs [dict get $simulated freq] 0 Inf] > 1.0
            || [modelfit::worst_difference $freqs $freqs $modelNoiseFreqs 0 Inf] > 1.0} {
        error "the model's runs are not on the transistors' grid"
    }
    set modelTone [twotone::analyse [file join $runDir model_wave.txt] \
        $tonePin $toneLow $toneHigh $toneWindow $loadOhm]
    set modelIip3 [dict get $modelTone iip3_dbm]

    # curves for the datasheet
    set transistorRows [curves $target $e50]
    set modelRows [curves $simulated $modelNoise]
    write_curves [file join $runDir transistor_curves.txt] $transistorRows
    write_curves [file join $runDir model_curves.txt] $modelRows

    # The closed form that was fitted must be the model that ngspice runs.
    set closed [modelfit::sparams $params $freqs]
    set closedError [modelfit::worst_difference $freqs \
        [lmap value [dict get $closed s21] {modelfit::db $value}] [column $modelRows 1] 0 Inf]

    set index [modelfit::index_of $freqs $checkPoint]
    lassign $modelfit::band low high
    lassign $noiseBand noiseLow noiseHigh
    set s21Transistor [lindex $transistorRows $index 1]
    set s21Model [lindex $modelRows $index 1]
    set figures [list \
        s21_error_db [expr {abs($s21Model - $s21Transistor)}] \
        s21_fit_error_db [modelfit::worst_difference $freqs \
            [column $transistorRows 1] [column $modelRows 1] $low $high] \
        s11_fit_error_db [modelfit::worst_difference $freqs \
            [column $transistorRows 2] [column $modelRows 2] $low $high] \
        nf_fit_error_db [modelfit::worst_difference $freqs \
            [column $transistorRows 4] [column $modelRows 4] $noiseLow $noiseHigh] \
        iip3_error_db [expr {abs($modelIip3 - $transistorIip3)}] \
        closed_form_error_db $closedError \
        transistor_s21_2g_db $s21Transistor \
        model_s21_2g_db $s21Model \
        transistor_iip3_dbm $transistorIip3 \
        model_iip3_dbm $modelIip3 \
        transistor_nf_2g_db [lindex $transistorRows $index 4] \
        model_nf_2g_db [lindex $modelRows $index 4]]
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }

    # fitted parameters
    dict with params {}
    foreach {name value} [list \
            fit_cpad_pf [expr {$cpad * 1e12}] fit_lg_nh [expr {$lg * 1e9}] fit_rg_ohm $rg \
            fit_cc_pf [expr {$cc * 1e12}] fit_rin_ohm $rin fit_cx_pf [expr {$cx * 1e12}] \
            fit_a1_ms [expr {$a1 * 1e3}] fit_a3 $a3 fit_rnode_ohm $rnode \
            fit_fp1_ghz [expr {$fp1 / 1e9}] fit_fp2_ghz [expr {$fp2 / 1e9}] \
            fit_fp3_ghz [expr {$fp3 / 1e9}] fit_rout_ohm $rout fit_cout_pf [expr {$cout * 1e12}] \
            fit_vn2_nv2 [expr {$vn2 * 1e18}] fit_fcv_ghz [expr {$fcv / 1e9}] \
            fit_in2_pa2 [expr {$in2 * 1e24}] fit_fci_ghz [expr {$fci / 1e9}]] {
        puts [format "%s = %.5g" $name $value]
    }
    puts [format "noise_clamped = %d" [dict get $noise clamped]]
}

if {[catch {main} message]} {
    puts stderr "model: $message"
    exit 1
}
