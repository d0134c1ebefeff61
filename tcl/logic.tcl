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

# The sequencer instantiates the kit's clock-gating cell, which comes from the kit's own
# Verilog models, functional and without delays.
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
foreach name {primitives.v sky130_fd_sc_hd.v} {
    if {![file readable [file join $cells $name]]} {
        fail "cannot read the kit's cell models [file join $cells $name]"
    }
}

# The model goes first and the kit's models set their own time unit, which the sequencer takes.
set binary [file join $folder cal_seq_tb.vvp]
set sources [list [file join $root model vga_model.sv] [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]
lappend sources [file join $root rtl vga_cal_seq.sv] [file join $root tests cal_seq_tb.sv]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $binary {*}$sources 2>@1} message]} {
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
