# Device groups of lna_core by model and nets, so that they survive extraction

namespace eval coregroups {
    # Each group is a device class and the nets that some of its terminals
    # must touch. For a MOS, "channel" nets are drain or source in either
    # order and "source" names the one that is its source. For a resistor,
    # "ends" are its two terminals in either order.
    variable rules {
        m1     {class nmos gate x channel y}
        m2     {class nmos gate x channel d}
        m2c    {class nmos channel {d s} source d}
        mf     {class nmos gate gf source f}
        m3     {class nmos gate g3 source t3}
        mb     {class nmos gate gb source o}
        rf     {class resistor ends {x fb}}
        rd     {class resistor ends {vdd y}}
        rsf    {class resistor ends {f vss}}
        rs3    {class resistor ends {t3 vss}}
        rd3    {class resistor ends {t3 t3c}}
        rl     {class resistor ends {vdd s}}
        rbleed {class resistor ends {vdd d}}
        rsb    {class resistor ends o}
        rb1    {class resistor ends {vb_in x}}
        rbf    {class resistor ends {vbf_fb gf}}
        rb3    {class resistor ends {vbf_aux g3}}
        rbb    {class resistor ends {vbf_buf gb}}
    }
}

proc coregroups::device_class {kind model} {
    switch -- $kind {
        r { return resistor }
        c { return capacitor }
        m - x {}
        default { return other }
    }
    switch -regexp -- $model {
        {^sg13_(lv|hv)_nmos$} { return nmos }
        {^sg13_(lv|hv)_pmos$} { return pmos }
        {^(rppd|rsil|rhigh)$} { return resistor }
        {^cap_(cmim|rfcmim)$} { return cmim }
    }
    return other
}

# Instances of one subcircuit
#
# Returns a list of dicts with name, kind (the element letter), model,
# class, nets and multiplier. Continuation lines are joined first, and
# names, nets and models are lower case.
proc coregroups::instances {text subckt} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set instances {}
    foreach line $lines {
        if {[string index $line 0] eq "*"} {
            continue
        }
        regsub {\s*(;|\$\s).*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            incr found $inside
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $line 0] eq "."} {
            continue
        }

        set name [lindex $words 0]
        set kind [string index $name 0]
        set positional {}
        set multiplier 1
        set parameters 0
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                set parameters 1
                regexp {^m=(.*)$} $word -> multiplier
            } elseif {!$parameters} {
                lappend positional $word
            }
        }
        switch -- $kind {
            x - m {
                set model [lindex $positional end]
                set nets [lrange $positional 0 end-1]
            }
            r - c {
                set model ""
                set nets [lrange $positional 0 1]
            }
            default {
                set model ""
                set nets $positional
            }
        }
        lappend instances [dict create name $name kind $kind model $model \
            class [device_class $kind $model] nets $nets multiplier $multiplier]
    }
    if {$found != 1} {
        error "coregroups: subcircuit $subckt found $found times in the netlist"
    }
    return $instances
}

# Terminals by role: gate, channel (drain and source), bulk, ends
proc coregroups::terminals {instance} {
    set nets [dict get $instance nets]
    switch -- [dict get $instance class] {
        nmos - pmos {
            if {[llength $nets] != 4} {
                error "coregroups: [dict get $instance name] has [llength $nets]\
                    terminals, a MOS has 4"
            }
            lassign $nets drain gate source bulk
            return [dict create gate $gate channel [list $drain $source] bulk $bulk]
        }
        resistor {
            if {[llength $nets] < 2} {
                error "coregroups: resistor [dict get $instance name] has\
                    [llength $nets] terminals"
            }
            return [dict create ends [lrange $nets 0 1]]
        }
    }
    return {}
}

proc coregroups::matches {rule instance} {
    if {[dict get $instance class] ne [dict get $rule class]} {
        return 0
    }
    set terminals [terminals $instance]
    if {[dict exists $rule gate] && [dict get $terminals gate] ne [dict get $rule gate]} {
        return 0
    }
    foreach role {channel source ends} {
        if {![dict exists $rule $role]} {
            continue
        }
        set side [expr {$role eq "ends" ? "ends" : "channel"}]
        foreach net [dict get $rule $role] {
            if {$net ni [dict get $terminals $side]} {
                return 0
            }
        }
    }
    return 1
}

# What makes parallel instances one device: the same class, model and nets,
# with drain and source (or the two ends) in either order.
proc coregroups::signature {instance} {
    set terminals [terminals $instance]
    set class [dict get $instance class]
    if {$class in {nmos pmos}} {
        return [list $class [dict get $instance model] [dict get $terminals gate] \
            [lsort [dict get $terminals channel]] [dict get $terminals bulk]]
    }
    return [list $class [dict get $instance model] [lsort [dict get $terminals ends]]]
}

proc coregroups::describe {rule} {
    set words [list [dict get $rule class]]
    foreach role {gate channel source ends} {
        if {[dict exists $rule $role]} {
            lappend words "$role [join [dict get $rule $role] ,]"
        }
    }
    return [join $words ", "]
}

# Groups
#
# Returns a dict from group to a dict of members (instance names), model,
# class and, for a MOS, source, bulk and bulk_on_source. Every group must
# be found, all its members must be one device in parallel, and no
# instance may fall in two groups. Instances in no group are returned
# under the key rest.
proc coregroups::assign {instances {rules ""}} {
    if {$rules eq ""} {
        set rules $coregroups::rules
    }
    set instances [series_chains $instances]
    set groups [dict create]
    set owner [dict create]
    set rest {}
    foreach instance $instances {
        set name [dict get $instance name]
        set hits {}
        dict for {group rule} $rules {
            if {[matches $rule $instance]} {
                lappend hits $group
            }
        }
        if {[llength $hits] > 1} {
            error "coregroups: $name fits more than one group ([join $hits {, }])"
        }
        if {[llength $hits] == 0} {
            lappend rest $name
            continue
        }
        set multiplier [dict get $instance multiplier]
        if {![string is double -strict $multiplier] || $multiplier != 1} {
            error "coregroups: $name carries m=$multiplier, which the budget does not\
                scale; repeat the instance instead"
        }
        dict lappend owner [lindex $hits 0] $instance
    }

    dict for {group rule} $rules {
        if {![dict exists $owner $group]} {
            error "coregroups: lna_core has no $group ([describe $rule])"
        }
        set members [dict get $owner $group]
        set first [lindex $members 0]
        foreach member [lrange $members 1 end] {
            if {[signature $member] ne [signature $first]} {
                error "coregroups: two candidates for $group:\
                    [dict get $first name] ([join [dict get $first nets]])\
                    and [dict get $member name] ([join [dict get $member nets]])"
            }
        }

        set names {}
        set chains {}
        foreach member $members {
            set chain [dict get $member chain]
            lappend names {*}$chain
            lappend chains $chain
        }
        set entry [dict create members $names chains $chains model [dict get $first model] \
            class [dict get $first class] kind [dict get $first kind]]
        if {[dict get $first class] in {nmos pmos}} {
            set terminals [terminals $first]
            set channel [dict get $terminals channel]
            if {[dict exists $rule source]} {
                set source [dict get $rule source]
            } else {
                set drain [lindex [dict get $rule channel] 0]
                set source [lindex $channel [expr {[lindex $channel 0] eq $drain}]]
            }
            dict set entry source $source
            dict set entry bulk [dict get $terminals bulk]
            dict set entry bulk_on_source [expr {[dict get $terminals bulk] eq $source}]
        }
        dict set groups $group $entry
    }
    dict set groups rest [dict create members $rest]
    return $groups
}

# Series chains
#
# A long resistor is drawn as straight segments joined by metal, which the
# extraction gives as several devices. A node that only two kit resistors
# of one model touch (and nothing else but plain capacitors, the wiring) is
# a joint, and the resistors joined through joints become one instance
# whose nets are the chain's two outer ends. Every instance gets a chain
# key, the names that it stands for in series order.
proc coregroups::series_chains {instances} {
    set ends [dict create]
    set others [dict create]
    foreach instance $instances {
        set kitResistor [expr {[dict get $instance class] eq "resistor" && [dict get $instance kind] eq "x"}]
        set nets [dict get $instance nets]
        if {$kitResistor} {
            foreach net [lrange $nets 0 1] {
                dict lappend ends $net $instance
            }
            foreach net [lrange $nets 2 end] {
                dict incr others $net
            }
        } elseif {[dict get $instance kind] ne "c"} {
            foreach net $nets {
                dict incr others $net
            }
        }
    }
    set joints [dict create]
    dict for {net touching} $ends {
        if {[llength $touching] == 2 && ![dict exists $others $net]
                && [dict get [lindex $touching 0] model] eq [dict get [lindex $touching 1] model]} {
            dict set joints $net $touching
        }
    }

    set result {}
    set used [dict create]
    foreach instance $instances {
        set name [dict get $instance name]
        if {[dict exists $used $name]} {
            continue
        }
        if {!([dict get $instance class] eq "resistor" && [dict get $instance kind] eq "x")
                || (![dict exists $joints [lindex [dict get $instance nets] 0]]
                    && ![dict exists $joints [lindex [dict get $instance nets] 1]])} {
            dict set instance chain [list $name]
            lappend result $instance
            continue
        }

        # walk to one outer end, then collect the chain from there
        set current $instance
        set node [lindex [dict get $instance nets] 0]
        while {[dict exists $joints $node]} {
            set current [other_end $joints $node $current]
            set node [far_net $current $node]
            if {[dict get $current name] eq $name} {
                error "coregroups: resistors around $name close a loop"
            }
        }
        set first $node
        set from $node
        set chain {}
        while 1 {
            set chainName [dict get $current name]
            if {[dict exists $used $chainName]} {
                error "coregroups: resistor chain through $chainName is not a line"
            }
            dict set used $chainName 1
            lappend chain $chainName
            set next [far_net $current $from]
            if {![dict exists $joints $next]} {
                break
            }
            set current [other_end $joints $next $current]
            set from $next
        }
        set merged $instance
        dict set merged name [lindex $chain 0]
        dict set merged nets [list $first $next {*}[lrange [dict get $instance nets] 2 end]]
        dict set merged chain $chain
        lappend result $merged
    }
    return $result
}

proc coregroups::other_end {joints node instance} {
    lassign [dict get $joints $node] first second
    if {[dict get $first name] eq [dict get $instance name]} {
        return $second
    }
    return $first
}

proc coregroups::far_net {instance net} {
    lassign [lrange [dict get $instance nets] 0 1] a b
    return [expr {$a eq $net ? $b : $a}]
}

# Group of every grouped instance
proc coregroups::owners {groups} {
    set owners [dict create]
    dict for {group entry} $groups {
        if {$group eq "rest"} {
            continue
        }
        foreach name [dict get $entry members] {
            dict set owners $name $group
        }
    }
    return $owners
}
