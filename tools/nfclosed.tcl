# Closed-form noise factor of the LNA, resistive, from the operating point

namespace eval nfclosed {
    variable boltzmann 1.380649e-23
    variable mosFields {gm gds gmb sid sfl rg}
    variable resistors {rf rd rsf rs3 rd3 rsb rb1 rbf rb3 rbb rpp rl}
    variable devices {m1 mf m2 m2c m3 mp mb}
}

proc nfclosed::parameter {params key {least 0.0} {inclusive 0}} {
    if {![dict exists $params {*}$key]} {
        error "nfclosed: missing [join $key .]"
    }
    set value [dict get $params {*}$key]
    if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
        error "nfclosed: [join $key .] is not a number: \"$value\""
    }
    if {$value < $least || (!$inclusive && $value == $least)} {
        error "nfclosed: [join $key .] is out of range: $value"
    }
    return [expr {double($value)}]
}

proc nfclosed::positive {params key} {
    return [parameter $params $key 0.0 0]
}

proc nfclosed::nonnegative {params key} {
    return [parameter $params $key 0.0 1]
}

proc nfclosed::gamma {params device temp} {
    variable boltzmann
    set gm [positive $params [list $device gm]]
    set sid [positive $params [list $device sid]]
    return [expr {$sid / (4.0 * $boltzmann * $temp * $gm)}]
}

# Drain current noise density of one device (A^2/Hz): channel noise, the
# gate resistance seen through gm, and flicker noise at the frequency.
proc nfclosed::mos_noise {params device temp frequency} {
    variable boltzmann
    set gm [positive $params [list $device gm]]
    set sid [positive $params [list $device sid]]
    set rg [nonnegative $params [list $device rg]]
    set sfl [nonnegative $params [list $device sfl]]
    return [expr {$sid + 4.0 * $boltzmann * $temp * $rg * $gm * $gm + $sfl / $frequency}]
}

# Small-signal network
#
# We follow "Wideband Low Noise Amplifiers Employing Noise Cancelling
# Technique", Chapter 3, eq. 3.10 to 3.18: each source's transfer to the
# output is set against the source's, and F = 1 + Ri/Rs + the device terms
# (eq. 3.18). The thesis's follower drives X itself, while ours drives RF
# from its own sink and M3 reaches S through Rd3, so the transfers are
# solved afresh for this topology. For a matched input the M2 term comes out
# as 4 gamma gm2 / ((gm2 + A gm3e)^2 Rs), with gm3e the transconductance of
# M3 through Rd3 into S.
#
# Coupling caps are shorts and device and wire capacitances are left out, so
# this is a low-frequency form. At 2 GHz it misses Cp, C_X and the Y and S
# node capacitances. Terms that enter past the input read low by the gain
# the source loses ahead of their node, most of all MB, RsB and the load.
# The input-side terms (L1, RF, Mf) move with the complex impedance that the
# Cp, L1 and C_X ladder presents at X in place of Rs + Ri. The cascode's
# share also rises with the capacitance at d2, which is left out here.
#
# Nodes: x (gates of M1 and M2), y (drain of M1, gates of Mf and M3 through
# their coupling caps), f (source of Mf), t (source of M3), s (summing node,
# gate of MB) and o (output). Injected noise currents flow into the node
# named. Returns the output voltage for the given currents and source
# voltage (in series with Rs + Ri).
proc nfclosed::network {params} {
    variable resistors
    variable devices
    foreach name $resistors {
        set r($name) [positive $params $name]
    }
    foreach device $devices {
        set gm$device [positive $params [list $device gm]]
        set gds$device [nonnegative $params [list $device gds]]
        set gmb$device [nonnegative $params [list $device gmb]]
    }
    set gg [expr {1.0 / ([positive $params rs] + [nonnegative $params ri])}]
    set gf [expr {1.0 / $r(rf)}]

    # input loop
    set gy [expr {1.0 / $r(rd) + $gdsm1 + 1.0 / $r(rbf) + 1.0 / $r(rb3)}]
    set ay [expr {-$gmm1 / $gy}]
    set gfTotal [expr {1.0 / $r(rsf) + $gdsmf + $gf + $gmmf + $gmbmf}]
    set gxTotal [expr {$gg + 1.0 / $r(rb1) + $gf}]
    set loop [expr {$gxTotal - $gf * ($gf + $gmmf * $ay) / $gfTotal}]

    # auxiliary path, with the cascode folded into alpha and its output conductance
    set gd3 [expr {1.0 / $r(rd3)}]
    set t3 [expr {1.0 / $r(rs3) + $gdsm3 + $gmm3 + $gmbm3 + $gd3}]
    set gm3e [expr {$gd3 * $gmm3 / $t3}]
    set gc [expr {$gmm2c + $gmbm2c + $gdsm2c}]
    set alpha [expr {$gc / ($gc + $gdsm2)}]
    set gs [expr {$gdsm2c * $gdsm2 / ($gc + $gdsm2) + $gdsmp + 1.0 / $r(rpp)
        + 1.0 / $r(rbb) + $gd3 * ($t3 - $gd3) / $t3}]

    # output follower
    set go [expr {1.0 / $r(rsb) + $gdsmb + 1.0 / $r(rl) + $gmmb + $gmbmb}]

    # input resistance (RF + Rof) / (1 + A Asf) with A = -ay
    set rin [expr {1.0 / ($loop - $gg)}]

    return [dict create gg $gg gf $gf gy $gy ay $ay gfTotal $gfTotal loop $loop \
        gd3 $gd3 t3 $t3 gm3e $gm3e alpha $alpha gs $gs go $go rin $rin \
        gmm1 $gmm1 gmmf $gmmf gmm2 $gmm2 gmmb $gmmb]
}

proc nfclosed::output {net {vsource 0.0} {ix 0.0} {iy 0.0} {ifollow 0.0} {it 0.0} {is 0.0} {io 0.0}} {
    dict with net {}
    set ix [expr {$ix + $gg * $vsource}]
    set vx [expr {($ix + $gf / $gfTotal * ($ifollow + $gmmf / $gy * $iy)) / $loop}]
    set vy [expr {$ay * $vx + $iy / $gy}]
    set vs [expr {($is + $gd3 / $t3 * $it + $gm3e * $vy - $alpha * $gmm2 * $vx) / $gs}]
    return [expr {($gmmb * $vs + $io) / $go}]
}

# Budget
#
# params: rs ri rf rd rsf rs3 rd3 rsb rb1 rbf rb3 rbb rpp rl (ohm), temp
# (device temperature, K), frequency (Hz), and for m1 mf m2 m2c m3 mp mb a
# dict of the operating-point fields gm gds gmb sid sfl rg. F is referred
# to a 290 K source. The load's own noise is returned as load and left out
# of F, as in the two-port noise factor.
proc nfclosed::budget {params} {
    variable boltzmann
    variable devices
    variable resistors
    set t0 290.0
    set temp [positive $params temp]
    set frequency [positive $params frequency]
    set rs [positive $params rs]
    set ri [nonnegative $params ri]
    foreach name $resistors {
        set r($name) [positive $params $name]
    }
    set net [network $params]
    set kt [expr {4.0 * $boltzmann * $temp}]
    foreach device $devices {
        set noise($device) [mos_noise $params $device $temp $frequency]
    }

    set gain [output $net 1.0]
    if {$gain == 0} {
        error "nfclosed: no gain from the source to the output"
    }
    set reference [expr {4.0 * $boltzmann * $t0 * $rs * $gain * $gain}]
    set alpha [dict get $net alpha]

    # one source: density and output per unit source
    set terms [dict create]
    foreach {group density transfer} [list \
        l1    [expr {$kt * $ri}]           [output $net 1.0] \
        rf    [expr {$kt / $r(rf)}]        [output $net 0 1 0 -1] \
        rb1   [expr {$kt / $r(rb1)}]       [output $net 0 1] \
        m1    $noise(m1)                   [output $net 0 0 1] \
        rd    [expr {$kt / $r(rd)}]        [output $net 0 0 1] \
        rbf   [expr {$kt / $r(rbf)}]       [output $net 0 0 1] \
        rb3   [expr {$kt / $r(rb3)}]       [output $net 0 0 1] \
        mf    $noise(mf)                   [output $net 0 0 0 1] \
        rsf   [expr {$kt / $r(rsf)}]       [output $net 0 0 0 1] \
        m3    $noise(m3)                   [output $net 0 0 0 0 1] \
        rs3   [expr {$kt / $r(rs3)}]       [output $net 0 0 0 0 1] \
        rd3   [expr {$kt / $r(rd3)}]       [output $net 0 0 0 0 1 -1] \
        m2    $noise(m2)                   [output $net 0 0 0 0 0 $alpha] \
        m2c   $noise(m2c)                  [output $net 0 0 0 0 0 [expr {1.0 - $alpha}]] \
        mp    $noise(mp)                   [output $net 0 0 0 0 0 1] \
        rpp   [expr {$kt / $r(rpp)}]       [output $net 0 0 0 0 0 1] \
        rbb   [expr {$kt / $r(rbb)}]       [output $net 0 0 0 0 0 1] \
        mb    $noise(mb)                   [output $net 0 0 0 0 0 0 1] \
        rsb   [expr {$kt / $r(rsb)}]       [output $net 0 0 0 0 0 0 1] \
        load  [expr {$kt / $r(rl)}]        [output $net 0 0 0 0 0 0 1] \
    ] {
        if {$group in {rb1 rbf rb3 rpp rbb}} {
            set group rbias
        }
        dict set terms $group [expr {
            ([dict exists $terms $group] ? [dict get $terms $group] : 0.0)
            + $density * $transfer * $transfer / $reference}]
    }

    set factor 1.0
    dict for {group value} $terms {
        if {$group ne "load"} {
            set factor [expr {$factor + $value}]
        }
    }
    set gammas [dict create]
    foreach device $devices {
        dict set gammas $device [gamma $params $device $temp]
    }
    return [dict create terms $terms factor $factor \
        nf_db [expr {10.0 * log10($factor)}] rin [dict get $net rin] \
        gain $gain a [expr {-[dict get $net ay]}] gm3e [dict get $net gm3e] \
        alpha $alpha gamma $gammas]
}
