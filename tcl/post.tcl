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
}

proc linearity {folder} {
    set plot [lindex [rawfile $folder linearity.raw] 0]
    set input [difference [raw::vector $plot v(v1)] [raw::vector $plot v(v2)]]
    set output [difference [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]
    figure error_pct [measure::linearity_error $input $output]
    figure full_scale_mv [expr {1000 * [tcl::mathfunc::max {*}[raw::magnitude $output]]}]
}

proc ac {folder} {
    set plot [lindex [rawfile $folder ac.raw] 0]
    set freqs [raw::real [raw::vector $plot frequency]]
    set gains [gains $plot]
    figure bw_mhz [expr {[measure::bandwidth $freqs $gains] / 1e6}]
    figure peak_gain_db [measure::db [tcl::mathfunc::max {*}$gains]]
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

# after the calibration: high range from 16.2 to 17.6 us, low range from 19.4 to 20.8 us
proc calrun {folder} {
    lassign [tone_windows $folder calrun.raw 5e6 {16.2e-6 17.6e-6} {19.4e-6 20.8e-6}] high low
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

post_bench post {sweep linearity ac control_bandwidth tone ramp startup calrun} $argv
