#!/usr/bin/env tclsh
# Flow bench: the calibration sequencer through the stock OpenROAD flow, judged from the routed result

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# tools
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
if {![file readable [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME holds no flow Makefile"
}

# work folder, emptied first
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize [file join $::env(SIGNOFF_DIR) flow]]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir [file join $work home]

# The flow and its tools keep their settings in HOME, so they get one inside the work folder.
set ::env(HOME) [file join $work home]
set log [file join $work flow.log]
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work SEQ_ROOT=$root NUM_CORES=2 finish drc]
if {[catch {exec sh -c "cd '$work' && [join $make] > '$log' 2>&1"} message]} {
    exec tail -30 $log >@ stderr
    fail "the flow stopped: $message (see $log)"
}
set results [file join $work results sky130hd vga_cal_seq base]
set reports [file join $work reports sky130hd vga_cal_seq base]
foreach name {6_final.odb 6_final.gds 1_2_yosys.v} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# committed SPICE and gate netlist against fresh copies from this synthesis
proc same_as_committed {generator name} {
    global root work results
    set fresh [file join $work $name]
    if {[catch {exec tclsh [file join $root circuits $generator] [file join $results 1_2_yosys.v] $fresh} message]} {
        fail "$generator: $message"
    }
    set committed [file join $root circuits $name]
    if {![file readable $committed]} {
        fail "cannot read $committed"
    }
    set channel [open $committed]
    set old [read $channel]
    close $channel
    set channel [open $fresh]
    set new [read $channel]
    close $channel
    if {$old ne $new} {
        fail "circuits/$name differs from the netlist of this synthesis (make seq-spice)"
    }
}
same_as_committed vga_cal_seq_spice.tcl vga_cal_seq.spice
same_as_committed vga_cal_seq_gates.tcl vga_cal_seq_gates.v

# violations left by the router, and those of the platform's KLayout rules on the final GDS
set drc [file join $reports 5_route_drc.rpt]
if {![file exists $drc]} {
    fail "the router wrote no $drc"
}
set channel [open $drc]
set route_violations [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
set drc [file join $reports 6_drc.lyrdb]
if {![file exists $drc]} {
    fail "KLayout wrote no $drc"
}
set channel [open $drc]
set text [read $channel]
close $channel
if {![regexp {<report-database>} $text]} {
    fail "$drc is no KLayout report"
}
set layout_violations [regexp -all {<item>} $text]

# slack at each corner alone, with the parasitics of the routed wires
set script [file join $work slack.tcl]
set channel [open $script w]
puts $channel [string map [list @RESULTS@ $results @RULES@ [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules] \
    @SDC@ [file join $root flow constraint.sdc]] {
set corner $::env(SEQ_CORNER)
read_db @RESULTS@/6_final.odb
read_liberty $::env(SEQ_LIBERTY)
set ::clock_tree_built 1
source @SDC@
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
extract_parasitics -ext_model_file @RULES@
puts "slack $corner setup [expr {1e9 * [sta::worst_slack_cmd max]}]"
puts "slack $corner hold [expr {1e9 * [sta::worst_slack_cmd min]}]"
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {![regexp {fill|tap|decap} [$master getName]]} {
        incr cells
        set area [expr {$area + 1e-6 * [$master getWidth] * [$master getHeight]}]
    }
}
puts "cells $corner $cells $area"
exit
}]
close $channel
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set figures {}
foreach corner {slow fast} file {sky130_fd_sc_hd__ss_n40C_1v60.lib sky130_fd_sc_hd__ff_n40C_1v95.lib} {
    set ::env(SEQ_CORNER) $corner
    set ::env(SEQ_LIBERTY) [file join $liberty $file]
    set log [file join $work slack_$corner.log]
    if {[catch {exec sh -c "cd '$work' && openroad -no_init -exit '$script' > '$log' 2>&1"} message]} {
        fail "timing at $corner: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach check {setup hold} {
        if {![regexp "slack $corner $check (\\S+)" $text -> value] || ![string is double -strict $value]} {
            fail "no $check slack at $corner (see $log)"
        }
        dict set figures $corner $check $value
    }
    if {![regexp "cells $corner (\\d+) (\\S+)" $text -> cells area]} {
        fail "no cell count at $corner (see $log)"
    }
}

puts "violations = [expr {$route_violations + $layout_violations}]"
puts "route_violations = $route_violations"
puts "layout_violations = $layout_violations"
foreach corner {slow fast} {
    puts [format "setup_slack_ns = %.4f" [dict get $figures $corner setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures $corner hold]]
}
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
