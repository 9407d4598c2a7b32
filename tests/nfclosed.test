# Tests of the closed-form noise factor, the device groups and the noise-listing readers

package require tcltest 2.5
namespace import ::tcltest::*

# scratch files go under the system's temporary directory, never the work tree
set tmpRoot [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $tmpRoot lna_tests_[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches nfcheck.tcl]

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

# Ideal case: bias resistors and the bleed open, no L1 loss, no output
# conductances past M1 and no body effect past Mf
proc ideal {} {
    return [dict create rs 50.0 ri 0.0 temp 290.0 frequency 2e9 rload 50.0 \
        rf 150.0 rd 130.0 rsf 130.0 rs3 500.0 rd3 100.0 rl 120.0 rbleed 1e15 \
        rsb 30.0 rb1 1e15 rbf 1e15 rb3 1e15 rbb 1e15 \
        m1 [device 0.036 2.5e-3] mf [device 0.020 0.0 0.003] \
        m2 [device 0.040] m2c [device 0.040] m3 [device 0.035] mb [device 0.100]]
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

# M3 through Rd3: gm3e = Gd3 gm3 / T3 with T3 = Gs3 + gm3 + Gd3, and the
# branch's own load on d, 1 / (Rd3 + RoT)
set t3 [expr {1.0 / 500.0 + 0.035 + 1.0 / 100.0}]
set gm3e [expr {(1.0 / 100.0) * 0.035 / $t3}]
set branch [expr {1.0 / (100.0 + 1.0 / (1.0 / 500.0 + 0.035))}]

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

# A follower with its bulk on its source has no body effect: Rin with n = 1
test nfclosed-1.3 {feedback follower without body effect} -body {
    set params [ideal]
    dict set params mf gmb 0.0
    set asfTied [expr {$gmf * $rsf / (1.0 + $gmf * $rsf)}]
    set rofTied [expr {1.0 / ($gmf + 1.0 / $rsf)}]
    near [dict get [nfclosed::budget $params] rin] \
        [expr {(150.0 + $rofTied) / (1.0 + $gainA * $asfTied)}] 1e-9
} -result ok

# M2 worked by hand: 4 gamma gm2 / ((gm2 + A gm3e)^2 Rs), here 0.7279. The
# share alpha divides signal and noise alike, so it drops out.
test nfclosed-2.1 {auxiliary CS device} -body {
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

# Rd3 puts (1 - Gd3 / T3) of its current into d, Rs3 only Gd3 / T3
test nfclosed-2.4 {degeneration resistor against the sink of M3} -body {
    set budget [nfclosed::budget [matched]]
    set ratio [expr {[dict get $budget terms rd3] / [dict get $budget terms rs3]}]
    near $ratio [expr {500.0 / 100.0 * ((1.0 / 500.0 + 0.035) / 0.01) ** 2}] 1e-9
} -result ok

# Summing stage with every conductance at d: gds2 4 mS, the bleed 600 ohm,
# and M2c with gmb 6 mS and gds 2 mS. alpha = gc / (gc + gds2 + Gbleed +
# 1 / (Rd3 + RoT)) with gc = gm2c + gmb2c + gds2c, here 0.7800.
proc summing {} {
    set params [matched]
    dict set params m2 gds 0.004
    dict set params m2c gmb 0.006
    dict set params m2c gds 0.002
    dict set params rbleed 600.0
    return $params
}

test nfclosed-2.5 {share of the summed current that reaches s} -body {
    set expected [expr {0.048 / (0.048 + 0.004 + 1.0 / 600.0 + $branch)}]
    list [near $expected 0.7800 0.0005] \
        [near [dict get [nfclosed::budget [summing]] alpha] $expected 1e-12] \
        [near [dict get [nfclosed::budget [ideal]] alpha] [expr {0.040 / (0.040 + $branch)}] 1e-12]
} -result {ok ok ok}

# Past d, for a matched input at 290 K: F_RL = 4 / (RL Rs (alpha gm_tot)^2),
# the bleed 4 / (Rbleed Rs gm_tot^2) (alpha drops out), and M2c, whose
# current leaves d and enters s, 4 gamma gm2c (1 - alpha)^2 / (Rs (alpha gm_tot)^2).
test nfclosed-2.6 {load, bleed and cascode} -body {
    set budget [nfclosed::budget [summing]]
    set alpha [dict get $budget alpha]
    set total [expr {0.040 + $gainA * $gm3e}]
    list [near [dict get $budget terms rl] [expr {4.0 / (120.0 * 50.0 * ($alpha * $total) ** 2)}] 1e-12] \
        [near [dict get $budget terms rbleed] [expr {4.0 / (600.0 * 50.0 * $total ** 2)}] 1e-12] \
        [near [dict get $budget terms m2c] \
            [expr {4.0 * 0.040 * (1.0 - $alpha) ** 2 / (50.0 * ($alpha * $total) ** 2)}] 1e-12]
} -result {ok ok ok}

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

# At 398 K (125 C) every resistor term grows 398/290 times against the
# source, and a device term as its sid does
test nfclosed-3.2 {internal sources scale with their temperature} -body {
    set cool [nfclosed::budget [matched]]
    set params [matched]
    dict set params temp 398.15
    set hot [nfclosed::budget $params]
    list [near [expr {[dict get $hot terms rf] / [dict get $cool terms rf]}] [expr {398.15 / 290.0}] 1e-12] \
        [near [expr {[dict get $hot terms rl] / [dict get $cool terms rl]}] [expr {398.15 / 290.0}] 1e-12] \
        [near [expr {[dict get $hot terms m2] / [dict get $cool terms m2]}] 1.0 1e-12]
} -result {ok ok ok}

# Cancellation: gm2 / gm3e equal to the gain from x to y seen by M1's noise,
# ((Gs + GF)(Gsf + GF + gmf + gmbf) / GF - GF) / gmf, worked by hand for
# open bias resistors.
proc cancelled {scale} {
    global gm3e
    set params [matched]
    set gf [expr {1.0 / [dict get $params rf]}]
    set gfTotal [expr {1.0 / 130.0 + $gf + 0.020 + 0.003}]
    set ratio [expr {((1.0 / 50.0 + $gf) * $gfTotal / $gf - $gf) / 0.020}]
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

# Output follower worked by hand: vout / vs = -1/2 alpha (gm2 + A gm3e) RL gmB / Go,
# inverting because both paths into d pull s the same way
test nfclosed-5.1 {output buffer and its sink} -body {
    set alpha [expr {0.040 / (0.040 + $branch)}]
    set go [expr {1.0 / 30.0 + 1.0 / 50.0 + 0.100}]
    set gain [expr {-0.5 * $alpha * (0.040 + $gainA * $gm3e) * 120.0 * 0.100 / $go}]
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

# MB's body effect loads o by gmb: the gain falls by Go / (Go + gmb)
test nfclosed-5.3 {output follower with and without body effect} -body {
    set tied [nfclosed::budget [matched]]
    set params [matched]
    dict set params mb gmb 0.015
    set common [nfclosed::budget $params]
    set go [expr {1.0 / 30.0 + 1.0 / 50.0 + 0.100}]
    near [expr {[dict get $common gain] / [dict get $tied gain]}] [expr {$go / ($go + 0.015)}] 1e-12
} -result ok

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

test nfclosed-7.6 {missing bleed and load} -body {
    list [catch {nfclosed::budget [dict remove [matched] rbleed]} one] $one \
        [catch {nfclosed::budget [dict remove [matched] rload]} two] $two
} -result {1 {nfclosed: missing rbleed} 1 {nfclosed: missing rload}}

test nfclosed-7.7 {a source at a node the network lacks} -body {
    nfclosed::transfer [nfclosed::network [matched]] ground q
} -returnCodes error -match glob -result {*no node q*}

# Device groups on two netlists of lna_core in tests/cases: revision 2 with
# the schematic's instance names, and the same circuit as an extractor writes
# it (instances X0, X1 ... in another order, MB as two parallel halves, M2c's
# drain and source swapped, and wire capacitors as C elements). In both, the
# bulks of Mf, M3 and MB sit on their sources.
set schematicCore [spiceout::read_text [file join $here cases lna_core_schematic.spice]]
set extractedCore [spiceout::read_text [file join $here cases lna_core_extracted.spice]]
set groupScratch [makeDirectory groups_scratch]

proc core_groups {text} {
    return [coregroups::assign [coregroups::instances $text lna_core]]
}

# nets of a group's members, bulk left out
proc group_nets {text groups group} {
    set entry [dict get $groups $group]
    set found {}
    foreach instance [coregroups::instances $text lna_core] {
        if {[dict get $instance name] in [dict get $entry members]} {
            set terminals [coregroups::terminals $instance]
            if {[dict exists $terminals gate]} {
                lappend found [list [dict get $terminals gate] [lsort [dict get $terminals channel]]]
            } else {
                lappend found [lsort [dict get $terminals ends]]
            }
        }
    }
    return [lsort -unique $found]
}

test groups-1.1 {schematic names: each group is its own instance} -body {
    set groups [core_groups $schematicCore]
    set wrong {}
    dict for {group entry} $groups {
        if {$group ne "rest" && [dict get $entry members] ne "x$group"} {
            lappend wrong $group [dict get $entry members]
        }
    }
    list $wrong [dict get $groups mf bulk_on_source] [dict get $groups m3 bulk_on_source] \
        [dict get $groups mb bulk_on_source] [dict get $groups m2c bulk_on_source] \
        [dict get $groups m2c source] [dict get $groups m1 source] [dict get $groups mb source]
} -result {{} 1 1 1 0 d vss o}

test groups-1.2 {extracted names give the same groups on the same nets} -body {
    set schematic [core_groups $schematicCore]
    set extracted [core_groups $extractedCore]
    set differ {}
    foreach group [dict keys $schematic] {
        if {$group eq "rest"} {
            continue
        }
        if {[group_nets $extractedCore $extracted $group]
                ne [group_nets $schematicCore $schematic $group]} {
            lappend differ $group
        }
    }
    list [expr {[lsort [dict keys $schematic]] eq [lsort [dict keys $extracted]]}] $differ \
        [llength [dict get $schematic rest members]] [llength [dict get $extracted rest members]]
} -result {1 {} 123 123}

test groups-1.3 {extracted: follower bulks on their sources, MB in two halves} -body {
    set groups [core_groups $extractedCore]
    list [dict get $groups mf bulk_on_source] [dict get $groups m3 bulk_on_source] \
        [dict get $groups mb bulk_on_source] [dict get $groups m2c bulk_on_source] \
        [lsort [dict get $groups mb members]] [dict get $groups m2c members] \
        [dict get $groups m2c source]
} -result {1 1 1 0 {x22 x41} x24 d}

test groups-1.4 {a follower in the common substrate keeps its body effect} -body {
    set text [regsub -line {^(X\d+ vdd gf f) f (sg13_lv_nmos.*)$} $extractedCore {\1 vss \2}]
    set groups [core_groups $text]
    list [dict get $groups mf bulk_on_source] [dict get $groups mf bulk] [dict get $groups mb bulk_on_source]
} -result {0 vss 1}

# A group missing, two candidates for one group, one device in two groups
test groups-2.1 {a netlist without RL fails} -body {
    core_groups [regsub -line {^X\d+ vdd s vss rppd .*$} $extractedCore {}]
} -returnCodes error -match glob -result {*has no rl (resistor, ends vdd,s)*}

test groups-2.2 {two candidates for RsB fail} -body {
    core_groups [string map {".ends lna_core" "X999 o vss vss rppd w=20u l=2.313u b=0\n.ends lna_core"} \
        $extractedCore]
} -returnCodes error -match glob -result {*two candidates for rsb*}

test groups-2.3 {an instance that fits two groups fails} -body {
    core_groups [string map {".ends lna_core" "X999 y x d vss sg13_lv_nmos w=2u l=0.13u ng=1\n.ends lna_core"} \
        $extractedCore]
} -returnCodes error -match glob -result {*x999 fits more than one group (m1, m2)*}

test groups-2.4 {parallel halves on different bulks are two candidates} -body {
    set text [regsub -line {^(X\d+ vdd gb o) o (sg13_lv_nmos.*)$} $extractedCore {\1 vss \2}]
    core_groups $text
} -returnCodes error -match glob -result {*two candidates for mb*}

test groups-2.5 {garbled and missing netlists fail} -body {
    list [catch {core_groups [regsub -line {^(X\d+ y x) vss vss (sg13_lv_nmos.*)$} $extractedCore {\1 vss \2}]} one] \
        [string match {*has 3 terminals, a MOS has 4*} $one] \
        [catch {core_groups "* nothing\n"} two] [string match {*lna_core found 0 times*} $two] \
        [catch {core_groups "$extractedCore$extractedCore"} three] [string match {*found 2 times*} $three]
} -result {1 1 1 1 1 1}

test groups-2.6 {a grouped device with m= fails} -body {
    core_groups [regsub -line {^(X\d+ d x vss vss sg13_lv_nmos .*)$} $extractedCore {\1 m=2}]
} -returnCodes error -match glob -result {*carries m=2*}

test groups-3.1 {the netlist in spice/ groups} -body {
    set groups [core_groups [spiceout::read_text [file join $here .. spice lna_core.spice]]]
    lsort [dict keys $groups]
} -result {m1 m2 m2c m3 mb mf rb1 rb3 rbb rbf rbleed rd rd3 rest rf rl rs3 rsb rsf}

# Operating point of a group: parallel members add, gate resistances combine
# so that their noise through gm is kept (sum of rg gm^2 over gm_total^2),
# and gmb is dropped only where the bulk sits on the source
proc op_device {gm gds gmb} {
    return [dict create gm $gm gds $gds gmb $gmb sid [expr {4.0 * $::k * 300.0 * $gm}] sfl 0.0 rg 2.0]
}

test groups-4.1 {parallel halves of MB with the bulk on the source} -body {
    set fields [dict create \
        n.xtop.xcore.x1.nsg13_lv_nmos [op_device 0.040 0.002 0.008] \
        n.xtop.xcore.x2.nsg13_lv_nmos [op_device 0.050 0.003 0.010]]
    set merged [mos_group $fields {members {x1 x2} kind x model sg13_lv_nmos bulk_on_source 1}]
    list [near [dict get $merged gm] 0.090 1e-15] [near [dict get $merged gds] 0.005 1e-15] \
        [dict get $merged gmb] [near [dict get $merged rg] [expr {2.0 * 0.0041 / 0.0081}] 1e-12]
} -result {ok ok 0.0 ok}

test groups-4.2 {the body effect stays where the bulk is off the source} -body {
    set fields [dict create n.xtop.xcore.x6.nsg13_lv_nmos [op_device 0.040 0.002 0.008]]
    dict get [mos_group $fields {members x6 kind x model sg13_lv_nmos bulk_on_source 0}] gmb
} -result 0.008

test groups-4.3 {a member missing from the operating point fails} -body {
    set fields [dict create n.xtop.xcore.x1.nsg13_lv_nmos [op_device 0.040 0.002 0.008]]
    mos_group $fields {members {x1 x2} kind x model sg13_lv_nmos bulk_on_source 1}
} -returnCodes error -match glob -result {*no @n.xtop.xcore.x2.nsg13_lv_nmos\[gm\]*}

# Long resistors drawn as straight segments in series come out of the
# extraction as several devices joined through wiring-only nodes
proc segmented {text} {
    # RB1 as three segments, the middle one turned round, with wire capacitors on the joints
    return [regsub -line {^X95 vb_in x vss rppd .*$} $text \
        "X95 vb_in rb1_a vss rppd w=0.5u l=19.231u b=0\nX200 rb1_b rb1_a vss rppd w=0.5u l=19.231u b=0\nX201 rb1_b x vss rppd w=0.5u l=19.231u b=0\nCw900 rb1_a vss 2.1f\nCw901 rb1_b x 0.4f"]
}

test groups-5.1 {segments in series form one group, in chain order} -body {
    set groups [core_groups [segmented $extractedCore]]
    list [dict get $groups rb1 members] [dict get $groups rb1 chains] \
        [expr {"x200" in [dict get $groups rest members]}]
} -result {{x95 x200 x201} {{x95 x200 x201}} 0}

test groups-5.2 {parallel resistors stay parallel chains of one} -body {
    set text [regsub -line {^X14 vdd s vss rppd .*$} $extractedCore \
        "X14 vdd s vss rppd w=4u l=4.349u b=0\nX202 s vdd vss rppd w=4u l=4.349u b=0"]
    dict get [core_groups $text] rl chains
} -result {x14 x202}

test groups-5.3 {a joint that a MOS touches is a circuit node, not a joint} -body {
    set text [string map {".ends lna_core" "X999 rb1_a vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1\n.ends lna_core"} \
        [segmented $extractedCore]]
    core_groups $text
} -returnCodes error -match glob -result {*has no rb1 (resistor, ends vb_in,x)*}

test groups-5.4 {segments of two models are not joined} -body {
    core_groups [regsub -line {^(X200 rb1_b rb1_a vss) rppd } [segmented $extractedCore] {\1 rsil }]
} -returnCodes error -match glob -result {*has no rb1 (resistor, ends vb_in,x)*}

test groups-5.5 {a closed ring of segments fails} -body {
    set text [string map {".ends lna_core" "X300 ring_a ring_b vss rppd w=1u l=2u b=0\nX301 ring_b ring_a vss rppd w=1u l=2u b=0\n.ends lna_core"} \
        $extractedCore]
    core_groups $text
} -returnCodes error -match glob -result {*close a loop*}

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
