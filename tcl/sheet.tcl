#!/usr/bin/env tclsh
# Datasheet tables from sign-off runs: tclsh tcl/sheet.tcl DATASHEET EXTRACTED_RUN SCHEMATIC_RUN

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl channel.tcl]
package require csv

set corners {tt ss_cold ss_hot ff_cold ff_hot}

proc slurp {path} {
    if {![file readable $path]} {
        error "sheet: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The [[spec]] rows of a configuration and the files it includes, in order
proc spec_rows {path} {
    global root
    set rows {}
    set row {}
    foreach line [split [slurp [file join $root $path]] \n] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows $included]
        } elseif {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
            if {[dict size $row] > 0} {
                lappend rows $row
            }
            set row [expr {$table eq "spec" ? [dict create stretch false] : {}}]
        } elseif {[dict size $row] > 0 && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set row $key [string trim $value {"}]
        }
    }
    if {[dict size $row] > 0} {
        lappend rows $row
    }
    return $rows
}

# Figures of a run's values.csv: row name -> list of {where value}
proc run_values {run} {
    set values [dict create]
    set lines [split [string trim [slurp [file join $run spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "sheet: $run/spec/values.csv has the header [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "sheet: unreadable line in $run/spec/values.csv: $line"
        }
        dict lappend values [lindex $fields 0] [list [lindex $fields 1] [lindex $fields 2]]
    }
    return $values
}

proc number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.0f $value]
    } elseif {$magnitude >= 10} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

# min / typ / max of a row's figures, typ being the tt figures (a range when
# tt has several: both ranges, or both supply ends); a row that did not run at
# tt gives its figures with the place they come from
proc spread {entries} {
    if {[llength $entries] == 0} {
        return ""
    }
    set all {}
    set typical {}
    set places {}
    foreach entry $entries {
        lassign $entry where value
        lappend all $value
        lappend places $where
        if {[lindex [split $where " ,"] 0] eq "tt"} {
            lappend typical $value
        }
    }
    set low [number [tcl::mathfunc::min {*}$all]]
    set high [number [tcl::mathfunc::max {*}$all]]
    if {[llength $typical] == 0} {
        set value [expr {$low eq $high ? $low : "$low to $high"}]
        return "$value ([join $places {; }])"
    }
    set typ [number [tcl::mathfunc::min {*}$typical]]
    set most [number [tcl::mathfunc::max {*}$typical]]
    if {$most ne $typ} {
        append typ " to " $most
    }
    if {[llength $all] == [llength $typical]} {
        return $typ
    }
    return "$low / $typ / $high"
}

proc limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}

proc rows_table {extracted schematic} {
    set measured [run_values $extracted]
    set drawn [run_values $schematic]
    set lines [list \
        "| row | limit | unit | schematic | core extracted | model |" \
        "|---|---|---|---|---|---|"]
    foreach row [spec_rows signoff/vga.toml] {
        set name [dict get $row name]
        set about [dict get $row about]
        if {[dict get $row stretch]} {
            append about " (stretch)"
        }
        set figures [expr {[dict exists $measured $name] ? [dict get $measured $name] : {}}]
        if {[llength $figures] == 0} {
            error "sheet: the run $extracted has no figure of row $name"
        }
        # rows of the model bench are the model's figures
        if {[string match model.* [dict get $row figure]]} {
            set cells [list "" "" [spread $figures]]
        } else {
            set reference [expr {[dict exists $drawn $name] ? [spread [dict get $drawn $name]] : "not run"}]
            set cells [list $reference [spread $figures] ""]
        }
        lappend lines "| $name: $about | [limit $row] | [dict get $row unit] | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Gain at 0.3 and 1.3 V, the control for 0 dB and the model's figures, from the
# model bench's own channel sweep at each corner's supply
proc gain_table {extracted} {
    global corners
    set lines [list \
        "| corner | supply (V) | high range at 0.3 / 1.3 V (dB) | low range at 0.3 / 1.3 V (dB) | vctrl for 0 dB, high range | model at 1.3 V, high / low (dB) |" \
        "|---|---|---|---|---|---|"]
    foreach corner $corners {
        set folder [file join $extracted spec model $corner]
        set parameters [slurp [file join $folder vga_model.par]]
        if {![regexp -line {^vdd\s+(\S+)} $parameters -> supply]} {
            error "sheet: $folder/vga_model.par names no vdd"
        }
        set tables [dict create high {} low {}]
        foreach line [lrange [split [string trim [slurp [file join $folder model_gain.dat]]] \n] 1 end] {
            if {[llength $line] != 5 || [lindex $line 0] ni {high low} || [lindex $line 1] ni {0 1}} {
                error "sheet: unreadable line in $folder/model_gain.dat: $line"
            }
            lassign $line range span control transistor model
            if {$span == 0} {
                dict lappend tables $range [list $control $transistor $model]
            }
        }
        set cells [list $corner $supply]
        foreach range {high low} {
            set rows [lsort -real -index 0 [dict get $tables $range]]
            set first [lindex $rows 0]
            set last [lindex $rows end]
            if {abs([lindex $first 0] - 0.3) > 1e-6 || abs([lindex $last 0] - 1.3) > 1e-6} {
                error "sheet: $folder/model_gain.dat does not run from 0.3 to 1.3 V"
            }
            lappend cells "[format %.2f [lindex $first 1]] / [format %.2f [lindex $last 1]]"
            dict set modelled $range [format %.2f [lindex $last 2]]
            dict set laws $range [gain_law [lmap row $rows {lrange $row 0 1}]]
        }
        lappend cells [lindex [dict get $laws high] 1] "[dict get $modelled high] / [dict get $modelled low]"
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc parameter_table {extracted} {
    global corners
    set keys {keq vteq c3 rm_high rm_low pole_hz input_gain input_corner_hz input_gain_span input_corner_span_hz output_cm}
    set lines [list \
        "| corner | Keq (mA/V2) | VTeq (V) | c3 (1/V2) | R m high / low (Ohm) | pole (MHz) | input coupling (dB, corner MHz) | input coupling, wide span (dB, corner MHz) | output common mode (V) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set path [file join $extracted spec model $corner vga_model.par]
        set text [slurp $path]
        foreach key $keys {
            if {![regexp -line "^$key\\s+(\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                error "sheet: $path has no number for $key"
            }
            set parameter($key) $value
        }
        lappend lines [format "| %s | %.3f | %.3f | %.3f | %.0f / %.0f | %.1f | %.2f, %.2f | %.2f, %.2f | %.3f |" $corner \
            [expr {1000 * $parameter(keq)}] $parameter(vteq) $parameter(c3) \
            $parameter(rm_high) $parameter(rm_low) [expr {$parameter(pole_hz) / 1e6}] \
            [measure::db $parameter(input_gain)] [expr {$parameter(input_corner_hz) / 1e6}] \
            [measure::db $parameter(input_gain_span)] [expr {$parameter(input_corner_span_hz) / 1e6}] \
            $parameter(output_cm)]
    }
    return [join $lines \n]
}

# Replace what lies between the markers of each table in the datasheet
proc fill {path tables} {
    set text [slurp $path]
    dict for {name table} $tables {
        set begin "<!-- table $name, written by tcl/sheet.tcl -->"
        set end "<!-- end of table $name -->"
        set first [string first $begin $text]
        set last [string first $end $text]
        if {$first < 0 || $last < $first} {
            error "sheet: $path has no markers for the table $name"
        }
        set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$table\n[string range $text $last end]"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tcl/sheet.tcl DATASHEET EXTRACTED_RUN SCHEMATIC_RUN"
    exit 2
}
lassign $argv datasheet extracted schematic
if {[catch {
    fill $datasheet [dict create \
        rows [rows_table $extracted $schematic] \
        gain [gain_table $extracted] \
        parameters [parameter_table $extracted]]
} message]} {
    puts stderr $message
    exit 1
}
