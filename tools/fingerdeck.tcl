# Device probes of a bench deck, rewritten for a core drawn finger by finger
#
# A deck names a core device as in the schematic, such as
# @n.xtop.xcore.xm2.nsg13_lv_nmos[ids]. The extraction gives each finger as
# an instance of its own (x0, x17 ...), so each such probe becomes the sum of
# its fingers' values, or the value of one finger where a sum means nothing
# (voltages and vdsat). Magic gives about half the fingers with drain and
# source swapped; PSP takes the lower terminal of an NMOS as its source, so
# every finger reports its current, vds and capacitances the same way round.

source [file join [file dirname [file normalize [info script]]] coregroups.tcl]

namespace eval fingerdeck {
    variable probe {@n\.xtop\.xcore\.x([a-z0-9]+)\.nsg13_lv_nmos\[([a-z0-9_]+)\]}
    variable additive {ids gm gds gmb sid sfl cgs cgsol cgd cgdol cjd cjs cgb cdd cgg css}
    variable single {vds vgs vbs vth vdss}
    variable analyses {tran op ac sp noise dc}
}

# Fingers of each MOS group: a dict from group to its instance names
proc fingerdeck::fingers {netlistText} {
    set groups [coregroups::assign [coregroups::instances $netlistText lna_core]]
    set result [dict create]
    dict for {group entry} $groups {
        if {$group ne "rest" && [dict get $entry class] in {nmos pmos}} {
            dict set result $group [dict get $entry members]
        }
    }
    return $result
}

proc fingerdeck::finger_probe {name field} {
    return "@n.xtop.xcore.$name.nsg13_lv_nmos\[$field\]"
}

# The let lines that build one group's field, as core_GROUP_FIELD
proc fingerdeck::sum_lines {fingers group field} {
    variable additive
    variable single
    set target core_${group}_$field
    set members [dict get $fingers $group]
    if {$field in $single} {
        return [list "let $target = [finger_probe [lindex $members 0] $field]"]
    }
    if {$field ni $additive} {
        error "fingerdeck: no rule to combine $field over the fingers of $group"
    }
    set lines [list "let $target = 0"]
    foreach name $members {
        lappend lines "let $target = $target + [finger_probe $name $field]"
    }
    return $lines
}

# Rewrites a deck
#
# header, netlist: files that the deck includes first; root: the folder
# against which the deck's own relative .include lines are resolved.
proc fingerdeck::rewrite {deckText fingers header netlist root} {
    variable probe
    variable analyses

    # probes used, in order of first use
    set used {}
    foreach {- instance field} [regexp -all -inline -nocase $probe $deckText] {
        set group [string tolower $instance]
        set field [string tolower $field]
        if {![dict exists $fingers $group]} {
            error "fingerdeck: the deck probes x$group, which is no MOS group of lna_core"
        }
        if {[list $group $field] ni $used} {
            lappend used [list $group $field]
        }
    }
    set letBlock {}
    foreach pair $used {
        lassign $pair group field
        lappend letBlock {*}[sum_lines $fingers $group $field]
    }

    set lines [split $deckText \n]
    set output [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set inControl 0
    foreach line [lrange $lines 1 end] {
        set trimmed [string trim $line]
        set word [string tolower [lindex [regexp -inline {^\S+} $trimmed] 0]]
        if {$word eq ".include" && [file pathtype [lindex $trimmed 1]] eq "relative"} {
            lappend output ".include [file join $root [lindex $trimmed 1]]"
            continue
        }
        if {$word eq ".control"} {
            set inControl 1
        } elseif {$word eq ".endc"} {
            set inControl 0
        }

        if {$inControl && $word eq "save"} {
            # a save line takes every finger, a few per line
            set kept {}
            set extra {}
            foreach token [lrange [regexp -all -inline {\S+} $trimmed] 1 end] {
                if {[regexp -nocase "^$probe\$" $token -> instance field]} {
                    foreach name [dict get $fingers [string tolower $instance]] {
                        lappend extra [finger_probe $name [string tolower $field]]
                    }
                } else {
                    lappend kept $token
                }
            }
            if {[llength $kept]} {
                lappend output "save [join $kept]"
            }
            set extra [lsort -unique $extra]
            for {set at 0} {$at < [llength $extra]} {incr at 8} {
                lappend output "save [join [lrange $extra $at [expr {$at + 7}]]]"
            }
            continue
        }

        while {[regexp -nocase -indices $probe $line whole instance field]} {
            set name core_[string tolower [string range $line {*}$instance]]_[string tolower [string range $line {*}$field]]
            set line [string replace $line {*}$whole $name]
        }
        lappend output $line
        if {$inControl && $word in $analyses && [llength $letBlock]} {
            lappend output {*}$letBlock
        }
    }
    return [join $output \n]
}
