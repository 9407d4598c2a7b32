# Tests of the closed-form noise factor and of the noise-listing readers

package require tcltest 2.5
namespace import ::tcltest::*

# scratch files go under the system's temporary directory, never the work tree
set tmpRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $tmpRoot lna_tests_[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools spiceout.tcl]
source [file join $here .. tools nfclosed.tcl]

set k 1.380649e-23

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# Devices at 290 K with gamma = 1, no gate resistance, no flicker noise
proc device {gm {gds 0.0} {gmb 0.0}} {
    global k
    return [dict create gm $gm gds $gds gmb $gmb sid [expr {4.0 * $k * 290.0 * $gm}] \
        sfl 0.0 rg 0.0]
}

# Ideal case: bias resistors and Mp open, no L1 loss, no output conductances
proc ideal {} {
    return [dict create rs 50.0 ri 0.0 temp 290.0 frequency 2e9 rl 50.0 \
        rf 150.0 rd 130.0 rsf 130.0 rs3 500.0 rd3 100.0 rsb 30.0 \
        rb1 1e15 rbf 1e15 rb3 1e15 rbb 1e15 rpp 1e15 \
        m1 [device 0.036 2.5e-3] mf [device 0.020 0.0 0.003] \
        m2 [device 0.040] m2c [device 0.040] m3 [device 0.035] \
        mp [device 0.010] mb [device 0.100]]
}

# Input resistance (RF + Rof) / (1 + A Asf) worked by hand
set gm1 0.036
set ro1 400.0
set rd 130.0
set gmf 0.020
set rsf 130.0
set gainA [expr {$gm1 * [parallel $rd $ro1]}]
set asf [expr {$gmf * $rsf / (1.0 + 1.15 * $gmf * $rsf)}]
set rof [expr {1.0 / (1.15 * $gmf + 1.0 / $rsf)}]

test nfclosed-1.1 {input resistance} -body {
    set budget [nfclosed::budget [ideal]]
    list [near [dict get $budget rin] [expr {(150.0 + $rof) / (1.0 + $gainA * $asf)}] 1e-9] \
        [near [dict get $budget a] 3.532 0.001]
} -result {ok ok}

# Matched input (RF chosen for Rin = Rs), so the source sees vx = vs / 2
proc matched {} {
    global gainA asf rof
    set params [ideal]
    dict set params rf [expr {50.0 * (1.0 + $gainA * $asf) - $rof}]
    return $params
}

test nfclosed-1.2 {matched case} -body {
    set budget [nfclosed::budget [matched]]
    near [dict get $budget rin] 50.0 1e-9
} -result ok

# M2 worked by hand: 4 gamma gm2 / ((gm2 + A gm3e)^2 Rs), here 0.7279
test nfclosed-2.1 {auxiliary CS device} -body {
    set gm3e [expr {(1.0 / 100.0) * 0.035 / (1.0 / 500.0 + 0.035 + 1.0 / 100.0)}]
    set expected [expr {4.0 * 0.040 / ((0.040 + $gainA * $gm3e) ** 2 * 50.0)}]
    set budget [nfclosed::budget [matched]]
    list [near $expected 0.7279 0.0005] \
        [near [dict get $budget terms m2] $expected 1e-9] \
        [near [dict get $budget gm3e] $gm3e 1e-12]
} -result {ok ok ok}

test nfclosed-2.2 {M3 and Rs3 share the transfer into node t} -body {
    set budget [nfclosed::budget [matched]]
    set ratio [expr {[dict get $budget terms m3] / [dict get $budget terms rs3]}]
    near $ratio [expr {0.035 * 500.0}] 1e-9
} -result ok

# Feedback branch worked by hand. RF's noise reaches x like the source
# does, divided by RF + Rof, and the sink Rsf and Mf reach it through
# Rof / (RF + Rof): F_RF = Rs RF / (RF + Rof)^2, F_Rsf = Rs / Rsf
# (Rof / (RF + Rof))^2 and F_Mf = gamma gmf Rs (Rof / (RF + Rof))^2.
test nfclosed-2.3 {feedback resistor, follower and its sink} -body {
    set params [matched]
    set rf [dict get $params rf]
    set share [expr {$rof / ($rf + $rof)}]
    set budget [nfclosed::budget $params]
    list [near [dict get $budget terms rf] [expr {50.0 * $rf / ($rf + $rof) ** 2}] 1e-12] \
        [near [dict get $budget terms rsf] [expr {50.0 / $rsf * $share ** 2}] 1e-12] \
        [near [dict get $budget terms mf] [expr {$gmf * 50.0 * $share ** 2}] 1e-12]
} -result {ok ok ok}

# Rd3 carries its current into S against Rs3's share Gd3 / T3
test nfclosed-2.4 {degeneration resistor against the sink of M3} -body {
    set budget [nfclosed::budget [matched]]
    set ratio [expr {[dict get $budget terms rd3] / [dict get $budget terms rs3]}]
    near $ratio [expr {500.0 / 100.0 * ((1.0 / 500.0 + 0.035) / 0.01) ** 2}] 1e-9
} -result ok

# L1 loss and the 290 K reference: Ri / Rs scaled by T / 290
test nfclosed-3.1 {inductor loss} -body {
    set params [matched]
    dict set params ri 5.0
    dict set params temp 300.0
    foreach device $nfclosed::devices {
        dict set params $device sid [expr {4.0 * $k * 300.0 * [dict get $params $device gm]}]
    }
    set budget [nfclosed::budget $params]
    near [dict get $budget terms l1] [expr {5.0 / 50.0 * 300.0 / 290.0}] 1e-12
} -result ok

test nfclosed-3.2 {resistor terms double with their temperature} -body {
    set cool [nfclosed::budget [matched]]
    set params [matched]
    dict set params temp 580.0
    set hot [nfclosed::budget $params]
    list [near [expr {[dict get $hot terms rf] / [dict get $cool terms rf]}] 2.0 1e-12] \
        [near [expr {[dict get $hot terms m2] / [dict get $cool terms m2]}] 1.0 1e-12]
} -result {ok ok}

# Cancellation: gm2 / gm3e equal to the gain from x to y seen by M1's noise,
# ((Gs + GF)(Gsf + GF + gmf + gmbf) / GF - GF) / gmf, worked by hand for
# open bias resistors.
proc cancelled {scale} {
    set params [matched]
    set gf [expr {1.0 / [dict get $params rf]}]
    set gfTotal [expr {1.0 / 130.0 + $gf + 0.020 + 0.003}]
    set ratio [expr {((1.0 / 50.0 + $gf) * $gfTotal / $gf - $gf) / 0.020}]
    set gm3e [expr {(1.0 / 100.0) * 0.035 / (1.0 / 500.0 + 0.035 + 1.0 / 100.0)}]
    dict set params m2 [device [expr {$scale * $ratio * $gm3e}]]
    return [nfclosed::budget $params]
}

test nfclosed-4.1 {M1 and RD cancel at the balance point} -body {
    set budget [cancelled 1.0]
    list [expr {[dict get $budget terms m1] < 1e-12}] [expr {[dict get $budget terms rd] < 1e-12}]
} -result {1 1}

test nfclosed-4.2 {M1 and RD return off the balance point} -body {
    set budget [cancelled 1.3]
    list [expr {[dict get $budget terms m1] > 1e-3}] [expr {[dict get $budget terms rd] > 1e-4}]
} -result {1 1}

# Output follower worked by hand: vout / vs = -1/2 (gm2 + A gm3e) / Gs gmB / Go,
# inverting because both paths into S invert
test nfclosed-5.1 {output buffer and its sink} -body {
    set gm3 0.035
    set t3 [expr {1.0 / 500.0 + $gm3 + 1.0 / 100.0}]
    set gm3e [expr {(1.0 / 100.0) * $gm3 / $t3}]
    set gs [expr {(1.0 / 100.0) * ($t3 - 1.0 / 100.0) / $t3 + 2e-15}]
    set go [expr {1.0 / 30.0 + 1.0 / 50.0 + 0.100}]
    set gain [expr {-0.5 * (0.040 + $gainA * $gm3e) / $gs * 0.100 / $go}]
    set budget [nfclosed::budget [matched]]
    set unit [expr {1.0 / ($go * $go * 50.0 * $gain * $gain)}]
    list [near [dict get $budget gain] $gain 1e-9] \
        [near [dict get $budget terms mb] [expr {0.100 * $unit}] 1e-9] \
        [near [dict get $budget terms rsb] [expr {$unit / 30.0}] 1e-9]
} -result {ok ok ok}

test nfclosed-5.2 {the load is reported and left out of F} -body {
    set budget [nfclosed::budget [matched]]
    set sum 1.0
    dict for {group value} [dict get $budget terms] {
        if {$group ne "load"} {
            set sum [expr {$sum + $value}]
        }
    }
    list [near [dict get $budget factor] $sum 1e-12] \
        [expr {[dict get $budget terms load] > 0}] \
        [near [dict get $budget nf_db] [expr {10.0 * log10($sum)}] 1e-12]
} -result {ok 1 ok}

# Device noise and gamma
test nfclosed-6.1 {gamma from sid} -body {
    near [nfclosed::gamma {m1 {gm 0.02 sid 4.4e-22}} m1 300.0] \
        [expr {4.4e-22 / (4.0 * $k * 300.0 * 0.02)}] 1e-12
} -result ok

test nfclosed-6.2 {gate resistance and flicker noise added to sid} -body {
    set density [nfclosed::mos_noise {m1 {gm 0.02 sid 1e-22 rg 5.0 sfl 2e-15}} m1 300.0 2e9]
    near $density [expr {1e-22 + 4.0 * $k * 300.0 * 5.0 * 0.02 ** 2 + 1e-24}] 1e-30
} -result ok

# Missing and garbled inputs
test nfclosed-7.1 {missing device} -body {
    nfclosed::budget [dict remove [matched] m2]
} -returnCodes error -result {nfclosed: missing m2.gm}

test nfclosed-7.2 {missing resistor} -body {
    nfclosed::budget [dict remove [matched] rd3]
} -returnCodes error -result {nfclosed: missing rd3}

test nfclosed-7.3 {garbled operating point} -body {
    set params [matched]
    dict set params m3 gm 3.5e-2x
    nfclosed::budget $params
} -returnCodes error -match glob -result {*m3.gm is not a number*}

test nfclosed-7.4 {negative resistor} -body {
    set params [matched]
    dict set params rf -150
    nfclosed::budget $params
} -returnCodes error -match glob -result {*rf is out of range*}

test nfclosed-7.5 {missing noise density} -body {
    set params [matched]
    dict unset params mb sid
    nfclosed::budget $params
} -returnCodes error -match glob -result {*missing mb.sid*}

# Readers on a short listing of an ngspice .noise run (tests/cases)
set listingFile [file join $here cases noise_2ghz.txt]
set opFile [file join $here cases op_fields.txt]
set scratch [makeDirectory nfclosed_scratch]

test nfclosed-8.1 {device totals of the noise listing} -body {
    set listing [spiceout::noise_listing $listingFile]
    list [dict get $listing frequency] [dict get $listing spectrum] \
        [lsort [dict keys [dict get $listing devices]]] \
        [dict get $listing devices n.xtop.xcore.xrd3.nr1]
} -result {2000000000.0 2.2386796195e-9 {n.xtop.xcore.xm2.nsg13_lv_nmos n.xtop.xcore.xrd3.nr1 r.xtop.xmatch.rl1 rload rsource} 4.7380564973e-10}

test nfclosed-8.2 {a listing with a part missing fails its sum check} -body {
    set path [makeFile [string map {"nsg13_lv_nmos_igig = 4.4475441416e-10" "nsg13_lv_nmos_igig = 1.0e-12"} \
        [spiceout::read_text $listingFile]] cut.txt $scratch]
    spiceout::noise_listing $path
} -returnCodes error -match glob -result {*do not add up*}

test nfclosed-8.3 {a garbled value fails} -body {
    set path [makeFile [string map {"onoise_rload = 1.6112085737e-10" "onoise_rload = 1.61l2e-10"} \
        [spiceout::read_text $listingFile]] garbled.txt $scratch]
    spiceout::noise_listing $path
} -returnCodes error -match glob -result {*not a number*}

test nfclosed-8.4 {a listing printed twice is refused} -body {
    set text [spiceout::read_text $listingFile]
    spiceout::noise_listing [makeFile "$text$text" twice.txt $scratch]
} -returnCodes error -match glob -result {*more than one noise listing*}

test nfclosed-8.5 {no device lines} -body {
    spiceout::noise_listing [makeFile "frequency = 2e9\nonoise_spectrum = 1e-9\n" bare.txt $scratch]
} -returnCodes error -match glob -result {*no device noise*}

test nfclosed-8.6 {missing and empty listings} -body {
    list [catch {spiceout::noise_listing [file join $scratch none.txt]} one] $one \
        [catch {spiceout::noise_listing [makeFile "" empty.txt $scratch]} two] [string match {*empty*} $two]
} -match glob -result {1 {*no such file*} 1 1}

test nfclosed-9.1 {operating-point fields} -body {
    set fields [spiceout::op_fields $opFile]
    list [spiceout::op_value $fields n.xtop.xcore.xm2.nsg13_lv_nmos gm] \
        [spiceout::op_value $fields n.xtop.xcore.xmp.nsg13_lv_pmos sid] \
        [spiceout::op_value $fields r.xtop.xmatch.rl1 resistance]
} -result {0.029798505904 3.6099265239e-22 4.555}

test nfclosed-9.2 {a field not printed fails} -body {
    spiceout::op_value [spiceout::op_fields $opFile] n.xtop.xcore.xm1.nsg13_lv_nmos gm
} -returnCodes error -match glob -result {*no @n.xtop.xcore.xm1.nsg13_lv_nmos\[gm\]*}

test nfclosed-9.3 {a garbled field fails} -body {
    set path [makeFile "@n.xtop.xcore.xm2.nsg13_lv_nmos\[gm\] = nan\n" nan.txt $scratch]
    spiceout::op_fields $path
} -returnCodes error -match glob -result {*not a*number*}

cleanupTests
file delete -force [temporaryDirectory]
