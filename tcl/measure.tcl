# Measurements on simulated curves

namespace eval measure {}

proc measure::CheckNumbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "measure: $what needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value
            || [string match -nocase *inf* $value]} {
            error "measure: $what holds a value that is no finite number: $value"
        }
    }
}

# Least-squares line through (x, y): returns {slope intercept}
proc measure::linfit {xs ys} {
    measure::CheckNumbers "linfit x" $xs 2
    measure::CheckNumbers "linfit y" $ys 2
    if {[llength $xs] != [llength $ys]} {
        error "measure: linfit needs as many x as y values"
    }
    set count [llength $xs]
    set sumX 0.0
    set sumY 0.0
    foreach x $xs y $ys {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx == 0} {
        error "measure: linfit needs at least two distinct x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$meanY - $slope * $meanX}]]
}

# Largest deviation from the best-fit line, in percent of full scale.
# Full scale is half the peak-to-peak span of the fitted line over the
# sweep, which for a sweep symmetric about zero is the output amplitude.
proc measure::linearity_error {xs ys} {
    lassign [measure::linfit $xs $ys] slope intercept
    set worst 0.0
    set low Inf
    set high -Inf
    foreach x $xs y $ys {
        set fit [expr {$slope * $x + $intercept}]
        set worst [expr {max($worst, abs($y - $fit))}]
        set low [expr {min($low, $fit)}]
        set high [expr {max($high, $fit)}]
    }
    set scale [expr {($high - $low) / 2.0}]
    if {$scale <= 0} {
        error "measure: linearity_error found a flat fitted line"
    }
    return [expr {100.0 * $worst / $scale}]
}

# Span of a gain table in control order: last minus first, in dB
proc measure::span {gains} {
    measure::CheckNumbers "span" $gains 2
    return [expr {[lindex $gains end] - [lindex $gains 0]}]
}

# Smallest increase between neighbouring entries of a gain table
proc measure::min_step {gains} {
    measure::CheckNumbers "min_step" $gains 2
    set smallest Inf
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set step [expr {[lindex $gains $index] - [lindex $gains $index-1]}]
        set smallest [expr {min($smallest, $step)}]
    }
    return $smallest
}

# Largest departure, in dB and with its sign, of the gains below a control knee from the
# gain at the knee; rows are {control gain} in any order
proc measure::hold {table knee} {
    set at {}
    set below {}
    foreach row $table {
        if {[llength $row] != 2} {
            error "measure: hold takes rows of control and gain, not '$row'"
        }
        lassign $row control gain
        measure::CheckNumbers "hold" [list $control $gain]
        if {abs($control - $knee) < 1e-6} {
            set at $gain
        } elseif {$control < $knee} {
            lappend below $gain
        }
    }
    if {$at eq ""} {
        error "measure: hold finds no gain at the knee $knee"
    }
    if {[llength $below] == 0} {
        error "measure: hold finds no gain below the knee $knee"
    }
    set worst 0.0
    foreach gain $below {
        set departure [expr {$gain - $at}]
        if {abs($departure) > abs($worst)} {
            set worst $departure
        }
    }
    return $worst
}

# Worst of a set: the least value for a figure bound from below (min),
# the greatest for one bound from above (max)
proc measure::worst {values bound} {
    measure::CheckNumbers "worst" $values
    switch -- $bound {
        min {return [tcl::mathfunc::min {*}$values]}
        max {return [tcl::mathfunc::max {*}$values]}
        default {error "measure: worst takes min or max, not $bound"}
    }
}

proc measure::db {value} {
    if {$value <= 0} {
        error "measure: db of a value that is not positive: $value"
    }
    return [expr {20.0 * log10($value)}]
}

# Upper -3 dB frequency of a magnitude response, relative to its peak,
# interpolated on a log frequency axis. Fails when the response never
# falls 3 dB above the peak.
proc measure::bandwidth {freqs magnitudes} {
    measure::CheckNumbers "bandwidth frequency" $freqs 2
    measure::CheckNumbers "bandwidth magnitude" $magnitudes 2
    if {[llength $freqs] != [llength $magnitudes]} {
        error "measure: bandwidth needs as many frequencies as magnitudes"
    }
    set peak [tcl::mathfunc::max {*}$magnitudes]
    set top [lsearch -exact -real $magnitudes $peak]
    if {$peak <= 0} {
        error "measure: bandwidth of a response with no gain"
    }
    set level [expr {$peak / sqrt(2.0)}]
    for {set index [expr {$top + 1}]} {$index < [llength $freqs]} {incr index} {
        set here [lindex $magnitudes $index]
        if {$here <= $level} {
            set before [lindex $magnitudes $index-1]
            set f0 [expr {log10([lindex $freqs $index-1])}]
            set f1 [expr {log10([lindex $freqs $index])}]
            set share [expr {($before - $level) / ($before - $here)}]
            return [expr {10.0 ** ($f0 + $share * ($f1 - $f0))}]
        }
    }
    error "measure: bandwidth found no -3 dB point above the peak (sweep ends at [lindex $freqs end])"
}

# Amplitude of the tone at frequency over the window [start, stop], by a
# least-squares fit of offset, cosine and sine weighted by the time step,
# so a variable simulator step does not bias it.
proc measure::amplitude {times values frequency start stop} {
    lassign [measure::sinefit $times $values $frequency $start $stop] offset a b
    return [expr {hypot($a, $b)}]
}

# The same fit: returns {offset cosine sine}
proc measure::sinefit {times values frequency start stop} {
    measure::CheckNumbers "amplitude time" $times 2
    measure::CheckNumbers "amplitude value" $values 2
    if {$stop <= $start} {
        error "measure: amplitude needs a window that ends after it starts"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    foreach name {s11 s12 s13 s22 s23 s33 r1 r2 r3} {
        set $name 0.0
    }
    set used 0
    set last [expr {[llength $times] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        if {$time < $start || $time > $stop} {
            continue
        }
        set previous [lindex $times [expr {max($index - 1, 0)}]]
        set next [lindex $times [expr {min($index + 1, $last)}]]
        set weight [expr {(min($next, $stop) - max($previous, $start)) / 2.0}]
        set c [expr {cos($omega * $time)}]
        set s [expr {sin($omega * $time)}]
        set y [lindex $values $index]
        set s11 [expr {$s11 + $weight}]
        set s12 [expr {$s12 + $weight * $c}]
        set s13 [expr {$s13 + $weight * $s}]
        set s22 [expr {$s22 + $weight * $c * $c}]
        set s23 [expr {$s23 + $weight * $c * $s}]
        set s33 [expr {$s33 + $weight * $s * $s}]
        set r1 [expr {$r1 + $weight * $y}]
        set r2 [expr {$r2 + $weight * $y * $c}]
        set r3 [expr {$r3 + $weight * $y * $s}]
        incr used
    }
    if {$used < 8} {
        error "measure: amplitude window holds only $used points"
    }
    lassign [measure::Solve3 \
        [list $s11 $s12 $s13 $s12 $s22 $s23 $s13 $s23 $s33] [list $r1 $r2 $r3]] \
        offset a b
    return [list $offset $a $b]
}

# Solve a 3x3 system (row-major matrix) by Cramer's rule
proc measure::Solve3 {m r} {
    lassign $m a b c d e f g h i
    set det [expr {$a*($e*$i - $f*$h) - $b*($d*$i - $f*$g) + $c*($d*$h - $e*$g)}]
    if {abs($det) < 1e-300} {
        error "measure: the fit is singular"
    }
    lassign $r p q s
    set x [expr {($p*($e*$i - $f*$h) - $b*($q*$i - $f*$s) + $c*($q*$h - $e*$s)) / $det}]
    set y [expr {($a*($q*$i - $f*$s) - $p*($d*$i - $f*$g) + $c*($d*$s - $q*$g)) / $det}]
    set z [expr {($a*($e*$s - $q*$h) - $b*($d*$s - $q*$g) + $p*($d*$h - $e*$g)) / $det}]
    return [list $x $y $z]
}

# Last time at which a waveform lies outside final +- tolerance, measured
# from start; final is the waveform's last value, and the waveform must
# stay inside for the last tenth of the run at least
proc measure::settle {times values tolerance start} {
    measure::CheckNumbers "settle time" $times 2
    measure::CheckNumbers "settle value" $values 2
    set final [lindex $values end]
    set settled $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $tolerance} {
            set settled $time
        }
    }
    # the settled stretch must cover at least the last tenth of the run
    set end [lindex $times end]
    if {$settled > $start + 0.9 * ($end - $start)} {
        error "measure: the waveform has not settled by the end of the run"
    }
    return [expr {$settled - $start}]
}

# The samples of a waveform from start to stop, at least ten of them
proc measure::Window {caller times values start stop} {
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {[llength $window_times] < 10} {
        error "measure: $caller has [llength $window_times] points from $start to $stop"
    }
    return [list $window_times $window_values]
}

# Settling inside the window [start, stop] to within share of the window's
# final value, the last sample before stop, measured from start
proc measure::settle_window {times values share start stop} {
    lassign [measure::Window settle_window $times $values $start $stop] window_times window_values
    set final [lindex $window_values end]
    if {$final == 0} {
        error "measure: settle_window needs a final value that is not zero"
    }
    return [measure::settle $window_times $window_values [expr {$share * abs($final)}] $start]
}

# Settling inside [start, stop] to within an absolute tolerance of the
# window's last sample, measured from start
proc measure::settle_between {times values tolerance start stop} {
    measure::CheckNumbers "settle_between time" $times 2
    measure::CheckNumbers "settle_between value" $values 2
    lassign [measure::Window settle_between $times $values $start $stop] window_times window_values
    return [measure::settle $window_times $window_values $tolerance $start]
}

# Settling of a tone's amplitude: one fit a period from start to stop, each
# against the amplitude of the last three periods. Returns the end of the
# last period that lies outside tolerance_db, measured from start.
proc measure::tone_settle {times values frequency start stop tolerance_db} {
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(($stop - $start) / $period + 1e-9))}]
    if {$count < 10} {
        error "measure: tone_settle needs at least ten periods from $start to $stop"
    }
    set final [measure::amplitude $times $values $frequency [expr {$stop - 3 * $period}] $stop]
    if {$final <= 0} {
        error "measure: tone_settle finds no tone at the end of the window"
    }
    set settled 0.0
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$start + $index * $period}]
        set to [expr {$from + $period}]
        set amplitude [measure::amplitude $times $values $frequency $from $to]
        if {$amplitude <= 0 || abs(20 * log10($amplitude / $final)) > $tolerance_db} {
            set settled [expr {$to - $start}]
        }
    }
    if {$settled > 0.9 * ($stop - $start)} {
        error "measure: the tone has not settled by the end of the run"
    }
    return $settled
}

# Value of a waveform at time, straight between its samples
proc measure::value_at {times values time} {
    measure::CheckNumbers "value_at time" $times 2
    measure::CheckNumbers "value_at value" $values 2
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: value_at $time lies outside the run"
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $time} {
            set t0 [lindex $times $index-1]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Phase margin from a loop gain given as complex values: 180 degrees plus
# the phase where the magnitude crosses 1. Returns {margin crossover}.
proc measure::phase_margin {freqs loop} {
    measure::CheckNumbers "phase_margin frequency" $freqs 2
    set magnitudes {}
    set phases {}
    set unwrap 0.0
    set previous ""
    foreach value $loop {
        if {[llength $value] != 2} {
            error "measure: phase_margin needs complex loop gain values"
        }
        lassign $value re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase + $unwrap - $previous > 180} {set unwrap [expr {$unwrap - 360}]}
            while {$phase + $unwrap - $previous < -180} {set unwrap [expr {$unwrap + 360}]}
        }
        set previous [expr {$phase + $unwrap}]
        lappend phases $previous
    }
    # the loop gain of a negative-feedback loop, taken as its return
    # ratio, starts near 0 degrees; near 180 means a sign slip in the bench
    if {abs([lindex $phases 0]) > 90} {
        error "measure: phase_margin found the loop gain's low-frequency phase at [lindex $phases 0] degrees"
    }
    if {[lindex $magnitudes 0] <= 1} {
        error "measure: phase_margin found a loop gain under 1 at the lowest frequency"
    }
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set here [lindex $magnitudes $index]
        if {$here <= 1} {
            set before [lindex $magnitudes $index-1]
            set share [expr {log10($before) / (log10($before) - log10($here))}]
            set f0 [expr {log10([lindex $freqs $index-1])}]
            set f1 [expr {log10([lindex $freqs $index])}]
            set crossover [expr {10.0 ** ($f0 + $share * ($f1 - $f0))}]
            set p0 [lindex $phases $index-1]
            set p1 [lindex $phases $index]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [list [expr {180.0 + $phase}] $crossover]
        }
    }
    error "measure: phase_margin found no unity crossing (sweep ends at [lindex $freqs end])"
}

# Peak amplitude of the component at frequency over [start, stop]: a DFT at
# that one frequency, integrated by trapezoids over the simulator's own time
# points. The window must hold whole periods of frequency, and of every other
# tone present, or their leakage lands in the result.
proc measure::dft {times values frequency start stop} {
    measure::CheckNumbers "dft time" $times 2
    measure::CheckNumbers "dft value" $values 2
    if {[llength $times] != [llength $values]} {
        error "measure: dft needs as many times as values"
    }
    if {$frequency <= 0 || $stop <= $start} {
        error "measure: dft needs a positive frequency and a window that ends after it starts"
    }
    set periods [expr {($stop - $start) * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods) || round($periods) < 1} {
        error "measure: dft window of [expr {$stop - $start}] s is not a whole number of periods at $frequency Hz"
    }
    # a run ends at its stop time give or take the last bit
    set slack [expr {1e-9 * ($stop - $start)}]
    if {$start < [lindex $times 0] - $slack || $stop > [lindex $times end] + $slack} {
        error "measure: dft window \[$start, $stop\] reaches beyond the run"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imag 0.0
    set used 0
    set lastTime ""
    set lastValue ""
    foreach time $times value $values {
        if {$lastTime ne "" && $time > $lastTime && $time > $start && $lastTime < $stop} {
            # clip the interval to the window, interpolating at its edges
            set from [expr {max($lastTime, $start)}]
            set to [expr {min($time, $stop)}]
            set slope [expr {($value - $lastValue) / ($time - $lastTime)}]
            set a [expr {$lastValue + $slope * ($from - $lastTime)}]
            set b [expr {$lastValue + $slope * ($to - $lastTime)}]
            set half [expr {($to - $from) / 2.0}]
            set real [expr {$real + $half * ($a * cos($omega * $from) + $b * cos($omega * $to))}]
            set imag [expr {$imag - $half * ($a * sin($omega * $from) + $b * sin($omega * $to))}]
            incr used
        }
        set lastTime $time
        set lastValue $value
    }
    if {$used < 8 * round($periods)} {
        error "measure: dft window holds only $used steps for [expr {round($periods)}] periods"
    }
    return [expr {2.0 * hypot($real, $imag) / ($stop - $start)}]
}

# Linearity of a capacitively coupled path from a sine run, for the same figure as
# linearity_error on a DC sweep. The output's own fundamental gives the phase of the
# sine that the core saw, at the input's amplitude. The output is read where that
# sine crosses each of count evenly spaced levels, on every rising and falling half
# inside [start, stop], which must hold whole periods. Returns {error_pct amplitude}.
proc measure::sine_linearity {times input output frequency start stop count} {
    measure::CheckNumbers "sine_linearity time" $times 2
    measure::CheckNumbers "sine_linearity input" $input 2
    measure::CheckNumbers "sine_linearity output" $output 2
    if {[llength $times] != [llength $input] || [llength $times] != [llength $output]} {
        error "measure: sine_linearity needs as many times as input and output values"
    }
    set periods [expr {($stop - $start) * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods) || round($periods) < 1} {
        error "measure: sine_linearity window of [expr {$stop - $start}] s is not a whole number of periods at $frequency Hz"
    }
    if {$count < 3} {
        error "measure: sine_linearity needs at least 3 levels"
    }
    set amplitude [measure::amplitude $times $input $frequency $start $stop]
    lassign [measure::sinefit $times $output $frequency $start $stop] offset a b
    if {$amplitude <= 0 || hypot($a, $b) <= 0} {
        error "measure: sine_linearity finds no tone at $frequency Hz"
    }

    # a cos(wt) + b sin(wt) = R sin(wt + phase)
    set phase [expr {atan2($a, $b)}]
    set pi [expr {acos(-1)}]
    set omega [expr {2.0 * $pi * $frequency}]
    set xs {}
    set ys {}
    for {set index 0} {$index < $count} {incr index} {
        set share [expr {-1.0 + 2.0 * $index / ($count - 1)}]
        set rising [expr {asin($share)}]
        # both halves of every level, the peaks too, so each level weighs the same
        foreach angle [list $rising [expr {$pi - $rising}]] {
            set turn [expr {int(ceil(($omega * $start + $phase - $angle) / (2.0 * $pi)))}]
            while 1 {
                set time [expr {($angle - $phase + 2.0 * $pi * $turn) / $omega}]
                if {$time >= $stop} {
                    break
                }
                if {$time >= $start} {
                    lappend xs [expr {$amplitude * $share}]
                    lappend ys [measure::value_at $times $output $time]
                }
                incr turn
            }
        }
    }
    return [list [measure::linearity_error $xs $ys] $amplitude]
}

# Shortest and longest time step inside [start, stop]
proc measure::steps {times start stop} {
    measure::CheckNumbers "steps time" $times 2
    set shortest Inf
    set longest 0.0
    set lastTime ""
    foreach time $times {
        if {$lastTime ne "" && $lastTime >= $start && $time <= $stop} {
            set step [expr {$time - $lastTime}]
            set shortest [expr {min($shortest, $step)}]
            set longest [expr {max($longest, $step)}]
        }
        set lastTime $time
    }
    if {$longest == 0} {
        error "measure: steps found no time step inside \[$start, $stop\]"
    }
    return [list $shortest $longest]
}

# Two-tone third-order figures from peak amplitudes: the worse of the two
# products against the mean tone, in dBc, and the output intercept, the
# per-tone peak amplitude at which the third-order products would equal the
# tones (A^1.5 / sqrt(Aim3)). Returns {im3_dbc intercept}.
proc measure::intermod {tone1 tone2 lower upper} {
    measure::CheckNumbers "intermod" [list $tone1 $tone2 $lower $upper] 4
    if {$tone1 <= 0 || $tone2 <= 0 || $lower <= 0 || $upper <= 0} {
        error "measure: intermod needs positive amplitudes"
    }
    set tone [expr {($tone1 + $tone2) / 2.0}]
    set product [expr {max($lower, $upper)}]
    return [list [measure::db [expr {$product / $tone}]] [expr {$tone * sqrt($tone / $product)}]]
}

proc measure::median {values} {
    measure::CheckNumbers "median" $values
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Quotient of two complex values {re im}
proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "measure: division by a zero complex value"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Capacitance in pF of a pin driven through a series resistance from source, from the
# AC voltages at source and pin at frequency
proc measure::pin_capacitance {source pin resistance frequency} {
    measure::CheckNumbers "pin_capacitance" [concat $source $pin [list $resistance $frequency]] 6
    set current [list [expr {([lindex $source 0] - [lindex $pin 0]) / $resistance}] \
        [expr {([lindex $source 1] - [lindex $pin 1]) / $resistance}]]
    set admittance [measure::complex_divide $current $pin]
    return [expr {1e12 * [lindex $admittance 1] / (2.0 * acos(-1) * $frequency)}]
}
