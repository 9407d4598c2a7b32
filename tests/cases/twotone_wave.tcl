# Synthetic two-tone waveforms in wrdata form

namespace eval cases {}

# Writes time and output columns over [t0, t0 + window] with both ends.
# shape is a command prefix called with the time that returns the output.
# Options: -t0, -step, -window, -drop (sample index left out), -shift
# (sample index moved by a tenth of a step), -garble (line index replaced).
proc cases::write_wave {path shape args} {
    set options [dict merge {-t0 30e-9 -step 5e-12 -window 10e-9
        -drop -1 -shift -1 -garble -1} $args]
    set t0 [dict get $options -t0]
    set step [dict get $options -step]
    set count [expr {round([dict get $options -window] / $step)}]

    set channel [open $path w]
    for {set n 0} {$n <= $count} {incr n} {
        if {$n == [dict get $options -drop]} {
            continue
        }
        set time [expr {$t0 + $n * $step}]
        if {$n == [dict get $options -shift]} {
            set time [expr {$time + 0.1 * $step}]
        }
        set value [{*}$shape $time]
        if {$n == [dict get $options -garble]} {
            puts $channel [format " %.12e\t%s" $time "1.2.3e-4x"]
            continue
        }
        puts $channel [format " %.12e\t %.12e" $time $value]
    }
    close $channel
    return $path
}

# y = a1 x + a3 x^3 with x two equal tones of peak amplitude a
proc cases::cubic {a1 a3 a f1 f2 time} {
    set pi [expr {acos(-1.0)}]
    set x [expr {$a * (cos(2 * $pi * $f1 * $time) + cos(2 * $pi * $f2 * $time + 0.7))}]
    return [expr {$a1 * $x + $a3 * $x * $x * $x}]
}

# A sum of cosines, given as frequency, peak amplitude and phase triples
proc cases::lines {triples time} {
    set pi [expr {acos(-1.0)}]
    set y 0.0
    foreach {frequency amplitude phase} $triples {
        set y [expr {$y + $amplitude * cos(2 * $pi * $frequency * $time + $phase)}]
    }
    return $y
}
