# Raw-file helpers shared by the channel benches' scripts

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl raw.tcl]
source [file join $root tcl measure.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc rawfile {folder name} {
    return [raw::read [file join $folder $name]]
}

# Differential voltage of two vectors, real or complex
proc difference {plus minus} {
    set result {}
    foreach a $plus b $minus {
        if {[llength $a] == 2} {
            lappend result [list [expr {[lindex $a 0] - [lindex $b 0]}] \
                [expr {[lindex $a 1] - [lindex $b 1]}]]
        } else {
            lappend result [expr {$a - $b}]
        }
    }
    return $result
}

proc average {plus minus} {
    set result {}
    foreach a $plus b $minus {
        lappend result [expr {($a + $b) / 2.0}]
    }
    return $result
}

# |voutp - voutn| / |inp - inn| at every point of an AC plot
proc gains {plot} {
    set out [raw::magnitude [difference [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]]
    set in [raw::magnitude [difference [raw::vector $plot v(inp)] [raw::vector $plot v(inn)]]]
    set result {}
    foreach a $out b $in {
        lappend result [expr {$a / $b}]
    }
    return $result
}

# An ac plot followed by the operating point that its run kept
proc ac_pair {bench file ac op} {
    if {![string match -nocase "*ac analysis*" [dict get $ac plotname]]
        || ![string match -nocase "*operating*" [dict get $op plotname]]} {
        error "$bench: $file pairs [dict get $ac plotname] with [dict get $op plotname]"
    }
}

# Gain in dB against control for each range, from the sweep bench's pairs of
# AC plots and the operating points that the AC runs kept: a dict of high and
# low, rows of {control gain} in control order
proc sweep_tables {folder} {
    set plots [rawfile $folder sweep.raw]
    if {[llength $plots] % 2 != 0 || [llength $plots] == 0} {
        error "sweep: $folder/sweep.raw holds [llength $plots] plots, not pairs of ac and op"
    }
    set tables [dict create high {} low {}]
    foreach {ac op} $plots {
        ac_pair sweep $folder/sweep.raw $ac $op
        # the pin sits a few mV under the set point, so it is put on the
        # deck's 50 mV grid
        set control [expr {round(20.0 * [lindex [raw::vector $op v(vctrl)] 0]) / 20.0}]
        set level [lindex [raw::vector $op v(range)] 0]
        set supply [lindex [raw::vector $op v(vdd)] 0]
        set range [expr {$level > $supply / 2 ? "high" : "low"}]
        dict lappend tables $range [list $control [measure::db [lindex [gains $ac] 0]]]
    }
    dict for {range rows} $tables {
        dict set tables $range [lsort -real -index 0 $rows]
    }
    return $tables
}

# Gain at full control, and the control at which the gain crosses 0 dB,
# straight between the grid points
proc gain_law {rows} {
    set full {}
    set crossing "none up to 1.3 V"
    set previous {}
    foreach row $rows {
        lassign $row control gain
        if {abs($control - 1.3) < 1e-6} {
            set full $gain
        }
        if {$previous ne "" && $control >= 0.3 - 1e-6 && $control <= 1.3 + 1e-6
            && [lindex $previous 1] < 0 && $gain >= 0 && [string match none* $crossing]} {
            lassign $previous before below
            set crossing [format "%.3f V" [expr {$before + ($control - $before) * (-$below) / ($gain - $below)}]]
        }
        set previous $row
    }
    if {$full eq ""} {
        error "gain law: the sweep has no point at vctrl = 1.3 V"
    }
    return [list $full $crossing]
}

# Run one bench's figures, BENCH [DIR], from the run folder that signoff names
# when no folder is given; any error ends the script with a non-zero exit
proc post_bench {script benches arguments} {
    lassign $arguments bench folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            puts stderr "$script: no folder given and SIGNOFF_DIR is not set"
            exit 2
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {$bench ni $benches} {
        puts stderr "$script: no bench named $bench"
        exit 1
    }
    if {[catch {$bench $folder} message]} {
        puts stderr $message
        exit 1
    }
}
