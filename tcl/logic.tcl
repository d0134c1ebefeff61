#!/usr/bin/env tclsh
# Logic bench: the calibration sequencer's testbench in Icarus, around the real-number model

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {[llength $argv] > 0} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# The model goes first, so the sequencer takes its time unit.
set binary [file join $folder cal_seq_tb.vvp]
set sources [lmap path {model/vga_model.sv rtl/vga_cal_seq.sv tests/cal_seq_tb.sv} {file join $root $path}]
if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}

# run from the root, where the testbench finds its parameter file
set log [file join $folder cal_seq_tb.log]
set status [catch {exec sh -c "cd '$root' && vvp -n '$binary'" > $log 2>@1} message]
set channel [open $log]
set text [read $channel]
close $channel
if {$status} {
    fail "vvp: $message (see $log)"
}

set figures {}
set reports 0
foreach line [split $text \n] {
    if {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> name value]} {
        if {[dict exists $figures $name]} {
            fail "the testbench printed $name twice (see $log)"
        }
        dict set figures $name $value
    } elseif {[regexp {^(FAIL|ERROR)} $line]} {
        puts stderr $line
        if {[string match ERROR* $line]} {
            incr reports
        }
    } elseif {$line ne "" && ![regexp {^case |\$finish called at} $line]} {
        fail "unread line from vvp: $line (see $log)"
    }
}
foreach name {failures unknown_outputs} {
    if {![dict exists $figures $name]} {
        fail "the testbench printed no $name (see $log)"
    }
}

# A pin report of the model counts as a failure too.
puts "failures = [expr {[dict get $figures failures] + $reports}]"
puts "unknown_outputs = [dict get $figures unknown_outputs]"
