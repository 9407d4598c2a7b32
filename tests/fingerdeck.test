# Tests of the deck rewrite that sums core device probes over drawn fingers

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools fingerdeck.tcl]

set fingers [dict create m2 {x3 x7 x11} mf {x5} m2c {x8 x9}]

set deck {Test deck
.include spice/lna_top.spice
xtop a b lna_top
.control
save v(out) @n.xtop.xcore.xm2.nsg13_lv_nmos[ids] @n.xtop.xcore.xmf.nsg13_lv_nmos[ids]
tran 1n 10n
meas tran m2_ids find @n.xtop.xcore.xm2.nsg13_lv_nmos[ids] at=5n
let ratio = @n.xtop.xcore.xm2.nsg13_lv_nmos[ids]/@n.xtop.xcore.xmf.nsg13_lv_nmos[ids]
.endc
.end}

proc rewritten {text} {
    return [split [fingerdeck::rewrite $text $::fingers /h/header.spice /n/cells.spice /root] \n]
}

test fingerdeck-1.1 {the title stays first, then the header and the netlist} -body {
    lrange [rewritten $deck] 0 3
} -result {{Test deck} {.include /h/header.spice} {.include /n/cells.spice} {.include /root/spice/lna_top.spice}}

test fingerdeck-1.2 {a save line keeps its nodes and takes every finger} -body {
    lsearch -all -inline -glob [rewritten $deck] save*
} -result {{save v(out)} {save @n.xtop.xcore.x11.nsg13_lv_nmos[ids] @n.xtop.xcore.x3.nsg13_lv_nmos[ids] @n.xtop.xcore.x5.nsg13_lv_nmos[ids] @n.xtop.xcore.x7.nsg13_lv_nmos[ids]}}

test fingerdeck-1.3 {the sums follow the analysis, and probes become their sums} -body {
    set lines [rewritten $deck]
    set at [lsearch $lines {tran 1n 10n}]
    lrange $lines [expr {$at + 1}] [expr {$at + 8}]
} -result {{let core_m2_ids = 0} {let core_m2_ids = core_m2_ids + @n.xtop.xcore.x3.nsg13_lv_nmos[ids]} {let core_m2_ids = core_m2_ids + @n.xtop.xcore.x7.nsg13_lv_nmos[ids]} {let core_m2_ids = core_m2_ids + @n.xtop.xcore.x11.nsg13_lv_nmos[ids]} {let core_mf_ids = 0} {let core_mf_ids = core_mf_ids + @n.xtop.xcore.x5.nsg13_lv_nmos[ids]} {meas tran m2_ids find core_m2_ids at=5n} {let ratio = core_m2_ids/core_mf_ids}}

test fingerdeck-1.4 {vdsat is one finger's, not a sum} -body {
    set text [string map {[ids]/ [vdss]/} $deck]
    lsearch -all -inline -glob [rewritten $text] {let core_m2_vdss*}
} -result {{let core_m2_vdss = @n.xtop.xcore.x3.nsg13_lv_nmos[vdss]}}

test fingerdeck-1.5 {a schematic netlist gives each group its one instance} -body {
    set netlist [fingerdeck::fingers [string cat [read [set channel [open [file join $here .. spice lna_core.spice]]]] [close $channel]]]
    list [dict get $netlist m1] [dict get $netlist mb] [lsort [dict keys $netlist]]
} -result {xm1 xmb {m1 m2 m2c m3 mb mf}}

test fingerdeck-2.1 {a probe of a device that is no MOS group fails} -body {
    rewritten [string map {xmf.nsg13 xrl.nsg13} $deck]
} -returnCodes error -match glob -result {*probes xrl, which is no MOS group*}

test fingerdeck-2.2 {a field with no rule to combine it fails} -body {
    rewritten [string map {[ids]/ [qg]/} $deck]
} -returnCodes error -match glob -result {*no rule to combine qg*}

cleanupTests
