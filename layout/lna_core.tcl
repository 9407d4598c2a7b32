# lna_core drawn on the kit's Magic generators, run by 'make layout' in build/layout


drc off
snap internal
units microns

# device cells
# Each distinct parameter set is drawn once by the kit's generator into a cell
# of its own and saved, so that its labels can be read back from the .mag file.
proc make_device {kind args} {
    set key [join [lmap word $args {string map {. p - m} $word}] _]
    set name "${kind}_$key"
    if {[info exists ::terminal_table($name)]} { return $name }
    select clear
    set top [cellname list self]
    load $name
    set parameters [dict merge [sg13g2::${kind}_defaults] $args]
    set parameters [sg13g2::${kind}_check $parameters]
    sg13g2::${kind}_draw $parameters
    save $name

    # labels back from the file, in its own units (magscale 1 2 is 5 nm, none 10 nm)
    set ::terminal_table($name) {}
    set file [open $name.mag]
    set unit 0.01
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] ne "rlabel"} continue
        lassign $line - layer x1 y1 x2 y2 - text
        dict set ::terminal_table($name) $text \
            [list [expr {($x1 + $x2) * $unit / 2.0}] [expr {($y1 + $y2) * $unit / 2.0}] $layer]
    }
    close $file
    if {$top ne "" && $top ne "(UNNAMED)"} { load $top }
    return $name
}

# placement
# The cell's own origin lands on (x, y). Orientations are Magic's: 0, 90,
# 180, 270, v (mirror in y), h (mirror in x).
proc place_cell {cell instance x y {orient 0}} {
    box $x $y $x $y
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $instance
    set ::placed($instance) [list $cell $x $y $orient]
}

proc orient_xy {orient x y} {
    switch -- $orient {
        0   { return [list $x $y] }
        90  { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        v   { return [list $x [expr {-$y}]] }
        h   { return [list [expr {-$x}] $y] }
        default { error "orientation $orient" }
    }
}

# absolute centre of a terminal label of a placed instance, as {x y layer}
proc terminal {instance label} {
    lassign $::placed($instance) cell x0 y0 orient
    if {![dict exists $::terminal_table($cell) $label]} {
        error "$instance ($cell) has no terminal $label: [dict keys $::terminal_table($cell)]"
    }
    lassign [dict get $::terminal_table($cell) $label] x y layer
    lassign [orient_xy $orient $x $y] x y
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] $layer]
}

proc terminal_xy {instance label} { lrange [terminal $instance $label] 0 1 }

# painting
proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# straight strap of the given width between two points on one axis
proc strap {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint_box $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "strap ($x1 $y1) to ($x2 $y2) is not straight"
    }
}

# via stack from metal level 'from' to level 'to' (1 to 7, 6 and 7 the top
# metals), a square of 'size' um centred on (x, y). The metals in between get
# pads of at least 0.4 um, for their minimum area.
proc via_stack {from to x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    set pad [expr {max($half, 0.2)}]
    for {set level $from} {$level < $to} {incr level} {
        set cut $half
        if {$level == 5} { set cut [expr {max($half, 0.6)}] }
        if {$level == 6} { set cut [expr {max($half, 1.6)}] }
        if {$level > $from} {
            paint_box metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        paint_box via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# isolated p-well for a follower: deep n-well over the box with the kit's
# n-well ring, and an n-well band 0.9 um wide inside each edge, because the
# ring alone leaves the NWell over nBuLay narrower than 0.62 um (nmosi.d)
proc isolated_well {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::deep_nwell_draw
    paint_box nwell $x1 $y1 [expr {$x1 + 0.9}] $y2
    paint_box nwell [expr {$x2 - 0.9}] $y1 $x2 $y2
    paint_box nwell $x1 $y1 $x2 [expr {$y1 + 0.9}]
    paint_box nwell $x1 [expr {$y2 - 0.9}] $x2 $y2
}

# port label on metal in the top cell
proc port_label {net layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# net label without a port, for names of internal nets
proc net_label {net layer x y} {
    box $x $y $x $y
    label $net c $layer
}

# sizes that the schematic may change
# Cin is filled slot by slot up the left column, then down the middle one from row 4.
# M3 is split over two equal rows in one well, so its count must be even.
set cin_units 10
set m3_fingers 110
set rs3_width 10
set rs3_length 2.117
set rd3_length 2.196

# input stage
# input_stage block of the lna_core layout, units in um

set input_stage_width 174.0

# The x spine faces the Cfb column, between RB1 and the top plates.
set input_stage_spine_x 99.5

# vias from a Metal2 pad on a resistor head, which is too small on its own
proc input_stage_head {instance label to} {
    lassign [terminal_xy $instance $label] x y
    paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$to > 2} { via_stack 2 $to $x $y 0.2 }
    return [list $x $y]
}

# Metal2 joints of a resistor drawn as segments side by side, the heads
# alternating from the label given
proc input_stage_series {instances first} {
    set label $first
    foreach a [lrange $instances 0 end-1] b [lrange $instances 1 end] {
        lassign [input_stage_head $a $label 2] xa ya
        lassign [input_stage_head $b $label 2] xb yb
        strap metal2 0.4 $xa $ya $xb $yb
        set label [expr {$label eq "R1" ? "R2" : "R1"}]
    }
}

# supply rails on Metal3 and Metal4, stitched with Via3
proc input_stage_rails {} {
    set width $::input_stage_width
    foreach {y1 y2} {0 8 312 320} {
        paint_box metal3 0 $y1 $width $y2
        paint_box metal4 0 $y1 $width $y2
        paint_box via3 0.5 [expr {$y1 + 0.5}] [expr {$width - 0.5}] [expr {$y2 - 0.5}]
    }
}

# top plate net of a cap slot from its bottom plate net
proc input_stage_top_net {bottom} {
    switch -- $bottom {
        vss { return vbf_fb }
        f { return fb }
        in { return x }
        default { return "" }
    }
}

# capacitor columns
# Cin sits on the left edge next to the in pin, and its last units fill the
# middle column from row 4 down. The x line leaves row 4 through the empty slot
# of the right column. Cfb is the block of rows 5 to 8 in the two right columns, with
# its f plates facing Mf and its fb plates facing RF. The vb_fb filter caps
# (CFFB) sit at the bottom of the right column, near the vss rail. Rows are
# on a 32 um pitch.
proc input_stage_caps {} {
    set cap [make_device cap_cmim w 30 l 30]
    for {set column 0} {$column < 3} {incr column} {
        for {set row 0} {$row < 9} {incr row} {
            set ::input_stage_cap($column,$row) ""
        }
    }
    set nets {}
    set slots {}
    for {set row 0} {$row < 9} {incr row} { lappend slots [list 0 $row] }
    for {set row 4} {$row >= 0} {incr row -1} { lappend slots [list 1 $row] }
    if {$::cin_units > [llength $slots]} { error "Cin has [llength $slots] slots" }
    for {set n 0} {$n < $::cin_units} {incr n} {
        lappend nets [list {*}[lindex $slots $n] CIN[expr {$n + 1}] in]
    }
    set unit 1
    foreach column {1 2} {
        for {set row 5} {$row < 9} {incr row} {
            lappend nets [list $column $row CFB$unit f]
            incr unit
        }
    }
    for {set row 0} {$row < 4} {incr row} {
        lappend nets [list 2 $row CFFB[expr {$row + 1}] vss]
    }
    foreach entry $nets {
        lassign $entry column row name bottom
        set x [expr {16.0 + 32.0 * $column}]
        set y [expr {28.0 + 32.0 * $row}]
        place_cell $cap X$name $x $y
        set ::input_stage_cap($column,$row) $bottom
    }

    # bottom plates (Metal5) and top plates (TopMetal1) of equal nets
    # The bridges are kept narrow so that no plate grows past the slit limit.
    for {set column 0} {$column < 3} {incr column} {
        for {set row 0} {$row < 9} {incr row} {
            set x [expr {16.0 + 32.0 * $column}]
            set y [expr {28.0 + 32.0 * $row}]
            set bottom $::input_stage_cap($column,$row)
            if {$bottom eq ""} continue
            if {$row < 8 && $::input_stage_cap($column,[expr {$row + 1}]) eq $bottom} {
                paint_box metal5 [expr {$x - 5}] [expr {$y + 15}] [expr {$x + 5}] [expr {$y + 17}]
            }
            if {$column < 2 && $::input_stage_cap([expr {$column + 1}],$row) eq $bottom} {
                paint_box metal5 [expr {$x + 15}] [expr {$y - 5}] [expr {$x + 17}] [expr {$y + 5}]
            }
            set top [input_stage_top_net $bottom]
            if {$row < 8} {
                set above [input_stage_top_net $::input_stage_cap($column,[expr {$row + 1}])]
                if {$above eq $top} {
                    paint_box metal6 [expr {$x - 4}] [expr {$y + 14}] [expr {$x + 4}] [expr {$y + 18}]
                }
            }
            if {$column < 2} {
                set right [input_stage_top_net $::input_stage_cap([expr {$column + 1}],$row)]
                if {$right eq $top} {
                    paint_box metal6 [expr {$x + 14}] [expr {$y - 4}] [expr {$x + 18}] [expr {$y + 4}]
                }
            }
        }
    }

    # CFFB bottom plates down to the vss rail
    paint_box metal5 70 9 90 13
    paint_box metal4 70 4 90 12
    paint_box via4 70.5 9.5 89.5 11.5
}

# a row of vias on every level across a wide resistor head
proc input_stage_wide_head {instance label to half} {
    lassign [terminal_xy $instance $label] x y
    paint_box metal2 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
    for {set level 2} {$level < $to} {incr level} {
        paint_box metal[expr {$level + 1}] [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
        paint_box via$level [expr {$x - $half + 0.1}] [expr {$y - 0.1}] [expr {$x + $half - 0.1}] [expr {$y + 0.1}]
    }
    return [list $x $y]
}

# Mf in its own isolated p-well, bulk on source
proc input_stage_follower {mx my} {
    set cell [make_device sg13_lv_nmos w 2 l 0.13 nf 22 guard 1 conn_gates 1 viasrc 0 viadrn 0]
    place_cell $cell XMF $mx $my
    lassign [terminal XMF D0] x0
    lassign [terminal XMF S1] x1
    set pitch [expr {$x1 - $x0}]
    set xr [expr {$x0 + 22 * $pitch}]
    set yd [expr {$my + 0.45}]
    set ys [expr {$my - 0.45}]

    # finger straps, Metal3 with Metal4 over them for the 0.9 mA
    for {set k 0} {$k <= 22} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            via_stack 1 3 $x $yd 0.2
            if {$k < 22} { via_stack 3 4 $x $ys 0.2 }
        } else {
            via_stack 1 3 $x $ys 0.2
            via_stack 3 4 $x $yd 0.2
        }
    }
    strap metal3 0.6 [expr {$x0 - 0.5}] $yd [expr {$xr + 0.5}] $yd
    strap metal3 0.6 [expr {$x0 - 0.5}] $ys [expr {$xr + 1.0}] $ys
    strap metal4 0.6 $x0 $yd $xr $yd
    strap metal4 0.6 $x0 $ys [expr {$xr + 1.0}] $ys

    # isolated p-well with its n-well ring
    set left [expr {$mx - 7.9}]
    set right [expr {$mx + 7.9}]
    set bottom [expr {$my - 4.9}]
    set top [expr {$my + 4.9}]
    isolated_well $left $bottom $right $top

    # drains and the n-well ring to vdd, the p-well ring to the sources
    set ring [expr {$mx - 7.93}]
    via_stack 1 3 $ring $yd 0.4
    strap metal3 0.6 $ring $yd [expr {$x0 - 0.5}] $yd
    via_stack 1 3 [expr {$mx - 6.12}] $ys 0.36
    strap metal3 0.4 [expr {$mx - 6.12}] $ys [expr {$x0 - 0.5}] $ys
    strap metal3 1.0 $ring $yd $ring 312.0
    return [list $xr $ys]
}

# RB1 below the x spine and RFFB under the vss plates, near their bias pins
proc input_stage_bias {} {
    # RB1 in three segments, x at the top of the first and vb_in at the
    # bottom of the last
    set rb1 [make_device rppd w 0.5 l 19.231 bar 0 guard 0]
    foreach segment {1 2 3} x {99.0 101.0 103.0} {
        place_cell $rb1 XRB1_$segment $x 161.105
    }
    lassign [input_stage_head XRB1_1 R1 3] x y
    strap metal3 0.6 $x $y $x 176.0
    input_stage_series {XRB1_1 XRB1_2 XRB1_3} R2
    lassign [input_stage_head XRB1_3 R2 2] x y
    paint_box metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $y
    set pins [list [list vb_in metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $y]]

    # RFFB in three segments, vb_fb at the bottom of the first
    set rffb [make_device rppd w 0.5 l 96.154 bar 0 guard 0]
    foreach segment {1 2 3} x {107.0 109.0 111.0} {
        place_cell $rffb XRFFB_$segment $x 62.555
    }
    lassign [input_stage_head XRFFB_1 R2 2] x y
    paint_box metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $y
    lappend pins [list vb_fb metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $y]
    input_stage_series {XRFFB_1 XRFFB_2 XRFFB_3} R1

    # vbf_fb on Metal3, left to the CFFB top plates and up the right side to RBF
    lassign [input_stage_head XRFFB_3 R1 3] x y
    strap metal3 0.6 $x $y $x 113.0
    strap metal3 0.8 97.7 113.0 161.5 113.0
    via_stack 3 6 97.7 113.0 1.2
    paint_box metal6 94.0 111.5 98.9 114.5
    strap metal3 0.8 161.5 113.0 161.5 210.2
    return $pins
}

# Mf, Rsf, Cy and RBF above the y crossing
# Mf sits next to the Cfb block so that f stays short, and Cy between Mf
# and RBF so that gf does.
proc input_stage_feedback {} {
    set mx 110.0
    set my 214.0
    lassign [input_stage_follower $mx $my] xr ys
    place_cell [make_device rppd w 4 l 4.222 bar 0 guard 0] XRSF 123.0 $my
    strap metal3 0.6 $xr $ys 129.5 $ys

    # Rsf with f at the top and vss down to the bar
    lassign [input_stage_wide_head XRSF R1 3 1.8] x y
    paint_box metal3 [expr {$x - 0.5}] $ys [expr {$x + 0.5}] $y
    lassign [input_stage_wide_head XRSF R2 4 1.8] x y
    paint_box metal4 [expr {$x - 1.5}] 194.0 [expr {$x - 0.3}] $y

    # f on Metal5 below Mf to the Cfb bottom plates
    via_stack 3 5 128.5 205.0
    paint_box metal3 128.0 205.0 129.0 [expr {$ys + 0.3}]
    paint_box metal5 95.0 204.0 129.0 206.0

    # Cy with gf on the bottom plates and y on the top plates
    set cy [make_device cap_cmim w 20 l 20]
    # XCY1 sits just above the y line, so its top plate strap is short.
    place_cell $cy XCY1 142.0 202.2
    place_cell $cy XCY2 142.0 224.0
    paint_box metal5 137.0 211.5 147.0 214.0
    paint_box metal6 138.0 211.0 146.0 214.6
    via_stack 5 6 142.0 188.2 1.2
    paint_box metal6 141.18 187.4 142.82 193.1

    # gf from the Mf gate to the Cy bottom plates
    lassign [terminal_xy XMF G] gx gy
    via_stack 2 5 $gx $gy 0.2
    paint_box metal5 [expr {$gx - 0.2}] [expr {$gy - 0.4}] 132.0 [expr {$gy + 0.4}]

    # RBF in two segments hanging from the Cy level, both ends at the bottom
    set rbf [make_device rppd w 0.5 l 96.154 bar 0 guard 0]
    place_cell $rbf XRBF_1 156.0 258.555
    place_cell $rbf XRBF_2 158.0 258.555
    lassign [input_stage_head XRBF_1 R2 5] x y
    paint_box metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] 215.62
    paint_box metal5 152.0 214.82 [expr {$x + 0.4}] 215.62
    input_stage_series {XRBF_1 XRBF_2} R1
    lassign [input_stage_head XRBF_2 R2 3] x y
    strap metal3 0.4 $x $y 161.5 $y
}

# RD, and the y, x and vss lines out to the right edge
# y carries M1's current from RD across the channel to the stack, on Metal4.
proc input_stage_outputs {} {
    set width $::input_stage_width

    # RD, vdd up to the rail on Metal3
    place_cell [make_device rppd w 4 l 3.692 bar 0 guard 0] XRD 168.0 191.6
    lassign [input_stage_wide_head XRD R1 3 1.8] x y
    paint_box metal3 [expr {$x - 1.5}] $y [expr {$x + 1.5}] 312.0
    lassign [input_stage_wide_head XRD R2 5 1.8] x y

    # y down beside RD to the crossing, and along Metal5 to the Cy top plates
    paint_box metal4 [expr {$x + 1.5}] 178.0 [expr {$x + 3.0}] [expr {$y + 0.2}]
    paint_box metal4 [expr {$x + 1.5}] 178.0 $width 179.0
    paint_box metal5 141.4 [expr {$y - 0.8}] [expr {$x + 1.8}] [expr {$y + 0.2}]

    # x on a narrow Metal5 line from the spine to the crossing
    via_stack 3 5 $::input_stage_spine_x 176.0 0.4
    paint_box metal5 [expr {$::input_stage_spine_x - 0.2}] 175.8 $width 176.2

    # vss plate of the stack's sources, from the rail to the crossing
    paint_box metal4 162.0 8.0 $width 171.5
}

proc draw_input_stage {} {
    set width $::input_stage_width
    set spine $::input_stage_spine_x
    input_stage_rails
    input_stage_caps

    # x spine above RB1, on TopMetal1 through the empty slot of row 4 to the
    # Cin top plates
    paint_box metal3 [expr {$spine - 1.0}] 175.55 [expr {$spine + 1.0}] 187.3
    via_stack 3 6 $spine 180.4 1.2
    paint_box metal6 97.0 154.5 [expr {$spine + 0.9}] 181.5
    paint_box metal6 60.0 154.5 [expr {$spine + 0.9}] 157.5

    # RF on the spine, x at the bottom and fb on TopMetal1 to the Cfb top plates
    place_cell [make_device rppd w 2 l 1.277 bar 0 guard 0] XRF $spine 188.0
    input_stage_wide_head XRF R2 3 0.9
    lassign [input_stage_wide_head XRF R1 5 0.9] x y
    paint_box metal5 [expr {$x - 1.0}] [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 3.4}]
    paint_box via5 [expr {$x - 0.6}] [expr {$y + 1.0}] [expr {$x + 0.6}] [expr {$y + 2.2}]
    paint_box metal6 93.0 [expr {$y + 0.5}] [expr {$x + 1.1}] [expr {$y + 2.7}]

    # vss plates from the rail, split in three because Metal4 wider than
    # 30 um needs slits, and the bar to Rsf
    foreach {x1 x2} {100.5 119.5 121.0 140.0 141.5 160.5} {
        paint_box metal4 $x1 8.0 $x2 163.0
    }
    paint_box metal4 101.4 162.0 103.0 195.0
    paint_box metal4 101.4 192.0 124.0 195.0

    set pins [input_stage_bias]
    input_stage_feedback
    input_stage_outputs
    lappend pins [list vss metal4 0 0 $width 8]
    lappend pins [list vdd metal4 0 312 $width 320]
    lappend pins [list in metal5 0 150 2 162]
    return $pins
}

# summing stage
# summing_stage block of lna_core, between the input stage and the output
# stage. M1, M2 and M2c form one stack across the middle of the block, with
# Cd3 below it, the M3 path above it and the loads at its right end.

# series rppd segments in a row, joined head to head on Metal2
# Segment 0's bottom head is the chain's first end, the last segment's top head
# the other end, so the count must be odd.
proc summing_stage_chain {name cell count x0 pitch yc} {
    if {$count % 2 == 0} { error "$name: a chain needs an odd segment count" }
    for {set k 0} {$k < $count} {incr k} {
        place_cell $cell ${name}_$k [expr {$x0 + $k * $pitch}] $yc
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set head [expr {$k % 2 == 0 ? "R1" : "R2"}]
        lassign [terminal_xy ${name}_$k $head] xa ya
        lassign [terminal_xy ${name}_[expr {$k + 1}] $head] xb
        paint_box metal2 [expr {$xa - 0.18}] [expr {$ya - 0.15}] [expr {$xb + 0.18}] [expr {$ya + 0.15}]
    }
    return [list [terminal_xy ${name}_0 R2] [terminal_xy ${name}_[expr {$count - 1}] R1]]
}

# Via1 and Via2 on every strip of a MOS, drains on one side of its centre line and sources on the other
# The cells are drawn without their Metal2 stripes (viasrc 0 viadrn 0), which halves the
# strip-to-strip coupling. The Metal2 pad is the minimum area (0.27 x 0.54 um), narrow enough
# to stay off the gate poly, and it ends 0.215 um short of the gate rows.
proc summing_stage_strip_vias {instance nf drains_up offset} {
    lassign [terminal $instance D0] x0 yc
    lassign [terminal $instance S1] x1
    set pitch [expr {$x1 - $x0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set up [expr {($k % 2 == 0) == $drains_up}]
        set y [expr {$up ? $yc + $offset : $yc - $offset}]
        set x [expr {$x0 + $k * $pitch}]
        paint_box metal2 [expr {$x - 0.135}] [expr {$up ? $y - 0.28 : $y - 0.26}] [expr {$x + 0.135}] [expr {$up ? $y + 0.26 : $y + 0.28}]
        paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# a row of Via2 along both heads of an rppd, for the DC current
proc summing_stage_head_vias {instance {width 4.0}} {
    set half [expr {$width / 2.0 - 0.3}]
    foreach head {R1 R2} {
        lassign [terminal_xy $instance $head] x y
        paint_box via2 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
    }
}

# Metal2 pad over a narrow rppd head, so that a via stack can land on it
proc summing_stage_head_pad {x y} {
    paint_box metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# one row of the stack and its straps
# The units have their gate contacts on one side only, contacts over half the
# finger width and Metal1 alone on the strips (botc 0, diffcov 50, viasrc 0,
# viadrn 0), which cuts both the drain to gate and the strip to strip
# coupling several times over. Odd strips take the outer net, strapped on
# Metal3 at the contact end away from the gate row, and even strips the inner
# net, strapped next to the gate row. flip puts the gate row at the bottom.
# With link given, every fourth inner strip also reaches past the gate row to
# a bus at that height. Returns the x of the last strip.
proc summing_stage_row {instance nf x_first y flip outer inner {link ""}} {
    set cell [make_device sg13_lv_nmos w 2 l 0.13 nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 botc 0 diffcov 50]
    place_cell $cell $instance [expr {$x_first + 0.255 * $nf}] $y [expr {$flip ? "v" : "0"}]
    set sign [expr {$flip ? -1 : 1}]
    set edge [expr {$y - $sign * 0.41}]
    set near [expr {$y + $sign * 0.22}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x_first + 0.51 * $k}]
        if {$k % 2 == 1} {
            paint_box via1 [expr {$strip - 0.1}] [expr {$edge - 0.1}] [expr {$strip + 0.1}] [expr {$edge + 0.1}]
            paint_box metal2 [expr {$strip - 0.15}] [expr {$edge - 0.25}] [expr {$strip + 0.15}] [expr {$edge + 0.25}]
            paint_box via2 [expr {$strip - 0.1}] [expr {$edge - 0.1}] [expr {$strip + 0.1}] [expr {$edge + 0.1}]
        } else {
            via_stack 1 3 $strip $near 0.2
            paint_box metal3 [expr {$strip - 0.15}] [expr {$near - $sign * 0.15}] [expr {$strip + 0.15}] [expr {$near + $sign * 0.2}]
            if {$link ne "" && $k % 4 == 0} {
                paint_box metal3 [expr {$strip - 0.15}] $near [expr {$strip + 0.15}] $link
            }
        }
    }
    set x_last [expr {$x_first + 0.51 * $nf}]
    paint_box metal3 [expr {$x_first - 0.15}] [expr {$edge - 0.15}] [expr {$x_last + 0.15}] [expr {$edge + 0.15}]
    paint_box metal3 [expr {$x_first - 0.15}] [expr {$near - $sign * 0.07}] [expr {$x_last + 0.15}] [expr {$near + $sign * 0.2}]
    return $x_last
}

# two-finger dummy with its strips and gate on vss
# The strips are joined on Metal1 at the contact end next to the gate row, and
# the gate row reaches the last strip on Metal1. The via sits on the middle
# strip, clear of the pads of the neighbouring rows. Its gate row has no Via1
# (viagate 0), so the x strap passes over it.
proc summing_stage_dummy {instance x_first y flip link} {
    set cell [make_device sg13_lv_nmos w 2 l 0.13 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0 botc 0 diffcov 50 viagate 0]
    place_cell $cell $instance [expr {$x_first + 0.51}] $y [expr {$flip ? "v" : "0"}]
    set sign [expr {$flip ? -1 : 1}]
    set x_last [expr {$x_first + 1.02}]
    paint_box metal1 [expr {$x_first - 0.08}] [expr {$y + $sign * 0.17}] [expr {$x_last + 0.08}] [expr {$y + $sign * 0.37}]
    paint_box metal1 [expr {$x_last - 0.155}] [expr {$y + $sign * 0.3}] [expr {$x_last + 0.13}] [expr {$y + $sign * 1.23}]
    set near [expr {$y + $sign * 0.22}]
    via_stack 1 3 [expr {$x_first + 0.51}] $near 0.2
    paint_box metal3 [expr {$x_first + 0.36}] [expr {$near - $sign * 0.15}] [expr {$x_first + 0.66}] $link
    return $x_last
}

proc draw_summing_stage {} {
    set width 100.4
    set height 320.0

    # device cells
    if {$::m3_fingers % 2} { error "M3 needs an even finger count for its two rows" }
    set m3_row [expr {$::m3_fingers / 2}]
    set mos_follower [make_device sg13_lv_nmos w 2 l 0.13 nf $m3_row guard 1 conn_gates 1 viasrc 0 viadrn 0]
    set load_unit [make_device rppd w 4 l 4.349 bar 0 guard 0]
    set source_res [make_device rppd w $::rs3_width l $::rs3_length bar 0 guard 0]
    set drive_res [make_device rppd w 4 l $::rd3_length bar 0 guard 0]
    set filter_segment [make_device rppd w 0.5 l 26.224 bar 0 guard 0]
    set gate_segment [make_device rppd w 0.5 l 27.473 bar 0 guard 0]
    set cap_big [make_device cap_cmim w 30 l 30]
    set cap_small [make_device cap_cmim w 20 l 20]

    # cap grid
    # Three columns at a 32.6 um pitch leave 1.4 um between Metal5 plates. The
    # gaps carry the vss lines on Metal3.
    set column(A) 17.6
    set column(B) 50.2
    set column(C) 82.8
    set row(1) 53.5
    set row(2) 86.1
    set row(3) 118.7
    set row(4) 151.3
    set row(7) 263.4
    set row(8) 296.0
    set gap_ab 33.9
    set gap_bc 66.5

    # supply rails
    foreach {net y1 y2} {vss 0 8 vdd 312 320} {
        paint_box metal3 0 $y1 $width $y2
        paint_box metal4 0 $y1 $width $y2
        paint_box via3 0.4 [expr {$y1 + 0.4}] [expr {$width - 0.4}] [expr {$y2 - 0.4}]
    }

    # filter caps, bottom plates on vss
    # vbf_cas has its four units at the bottom next to RFCAS, vbf_aux its four
    # at the top next to RFAUX and Rb3, so that no bias line crosses the stack.
    place_cell $cap_big XCFCAS1 $column(C) $row(1)
    place_cell $cap_big XCFCAS2 $column(B) $row(1)
    place_cell $cap_big XCFCAS3 $column(A) $row(2)
    place_cell $cap_big XCFCAS4 $column(B) $row(2)
    place_cell $cap_big XCFAUX1 $column(C) $row(8)
    place_cell $cap_big XCFAUX2 $column(C) $row(7)
    place_cell $cap_big XCFAUX3 $column(B) $row(8)
    place_cell $cap_big XCFAUX4 $column(A) $row(8)

    # Cd3 right below the stack, bottom plates on d
    place_cell $cap_big XCD31 $column(A) $row(4)
    place_cell $cap_big XCD32 $column(B) $row(4)
    place_cell $cap_big XCD33 $column(C) $row(4)
    place_cell $cap_big XCD34 $column(B) $row(3)

    # C3 above the left end of the stack, next to the y crossing
    place_cell $cap_small XC31 13.1 214.8
    place_cell $cap_small XC32 13.1 237.4

    # Metal5 bridges, vss plates
    foreach {x1 y1 x2 y2} {
        65.6 46.0 67.4 61.0   33.0 79.0 34.8 94.0   43.0 68.9 58.0 70.7
        33.0 292.0 34.8 304.0   65.6 292.0 67.4 300.0   75.0 278.8 90.0 280.6
    } {
        paint_box metal5 $x1 $y1 $x2 $y2
    }

    # Metal5 bridges, d plates
    foreach {x1 y1 x2 y2} {
        33.0 146.0 34.8 156.0   65.6 146.0 67.4 156.0   43.0 134.1 58.0 135.9
    } {
        paint_box metal5 $x1 $y1 $x2 $y2
    }

    # Metal5 bridge, g3 plates
    paint_box metal5 20.7 225.2 23.7 227.0

    # TopMetal1 bridges
    # vbf_cas (B1-C1, B1-B2, A2-B2), vbf_aux (A8-B8-C8, C7-C8), t3c (Cd3 group), y (C31-C32)
    foreach {x1 y1 x2 y2} {
        64.2 46.0 68.8 61.0   43.0 67.5 58.0 72.1   31.6 79.0 36.2 94.0
        31.6 289.0 36.2 303.0   64.2 289.0 68.8 303.0   75.0 277.0 90.0 282.7
        31.6 144.0 36.2 159.0   64.2 144.0 68.8 159.0   43.0 132.0 58.0 137.5
        8.0 223.8 18.0 228.4
    } {
        paint_box metal6 $x1 $y1 $x2 $y2
    }

    # vss lines in the column gaps, below the Cd3 rows and above the stack
    # The upper A-B line carries M3's current from Rs3 down to the stack's vss
    # sheet and also reaches CFAUX3 and CFAUX4.
    paint_box metal3 [expr {$gap_ab - 1.2}] 0 [expr {$gap_ab + 1.2}] 95.0
    paint_box metal3 [expr {$gap_bc - 0.5}] 0 [expr {$gap_bc + 0.1}] 62.0
    foreach y {83.0 90.0} {
        via_stack 3 5 $gap_ab $y 0.6
    }
    foreach y {50.0 57.0} {
        via_stack 3 5 [expr {$gap_bc - 0.2}] $y 0.4
    }
    foreach y {295.0 301.0} {
        via_stack 3 5 $gap_ab $y 0.6
    }

    # RFCAS along the vss rail, pin end at the bottom
    # 288.462 um as 11 segments of 26.224 um
    lassign [summing_stage_chain XRFCAS $filter_segment 11 76.0 1.2 22.0] cas_in cas_out

    # vbf_cas onto CFCAS1, and from its top plate up the right edge to M2c
    lassign $cas_out x y
    paint_box metal2 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.2}] 36.9
    via_stack 2 6 [expr {$x - 0.4}] 36.6 0.4
    paint_box metal6 [expr {$x - 1.3}] 35.8 [expr {$x + 0.5}] 39.6
    set cas_line 99.8
    paint_box metal6 97.0 51.7 [expr {$cas_line + 1.1}] 55.3
    via_stack 2 6 $cas_line 53.5 0.4
    lassign $cas_in x y
    set pin_cas [list vb_cas metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$y + 0.1}]]

    # the stack
    # From bottom to top: M1 and M2 (35 and 93 fingers), M2c (40), M2c (40),
    # M1 and M2 (35 and 92). Each M2c row faces M2 with its d strips, so that
    # d is two short Metal3 plates between the rows, and the two M2c rows face
    # each other with their s strips under one Metal4 plate. M1 and M2 share
    # their gate rows, with a dummy at each end of M1 and of M2.
    set y0 172.0
    set y1 [expr {$y0 + 8.4}]
    set low_bus [expr {$y0 - 1.75}]
    set high_bus [expr {$y1 + 1.75}]
    set m1_first 2.73
    set m2_first [expr {$m1_first + 0.51 * 35 + 2.04}]
    summing_stage_dummy XDUMMY_1 [expr {$m1_first - 1.53}] $y0 1 $low_bus
    summing_stage_dummy XDUMMY_2 [expr {$m1_first - 1.53}] $y1 0 $high_bus
    set m1_last [summing_stage_row XM1_1 35 $m1_first $y0 1 y vss $low_bus]
    summing_stage_row XM1_2 35 $m1_first $y1 0 y vss $high_bus
    summing_stage_dummy XDUMMY_3 [expr {$m1_last + 0.51}] $y0 1 $low_bus
    summing_stage_dummy XDUMMY_4 [expr {$m1_last + 0.51}] $y1 0 $high_bus
    set m2_last [summing_stage_row XM2_1 93 $m2_first $y0 1 d vss $low_bus]
    set m2_top_last [summing_stage_row XM2_2 92 $m2_first $y1 0 d vss $high_bus]
    summing_stage_dummy XDUMMY_5 [expr {$m2_last + 0.51}] $y0 1 $low_bus
    summing_stage_dummy XDUMMY_6 [expr {$m2_top_last + 0.51}] $y1 0 $high_bus
    set cascode_first [expr {$m2_top_last - 0.51 * 40}]
    summing_stage_row XM2C_1 40 $cascode_first [expr {$y0 + 2.8}] 1 s d
    summing_stage_row XM2C_2 40 $cascode_first [expr {$y0 + 5.6}] 0 s d
    set stack_right [expr {$m2_last + 1.68}]

    # d plates from M2's drains to M2c's sources, with a bar at M2's left end
    foreach {bottom top} [list [expr {$y0 + 0.26}] [expr {$y0 + 2.65}] [expr {$y0 + 5.75}] [expr {$y0 + 8.14}]] {
        paint_box metal3 [expr {$m2_first - 0.15}] $bottom [expr {$m2_top_last + 0.15}] $top
    }
    paint_box metal3 [expr {$m2_first - 0.6}] [expr {$y0 + 0.26}] [expr {$m2_first - 0.15}] [expr {$y0 + 8.14}]

    # s plate over both M2c rows, out to the right edge
    paint_box metal4 [expr {$cascode_first - 0.15}] [expr {$y0 + 3.06}] $width [expr {$y0 + 5.34}]
    foreach y [list [expr {$y0 + 3.21}] [expr {$y0 + 5.19}]] {
        paint_box via3 [expr {$cascode_first + 0.1}] [expr {$y - 0.1}] [expr {$m2_top_last - 0.1}] [expr {$y + 0.1}]
    }

    # M2c gates to vbf_cas on Metal2, out to the line on the right edge
    foreach y [list [expr {$y0 + 1.675}] [expr {$y0 + 6.725}]] {
        paint_box metal2 [expr {$cascode_first - 0.1}] [expr {$y - 0.145}] [expr {$cas_line + 0.2}] [expr {$y + 0.145}]
    }
    paint_box metal2 [expr {$cas_line - 0.2}] 53.3 [expr {$cas_line + 0.2}] [expr {$y0 + 6.87}]

    # x straps along the gate rows of M1 and M2, joined by a bar in the
    # channel where Metal5 brings x from the input stage
    set x_bar -2.8
    foreach y [list [expr {$y0 - 1.125}] [expr {$y1 + 1.125}]] {
        paint_box metal2 [expr {$x_bar - 0.2}] [expr {$y - 0.145}] [expr {$m2_last + 0.15}] [expr {$y + 0.145}]
    }
    paint_box metal2 [expr {$x_bar - 0.2}] [expr {$y0 - 1.27}] [expr {$x_bar + 0.2}] [expr {$y1 + 1.27}]
    via_stack 2 5 $x_bar [expr {$y0 + 4.0}] 0.4
    paint_box metal5 [expr {-$::gap}] [expr {$y0 + 3.8}] [expr {$x_bar + 0.2}] [expr {$y0 + 4.2}]

    # vss buses beyond the gate rows, over the substrate taps
    # The buses stay off the x straps, which the source links cross, and
    # reach the channel, where a Metal3 bar joins them and drops onto the vss
    # plate of the input stage on Metal4. The upper bus also returns M3's
    # current, so it is taller over its left part.
    set bus_right [expr {$stack_right + 0.2}]
    paint_box metal3 [expr {-$::gap}] [expr {$y0 - 4.5}] $bus_right $low_bus
    paint_box metal3 [expr {-$::gap}] $high_bus $bus_right [expr {$y1 + 3.7}]
    paint_box metal3 [expr {-$::gap}] $high_bus 56.0 [expr {$y1 + 5.0}]
    paint_box metal3 [expr {-$::gap}] [expr {$y0 - 4.5}] -3.5 [expr {$y1 + 5.0}]
    paint_box metal4 [expr {-$::gap}] [expr {$y0 - 4.5}] -3.5 [expr {$y0 - 0.5}]
    paint_box via3 -5.8 [expr {$y0 - 4.3}] -3.7 [expr {$y0 - 0.7}]
    foreach y [list [expr {$y0 - 2.25}] [expr {$y1 + 2.25}]] {
        box 0.5 [expr {$y - 0.2}] [expr {$stack_right - 0.2}] [expr {$y + 0.2}]
        sg13g2::subconn_draw
        for {set x 1.0} {$x < $stack_right - 0.5} {set x [expr {$x + 3.0}]} {
            via_stack 1 3 $x $y 0.2
        }
    }

    # y straps of M1 joined at its left end, out on Metal4 into the channel
    # and up the left edge to C3
    set y_bar 1.9
    foreach y [list [expr {$y0 + 0.41}] [expr {$y1 - 0.41}]] {
        paint_box metal3 [expr {$y_bar - 0.3}] [expr {$y - 0.15}] [expr {$m1_first + 0.15}] [expr {$y + 0.15}]
    }
    paint_box metal3 [expr {$y_bar - 0.3}] [expr {$y0 + 0.26}] [expr {$y_bar + 0.3}] [expr {$y1 - 0.26}]
    paint_box via3 [expr {$y_bar - 0.2}] [expr {$y0 + 6.1}] [expr {$y_bar + 0.2}] [expr {$y0 + 6.9}]
    paint_box metal4 [expr {-$::gap}] [expr {$y0 + 6.0}] [expr {$y_bar + 0.3}] [expr {$y0 + 7.0}]
    paint_box metal4 0 [expr {$y0 + 6.0}] 1.0 203.0

    # d down to the Cd3 plates below on Metal5
    via_stack 3 5 43.0 [expr {$y0 + 1.45}] 0.6
    paint_box metal5 40.0 166.5 46.0 [expr {$y0 + 1.9}]

    # RL1 and RL2 at the right end of the stack, s heads on the s plate
    # The bleed sits above the stack, its d head over the upper d plate.
    set yr [expr {$y0 + 7.2}]
    place_cell $load_unit XRL1 80.0 $yr
    place_cell $load_unit XRL2 86.0 $yr
    set x_bleed 64.0
    place_cell $load_unit XRBLEED $x_bleed [expr {$yr + 8.8}]
    foreach instance {XRBLEED XRL1 XRL2} {
        summing_stage_head_vias $instance
    }
    foreach instance {XRL1 XRL2} {
        lassign [terminal_xy $instance R2] x y
        paint_box via3 [expr {$x - 1.7}] [expr {$y - 0.1}] [expr {$x + 1.7}] [expr {$y + 0.1}]
    }

    # bleed foot onto the upper d plate on Metal4
    lassign [terminal_xy XRBLEED R2] x y
    paint_box metal3 [expr {$x - 1.9}] [expr {$y - 0.3}] [expr {$x + 1.9}] [expr {$y + 0.3}]
    paint_box metal4 [expr {$x - 1.9}] [expr {$y0 + 5.75}] [expr {$x + 1.9}] [expr {$y + 0.3}]
    paint_box via3 [expr {$x - 1.6}] [expr {$y - 0.2}] [expr {$x + 1.6}] [expr {$y + 0.2}]
    paint_box via3 [expr {$x - 1.6}] [expr {$y0 + 6.2}] [expr {$x + 1.6}] [expr {$y0 + 7.0}]

    # vdd bus over the load tops and trunk to the rail, on Metal3 and Metal4
    set trunk_left [expr {$width - 9.0}]
    set trunk_right [expr {$width - 2.0}]
    lassign [terminal_xy XRL1 R1] - yt
    set bus_top [expr {$yt + 4.7}]
    paint_box metal3 78.0 [expr {$yt - 0.35}] $trunk_right $bus_top
    paint_box metal4 78.0 [expr {$yt + 0.3}] $trunk_right $bus_top
    paint_box via3 78.4 [expr {$yt + 0.6}] [expr {$trunk_right - 0.4}] [expr {$bus_top - 0.4}]
    lassign [terminal_xy XRBLEED R1] - yb
    paint_box metal3 [expr {$x_bleed - 2.0}] [expr {$yb - 0.35}] $trunk_left [expr {$yb + 1.2}]
    paint_box metal4 [expr {$x_bleed - 2.0}] [expr {$yb - 0.35}] $trunk_left [expr {$yb + 1.2}]
    paint_box via3 [expr {$x_bleed - 1.6}] [expr {$yb - 0.15}] [expr {$x_bleed + 1.6}] [expr {$yb + 1.0}]
    paint_box metal3 $trunk_left [expr {$yt - 0.35}] $trunk_right 312.0
    paint_box metal4 $trunk_left [expr {$yt + 0.3}] $trunk_right 312.0
    paint_box via3 [expr {$trunk_left + 0.4}] $bus_top [expr {$trunk_right - 0.4}] 311.6

    # M3 in its own isolated p-well, between C3 and Rs3/Rd3
    # Two rows with their sources facing, so that t3 is one plate between
    # them and their rings overlap on one bar. The drains take the outer
    # edges and meet at the right end.
    set xf 53.0
    set ya 233.6
    set yb [expr {$ya + 3.18}]
    set half [expr {0.255 * $m3_row}]
    set xl [expr {$xf - $half}]
    set xr [expr {$xf + $half}]
    place_cell $mos_follower XM3_1 $xf $ya
    place_cell $mos_follower XM3_2 $xf $yb
    summing_stage_strip_vias XM3_1 $m3_row 0 0.6
    summing_stage_strip_vias XM3_2 $m3_row 1 0.6
    isolated_well [expr {$xl - 2.25}] [expr {$ya - 4.9}] [expr {$xr + 2.25}] [expr {$yb + 4.9}]

    # M3 drains to vdd
    # Each Metal3 strap stays off its outer g3 gate row, and the wide part of
    # the vdd path is on Metal4. The lower sheet leaves room at the left end
    # for t3 to drop through.
    set drop_right [expr {$xl + 4.0}]
    paint_box metal3 [expr {$xl - 0.15}] [expr {$yb + 0.45}] [expr {$trunk_left + 0.5}] [expr {$yb + 0.95}]
    paint_box metal3 [expr {$xr + 1.0}] [expr {$yb + 0.45}] [expr {$trunk_left + 0.5}] [expr {$yb + 3.5}]
    paint_box metal4 [expr {$xl - 0.15}] [expr {$yb + 0.45}] [expr {$trunk_left + 0.5}] [expr {$yb + 3.5}]
    paint_box via3 $xl [expr {$yb + 0.55}] [expr {$xr + 1.0}] [expr {$yb + 0.85}]
    paint_box via3 [expr {$xr + 1.2}] [expr {$yb + 0.55}] [expr {$trunk_left + 0.3}] [expr {$yb + 3.3}]
    paint_box metal3 [expr {$xl - 0.15}] [expr {$ya - 0.95}] [expr {$xr + 1.0}] [expr {$ya - 0.45}]
    paint_box metal4 [expr {$drop_right + 0.3}] [expr {$ya - 3.5}] [expr {$xr + 1.0}] [expr {$ya - 0.45}]
    paint_box via3 [expr {$drop_right + 0.5}] [expr {$ya - 0.85}] [expr {$xr + 0.9}] [expr {$ya - 0.55}]
    paint_box metal3 [expr {$xr + 1.0}] [expr {$ya - 3.5}] [expr {$xr + 3.5}] [expr {$yb + 3.5}]
    paint_box metal4 [expr {$xr + 1.0}] [expr {$ya - 3.5}] [expr {$xr + 3.5}] [expr {$yb + 3.5}]
    paint_box via3 [expr {$xr + 1.2}] [expr {$ya - 3.3}] [expr {$xr + 3.3}] [expr {$yb + 3.3}]

    # M3 sources to t3, down through the lower row on Metal4
    # The plate between the rows is doubled on Metal4 because it carries all
    # 4.4 mA at its left end.
    paint_box metal3 [expr {$xl - 0.15}] [expr {$ya + 0.45}] [expr {$xr + 0.75}] [expr {$yb - 0.45}]
    paint_box metal4 $xl [expr {$ya + 0.45}] [expr {$xr + 0.75}] [expr {$yb - 0.45}]
    paint_box via3 $drop_right [expr {$ya + 0.65}] [expr {$xr + 0.55}] [expr {$yb - 0.65}]
    paint_box metal4 $xl [expr {$ya - 2.6}] $drop_right [expr {$ya + 2.6}]
    paint_box via3 [expr {$xl + 0.2}] [expr {$ya + 0.65}] [expr {$drop_right - 0.2}] [expr {$ya + 2.4}]
    paint_box via3 [expr {$xl + 0.2}] [expr {$ya - 2.4}] [expr {$drop_right - 0.2}] [expr {$ya - 1.5}]

    # p-well rings on the sources, n-well ring on vdd
    via_stack 1 3 [expr {$xr + 0.51}] [expr {$ya + 1.59}] 0.36
    via_stack 1 3 [expr {$xr + 2.28}] [expr {$ya + 1.59}] 0.4

    # g3 from the C32 plate to the four gate rows, on a Metal2 bar at the left end
    # The bridges clear the Metal2 pads of drain strip 0 by 0.25 um.
    set yg [expr {$yb + 1.22}]
    paint_box metal2 [expr {$xl - 1.15}] [expr {$ya - 1.47}] [expr {$xl - 0.45}] [expr {$yg + 0.25}]
    foreach y [list [expr {$ya - 1.22}] [expr {$ya + 1.22}] [expr {$yb - 1.22}] $yg] {
        paint_box metal2 [expr {$xl - 0.5}] [expr {$y - 0.1}] [expr {$xl + 0.05}] [expr {$y + 0.1}]
    }
    via_stack 2 5 [expr {$xl - 0.75}] $yg 0.4
    paint_box metal5 23.0 [expr {$yg - 0.4}] [expr {$xl - 0.35}] [expr {$yg + 0.4}]

    # Rs3 and Rd3 below M3, tops on one t3 bar
    # Rs3 carries all of M3's current, so its heads take a full row of vias
    # and its straps are at least 4 um wide.
    set yt 222.0
    set x_rs3 [expr {$xl + 2.6}]
    set x_rd3 [expr {$x_rs3 + $::rs3_width / 2.0 + 4.0}]
    place_cell $source_res XRS3 $x_rs3 [expr {$yt - [lindex [dict get $::terminal_table($source_res) R1] 1]}]
    place_cell $drive_res XRD3 $x_rd3 [expr {$yt - [lindex [dict get $::terminal_table($drive_res) R1] 1]}]
    summing_stage_head_vias XRS3 $::rs3_width
    summing_stage_head_vias XRD3
    paint_box metal3 [expr {$x_rs3 - $::rs3_width / 2.0 - 0.2}] [expr {$yt - 0.5}] [expr {$x_rd3 + 2.2}] [expr {$yt + 1.5}]
    paint_box metal3 $xl [expr {$yt - 0.5}] $drop_right [expr {$ya - 1.25}]

    # Rs3 foot to the vss line, which is widened down to the stack
    lassign [terminal_xy XRS3 R2] x y
    paint_box metal3 $gap_ab [expr {$y - 3.3}] [expr {$x + $::rs3_width / 2.0 + 0.2}] [expr {$y + 0.7}]
    paint_box metal3 [expr {$gap_ab - 1.2}] [expr {$y1 + 0.15}] [expr {$gap_ab + 1.2}] 304.0
    paint_box metal3 [expr {$gap_ab - 2.8}] $high_bus [expr {$gap_ab + 1.2}] [expr {$y + 0.7}]

    # t3c from the Rd3 foot on TopMetal1, past the right end of the stack
    # onto the Cd3 top plates
    lassign [terminal_xy XRD3 R2] x y
    via_stack 3 6 $x $y 0.4
    paint_box metal6 [expr {$x - 0.9}] 204.0 [expr {$x + 0.9}] [expr {$y + 0.9}]
    paint_box metal6 [expr {$x - 0.9}] 204.0 75.0 206.0
    paint_box metal6 73.0 165.0 75.0 206.0

    # Rb3 right above C32, 7 segments of 27.473 um, g3 end at the bottom
    lassign [summing_stage_chain XRB3 $gate_segment 7 6.0 1.2 264.3] rb_g3 rb_aux
    lassign $rb_g3 x y
    summing_stage_head_pad $x $y
    via_stack 2 5 $x $y 0.4
    paint_box metal5 [expr {$x - 0.4}] 247.5 [expr {$x + 0.4}] [expr {$y + 0.2}]

    # Rb3 top to the CFAUX4 and CFAUX3 top plates
    lassign $rb_aux x y
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] 28.3 [expr {$y + 0.6}]
    via_stack 2 6 28.0 278.6 0.4
    paint_box metal6 27.1 277.8 28.9 282.0

    # RFAUX beside M3, pin end at the bottom, vb_aux up under the vdd rail
    lassign [summing_stage_chain XRFAUX $filter_segment 11 78.0 1.2 217.0] aux_in aux_out
    lassign $aux_out x y
    summing_stage_head_pad $x $y
    via_stack 2 6 $x $y 0.4
    paint_box metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] 249.5
    lassign $aux_in x y
    summing_stage_head_pad $x $y
    paint_box metal2 76.3 [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box metal2 76.3 [expr {$y - 0.3}] 76.9 $height
    set pin_aux [list vb_aux metal2 76.3 312.0 76.9 $height]

    # y pin up to C31
    paint_box metal4 0 200.0 4.3 203.0
    via_stack 4 6 3.6 202.0 0.4
    paint_box metal6 2.7 201.1 6.0 207.0

    # internal net names
    net_label g3 metal5 6.0 249.0
    net_label t3 metal3 [expr {$xl + 2.0}] 227.0
    net_label t3c metal6 74.0 190.0
    net_label d metal3 30.0 [expr {$y0 + 1.45}]
    net_label vbf_aux metal6 82.8 296.0
    net_label vbf_cas metal2 $cas_line 120.0

    return [list \
        [list vss metal4 0 0 $width 8] \
        [list vdd metal4 0 312 $width $height] \
        [list s metal4 [expr {$width - 2}] [expr {$y0 + 3.06}] $width [expr {$y0 + 5.34}]] \
        $pin_aux $pin_cas]
}

# output stage
# lna_core layout, output_stage block

# Cap units sit on a grid of 8 columns and 9 rows. Slot (i, j) has its
# centre at (output_stage_x i, output_stage_y j); neighbouring units on one
# net are merged with Metal5 and TopMetal1 bridges across the gaps.
proc output_stage_x {column} { expr {19.6 + 32.8 * $column} }
proc output_stage_y {row} { expr {24.8 + 32.6 * $row} }

# via regions over one rectangle, from metal level 'from' to 'to'
proc output_stage_stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        paint_box via$level $x1 $y1 $x2 $y2
    }
}

proc draw_output_stage {} {
    set width 266.4
    set cap [make_device cap_cmim w 30 l 30]
    # MB is drawn lean because its isolated p-well is o, so every gate shape
    # over the well couples gb to o. The strips keep Metal1 only, the gates
    # get one Metal1 row at the top, and the ring's top and bottom sides
    # carry contacts and metal only over their middle 40 %, close to the
    # least that LU.d1 allows. Without the bottom gate row the generator
    # puts the ring too close to the gates (pSD.j), and set_y_to_guard moves
    # it out by 0.1 um.
    # l is left at the generator's default of 0.13 um because Magic crashes
    # on placing a cell whose name runs past about 120 characters.
    set mos [make_device sg13_lv_nmos w 2 nf 35 guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 botc 0 full_metal 0 tbcov 40 set_y_to_guard 0.32]
    set bias_resistor [make_device rppd w 0.5 l 96.154 bar 0 guard 0]
    set source_resistor [make_device rppd w 20 l 2.313 bar 0 guard 0]
    set damping_resistor [make_device rppd w 20 l 1 bar 0 guard 0]

    # cap slots: name, column, row, top net, bottom net
    # Cb sits at the left edge where s enters, with MB in the column next to
    # it so that gb stays short, and Cdec4 right above MB. Every decoupling
    # array reaches the top row, so that its rppd hangs from the vdd rail.
    # Cout takes the two right columns next to the out pin.
    set slots {}
    foreach {column row} {0 3 1 3 0 4 1 4} n {1 2 3 4} {
        lappend slots [list XCB$n $column $row s gb]
    }
    foreach {column row} {0 0 1 0 0 1 1 1} n {1 2 3 4} {
        lappend slots [list XCFBUF$n $column $row vbf_buf vss]
    }
    set n 0
    foreach {column row} {0 5 1 5 0 6 1 6 0 7 1 7 2 7 3 7 0 8 1 8 2 8 3 8} {
        lappend slots [list XCDEC1_[incr n] $column $row dec1 vss]
    }
    set n 0
    foreach {column row} {3 0 3 1 3 2 3 3 3 4 3 5 3 6 4 4 4 5 4 6 4 7 4 8} {
        lappend slots [list XCDEC2_[incr n] $column $row dec2 vss]
    }
    set n 0
    foreach {column row} {5 1 5 2 5 3 5 4 5 5 5 6 5 7 5 8 6 7 7 7 6 8 7 8} {
        lappend slots [list XCDEC3_[incr n] $column $row dec3 vss]
    }
    lappend slots [list XCDEC4_1 2 5 dec4 vss_buf] [list XCDEC4_2 2 6 dec4 vss_buf]
    set n 0
    foreach {column row} {6 1 7 1 6 2 7 2 6 3 7 3 7 4 6 5 7 5 6 6 7 6} {
        lappend slots [list XCOUT[incr n] $column $row o out]
    }

    # cap units
    foreach slot $slots {
        lassign $slot name column row top bottom
        place_cell $cap $name [output_stage_x $column] [output_stage_y $row]
        set plate_net(metal6,$column,$row) $top
        set plate_net(metal5,$column,$row) $bottom
    }

    # plate bridges between neighbours on one net
    foreach key [array names plate_net] {
        lassign [split $key ,] layer column row
        set half [expr {$layer eq "metal5" ? 15.6 : 14.8}]
        set x [output_stage_x $column]
        set y [output_stage_y $row]
        set x_next [output_stage_x [expr {$column + 1}]]
        set y_next [output_stage_y [expr {$row + 1}]]
        set own $plate_net($key)
        set same {}
        foreach {side dx dy} {right 1 0 up 0 1 diagonal 1 1} {
            set other $layer,[expr {$column + $dx}],[expr {$row + $dy}]
            dict set same $side [expr {[info exists plate_net($other)] && $plate_net($other) eq $own}]
        }
        # Cb's bridges are short tabs, because every bridge of s over gb or
        # of gb over the substrate loads s.
        set span $half
        if {$own in {s gb}} { set span 3.0 }
        if {[dict get $same right]} {
            paint_box $layer [expr {$x + $half}] [expr {$y - $span}] [expr {$x_next - $half}] [expr {$y + $span}]
        }
        if {[dict get $same up]} {
            paint_box $layer [expr {$x - $span}] [expr {$y + $half}] [expr {$x + $span}] [expr {$y_next - $half}]
        }
        if {$span == $half && [dict get $same right] && [dict get $same up] && [dict get $same diagonal]} {
            paint_box $layer [expr {$x + $half}] [expr {$y + $half}] [expr {$x_next - $half}] [expr {$y_next - $half}]
        }
    }

    # supply rails
    foreach y1 {0 312} {
        paint_box metal3 0 $y1 $width [expr {$y1 + 8}]
        paint_box metal4 0 $y1 $width [expr {$y1 + 8}]
        for {set x 2.0} {$x < $width - 4} {set x [expr {$x + 6.0}]} {
            paint_box via3 $x [expr {$y1 + 1}] [expr {$x + 3}] [expr {$y1 + 7}]
        }
    }

    # substrate tie under the vss rail
    # This strip is the only p+ tap on the substrate, and every poly
    # resistor takes its bulk from it.
    paint_box psubdiff 2.0 2.4 [expr {$width - 2}] 3.6
    paint_box psubdiffcont 2.2 2.8 [expr {$width - 2.2}] 3.2
    for {set x 4.0} {$x < $width - 3} {set x [expr {$x + 12.0}]} {
        # keep clear of the vb_buf strip
        if {abs($x - 73.0) < 3} continue
        via_stack 1 3 $x 3.0 0.4
    }

    # vss taps of the bottom-plate sheets
    # CFBUF drops through a Metal4 spine in its column gap. Arrays 1 to 3
    # share one sheet, tied down beside XCDEC2_1 and under XCDEC3_1.
    paint_box metal4 35.0 0 37.0 73.0
    paint_box via4 35.5 9.6 36.5 72.4
    paint_box metal5 99.6 9.6 102.6 15.0
    paint_box via4 99.9 9.9 102.1 14.7
    paint_box metal4 99.6 0 102.4 15.0
    set tie_x [output_stage_x 5]
    paint_box metal5 [expr {$tie_x - 3.5}] 38.0 [expr {$tie_x + 3.5}] 42.0
    paint_box via4 [expr {$tie_x - 3.2}] 38.3 [expr {$tie_x + 3.2}] 41.7
    paint_box metal4 [expr {$tie_x - 3.5}] 0 [expr {$tie_x + 3.5}] 42.0

    # s enters at the left edge onto the Cb top plates
    paint_box metal4 0 164.0 3.0 168.0
    paint_box via4 0.9 164.4 2.7 167.6
    paint_box via5 1.1 164.5 2.5 167.5
    paint_box metal6 0.6 164.0 5.2 168.0

    # bias filter resistors
    # RFBUF is three segments and RBB one, all of the same length, placed as
    # a meander from vb_buf (top of the first) to gb (top of the last).
    set segment_y 58.5
    foreach x {76.0 78.0 80.0 82.0} name {XRFBUF_1 XRFBUF_2 XRFBUF_3 XRBB} {
        place_cell $bias_resistor $name $x $segment_y
        foreach head {R1 R2} {
            lassign [terminal_xy $name $head] hx hy
            paint_box metal2 [expr {$hx - 0.25}] [expr {$hy - 0.25}] [expr {$hx + 0.25}] [expr {$hy + 0.25}]
        }
    }
    lassign [terminal_xy XRFBUF_1 R1] - top_y
    lassign [terminal_xy XRFBUF_1 R2] - bottom_y
    strap metal2 0.5 76.0 $bottom_y 78.0 $bottom_y
    strap metal2 0.5 78.0 $top_y 80.0 $top_y
    strap metal2 0.5 80.0 $bottom_y 82.0 $bottom_y

    # vb_buf strip down under the vss rail
    paint_box metal2 72.5 0 73.5 [expr {$top_y + 0.25}]
    strap metal2 0.5 73.0 $top_y 76.0 $top_y

    # vbf_buf up to the CFBUF top plates
    paint_box metal2 79.75 [expr {$bottom_y - 0.25}] 89.0 [expr {$bottom_y + 0.4}]
    paint_box metal2 86.0 [expr {$bottom_y - 0.25}] 89.0 14.6
    output_stage_stack 2 5 86.2 11.0 88.8 14.4
    paint_box via5 86.3 11.1 88.7 14.3
    paint_box metal6 66.0 10.4 89.4 14.9

    # MB, four rows of 35 fingers next to Cb
    # Without the bottom gate row the strips sit below the cell origin, and
    # the straps follow them.
    set mb_x [output_stage_x 2]
    set pitch 0.51
    set first_strip [expr {$mb_x - 8.925}]
    set last_strip [expr {$first_strip + 35 * $pitch}]
    set rows {146.6 150.6 154.6 158.6}
    set gate_y [expr {[lindex $rows 0] + 2.0}]
    # The straps sit 0.6 um either side of the strip centre, near the strip
    # ends, to keep drain and source apart. They are 0.5 um wide because the
    # stripes now take the current off at three places only.
    set strap_offset 0.6
    set connector_x1 [expr {$mb_x - 10.15}]
    set connector_x2 [expr {$mb_x - 9.75}]
    foreach y $rows n {0 1 2 3} {
        place_cell $mos XMB_$n $mb_x $y
        set strip_y [lindex [terminal XMB_$n D0] 1]
        set drain_y [expr {$strip_y + $strap_offset}]
        set source_y [expr {$strip_y - $strap_offset}]
        for {set k 0} {$k <= 35} {incr k} {
            set x [expr {$first_strip + $k * $pitch}]
            if {$k % 2 == 0} { via_stack 1 3 $x $drain_y 0.2 } else { via_stack 1 3 $x $source_y 0.2 }
        }
        strap metal3 0.5 [expr {$mb_x - 9.0}] $drain_y [expr {$mb_x + 9.0}] $drain_y
        strap metal3 0.5 [expr {$mb_x - 9.0}] $source_y [expr {$mb_x + 9.435}] $source_y

        # bulk ring to the sources
        via_stack 1 3 [expr {$mb_x + 9.435}] $source_y 0.36
        paint_box metal2 $last_strip [expr {$source_y - 0.2}] [expr {$mb_x + 9.435}] [expr {$source_y + 0.2}]

        # gate row to the connector
        # The Metal1 gate row is only 0.16 um tall, so the via sits on a pad
        # at its left end.
        paint_box metal1 [expr {$mb_x - 9.15}] [expr {$y + 1.02}] [expr {$mb_x - 8.75}] [expr {$y + 1.30}]
        paint_box via1 [expr {$mb_x - 9.05}] [expr {$y + 1.06}] [expr {$mb_x - 8.85}] [expr {$y + 1.26}]
        paint_box metal2 $connector_x1 [expr {$y + 1.02}] [expr {$mb_x - 8.75}] [expr {$y + 1.30}]
    }
    paint_box metal2 $connector_x1 [expr {[lindex $rows 0] + 1.02}] $connector_x2 [expr {[lindex $rows end] + 1.30}]
    paint_box via2 [expr {$connector_x1 + 0.1}] [expr {$gate_y - 0.15}] [expr {$connector_x2 - 0.1}] [expr {$gate_y + 0.15}]

    # drain and source stripes on Metal4
    # Two drain stripes at the sides run up under the Cdec4 and array 1
    # plates into the vdd rail, and one wide source stripe in the middle runs
    # down to the o bar. Three stripes with 1.3 um gaps couple far less o to
    # vdd than eight narrow ones.
    set o_bottom 135.0
    set drain_stripes [list [expr {$mb_x - 6.95}] [expr {$mb_x + 6.95}]]
    foreach x $drain_stripes {
        paint_box metal4 [expr {$x - 1.75}] [expr {[lindex $rows 0] + 0.155}] [expr {$x + 1.75}] 313.0
        foreach n {0 1 2 3} {
            set drain_y [expr {[lindex [terminal XMB_$n D0] 1] + $strap_offset}]
            paint_box via3 [expr {$x - 1.5}] [expr {$drain_y - 0.1}] [expr {$x + 1.5}] [expr {$drain_y + 0.1}]
        }
    }
    paint_box metal4 [expr {$mb_x - 3.9}] $o_bottom [expr {$mb_x + 3.9}] [expr {[lindex $rows end] - 0.345}]
    foreach n {0 1 2 3} {
        set source_y [expr {[lindex [terminal XMB_$n D0] 1] - $strap_offset}]
        paint_box via3 [expr {$mb_x - 3.6}] [expr {$source_y - 0.1}] [expr {$mb_x + 3.6}] [expr {$source_y + 0.1}]
    }

    # isolated p-well: deep n-well box with an n-well band inside its edge
    set well_x1 [expr {$mb_x - 11.2}]
    set well_x2 [expr {$mb_x + 11.2}]
    set well_y1 [expr {[lindex $rows 0] - 4.9}]
    set well_y2 [expr {[lindex $rows end] + 4.9}]
    isolated_well $well_x1 $well_y1 $well_x2 $well_y2

    # n-tap ring to the drain stripes (vdd)
    foreach x $drain_stripes {
        via_stack 1 4 $x [expr {$well_y2 + 0.03}] 0.4
    }

    # gb: tab on the Cb bottom plates down to the MB gate strap
    paint_box metal5 67.5 [expr {$gate_y - 2.2}] 72.6 [expr {$gate_y + 2.2}]
    output_stage_stack 3 5 68.5 [expr {$gate_y - 1.7}] 72.0 [expr {$gate_y + 1.7}]
    paint_box metal3 68.3 [expr {$gate_y - 0.3}] $connector_x2 [expr {$gate_y + 0.3}]

    # gb from the top of RBB onto the lower corner of the Cb bottom plates
    paint_box metal2 81.75 [expr {$top_y - 0.25}] 82.25 108.9
    paint_box via2 81.85 108.3 82.15 108.7
    paint_box metal3 69.0 108.1 82.3 108.9
    paint_box metal3 68.1 107.3 71.1 110.1
    paint_box metal4 68.1 107.3 71.1 110.1
    output_stage_stack 3 5 68.3 107.5 70.9 109.9
    paint_box metal5 67.5 107.2 71.2 110.2

    # o: source bar and RsB right under MB
    # RsB sits right under the source bar, so the buffer's DC loop stays short.
    paint_box metal4 [expr {$mb_x - 9.6}] $o_bottom [expr {$mb_x + 9.6}] 140.6
    place_cell $source_resistor XRSB $mb_x 131.0
    lassign [terminal_xy XRSB R1] - r1_y
    lassign [terminal_xy XRSB R2] - r2_y
    paint_box via2 [expr {$mb_x - 9.6}] [expr {$r1_y - 0.1}] [expr {$mb_x + 9.6}] [expr {$r1_y + 0.1}]
    paint_box metal3 [expr {$mb_x - 9.8}] [expr {$r1_y - 0.25}] [expr {$mb_x + 9.8}] 137.0
    paint_box via3 [expr {$mb_x - 9.6}] 135.2 [expr {$mb_x + 9.6}] 136.8

    # o line to the Cout top plates
    # It carries only the signal current, runs on Metal3 under vss plates
    # and climbs to TopMetal1 in the empty Cout slot.
    set landing_x [output_stage_x 6]
    paint_box metal3 [expr {$mb_x - 9.8}] 136.0 [expr {$landing_x - 2.0}] 143.0
    paint_box metal3 [expr {$landing_x - 14.4}] 136.0 [expr {$landing_x - 2.0}] 152.0
    output_stage_stack 3 5 [expr {$landing_x - 14.0}] 143.0 [expr {$landing_x - 2.8}] 151.6
    paint_box via5 [expr {$landing_x - 13.4}] 143.5 [expr {$landing_x - 3.4}] 151.0

    # TopMetal1 cross in the empty slot, joining the Cout units around it
    # Off the MIM, TopMetal1 wider than 30 um needs slits, so the slot is
    # not filled.
    set landing_y [output_stage_y 4]
    paint_box metal6 [expr {$landing_x - 14.4}] [expr {$landing_y - 20.0}] [expr {$landing_x - 2.4}] [expr {$landing_y + 18.0}]
    paint_box metal6 [expr {$landing_x - 14.4}] [expr {$landing_y - 5.0}] [expr {$landing_x + 18.0}] [expr {$landing_y + 5.0}]

    # vss_buf: RsB foot, trunk to the pin and the Cdec4 bottom plates
    # The trunk runs under XCDEC2_4 and through the empty slots at the
    # bottom. It is kept wide, on Metal3 and Metal4 where it can be, because
    # its resistance adds to RsB and so lowers the buffer current.
    set trunk_x1 136.0
    set trunk_x2 165.0
    paint_box via2 [expr {$mb_x - 9.6}] [expr {$r2_y - 0.1}] [expr {$mb_x + 9.6}] [expr {$r2_y + 0.1}]
    paint_box metal3 [expr {$mb_x - 9.8}] 110.0 $trunk_x2 [expr {$r2_y + 0.25}]
    paint_box metal3 $trunk_x1 10.0 $trunk_x2 [expr {$r2_y + 0.25}]
    paint_box metal3 $trunk_x1 10.0 [expr {$width - 2.4}] 38.0
    paint_box metal4 [expr {$mb_x - 9.8}] 110.0 $trunk_x2 128.6
    paint_box via3 [expr {$mb_x - 9.4}] 110.4 [expr {$trunk_x2 - 0.4}] 128.2
    paint_box metal4 $trunk_x1 10.0 $trunk_x2 128.6
    paint_box via3 [expr {$trunk_x1 + 0.4}] 10.4 [expr {$trunk_x2 - 0.4}] 128.2
    foreach {x1 x2} [list $trunk_x2 [expr {$tie_x - 7.5}] [expr {$tie_x + 7.5}] [expr {$width - 2.0}]] {
        paint_box metal4 $x1 10.0 $x2 38.0
        paint_box via3 [expr {$x1 + 0.4}] 10.4 [expr {$x2 - 0.4}] 37.6
    }
    paint_box metal4 [expr {$width - 2.0}] 20.0 $width 40.0

    # Cdec4 bottom plates, up past the right side of MB
    paint_box metal4 96.6 121.2 100.6 172.0
    paint_box metal5 96.6 168.6 100.6 172.4
    paint_box via4 96.9 168.9 100.3 172.0

    # out: Cout bottom plates to the right edge
    paint_box metal5 264.8 150.0 $width 162.0

    # Cdec4 damping resistor between MB and Cdec4
    # Its bottom head takes vdd from the drain stripes, and its top head
    # climbs to TopMetal1 at the left end, clear of the stripes.
    set damping_y 167.0
    place_cell $damping_resistor XRDEC4 $mb_x $damping_y
    lassign [terminal_xy XRDEC4 R1] - r1_y
    lassign [terminal_xy XRDEC4 R2] - r2_y
    paint_box via2 [expr {$mb_x - 9.6}] [expr {$r2_y - 0.1}] [expr {$mb_x + 9.6}] [expr {$r2_y + 0.1}]
    paint_box metal3 [expr {$mb_x - 9.8}] 164.6 [expr {$mb_x + 9.8}] [expr {$r2_y + 0.2}]
    foreach x $drain_stripes {
        paint_box via3 [expr {$x - 1.5}] 164.8 [expr {$x + 1.5}] [expr {$r2_y}]
    }
    paint_box via2 [expr {$mb_x - 9.6}] [expr {$r1_y - 0.1}] [expr {$mb_x + 9.6}] [expr {$r1_y + 0.1}]
    paint_box metal3 69.8 [expr {$r1_y - 0.2}] [expr {$mb_x + 9.8}] 171.0
    output_stage_stack 3 5 70.0 [expr {$r1_y}] 74.0 170.8
    paint_box via5 70.5 168.1 73.5 170.5
    paint_box metal6 69.9 167.6 74.1 174.0

    # damping resistors of arrays 1 to 3 under the vdd rail
    # Each rppd drops its top head into the rail and lifts its bottom head
    # to TopMetal1, which runs down onto its array's top plates.
    set damping_y 306.4
    foreach {name x} [list XRDEC1 [output_stage_x 1] XRDEC2 [output_stage_x 4] XRDEC3 [output_stage_x 6]] {
        place_cell $damping_resistor $name $x $damping_y
        lassign [terminal_xy $name R1] - r1_y
        lassign [terminal_xy $name R2] - r2_y
        paint_box via2 [expr {$x - 9.6}] [expr {$r1_y - 0.1}] [expr {$x + 9.6}] [expr {$r1_y + 0.1}]
        paint_box metal3 [expr {$x - 9.8}] [expr {$r1_y - 0.2}] [expr {$x + 9.8}] 313.0
        paint_box via2 [expr {$x - 9.6}] [expr {$r2_y - 0.1}] [expr {$x + 9.6}] [expr {$r2_y + 0.1}]
        paint_box metal3 [expr {$x - 9.8}] [expr {$damping_y - 3.0}] [expr {$x + 9.8}] [expr {$r2_y + 0.2}]
        output_stage_stack 3 5 [expr {$x - 9.6}] [expr {$damping_y - 2.8}] [expr {$x + 9.6}] [expr {$damping_y - 1.2}]
        paint_box via5 [expr {$x - 9.2}] [expr {$damping_y - 2.7}] [expr {$x + 9.2}] [expr {$damping_y - 1.3}]
        paint_box metal6 [expr {$x - 9.8}] 300.0 [expr {$x + 9.8}] [expr {$damping_y - 0.8}]
    }

    # internal net names, for reading the extracted netlist
    net_label gb metal3 75.0 108.5
    net_label o metal4 $mb_x 137.8
    net_label vbf_buf metal6 80.0 12.6
    net_label dec4 metal6 72.0 172.0
    foreach net {dec1 dec2 dec3} x [list [output_stage_x 1] [output_stage_x 4] [output_stage_x 6]] {
        net_label $net metal6 $x 302.0
    }

    return [list \
        [list vss metal4 0 0 $width 8] \
        [list vdd metal4 0 312 $width 320] \
        [list s metal4 0 164 2 168] \
        [list out metal5 [expr {$width - 2}] 150 $width 162] \
        [list vss_buf metal4 [expr {$width - 2}] 20 $width 40] \
        [list vb_buf metal2 72.5 0 73.5 [expr {$top_y + 0.25}]]]
}

# the core
# blocks, each in a cell of its own, left to right with 6 um channels
# The summing stage draws its x, y and vss crossings into the channel on its
# left, so it reads the channel width.
set gap 6.0
set pins [dict create]
foreach block {input_stage summing_stage output_stage} {
    load $block
    dict set pins $block [draw_$block]
    save $block
}

# block widths from their vdd rails
proc block_width {block} {
    foreach pin [dict get $::pins $block] {
        lassign $pin net layer x1 y1 x2 y2
        if {$net eq "vdd" && $layer eq "metal4"} { return $x2 }
    }
    error "$block has no vdd rail on metal4"
}

# floor plan
set origin(input_stage) 0.0
set origin(summing_stage) [expr {[block_width input_stage] + $gap}]
set origin(output_stage) [expr {$origin(summing_stage) + [block_width summing_stage] + $gap}]
set width [expr {$origin(output_stage) + [block_width output_stage]}]

load lna_core
foreach block {input_stage summing_stage output_stage} {
    place_cell $block X[string toupper $block] $origin($block) 0
}

# pin of a block in core coordinates
proc block_pin {block net {layer ""}} {
    foreach pin [dict get $::pins $block] {
        lassign $pin name metal x1 y1 x2 y2
        if {$name eq $net && ($layer eq "" || $layer eq $metal)} {
            set x0 $::origin($block)
            return [list $metal [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2]
        }
    }
    error "$block has no pin $net $layer"
}

# rails across the channels, Metal3 and Metal4
foreach {left right} {input_stage summing_stage summing_stage output_stage} {
    set x1 [expr {$origin($left) + [block_width $left] - 1.0}]
    set x2 [expr {$origin($right) + 1.0}]
    foreach {y1 y2} {0 8 312 320} {
        paint_box metal3 $x1 $y1 $x2 $y2
        paint_box metal4 $x1 $y1 $x2 $y2
    }
}

# TopMetal2 rails over the whole core, stacked down at each channel and at both ends
foreach {y1 y2} {0 8 312 320} {
    paint_box metal7 0 $y1 $width $y2
    set y [expr {($y1 + $y2) / 2.0}]
    foreach x [list 4.0 [expr {$origin(summing_stage) - $gap / 2.0}] [expr {$origin(output_stage) - $gap / 2.0}] [expr {$width - 4.0}]] {
        via_stack 4 7 $x $y 3.4
        # TopMetal1 must reach 0.42 um past TopVia1 (TV1.d)
        paint_box metal6 [expr {$x - 2.2}] [expr {$y - 2.2}] [expr {$x + 2.2}] [expr {$y + 2.2}]
    }
}

# s across the second channel on Metal4, down to the Cb entry
lassign [block_pin summing_stage s metal4] - x1 y1 - y2
lassign [block_pin output_stage s metal4] - - y3 x2 -
paint_box metal4 $x1 $y1 $x2 $y2
paint_box metal4 [expr {$x2 - 3.0}] $y3 $x2 $y2

# ports
port_label vdd metal7 0 312 $width 320
port_label vss metal7 0 0 $width 8
foreach {net block} {in input_stage vb_in input_stage vb_fb input_stage vb_aux summing_stage vb_cas summing_stage
                     out output_stage vss_buf output_stage vb_buf output_stage} {
    lassign [block_pin $block $net] layer x1 y1 x2 y2
    port_label $net $layer $x1 $y1 $x2 $y2
}

save lna_core
gds write lna_core.raw.gds
puts "LAYOUT DONE"
