#!/usr/bin/env tclsh
# Figures of the benches from their raw files: tclsh tcl/post.tcl BENCH [DIR]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl channel.tcl]

# Span, steps and hold of the gain tables
proc sweep {folder} {
    set tables [sweep_tables $folder]
    foreach range {high low} {
        set table [dict get $tables $range]
        set inside {}
        foreach row $table {
            lassign $row control gain
            if {$control >= 0.3 - 1e-9 && $control <= 1.3 + 1e-9} {
                lappend inside $gain
            }
        }
        if {[llength $inside] < 11} {
            error "post: the $range range has [llength $inside] points from 0.3 to 1.3 V"
        }
        dict set results $range span [measure::span $inside]
        dict set results $range step [measure::min_step $inside]
        dict set results $range table $table
    }
    foreach range {high low} {
        figure span_db [dict get $results $range span]
    }
    foreach range {high low} {
        figure min_step_db [dict get $results $range step]
    }
    # gain held below the control range, against its 0.3 V value
    foreach range {high low} {
        figure hold_db [measure::hold [dict get $results $range table] 0.3]
    }

    # gain below the control range, printed for review only
    foreach range {high low} {
        foreach row [dict get $results $range table] {
            lassign $row control gain
            if {$control < 0.25} {
                figure [format "gain_%s_%.0fmv_db" $range [expr {1000 * $control}]] $gain
            }
        }
        figure gain_${range}_max_db [lindex [dict get $results $range table] end 1]
    }

    # total range: high range, span 0 at full control down to the low range, span 1 at 0.3 V
    lassign [gain_law [dict get $results high table]] top
    figure total_range_db [expr {$top - [span_bottom $folder]}]
}

# Gain in dB of the low range with span at 1 at vctrl = 0.3 V, from sweep_span.raw
proc span_bottom {folder} {
    set plots [rawfile $folder sweep_span.raw]
    if {[llength $plots] != 2} {
        error "sweep: $folder/sweep_span.raw holds [llength $plots] plots, not ac and op"
    }
    lassign $plots ac op
    ac_pair sweep $folder/sweep_span.raw $ac $op
    set supply [lindex [raw::vector $op v(vdd)] 0]
    set control [lindex [raw::vector $op v(vctrl)] 0]
    if {[lindex [raw::vector $op v(range)] 0] > $supply / 2 || [lindex [raw::vector $op v(span)] 0] < $supply / 2
        || abs($control - 0.3) > 0.025} {
        error "sweep: sweep_span.raw was not run in the low range with span at 1 at vctrl = 0.3 V"
    }
    set gain [measure::db [lindex [gains $ac] 0]]
    figure gain_span_low_300mv_db $gain
    return $gain
}

proc linearity {folder} {
    set plot [lindex [rawfile $folder linearity.raw] 0]
    set input [difference [raw::vector $plot v(v1)] [raw::vector $plot v(v2)]]
    set output [difference [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]
    figure error_pct [measure::linearity_error $input $output]
    figure full_scale_mv [expr {1000 * [tcl::mathfunc::max {*}[raw::magnitude $output]]}]

    # span at 1: 2 MHz sine, the last two periods of the run, on the DC sweep's 51 levels
    set plot [lindex [rawfile $folder linearity_span.raw] 0]
    set times [raw::vector $plot time]
    span_levels $plot {{0 1} {6e-6 1}}
    set input [difference [raw::vector $plot v(inp)] [raw::vector $plot v(inn)]]
    set output [difference [raw::vector $plot v(wide_p)] [raw::vector $plot v(wide_n)]]
    lassign [measure::sine_linearity $times $input $output 2e6 6e-6 7e-6 51] error amplitude
    figure span_error_pct $error
    figure span_input_v $amplitude
    figure span_full_scale_mv [expr {1000 * [measure::amplitude $times $output 2e6 6e-6 7e-6]}]
}

# The span pin's level in an operating-point plot: 0 or 1
proc span_level {plot file} {
    if {![string match -nocase "*operating*" [dict get $plot plotname]]} {
        error "$file holds [dict get $plot plotname] where an operating point belongs"
    }
    set level [lindex [raw::vector $plot v(span)] 0]
    set supply [lindex [raw::vector $plot v(vdd)] 0]
    return [expr {$level > $supply / 2 ? 1 : 0}]
}

# V1 - V2 over inp - inn at frequency, straight between the sweep's points
proc gate_share {plot frequency} {
    set freqs [raw::real [raw::vector $plot frequency]]
    set gates [raw::magnitude [difference [raw::vector $plot v(xdut.v1)] [raw::vector $plot v(xdut.v2)]]]
    set input [raw::magnitude [difference [raw::vector $plot v(inp)] [raw::vector $plot v(inn)]]]
    set shares {}
    foreach a $gates b $input {
        lappend shares [expr {$a / $b}]
    }
    return [measure::value_at $freqs $shares $frequency]
}

# ac.raw holds the AC plot with span at 0; ac_span.raw the operating points with span
# at 0 and at 1 and the AC plot with span at 1
proc ac {folder} {
    set spanPlots [rawfile $folder ac_span.raw]
    if {[llength $spanPlots] != 3} {
        error "ac: $folder/ac_span.raw holds [llength $spanPlots] plots, not two op and one ac"
    }
    lassign $spanPlots low high wide
    if {[span_level $low ac_span.raw] != 0 || [span_level $high ac_span.raw] != 1} {
        error "ac: $folder/ac_span.raw does not hold runs with span at 0 and then at 1"
    }
    set plots [list [lindex [rawfile $folder ac.raw] 0] $wide]
    foreach plot $plots suffix {"" _span} {
        set freqs [raw::real [raw::vector $plot frequency]]
        set gains [gains $plot]
        figure bw${suffix}_mhz [expr {[measure::bandwidth $freqs $gains] / 1e6}]
        figure peak_gain${suffix}_db [measure::db [tcl::mathfunc::max {*}$gains]]
        figure gate_share${suffix} [gate_share $plot 10e6]
    }
}

# -3 dB bandwidth of V3 - V4 against vctrl, one plot per control level
proc control_bandwidth {folder} {
    set plots [rawfile $folder control_bandwidth.raw]
    if {[llength $plots] != 2} {
        error "control_bandwidth: $folder/control_bandwidth.raw holds [llength $plots] plots, not 2"
    }
    foreach plot $plots {
        set freqs [raw::real [raw::vector $plot frequency]]
        set control [raw::magnitude [difference [raw::vector $plot v(xdut.v3)] [raw::vector $plot v(xdut.v4)]]]
        set input [raw::magnitude [raw::vector $plot v(vctrl)]]
        set gains {}
        foreach a $control b $input {
            lappend gains [expr {$a / $b}]
        }
        figure bw_mhz [expr {[measure::bandwidth $freqs $gains] / 1e6}]
        figure dc_gain [lindex $gains 0]
    }
}

# Tone amplitude in two windows of one transient run
proc tone_windows {folder file frequency first second} {
    set plot [lindex [rawfile $folder $file] 0]
    set times [raw::vector $plot time]
    set output [difference [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]
    set a [measure::amplitude $times $output $frequency {*}$first]
    set b [measure::amplitude $times $output $frequency {*}$second]
    return [list $a $b]
}

# high range from 1.5 to 2.9 us, low range from 4.5 to 5.9 us
proc tone {folder} {
    lassign [tone_windows $folder tone.raw 5e6 {1.5e-6 2.9e-6} {4.5e-6 5.9e-6}] high low
    figure step_db [expr {[measure::db $high] - [measure::db $low]}]
    figure high_mv [expr {1000 * $high}]
    figure low_mv [expr {1000 * $low}]
}

# after the calibration that the release of rst_n starts: high range from 25.6 to 27.0 us, low
# range from 27.8 to 29.2 us; after the one that the rising enable starts: high range from 58.6
# to 60.0 us, low range from 60.6 to 62.0 us
proc calrun {folder} {
    lassign [tone_windows $folder calrun.raw 5e6 {25.6e-6 27.0e-6} {27.8e-6 29.2e-6}] high low
    figure step_db [expr {[measure::db $high] - [measure::db $low]}]
    lassign [tone_windows $folder calrun.raw 5e6 {58.6e-6 60.0e-6} {60.6e-6 62.0e-6}] high low
    figure wake_step_db [expr {[measure::db $high] - [measure::db $low]}]
}

# the cells form, a release of rst_n alone: high range from 26.2 to 27.6 us, low range from
# 29.4 to 30.8 us
proc calrun_cells {folder} {
    lassign [tone_windows $folder calrun.raw 5e6 {26.2e-6 27.6e-6} {29.4e-6 30.8e-6}] high low
    figure step_db [expr {[measure::db $high] - [measure::db $low]}]
}

# control held at 0.3 V until 2 us and at 1.3 V from 20 us; the start window
# begins 0.4 us after the short is released at 1 us
proc ramp {folder} {
    lassign [tone_windows $folder ramp.raw 5e6 {1.4e-6 2.0e-6} {20.4e-6 21.8e-6}] start end
    figure span_db [expr {[measure::db $end] - [measure::db $start]}]
    figure start_mv [expr {1000 * $start}]
    figure end_mv [expr {1000 * $end}]
}

# The span pin must read low or high at the given times: {time level} pairs
proc span_levels {plot checks} {
    set times [raw::vector $plot time]
    set span [raw::vector $plot v(span)]
    set supply [tcl::mathfunc::max {*}$span]
    foreach check $checks {
        lassign $check time level
        set value [measure::value_at $times $span $time]
        if {($value > $supply / 2) != $level} {
            error "[dict get $plot plotname]: the span pin reads $value V at $time s, not level $level"
        }
    }
}

# quiet run: span up at 0.2 us and down at 6 us; tone run: span 0 from 1.0 to
# 2.4 us and 1 from 4.0 to 5.4 us
proc span {folder} {
    set plots [rawfile $folder span.raw]
    if {[llength $plots] != 2} {
        error "span: $folder/span.raw holds [llength $plots] plots, not a quiet and a tone run"
    }
    lassign $plots quiet tone
    span_levels $quiet {{1.9e-6 0} {4.8e-6 1} {13.5e-6 0}}
    span_levels $tone {{3.4e-6 0} {5e-6 1}}

    set times [raw::vector $tone time]
    set output [difference [raw::vector $tone v(voutp)] [raw::vector $tone v(voutn)]]
    set wide [measure::amplitude $times $output 5e6 5.0e-6 6.4e-6]
    set narrow [measure::amplitude $times $output 5e6 2.0e-6 3.4e-6]
    figure step_db [expr {[measure::db $narrow] - [measure::db $wide]}]
    figure span0_mv [expr {1000 * $narrow}]
    figure span1_mv [expr {1000 * $wide}]

    set times [raw::vector $quiet time]
    set output [difference [raw::vector $quiet v(voutp)] [raw::vector $quiet v(voutn)]]
    foreach {start stop} {2e-6 7.8e-6 7.8e-6 13.6e-6} {
        figure settle_us [expr {1e6 * [measure::settle_between $times $output 1e-3 $start $stop]}]
    }
    # output offsets before each change and at the end, for review
    foreach name {offset_span0_mv offset_span1_mv} time {2e-6 7.8e-6} {
        figure $name [expr {1000 * [measure::value_at $times $output $time]}]
    }
    figure offset_end_mv [expr {1000 * [lindex $output end]}]
}

# settling of the output and V3/V4 common modes, from the later of the
# supply ramp and iref: 1.1 us on time, 5.1 us late
proc startup {folder} {
    foreach file {startup.raw startup_late.raw} arrival {1.1e-6 5.1e-6} {
        set plot [lindex [rawfile $folder $file] 0]
        set times [raw::vector $plot time]
        set output [average [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]
        set control [average [raw::vector $plot v(xdut.v3)] [raw::vector $plot v(xdut.v4)]]
        set worst [measure::worst [list \
            [measure::settle $times $output 0.02 $arrival] \
            [measure::settle $times $control 0.02 $arrival]] max]
        figure settle_us [expr {$worst * 1e6}]
    }
}

# enable rises at 0.5 us: the later of the output common mode within 20 mV and
# the tone's gain within 0.5 dB of their values at the end of the run
proc wake {folder} {
    set plot [lindex [rawfile $folder wake.raw] 0]
    set times [raw::vector $plot time]
    set output [difference [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]
    set common [average [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]
    set rise 0.5e-6
    set gain_settle [measure::tone_settle $times $output 5e6 $rise [lindex $times end] 0.5]
    set common_settle [measure::settle $times $common 0.02 $rise]
    figure settle_us [expr {1e6 * max($gain_settle, $common_settle)}]
    figure gain_settle_us [expr {1e6 * $gain_settle}]
    figure cm_settle_us [expr {1e6 * $common_settle}]
    figure final_cm_mv [expr {1000 * [lindex $common end]}]
}

post_bench post {sweep linearity ac control_bandwidth tone ramp startup calrun calrun_cells span wake} $argv
