#!/usr/bin/env tclsh
# Generates the datasheet plots in doc/plots/ with gnuplot, from the recorded
# runs runs/curves/CORNER.txt (extracted core) and runs/iip3-sweep/ (fitted model
# and transistor points).

source [file join [file dirname [file normalize [info script]]] spiceout.tcl]

namespace eval plots {
    variable corners {tt ss_cold ss_hot ff_cold}
    variable transistorCorners {tt ss_cold}
    variable colours {tt "#1f5fbf" ss_cold "#2a9d4a" ss_hot "#c0392b" ff_cold "#8e44ad"}
    variable curveColumns {frequency_hz s21_db s11_db s22_db nf_db}
    variable sweepColumns {frequency_hz iip3_dbm}
    variable pointColumns {frequency_hz iip3_dbm model_iip3_dbm difference_db}
    variable size {640,420}
    variable largestBytes 100000
}

# Table readers
#
# Lines starting with # are comments. The first other line names the
# columns, and every row after it must hold exactly one finite number per
# column. Columns are returned as a dict of lists, in file order.
proc plots::read_table {path wanted} {
    set text [spiceout::read_text $path]

    set names {}
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $names] == 0} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "plots: $path line $lineNumber has [llength $fields] fields,\
                expected [llength $names]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [catch {expr {double($field)}} value]
                    || $value != $value || abs($value) == Inf} {
                error "plots: $path line $lineNumber: not a number: \"$field\""
            }
        }
        lappend rows $fields
    }
    if {[llength $names] == 0} {
        error "plots: $path has no column names"
    }
    foreach name $wanted {
        if {$name ni $names} {
            error "plots: $path has no column $name (it has [join $names {, }])"
        }
    }
    if {[llength $rows] < 1} {
        error "plots: $path has no data rows"
    }

    set columns [dict create]
    foreach name $wanted {
        set index [lsearch -exact $names $name]
        set values {}
        foreach row $rows {
            lappend values [expr {double([lindex $row $index])}]
        }
        dict set columns $name $values
    }
    check_frequencies $path [dict get $columns frequency_hz]
    return $columns
}

proc plots::check_frequencies {path frequencies} {
    set previous -Inf
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "plots: $path: frequencies do not rise at $frequency Hz"
        }
        set previous $frequency
    }
}

# A curve cut short would plot as a shorter line, so each must span its
# plot's range (to within a percent).
proc plots::check_span {path frequencies low high} {
    if {[llength $frequencies] < 2} {
        error "plots: $path holds fewer than two frequencies"
    }
    if {[lindex $frequencies 0] > 1.01 * $low || [lindex $frequencies end] < 0.99 * $high} {
        error "plots: $path spans [lindex $frequencies 0] to [lindex $frequencies end] Hz,\
            not $low to $high Hz"
    }
}

proc plots::read_curves {path} {
    variable curveColumns
    set columns [read_table $path $curveColumns]
    check_span $path [dict get $columns frequency_hz] 0.1e9 10e9
    return $columns
}

proc plots::read_sweep {path} {
    variable sweepColumns
    set columns [read_table $path $sweepColumns]
    check_span $path [dict get $columns frequency_hz] 0.6e9 6e9
    return $columns
}

proc plots::read_points {path} {
    variable pointColumns
    return [read_table $path $pointColumns]
}

# Data for gnuplot: frequency in GHz, then the named columns
proc plots::write_data {path columns names} {
    set channel [open $path w]
    set count [llength [dict get $columns frequency_hz]]
    for {set k 0} {$k < $count} {incr k} {
        set row [format %.6g [expr {[lindex [dict get $columns frequency_hz] $k] / 1e9}]]
        foreach name $names {
            append row [format " %.6g" [lindex [dict get $columns $name] $k]]
        }
        puts $channel $row
    }
    close $channel
}

proc plots::render {workDir name script output} {
    variable largestBytes
    set path [file join $workDir $name.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    file delete $output
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "plots: gnuplot failed on $path: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        error "plots: gnuplot wrote no $output"
    }
    if {[file size $output] > $largestBytes} {
        error "plots: $output is [file size $output] bytes, over $largestBytes"
    }
}

proc plots::preamble {output title xlabel ylabel} {
    variable size
    return [join [list \
        "set terminal pngcairo size $size font 'Sans,9' noenhanced" \
        "set output '$output'" \
        "set title \"$title\"" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" \
        ""] \n]
}

proc plots::s21_s11 {runsDir workDir output} {
    variable corners
    variable colours
    set script [preamble $output \
        "S21 (solid) and S11 (dashed), extracted core\\nmade by tools/plots.tcl from runs/curves" \
        "Frequency (GHz)" "S21, S11 (dB)"]
    append script [join {
        "set logscale x"
        "set xrange [0.1:10]"
        "set xtics (0.1, 0.2, 0.5, 0.6, 1, 2, 5, 10)"
        "set key at screen 0.5, screen 0.01 center bottom horizontal maxrows 2 samplen 3"
        "set bmargin 6.5"
        "set object 1 rect from 0.6, graph 0 to 5, graph 1 behind fillcolor rgb '#eeeeee' fillstyle solid noborder"
        "set label 1 'band, 0.6 to 5 GHz' at 1.7, graph 0.05 center"
        "set arrow 1 from 0.6, 10 to 5, 10 nohead dashtype 3 linewidth 2 linecolor rgb '#444444'"
        "set arrow 2 from 0.6, -8 to 5, -8 nohead dashtype 3 linewidth 2 linecolor rgb '#444444'"
    } \n]\n
    set plots {}
    foreach corner $corners {
        set data [file join $workDir curves_$corner.dat]
        write_data $data [read_curves [file join $runsDir curves $corner.txt]] {s21_db s11_db}
        set colour [dict get $colours $corner]
        lappend plots "'$data' using 1:2 with lines linewidth 2 linecolor rgb '$colour' title 'S21 $corner'"
        lappend plots "'$data' using 1:3 with lines linewidth 2 dashtype 2 linecolor rgb '$colour' title 'S11 $corner'"
    }
    append script "plot [join $plots ", \\\n    "]\n"
    render $workDir s21_s11 $script $output
}

proc plots::nf {runsDir workDir output} {
    variable corners
    variable colours
    set script [preamble $output \
        "NF against a 290 K source, extracted core\\nmade by tools/plots.tcl from runs/curves" \
        "Frequency (GHz)" "NF (dB)"]
    append script [join {
        "set xrange [0.6:6]"
        "set xtics (0.6, 1, 2, 3, 4, 5, 6)"
        "set key inside left top"
        "set arrow 1 from 1, 5 to 5, 5 nohead dashtype 3 linewidth 2 linecolor rgb '#444444'"
        "set label 1 'limit 5.0 dB, 1 to 5 GHz' at 1.05, 5 offset 0, 0.7"
    } \n]\n
    set plots {}
    foreach corner $corners {
        set data [file join $workDir nf_$corner.dat]
        set columns [read_curves [file join $runsDir curves $corner.txt]]
        write_data $data $columns {nf_db}
        lappend plots "'$data' using 1:2 with lines linewidth 2 linecolor rgb '[dict get $colours $corner]' title '$corner'"
    }
    append script "plot [join $plots ", \\\n    "]\n"
    render $workDir nf $script $output
}

proc plots::iip3 {runsDir workDir output} {
    variable corners
    variable transistorCorners
    variable colours
    set script [preamble $output \
        "IIP3, -30 dBm per tone, fitted model (lines) and transistors (points)\\nmade by tools/plots.tcl from runs/iip3-sweep" \
        "Frequency (GHz)" "IIP3 (dBm)"]
    append script [join {
        "set xrange [0.6:6]"
        "set xtics (0.6, 1, 2, 3, 4, 5, 6)"
        "set key at screen 0.5, screen 0.01 center bottom horizontal maxrows 2 samplen 3"
        "set bmargin 6.5"
        "set label 1 'limit -10 dBm' at 0.65, -10 offset 0, 0.7"
        "set offsets 0, 0, 0.5, 0.5"
    } \n]\n

    # The limit is plotted as a function, so the y range always takes it in.
    set plots [list "-10 with lines dashtype 3 linewidth 2 linecolor rgb '#444444' notitle"]
    foreach corner $corners {
        set data [file join $workDir iip3_model_$corner.dat]
        write_data $data [read_sweep [file join $runsDir iip3-sweep model_$corner.txt]] {iip3_dbm}
        lappend plots "'$data' using 1:2 with lines linewidth 2 linecolor rgb '[dict get $colours $corner]' title 'model $corner'"
    }
    foreach corner $transistorCorners {
        set data [file join $workDir iip3_transistor_$corner.dat]
        write_data $data [read_points [file join $runsDir iip3-sweep transistor_$corner.txt]] {iip3_dbm}
        lappend plots "'$data' using 1:2 with points pointtype 7 pointsize 1.3 linecolor rgb '[dict get $colours $corner]' title 'transistors $corner'"
    }
    append script "plot [join $plots ", \\\n    "]\n"
    render $workDir iip3 $script $output
}

proc plots::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set options [dict create -runs [file join $root runs] -out [file join $root doc plots] \
        -work [file join $root build plots]]
    set usage "usage: tclsh tools/plots.tcl ?-runs DIR? ?-out DIR? ?-work DIR?"
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    foreach {flag value} $arguments {
        if {![dict exists $options $flag]} {
            error $usage
        }
        dict set options $flag [file normalize $value]
    }
    set runsDir [dict get $options -runs]
    set outDir [dict get $options -out]

    # Every input is read and every plot rendered in a scratch folder first,
    # so a bad input leaves the committed pictures as they were.
    set workDir [dict get $options -work]
    file delete -force $workDir
    file mkdir $workDir
    s21_s11 $runsDir $workDir [file join $workDir s21_s11.png]
    nf $runsDir $workDir [file join $workDir nf.png]
    iip3 $runsDir $workDir [file join $workDir iip3.png]

    file mkdir $outDir
    foreach name {s21_s11 nf iip3} {
        file copy -force [file join $workDir $name.png] [file join $outDir $name.png]
        puts "plots: wrote [file join $outDir $name.png]"
    }
}

# The tests source this file for its readers, so main runs only as a script.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
