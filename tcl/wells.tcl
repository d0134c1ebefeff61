#!/usr/bin/env tclsh
# Bandwidth cost of the pocket junctions that Magic extracts only as area capacitance: tclsh tcl/wells.tcl RUNDIR

set root [file dirname [file dirname [file normalize [info script]]]]

# pocket areas of one cell, both halves, from the drawn GDS (deep n-well less n-well)
set pocket_um2 [dict create x 318.0 y 152.6]

# Kit zero-bias figures at tt: pw2dn is 0.3824 fF/um2 scaled by 0.75058 in its model card,
# Magic's extraction gives 0.120 fF/um2, and the stand-in pw2nd diode has 1.35 fF/um2.
# The pw2dn model itself is not used, because its few pOhm of series resistance inject
# false current into the operating point.
set kit_ff_um2 [expr {0.3824 * 0.75058}]
set extracted_ff_um2 0.120
set standin_ff_um2 1.35

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/wells.tcl RUNDIR (a folder of the ac bench run by signoff sim)"
    exit 2
}
set base [file normalize [lindex $argv 0]]
foreach name {run.sp cells.spice ac.raw} {
    if {![file exists [file join $base $name]]} {
        puts stderr "wells: $base has no $name"
        exit 1
    }
}

# copy of the run with the missing junction capacitance at X and Y of every cell
set copy "${base}_wells"
file delete -force $copy
file copy $base $copy
file delete [file join $copy ac.raw]

set handle [open [file join $copy cells.spice]]
set lines [split [read $handle] "\n"]
close $handle

set added {}
foreach cell {1 2 3 4} {
    foreach node {x y} {
        set area [expr {[dict get $pocket_um2 $node] * ($kit_ff_um2 - $extracted_ff_um2) / $standin_ff_um2}]
        lappend added [format "Xwell%s%d x%d_%s vdd sky130_fd_pr__diode_pw2nd_05v5 area=%.2f perim=0 rs_int=0" \
            $node $cell $cell $node $area]
    }
}

set inside 0
set done 0
set result {}
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+vga_core\s} $line]} {
        set inside 1
    }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        lappend result {*}$added
        set inside 0
        set done 1
    }
    lappend result $line
}
if {!$done} {
    puts stderr "wells: no vga_core subcircuit in [file join $copy cells.spice]"
    exit 1
}
foreach cell {1 2 3 4} {
    if {![regexp "\\sx${cell}_x\\s" [join $result "\n"]] || ![regexp "\\sx${cell}_y\\s" [join $result "\n"]]} {
        puts stderr "wells: the extracted core has no nodes x${cell}_x and x${cell}_y"
        exit 1
    }
}
set handle [open [file join $copy cells.spice] w]
puts $handle [join $result "\n"]
close $handle

if {[catch {exec sh -c "cd '$copy' && ngspice -b run.sp > run.log 2>&1"} message]} {
    puts stderr "wells: ngspice failed in $copy: $message"
    exit 1
}
if {![file exists [file join $copy ac.raw]]} {
    puts stderr "wells: ngspice wrote no ac.raw in $copy"
    exit 1
}

# both runs through the bench's own post-processing
proc bandwidth {folder} {
    global root
    set text [exec tclsh [file join $root tcl post.tcl] ac $folder]
    if {![regexp {bw_mhz = (\S+)} $text -> value]} {
        error "wells: no bw_mhz from $folder"
    }
    return $value
}
set extracted [bandwidth $base]
set with_kit [bandwidth $copy]
puts [format "bw_extracted_mhz = %.4g" $extracted]
puts [format "bw_with_kit_junctions_mhz = %.4g" $with_kit]
puts [format "bw_difference_mhz = %.4g" [expr {$extracted - $with_kit}]]
