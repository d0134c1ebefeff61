#!/usr/bin/env tclsh
# Tests of the raw reader and the measurements

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl raw.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl model_fit.tcl]
source [file join $root tcl channel.tcl]

set passed 0
set failed 0
set misses {}

# Cases that fail today but stay in; each is printed and does not fail the run
set known_misses {}

proc check {name body} {
    global passed failed misses known_misses
    if {[catch {uplevel 1 $body} message]} {
        if {$name in $known_misses} {
            lappend misses $name
            puts "MISS $name: $message"
        } else {
            incr failed
            puts "FAIL $name: $message"
        }
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc near {got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        error "got $got, want $want within $tolerance"
    }
}

proc fails {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "wrong message: $message"
    }
}

# simulated inputs
set work [file join [pwd] build tests]
file delete -force $work
file mkdir $work
set deck [file join $root tests cases rc_lowpass.sp]
if {[catch {exec sh -c "cd '$work' && ngspice -b '$deck'" 2>@1} output]} {
    if {![file exists [file join $work rc_ac_binary.raw]]} {
        puts "FAIL ngspice run of rc_lowpass.sp: $output"
        incr failed
    }
}
set deck [file join $root tests cases control_divider.sp]
if {[catch {exec sh -c "cd '$work' && ngspice -b '$deck'" 2>@1} output]} {
    if {![file exists [file join $work control_ascii.raw]]} {
        puts "FAIL ngspice run of control_divider.sp: $output"
        incr failed
    }
}

# raw reader
check raw_binary_ac {
    set plot [lindex [raw::read [file join $work rc_ac_binary.raw]] 0]
    if {![dict get $plot complex]} {error "not complex"}
    set f [raw::vector $plot frequency]
    set m [raw::magnitude [raw::vector $plot v(out)]]
    near [lindex $m 0] 1.0 1e-3
    near [llength $f] 201 0
}
check raw_ascii_equals_binary {
    set binary [lindex [raw::read [file join $work rc_ac_binary.raw]] 0]
    set ascii [lindex [raw::read [file join $work rc_ac_ascii.raw]] 0]
    foreach a [raw::magnitude [raw::vector $binary v(out)]] b [raw::magnitude [raw::vector $ascii v(out)]] {
        near $a $b 1e-12
    }
}
check raw_binary_tran {
    set plot [lindex [raw::read [file join $work rc_tran_binary.raw]] 0]
    set out [raw::vector $plot v(out)]
    near [lindex $out end] 1.0 1e-3
}
# A damaged copy of a simulated raw file: edit is applied to its text
proc damaged {source target edit} {
    set channel [open $source rb]
    set text [read $channel]
    close $channel
    set channel [open $target wb]
    puts -nonewline $channel [apply [list text $edit] $text]
    close $channel
    return $target
}

check raw_truncated_fails {
    set cut [damaged [file join $work rc_tran_binary.raw] [file join $work truncated.raw] \
        {string range $text 0 end-100}]
    fails {raw::read $cut} "*truncated*"
}
check raw_ascii_truncated_fails {
    set cut [damaged [file join $work rc_ac_ascii.raw] [file join $work truncated_ascii.raw] \
        {string range $text 0 [expr {[string length $text] / 2}]}]
    fails {raw::read $cut} "*truncated*"
}
check raw_garbled_header_fails {
    set bad [damaged [file join $work rc_ac_ascii.raw] [file join $work garbled.raw] \
        {string map {"No. Points: 201" "No. Points: two hundred"} $text}]
    fails {raw::read $bad} "*bad point count*"
}
check raw_garbled_value_fails {
    set bad [damaged [file join $work rc_ac_ascii.raw] [file join $work garbled_value.raw] {
        set at [string last "e+00" $text]
        string replace $text $at [expr {$at + 3}] "x+00"
    }]
    fails {raw::read $bad} "*no number*"
}
check raw_missing_file_fails {
    fails {raw::read [file join $work absent.raw]} "*cannot read*"
}
check raw_missing_vector_fails {
    set plot [lindex [raw::read [file join $work rc_ac_binary.raw]] 0]
    fails {raw::vector $plot v(nowhere)} "*no vector*"
}

# linearity: an ideal square law K/2 (Vov + x)^2 on a uniform grid of N
# points over +-h. The fitted line's slope is K Vov and the largest
# deviation, at the ends, is K/2 (h^2 - m) with m = h^2 (N+1) / (3 (N-1)),
# so the error is (h^2 - m) / (2 Vov h) of full scale: 16.3333 % here.
check linearity_square_law {
    set xs {}
    set ys {}
    set count 51
    set h 0.25
    set vov 0.5
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {-$h + 2.0 * $h * $i / ($count - 1)}]
        lappend xs $x
        lappend ys [expr {1.5e-3 / 2 * ($vov + $x) ** 2}]
    }
    set m [expr {$h * $h * ($count + 1) / (3.0 * ($count - 1))}]
    set want [expr {100.0 * ($h * $h - $m) / (2.0 * $vov * $h)}]
    near $want 16.3333333 1e-6
    near [measure::linearity_error $xs $ys] $want 1e-9
}
check linearity_line_is_zero {
    near [measure::linearity_error {-1 0 1 2} {-3 -1 1 3}] 0.0 1e-12
}
check linearity_sign_free {
    set xs {-0.2 -0.1 0 0.1 0.2}
    set up {}
    set down {}
    foreach x $xs {
        lappend up [expr {$x + 0.5 * $x ** 3}]
        lappend down [expr {-$x - 0.5 * $x ** 3}]
    }
    near [measure::linearity_error $xs $up] [measure::linearity_error $xs $down] 1e-12
}
check linearity_flat_fails {
    fails {measure::linearity_error {0 1 2} {1 1 1}} "*flat*"
}
check linearity_garbled_fails {
    fails {measure::linearity_error {0 1 2} {1 nan 3}} "*no finite number*"
}

# gain tables: span, smallest step and the worst of two ranges
set high {-21.0 -15.0 -9.0 -4.0 0.9}
set low {-33.5 -27.0 -21.2 -16.0 -12.0}
check span_high {near [measure::span $high] 21.9 1e-9}
check span_low {near [measure::span $low] 21.5 1e-9}
check worst_span_both_orders {
    set a [measure::worst [list [measure::span $high] [measure::span $low]] min]
    set b [measure::worst [list [measure::span $low] [measure::span $high]] min]
    near $a 21.5 1e-9
    near $b 21.5 1e-9
}
check min_step_both_orders {
    set a [measure::worst [list [measure::min_step $high] [measure::min_step $low]] min]
    set b [measure::worst [list [measure::min_step $low] [measure::min_step $high]] min]
    near $a 4.0 1e-9
    near $b 4.0 1e-9
}
check min_step_catches_fall {
    near [measure::min_step {-10 -5 -6 0}] -1.0 1e-9
}
check hold_picks_larger_departure_both_orders {
    near [measure::hold {{0 -21.9} {0.2 -21.4} {0.3 -21.5} {0.35 -20.0}} 0.3] -0.4 1e-9
    near [measure::hold {{0.35 -20.0} {0.3 -21.5} {0.2 -21.9} {0 -21.4}} 0.3] -0.4 1e-9
    near [measure::hold {{0 -21.1} {0.2 -21.6} {0.3 -21.5}} 0.3] 0.4 1e-9
}
check hold_sign_of_rise {
    near [measure::hold {{0 -9.0} {0.3 -21.0} {1.3 0.0}} 0.3] 12.0 1e-9
}
check hold_without_knee_fails {
    fails {measure::hold {{0 -21.9} {0.2 -21.4} {0.35 -20.0}} 0.3} "*no gain at the knee*"
}
check hold_garbled_fails {
    fails {measure::hold {{0 nan} {0.3 -21.5}} 0.3} "*no finite number*"
}
check worst_max_both_orders {
    near [measure::worst {1.2 0.4} max] 1.2 0
    near [measure::worst {0.4 1.2} max] 1.2 0
}
check worst_bad_bound_fails {
    fails {measure::worst {1 2} median} "*min or max*"
}
check span_short_fails {
    fails {measure::span {3.0}} "*at least 2*"
}

# bandwidth: the simulated 40 MHz RC pole, and a band-pass whose lower
# edge must not be taken for the upper one
check bandwidth_rc_pole {
    set plot [lindex [raw::read [file join $work rc_ac_binary.raw]] 0]
    set f [raw::real [raw::vector $plot frequency]]
    set m [raw::magnitude [raw::vector $plot v(out)]]
    near [expr {[measure::bandwidth $f $m] / 1e6}] 40.0 0.2
}
check bandwidth_band_pass_upper_edge {
    set freqs {}
    set mags {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {10.0 ** (3 + $i / 80.0)}]
        lappend freqs $f
        set high [expr {($f / 1e5) / sqrt(1 + ($f / 1e5) ** 2)}]
        set low [expr {1.0 / sqrt(1 + ($f / 40e6) ** 2)}]
        lappend mags [expr {2.0 * $high * $low}]
    }
    # the peak is 0.25 % under the plateau, so the edge sits at 40.2 MHz
    near [expr {[measure::bandwidth $freqs $mags] / 1e6}] 40.2 0.05
}
check bandwidth_no_edge_fails {
    fails {measure::bandwidth {1 10 100} {1.0 0.99 0.98}} "*no -3 dB point*"
}

# tone amplitude on an uneven time grid, and the range step it gives
proc tone {amplitude1 amplitude2} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time < 2e-6} {
        lappend times $time
        set amplitude [expr {$time < 1e-6 ? $amplitude1 : $amplitude2}]
        lappend values [expr {0.9 + $amplitude * sin(2 * acos(-1) * 5e6 * $time + 0.3)}]
        set time [expr {$time + ($index % 3 == 0 ? 0.4e-9 : 1.1e-9)}]
        incr index
    }
    return [list $times $values]
}
check amplitude_known {
    lassign [tone 0.3 0.3] times values
    near [measure::amplitude $times $values 5e6 0.2e-6 0.8e-6] 0.3 1e-4
}
check amplitude_step_12db {
    lassign [tone 0.3 0.075] times values
    set high [measure::amplitude $times $values 5e6 0.2e-6 0.8e-6]
    set low [measure::amplitude $times $values 5e6 1.2e-6 1.8e-6]
    near [expr {[measure::db $high] - [measure::db $low]}] 12.0412 1e-3
}
check amplitude_empty_window_fails {
    lassign [tone 0.3 0.3] times values
    fails {measure::amplitude $times $values 5e6 3e-6 4e-6} "*only 0 points*"
}

# settling
check settle_known {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend times $t
        lappend values [expr {0.9 * (1 - exp(-$t / 1e-6))}]
    }
    # 0.9 exp(-t/tau) = 0.02 at t = tau ln 45
    near [measure::settle $times $values 0.02 0.0] [expr {1e-6 * log(45)}] 2e-8
}
check settle_never_fails {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 0.02}]
        lappend values [expr {$i * 0.01}]
    }
    fails {measure::settle $times $values 0.01 0} "*not settled*"
}

# phase margin of a two-pole loop gain A / ((1 + s/p1)(1 + s/p2))
proc two_pole {gain p1 p2} {
    set freqs {}
    set loop {}
    for {set i 0} {$i <= 600} {incr i} {
        set f [expr {10.0 ** (2 + $i / 75.0)}]
        lappend freqs $f
        set a1 [expr {$f / $p1}]
        set a2 [expr {$f / $p2}]
        set re [expr {1 - $a1 * $a2}]
        set im [expr {$a1 + $a2}]
        set d [expr {$re * $re + $im * $im}]
        lappend loop [list [expr {$gain * $re / $d}] [expr {-$gain * $im / $d}]]
    }
    return [list $freqs $loop]
}
check phase_margin_two_pole {
    lassign [two_pole 1000.0 1e4 1e7] freqs loop
    lassign [measure::phase_margin $freqs $loop] margin crossover
    # |L| = 1 where (f/p1)^2 (1 + (f/p2)^2) = A^2 with f >> p1
    set f 7.861514e6
    near [expr {$crossover / 1e6}] [expr {$f / 1e6}] 0.05
    set degrees [expr {180 / acos(-1)}]
    near $margin [expr {180 - atan($f / 1e4) * $degrees - atan($f / 1e7) * $degrees}] 0.1
}
check phase_margin_sign_slip_fails {
    lassign [two_pole 1000.0 1e4 1e7] freqs loop
    set inverted {}
    foreach value $loop {
        lappend inverted [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
    }
    fails {measure::phase_margin $freqs $inverted} "*low-frequency phase*"
}
check phase_margin_low_gain_fails {
    lassign [two_pole 0.5 1e4 1e7] freqs loop
    fails {measure::phase_margin $freqs $loop} "*under 1*"
}

# single-frequency DFT on a fixed 0.2 ns grid: two tones, their 3rd-order
# products and a harmonic, each found at its own amplitude
proc two_tone {window {step 0.2e-9}} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    set count [expr {round($window / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {0.9 + 0.1 * sin(2 * $pi * 9.5e6 * $t) + 0.05 * cos(2 * $pi * 10.5e6 * $t + 1.0)
            + 1e-3 * sin(2 * $pi * 8.5e6 * $t + 0.4) + 2e-3 * sin(2 * $pi * 11.5e6 * $t) + 5e-4 * sin(2 * $pi * 28.5e6 * $t)}]
    }
    return [list $times $values]
}
check dft_two_tones_known {
    lassign [two_tone 4e-6] times values
    near [measure::dft $times $values 9.5e6 0 4e-6] 0.1 1e-6
    near [measure::dft $times $values 10.5e6 0 4e-6] 0.05 1e-6
    near [measure::dft $times $values 8.5e6 0 4e-6] 1e-3 1e-6
    near [measure::dft $times $values 11.5e6 0 4e-6] 2e-3 1e-6
    near [measure::dft $times $values 28.5e6 0 4e-6] 5e-4 1e-6
    near [measure::dft $times $values 9.75e6 0 4e-6] 0.0 1e-6
}
check dft_window_inside_run {
    lassign [two_tone 4e-6] times values
    near [measure::dft $times $values 9.5e6 2e-6 4e-6] 0.1 1e-6
    near [measure::dft $times $values 11.5e6 1.5e-6 3.5e-6] 2e-3 1e-6
}
check dft_uneven_grid {
    lassign [tone 0.3 0.3] times values
    near [measure::dft $times $values 5e6 0.2e-6 0.8e-6] 0.3 1e-4
}
check dft_partial_period_fails {
    lassign [two_tone 4e-6] times values
    fails {measure::dft $times $values 9.5e6 0 1.1e-6} "*not a whole number of periods*"
}
check dft_window_to_last_bit {
    lassign [two_tone 4e-6] times values
    lset times end [expr {[lindex $times end] * (1 - 1e-16)}]
    near [measure::dft $times $values 9.5e6 0 4e-6] 0.1 1e-6
}
check dft_beyond_run_fails {
    lassign [two_tone 2e-6] times values
    fails {measure::dft $times $values 9.5e6 0 4e-6} "*beyond the run*"
}
check dft_garbled_fails {
    fails {measure::dft {0 1e-9 2e-9} {0 nan 0} 5e8 0 2e-9} "*no finite number*"
    fails {measure::dft {} {} 1e6 0 1e-6} "*at least 2*"
}
check steps_fixed_grid {
    lassign [two_tone 1e-6] times values
    lassign [measure::steps $times 0.1e-6 0.9e-6] shortest longest
    near $shortest 0.2e-9 1e-15
    near $longest 0.2e-9 1e-15
}

# intermodulation: the worse product in both orders, and the intercept
# A^1.5 / sqrt(Aim3), 100 mV tones with 1 mV products giving 1 V
check intermod_worse_product_both_orders {
    lassign [measure::intermod 0.1 0.1 1e-3 0.5e-3] a ia
    lassign [measure::intermod 0.1 0.1 0.5e-3 1e-3] b ib
    near $a -40.0 1e-9
    near $b -40.0 1e-9
    near $ia 1.0 1e-9
    near $ib 1.0 1e-9
}
check intermod_slope_three {
    # products grow 3 dB for each dB of the tones, so the intercept stays put
    lassign [measure::intermod 0.2 0.2 8e-3 8e-3] dbc intercept
    near $dbc [expr {20 * log10(0.04)}] 1e-9
    near $intercept 1.0 1e-9
}
check intermod_zero_product_fails {
    fails {measure::intermod 0.1 0.1 0 1e-3} "*positive*"
}

# median of unequal values in both orders
check median_odd_and_even {
    near [measure::median {30 10 20}] 20 0
    near [measure::median {20 10 30}] 20 0
    near [measure::median {40 10 30 20}] 25 0
    near [measure::median {10 20 30 40}] 25 0
}
check median_garbled_fails {
    fails {measure::median {1 inf 3}} "*no finite number*"
}

# model fit: an ideal square law K/2 (v - VT)^2, cut off below VT
check square_law_recovers_k_and_threshold {
    set voltages {}
    set currents {}
    for {set i 0} {$i <= 200} {incr i} {
        set v [expr {$i * 0.005}]
        lappend voltages $v
        lappend currents [expr {$v > 0.34 ? 1.2e-3 / 2 * ($v - 0.34) ** 2 : 0.0}]
    }
    lassign [fit::square_law $voltages $currents 10e-6 120e-6] k threshold
    near $k 1.2e-3 1e-12
    near $threshold 0.34 1e-9
}
check square_law_empty_window_fails {
    fails {fit::square_law {0.1 0.2 0.3} {1e-9 2e-9 3e-9} 1e-6 1e-5} "*points between*"
}

# product coefficient: slopes -(Keq d + b) at two control differences, where b is a
# core offset that the difference of the two must cancel
check product_coefficient_known {
    set keq 1.8e-3
    set b 4e-7
    set s1 [expr {-($keq * 0.011 + $b)}]
    set s2 [expr {-($keq * 0.211 + $b)}]
    near [fit::product_coefficient $s1 0.011 $s2 0.211] $keq 1e-12
    near [fit::product_coefficient $s2 0.211 $s1 0.011] $keq 1e-12
}
check product_coefficient_wrong_sign_fails {
    fails {fit::product_coefficient 2e-5 0.011 4e-4 0.211} "*wrong sign*"
}
check balanced_difference_splits_the_ends {
    # K(d) = K0 (1 - 0.8 d^2): the secant through 0.013 V and the balanced
    # difference equals the mean of K at 0.013 and 0.226 V
    set first 0.013
    set last 0.226
    set second [fit::balanced_difference $first $last]
    set secant [expr {((1 - 0.8 * $second ** 2) * $second - (1 - 0.8 * $first ** 2) * $first) / ($second - $first)}]
    set mean [expr {1 - 0.8 * ($first ** 2 + $last ** 2) / 2}]
    near $secant $mean 1e-12
    fails {fit::balanced_difference 0.2 0.1} "*first < last*"
}
check control_for_difference_both_orders {
    set rows {{0.0 1.2 1.2} {0.3 1.205 1.195} {0.5 1.215 1.185} {1.0 1.24 1.16} {1.8 1.28 1.12}}
    near [fit::control_for_difference $rows 0.055 0.3 1.3] 0.75 1e-12
    near [fit::control_for_difference [lreverse $rows] 0.055 0.3 1.3] 0.75 1e-12
    fails {fit::control_for_difference $rows 0.5 0.3 1.3} "*never reaches*"
}
check cubic_recovers_terms {
    set xs {}
    set ys {}
    for {set i -25} {$i <= 25} {incr i} {
        set x [expr {$i * 0.01}]
        lappend xs $x
        lappend ys [expr {1e-6 - 3.8e-4 * $x + 2e-6 * $x * $x + 1.1e-4 * $x ** 3}]
    }
    lassign [fit::cubic $xs $ys] a0 a1 a2 a3
    near $a0 1e-6 1e-15
    near $a1 -3.8e-4 1e-14
    near $a2 2e-6 1e-13
    near $a3 1.1e-4 1e-12
}
check slope_at_zero_both_orders {
    near [fit::slope_at_zero {-0.01 -0.005 0.005 0.01} {-3 -1 2 4}] 300.0 1e-9
    near [fit::slope_at_zero {0.01 0.005 -0.005 -0.01} {4 2 -1 -3}] 300.0 1e-9
}

# control table look-up on rows of unequal steps, given in both orders
set rising {{0.0 1.2 1.2} {0.3 1.205 1.195} {0.5 1.215 1.185} {1.0 1.24 1.16} {1.8 1.28 1.12}}
check lookup_unequal_steps_both_orders {
    set falling [lreverse $rising]
    foreach x {0.0 0.15 0.3 0.42 0.75 1.0 1.55 1.8} {
        set a [fit::lookup $rising $x]
        set b [fit::lookup $falling $x]
        near [lindex $a 0] [lindex $b 0] 1e-15
        near [lindex $a 1] [lindex $b 1] 1e-15
    }
    lassign [fit::lookup $falling 0.75] v3 v4
    near [expr {$v3 - $v4}] 0.055 1e-12
    lassign [fit::lookup $rising 0.42] v3 v4
    near $v3 1.211 1e-12
}
check lookup_outside_fails {
    fails {fit::lookup $rising 1.81} "*outside the table*"
}
check lookup_repeated_control_fails {
    fails {fit::lookup {{0 1 1} {0.5 1 1} {0.5 2 2}} 0.2} "*repeats*"
}

# control table from a simulated sweep, and damaged copies of it
check control_table_from_sweep {
    set table [fit::control_table [file join $work control_ascii.raw] 1.8]
    near [llength $table] 19 0
    lassign [fit::lookup $table 0.95] v3 v4
    near $v3 0.475 1e-9
    near $v4 0.2375 1e-9
}
check control_table_truncated_fails {
    set cut [damaged [file join $work control_ascii.raw] [file join $work control_truncated.raw] \
        {string range $text 0 end-40}]
    fails {fit::control_table $cut 1.8} "*truncated*"
}
check control_table_garbled_fails {
    set bad [damaged [file join $work control_ascii.raw] [file join $work control_garbled.raw] {
        set at [string last "e-01" $text]
        string replace $text $at [expr {$at + 3}] "nan"
    }]
    fails {fit::control_table $bad 1.8} "*no number*"
}
check control_table_missing_vector_fails {
    fails {fit::control_table [file join $work control_short.raw] 1.8} "*no vector v(v4)*"
}
check control_table_short_span_fails {
    fails {fit::control_table [file join $work control_ascii.raw] 1.98} "*not 0 to 1.98 V*"
}

# the model in Icarus: known gains from tests/cases/model_known.par and its pin reports
check model_known_gain_in_icarus {
    set binary [file join $work model_check.vvp]
    exec iverilog -g2012 -o $binary [file join $root model vga_model.sv] [file join $root tests model_check.sv] 2>@1
    set output [exec sh -c "cd '$root' && vvp -n '$binary'" 2>@1]
    set passes [regexp -all -line {^ok } $output]
    if {$passes != 9 || [regexp -line {^FAIL.*$} $output line]} {
        error "model_check: $passes of 9 checks passed\n$output"
    }
    foreach pattern {
        {vctrl = 2.0000 V lies outside the supply (0 to 1.8000 V)}
        {vctrl = -0.1000 V lies outside the supply (0 to 1.8000 V)}
        {inp = 1.9500 V lies outside the supply (0 to 1.8000 V)}
    } {
        if {[string first $pattern $output] < 0} {
            error "model_check: no report '$pattern'\n$output"
        }
    }
    if {[regexp -all -line {^ERROR} $output] != 3} {
        error "model_check: expected exactly three reports\n$output"
    }
}

# settling of a control step up and back, time constants unequal
check settle_window_up_and_down {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend times $t
        if {$t < 10e-6} {
            lappend values [expr {0.2 - 0.18 * exp(-$t / 0.1e-6)}]
        } else {
            lappend values [expr {0.02 + 0.18 * exp(-($t - 10e-6) / 0.2e-6)}]
        }
    }
    near [measure::settle_window $times $values 0.01 0.0 9.99e-6] [expr {0.1e-6 * log(0.18 / 0.002)}] 2e-8
    near [measure::settle_window $times $values 0.01 10e-6 20e-6] [expr {0.2e-6 * log(0.18 / 0.0002)}] 2e-8
}
check settle_window_without_points_fails {
    fails {measure::settle_window {0 1e-6 2e-6} {0 1 1} 0.01 0 2e-6} "*3 points*"
}

# gain law: full-control gain and the control for 0 dB
check gain_law_crossing_between_points {
    lassign [gain_law {{0.3 -20} {0.8 -2} {1.0 2} {1.3 4}}] full crossing
    near $full 4 0
    if {$crossing ne "0.900 V"} {
        error "crossing $crossing, want 0.900 V"
    }
}
check gain_law_without_crossing {
    lassign [gain_law {{0.3 -25} {0.8 -6} {1.3 -0.4}}] full crossing
    near $full -0.4 0
    if {![string match none* $crossing]} {
        error "crossing $crossing, want none"
    }
}
check gain_law_without_full_control_fails {
    fails {gain_law {{0.3 -25} {0.8 -6}}} "*no point at vctrl = 1.3 V*"
}

# settling to an absolute tolerance inside a window, edges up and down
check settle_between_two_edges {
    set times {}
    set values {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend times $t
        if {$t < 6e-6} {
            lappend values [expr {0.004 * exp(-$t / 0.5e-6)}]
        } else {
            lappend values [expr {-0.012 * exp(-($t - 6e-6) / 0.25e-6)}]
        }
    }
    # 4 mV exp(-t/tau) = 1 mV at tau ln 4, and 12 mV at tau ln 12
    near [measure::settle_between $times $values 1e-3 0 5.99e-6] [expr {0.5e-6 * log(4)}] 1.1e-8
    near [measure::settle_between $times $values 1e-3 6e-6 12e-6] [expr {0.25e-6 * log(12)}] 1.1e-8
}
check settle_between_quiet_is_zero {
    near [measure::settle_between {0 1 2 3 4 5 6 7 8 9 10} {0 0 0 0 0 0 0 0 0 0 0} 1e-3 0 10] 0 0
}
check settle_between_unsettled_fails {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 1e-7}]
        lappend values [expr {0.01 * cos($i)}]
    }
    fails {measure::settle_between $times $values 1e-3 0 1e-5} "*not settled*"
}
check settle_between_garbled_fails {
    fails {measure::settle_between {0 1 2} {0 nan 0} 1e-3 0 2} "*no finite number*"
}

# a 5 MHz tone whose amplitude moves as exp(-t / 1 us) towards its final value, from start = 1 us
proc tone_with_envelope {envelope} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 1e-8}]
        set x [expr {max($t - 1e-6, 0) / 1e-6}]
        lappend times $t
        lappend values [expr {[apply $envelope $x] * sin(2 * acos(-1) * 5e6 * $t) + 0.01}]
    }
    return [list $times $values]
}
check tone_settle_rising {
    # 1 - exp(-x) reaches -0.5 dB at x = ln(1 / (1 - 10^(-0.5/20))) = 2.884, so the last period
    # outside ends between 2.8 and 3.0 us after start
    lassign [tone_with_envelope {x {expr {1 - exp(-$x)}}}] times values
    set settled [measure::tone_settle $times $values 5e6 1e-6 12e-6 0.5]
    near $settled 2.9e-6 0.11e-6
}
check tone_settle_falling {
    # 1 + exp(-x) comes within 0.5 dB at x = -ln(10^(0.5/20) - 1) = 2.825
    lassign [tone_with_envelope {x {expr {1 + exp(-$x)}}}] times values
    set settled [measure::tone_settle $times $values 5e6 1e-6 12e-6 0.5]
    near $settled 2.9e-6 0.11e-6
}
check tone_settle_unsettled_fails {
    lassign [tone_with_envelope {x {expr {0.1 * $x}}}] times values
    fails {measure::tone_settle $times $values 5e6 1e-6 12e-6 0.5} "*not settled*"
}
check tone_settle_garbled_fails {
    lassign [tone_with_envelope {x {expr {1.0}}}] times values
    lset values 500 nan
    fails {measure::tone_settle $times $values 5e6 1e-6 12e-6 0.5} "*no finite number*"
}

check value_at_between_points {
    near [measure::value_at {0 1 3} {2 4 0} 0.5] 3.0 1e-12
    near [measure::value_at {0 1 3} {2 4 0} 2.5] 1.0 1e-12
    near [measure::value_at {0 1 3} {2 4 0} 3] 0.0 1e-12
    fails {measure::value_at {0 1 3} {2 4 0} 3.5} "*outside the run*"
}

# Linearity from a sine run: y = g(A sin(wt + phase)) through a cubic g, on an
# uneven time grid. The figure must equal linearity_error on the DC grid of the
# same levels, whatever the output's phase and sign.
proc cubic_sine {gain cubic phase} {
    set times {}
    set input {}
    set output {}
    set pi [expr {acos(-1)}]
    set time 0.0
    set index 0
    while {$time <= 2e-6} {
        lappend times $time
        set x [expr {sin(2 * $pi * 2e6 * $time)}]
        set seen [expr {sin(2 * $pi * 2e6 * $time + $phase)}]
        lappend input $x
        lappend output [expr {0.9 + $gain * ($seen - $cubic * $seen ** 3)}]
        set time [expr {$time + ($index % 3 == 0 ? 0.05e-9 : 0.15e-9)}]
        incr index
    }
    return [list $times $input $output]
}
set dc_xs {}
set dc_ys {}
for {set i 0} {$i < 51} {incr i} {
    set x [expr {-1.0 + 2.0 * $i / 50}]
    lappend dc_xs $x
    lappend dc_ys [expr {$x - 0.05 * $x ** 3}]
}
set dc_error [measure::linearity_error $dc_xs $dc_ys]
check sine_linearity_matches_dc_grid {
    # x - c x^3 on the grid: c (1 - q) / (1 - c q) with q = sum x^4 / sum x^2 = 0.62368
    near $dc_error 1.9422 0.001
    lassign [cubic_sine 0.3 0.05 0.0] times input output
    lassign [measure::sine_linearity $times $input $output 2e6 0.5e-6 1.5e-6 51] error amplitude
    near $error $dc_error 0.002
    near $amplitude 1.0 1e-4
}
check sine_linearity_phase_and_sign_free {
    foreach gain {0.3 -0.3} phase {0.6 -1.2} {
        lassign [cubic_sine $gain 0.05 $phase] times input output
        lassign [measure::sine_linearity $times $input $output 2e6 0.5e-6 1.5e-6 51] error
        near $error $dc_error 0.002
    }
}
check sine_linearity_straight_is_zero {
    lassign [cubic_sine -0.3 0.0 0.4] times input output
    near [lindex [measure::sine_linearity $times $input $output 2e6 0.5e-6 1.5e-6 51] 0] 0.0 1e-3
}
check sine_linearity_partial_period_fails {
    lassign [cubic_sine 0.3 0.05 0.0] times input output
    fails {measure::sine_linearity $times $input $output 2e6 0.5e-6 1.4e-6 51} "*not a whole number of periods*"
}
check sine_linearity_garbled_fails {
    lassign [cubic_sine 0.3 0.05 0.0] times input output
    set garbled [lreplace $output 100 100 nan]
    fails {measure::sine_linearity $times $input $garbled 2e6 0.5e-6 1.5e-6 51} "*no finite number*"
    fails {measure::sine_linearity $times [lrange $input 1 end] $output 2e6 0.5e-6 1.5e-6 51} "*as many*"
}

# pin capacitance: 2.5 pF in parallel with 100 kOhm behind 100 Ohm, at 10 MHz
proc rc_pin {capacitance resistance} {
    set omega [expr {2 * acos(-1) * 10e6}]
    # pin voltage from a 1 V source: Zp / (100 + Zp) with Yp = 1/R + j w C
    set yp [list [expr {1.0 / $resistance}] [expr {$omega * $capacitance}]]
    set zp [measure::complex_divide {1.0 0.0} $yp]
    set pin [measure::complex_divide $zp [list [expr {100.0 + [lindex $zp 0]}] [lindex $zp 1]]]
    return $pin
}
check complex_divide_known {
    lassign [measure::complex_divide {1.0 2.0} {3.0 -4.0}] re im
    near $re -0.2 1e-12
    near $im 0.4 1e-12
    fails {measure::complex_divide {1 0} {0 0}} "*zero*"
}
check pin_capacitance_known {
    near [measure::pin_capacitance {1.0 0.0} [rc_pin 2.5e-12 1e5] 100.0 10e6] 2.5 1e-9
    near [measure::pin_capacitance {1.0 0.0} [rc_pin 0.6e-12 1e5] 100.0 10e6] 0.6 1e-9
}
check pin_capacitance_garbled_fails {
    fails {measure::pin_capacitance {1.0 0.0} {nan 0.0} 100.0 10e6} "*no finite number*"
    fails {measure::pin_capacitance {1.0 0.0} {0.5} 100.0 10e6} "*at least 6*"
}

foreach name $misses {
    puts "listed miss: $name"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
