# Trial extraction of the M2/M2c cell alone, run from a scratch folder

drc off
snap internal
units microns

# kit devices, one cell per parameter set
proc make_device {kind args} {
    set key [join [lmap word $args {string map {. p - m} $word}] _]
    set name "${kind}_$key"
    if {[lsearch -exact [cellname list allcells] $name] >= 0} { return $name }
    select clear
    set top [cellname list self]
    load $name
    set parameters [dict merge [sg13g2::${kind}_defaults] $args]
    set parameters [sg13g2::${kind}_check $parameters]
    sg13g2::${kind}_draw $parameters

    # The generator's own labels would name the gate nets after the cell,
    # so they go, and the rows carry the net names instead.
    box -100 -100 100 100
    erase labels
    save $name
    if {$top ne "" && $top ne "(UNNAMED)"} { load $top }
    return $name
}

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via_stack {from to x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    set pad [expr {max($half, 0.2)}]
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            paint_box metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        paint_box via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc net_label {net layer x y} {
    box $x $y $x $y
    label $net c $layer
}

# one row of fingers with its straps
# The outer net is strapped on Metal3 at the contact end away from the gate
# row, the inner net on Metal3 next to the gate row, and the gates on Metal2.
# flip puts the gate row at the bottom. outer is the net of the odd strips,
# so that a row with an even finger count ends on inner strips.
proc finger_row {nf x y flip outer inner gate} {
    set cell [make_device sg13_lv_nmos w 2 l 0.13 nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 botc 0 diffcov 50]
    box $x $y $x $y
    if {$flip} { getcell $cell v child 0 0 } else { getcell $cell child 0 0 }
    set sign [expr {$flip ? -1 : 1}]
    set edge [expr {$y - $sign * 0.41}]
    set near [expr {$y + $sign * 0.22}]
    set gate_y [expr {$y + $sign * 1.125}]
    set first [expr {$x - 0.255 * $nf}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$first + 0.51 * $k}]
        if {$k % 2 == 1} {
            paint_box via1 [expr {$strip - 0.1}] [expr {$edge - 0.1}] [expr {$strip + 0.1}] [expr {$edge + 0.1}]
            paint_box metal2 [expr {$strip - 0.15}] [expr {$edge - 0.25}] [expr {$strip + 0.15}] [expr {$edge + 0.25}]
            paint_box via2 [expr {$strip - 0.1}] [expr {$edge - 0.1}] [expr {$strip + 0.1}] [expr {$edge + 0.1}]
        } else {
            via_stack 1 3 $strip $near 0.2
        }
    }
    set left [expr {$first - 0.15}]
    set right [expr {$first + 0.51 * $nf + 0.15}]
    paint_box metal3 $left [expr {$edge - 0.15}] $right [expr {$edge + 0.15}]
    paint_box metal3 $left [expr {$near - $sign * 0.07}] $right [expr {$near + $sign * 0.2}]
    paint_box metal2 $left [expr {$gate_y - 0.145}] $right [expr {$gate_y + 0.145}]
    net_label $outer metal3 $x $edge
    net_label $inner metal3 $x $near
    net_label $gate metal2 $x $gate_y
    return [list $left $right $edge]
}

# Metal3 plate joining two outer straps
proc join_plate {net a b} {
    lassign $a l1 r1 y1
    lassign $b l2 r2 y2
    paint_box metal3 [expr {min($l1, $l2)}] [expr {min($y1, $y2) - 0.15}] [expr {max($r1, $r2)}] [expr {max($y1, $y2) + 0.15}]
}

# capacitance of each pair of nets from Magic's netlist, in fF
proc wiring {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set sums [dict create]
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        set scale 1.0
        if {[regexp {^([-0-9.eE+]+)([fa]?)F?$} $value -> number suffix]} {
            set scale [dict get {"" 1e15 f 1.0 a 1e-3} $suffix]
            set value $number
        } else {
            error "unread capacitor line: $line"
        }
        foreach {p q} [list $a $b $b $a] {
            foreach net {p q} {
                if {[string match -nocase *sub* [set $net]] || [string match -nocase *gnd* [set $net]]} { set $net vss }
            }
            dict set sums $p [expr {([dict exists $sums $p] ? [dict get $sums $p] : 0) + $value * $scale}]
            dict set sums "$p $q" [expr {([dict exists $sums "$p $q"] ? [dict get $sums "$p $q"] : 0) + $value * $scale}]
        }
    }
    return $sums
}

proc extract_cell {cell} {
    select clear
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${cell}.spice
    return [wiring ${cell}.spice]
}

proc total {sums net} {
    expr {[dict exists $sums $net] ? [dict get $sums $net] : 0.0}
}

proc pair {sums a b} {
    expr {[dict exists $sums "$a $b"] ? [dict get $sums "$a $b"] : 0.0}
}

# pairing (a): M2 in one line of two devices (92 and 93 fingers), M2c as one
# 80-finger row centred against M2's drain edge, d on one plate between
load pairing_a
set low_left [finger_row 92 -24.0 0 1 d vss x]
set low_right [finger_row 93 24.0 0 1 d vss x]
set cascode [finger_row 80 0 2.8 0 d s vbf_cas]
join_plate d $low_left $cascode
join_plate d $low_right $cascode
save pairing_a

# pairing (b): the same line of M2 with M2c split in two 40-finger rows,
# each over one half of M2
load pairing_b
set low_left [finger_row 92 -24.0 0 1 d vss x]
set low_right [finger_row 93 24.0 0 1 d vss x]
set cascode_left [finger_row 40 -24.0 2.8 0 d s vbf_cas]
set cascode_right [finger_row 40 24.0 2.8 0 d s vbf_cas]
join_plate d $low_left $cascode_left
join_plate d $low_right $cascode_right
lassign $cascode_left - r1
lassign $cascode_right l2
paint_box metal3 $r1 2.8 $l2 3.2
save pairing_b

# pairing (c): M2 folded in two rows of 93 and 92 fingers with M2c's two
# 40-finger rows between them at one end, each M2c row turned so that its d
# strips face M2's drains and its s strips face the other M2c row
load pairing_c
set low [finger_row 93 0 0 1 d vss x]
set cascode_low [finger_row 40 13.515 2.8 1 s d vbf_cas]
set cascode_high [finger_row 40 13.515 5.6 0 s d vbf_cas]
set high [finger_row 92 0.255 8.4 0 d vss x]

# d plates between the rows, joined at M2's far end; s plate over M2c
foreach {bottom top} {0.26 2.65 5.75 8.14} {
    paint_box metal3 -23.9 $bottom 23.865 $top
}
paint_box metal3 -24.35 0.26 -23.9 8.14
paint_box metal4 3.165 3.06 23.865 5.34
foreach y {3.21 5.19} {
    paint_box via3 3.415 [expr {$y - 0.1}] 23.615 [expr {$y + 0.1}]
}
save pairing_c

foreach cell {pairing_a pairing_b pairing_c} {
    set sums [extract_cell $cell]
    puts [format "TRIAL %s d %.1f (vss %.1f, s %.1f, x %.1f) s %.1f (vbf_cas %.1f, vss %.1f)" $cell \
        [total $sums d] [pair $sums d vss] [pair $sums d s] [pair $sums d x] \
        [total $sums s] [pair $sums s vbf_cas] [pair $sums s vss]]
}
puts "TRIAL DONE"
