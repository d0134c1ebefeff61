#!/usr/bin/env tclsh
# Data for the datasheet plots: tclsh tcl/plotdata.tcl gain|frequency|linearity|model|calibration OUT RUN...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl channel.tcl]

# The corner of a run folder, without the conditions that --at adds (tt_vdd_1.62 is tt)
proc corner {folder} {
    regsub {_(vdd|temp)_.*$} [file tail $folder] {} name
    return $name
}

# Which netlist of the core a run simulated, from the header of its cells.spice
proc origin {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        error "plotdata: $folder holds no cells.spice, so the origin of its netlist is unknown"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\* vga_core, extracted by Magic$} $text]} {
        return "extracted core"
    }
    if {[regexp -line {^\.subckt vga_core } $text]} {
        return "schematic core"
    }
    error "plotdata: $path names no vga_core, so the origin of its netlist is unknown"
}

# Corner, supply and temperature of a deck's run, from the title line of its run.sp
proc conditions {folder} {
    set path [file join $folder run.sp]
    if {![file readable $path]} {
        error "plotdata: $folder holds no run.sp"
    }
    set channel [open $path r]
    set title [gets $channel]
    close $channel
    if {![regexp {^\* run at [^,]+, (\S+) V, (\S+) C} $title -> supply temperature]} {
        error "plotdata: $path has a title line without supply and temperature: $title"
    }
    return "[corner $folder], $supply V, $temperature C"
}

# The folder given to --out, from a run folder OUT/spec/BENCH/CORNER, or
# the folder itself when it lies elsewhere
proc run_name {folder} {
    global root
    set out [file normalize $folder]
    if {[file tail [file dirname [file dirname $out]]] eq "spec"} {
        set out [file dirname [file dirname [file dirname $out]]]
    }
    if {[string first $root/ $out] == 0} {
        set out [string range $out [string length $root/] end]
    }
    return $out
}

# The commit the plots were drawn at, marked when the sources differ from it
proc revision {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "plotdata: git cannot name the commit: $commit"
    }
    set changed [exec git -C $root status --porcelain -- circuits benches layout signoff tcl]
    if {$changed ne ""} {
        append commit " with local edits"
    }
    return $commit
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Settings that the gnuplot script loads: the corners, their legend titles and the run
proc write_settings {out kind bench folders labels} {
    set origins {}
    foreach folder $folders {
        lappend origins [origin $folder]
    }
    set origins [lsort -unique $origins]
    if {[llength $origins] != 1} {
        error "plotdata: the $kind runs mix netlists: [join $origins {, }]"
    }
    set runs [lsort -unique [lmap folder $folders {run_name $folder}]]
    set parents [lsort -unique [lmap run $runs {file dirname $run}]]
    if {[llength $runs] > 1 && [llength $parents] == 1} {
        set runs $parents
    }
    set run "$bench bench, run [join $runs {, }] at [revision], [lindex $origins 0]"

    set channel [open [file join $out $kind.gp] w]
    puts $channel "corners = [quote [join [lmap folder $folders {corner $folder}] { }]]"
    puts $channel "array labels\[[llength $labels]\]"
    set index 1
    foreach label $labels {
        puts $channel "labels\[$index\] = [quote $label]"
        incr index
    }
    puts $channel "run = [quote $run]"
    close $channel
}

# Gain at 5 MHz against control, each range, from pairs of op and ac plots
proc gain {out folders} {
    foreach folder $folders {
        set tables [sweep_tables $folder]
        foreach range {high low} {
            set rows [dict get $tables $range]
            if {[llength $rows] < 2} {
                error "plotdata: $folder/sweep.raw holds [llength $rows] points of the $range range"
            }
            write_table [file join $out gain_[corner $folder]_$range.dat] "vctrl_v gain_db" \
                [lmap row $rows {format "%.3f %.4f" {*}$row}]
        }
        lappend labels [conditions $folder]
    }
    write_settings $out gain sweep $folders $labels
}

# Frequency response, with the -3 dB bandwidth of each corner in its legend title
proc frequency {out folders} {
    foreach folder $folders {
        set plot [lindex [raw::read [file join $folder ac.raw]] 0]
        set freqs [raw::real [raw::vector $plot frequency]]
        set magnitudes [gains $plot]
        set rows {}
        foreach f $freqs magnitude $magnitudes {
            lappend rows [format "%.6g %.4f" $f [measure::db $magnitude]]
        }
        write_table [file join $out frequency_[corner $folder].dat] "frequency_hz gain_db" $rows
        set bandwidth [expr {[measure::bandwidth $freqs $magnitudes] / 1e6}]
        lappend labels [format "%s, %.1f MHz" [conditions $folder] $bandwidth]
    }
    write_settings $out frequency ac $folders $labels
}

# Deviation of the output from its best-fit line over V1 - V2, in percent of full
# scale as measure::linearity_error takes it
proc linearity {out folders} {
    foreach folder $folders {
        set plot [lindex [raw::read [file join $folder linearity.raw]] 0]
        set input [difference [raw::vector $plot v(v1)] [raw::vector $plot v(v2)]]
        set output [difference [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]
        lassign [measure::linfit $input $output] slope intercept
        set fits [lmap x $input {expr {$slope * $x + $intercept}}]
        set scale [expr {([tcl::mathfunc::max {*}$fits] - [tcl::mathfunc::min {*}$fits]) / 2.0}]
        set rows {}
        foreach x $input y $output fit $fits {
            lappend rows [format "%.3f %.4f" [expr {1000 * $x}] [expr {100 * ($y - $fit) / $scale}]]
        }
        write_table [file join $out linearity_[corner $folder].dat] "v1_minus_v2_mv error_pct" $rows
        lappend labels [format "%s, %.2f %%" [conditions $folder] [measure::linearity_error $input $output]]
    }
    write_settings $out linearity linearity $folders $labels
}

# model_gain.dat of the model bench: a header line, then range span vctrl
# gain_transistor_db gain_model_db. The four curves are the three gain steps, the
# middle step twice (low range with span at 0, high range with span at 1).
proc model {out folders} {
    if {[llength $folders] != 1} {
        error "plotdata: the model plot takes one run folder, not [llength $folders]"
    }
    set folder [lindex $folders 0]
    set path [file join $folder model_gain.dat]
    if {![file readable $path]} {
        error "plotdata: $folder holds no model_gain.dat"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set header [regexp -all -inline {\S+} [string trimleft [lindex $lines 0] "# "]]
    if {$header ne {range span vctrl gain_transistor_db gain_model_db}} {
        error "plotdata: $path begins with '[lindex $lines 0]', not the header range span vctrl gain_transistor_db gain_model_db"
    }
    set tables [dict create high_0 {} low_0 {} high_1 {} low_1 {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields range span control transistor model
        if {[llength $fields] != 5 || $range ni {high low} || $span ni {0 1}
            || [catch {measure::CheckNumbers row [list $control $transistor $model]}]} {
            error "plotdata: $path line $number is not a row of range, span, vctrl and two gains: $line"
        }
        dict lappend tables ${range}_$span [list $control $transistor $model]
    }

    set worst 0.0
    dict for {curve rows} $tables {
        set rows [lsort -real -index 0 $rows]
        if {[llength $rows] < 2} {
            error "plotdata: $path holds [llength $rows] rows of the curve $curve"
        }
        set table {}
        foreach row $rows {
            lassign $row control transistor model
            set departure [expr {$model - $transistor}]
            set worst [expr {max($worst, abs($departure))}]
            lappend table [format "%.4f %.4f %.4f %.4f" $control $transistor $model $departure]
        }
        write_table [file join $out model_$curve.dat] "vctrl_v gain_transistor_db gain_model_db error_db" $table
    }
    write_settings $out model model $folders [list [format "%s, worst %.2f dB" [corner $folder] $worst]]
}

# A calibration of the whole IP from the calrun bench: the phases and the output offset
# up to the end of the calibration, one row each 20 ns
proc calibration {out folders} {
    if {[llength $folders] != 1} {
        error "plotdata: the calibration plot takes one run folder, not [llength $folders]"
    }
    set folder [lindex $folders 0]
    set plot [lindex [rawfile $folder calrun.raw] 0]
    set times [raw::real [raw::vector $plot time]]
    set offsets [difference [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]
    set phases {}
    foreach name {v(xdut.short) v(xdut.track) v(done)} {
        lappend phases [raw::real [raw::vector $plot $name]]
    }
    set rows {}
    set next 0.0
    foreach time $times offset $offsets short [lindex $phases 0] track [lindex $phases 1] done [lindex $phases 2] {
        if {$time > 25e-6} {
            break
        }
        if {$time < $next} {
            continue
        }
        set next [expr {$time + 20e-9}]
        lappend rows [format "%.4f %.4f %.3f %.3f %.3f" [expr {1e6 * $time}] [expr {1000 * $offset}] \
            $short $track $done]
    }
    if {[llength $rows] < 100} {
        error "plotdata: $folder/calrun.raw holds [llength $rows] points before 25 us"
    }
    write_table [file join $out calibration.dat] "time_us offset_mv short_v track_v done_v" $rows
    write_settings $out calibration calrun $folders [list [conditions $folder]]
}

lassign $argv kind out
set folders [lrange $argv 2 end]
if {[catch {
    if {$kind ni {gain frequency linearity model calibration}} {
        error "plotdata: no plot named '$kind' (gain, frequency, linearity, model or calibration)"
    }
    if {[llength $folders] == 0} {
        error "plotdata: no run folder given for the $kind plot"
    }
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "plotdata: no run folder $folder"
        }
    }
    file mkdir $out
    $kind $out $folders
} message]} {
    puts stderr $message
    exit 1
}
