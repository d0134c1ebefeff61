# Multiplier core: four composite cells as eight half-cell tiles, 1 2 3 4 over 4 3 2 1

# device sizes (finger width and length; every device has four active fingers a half cell)
set fingers 4
set mn1_w 15
set mn1_l 1
set mp1_w 10
set mp1_l 1
set mn2_w 10
set mn2_l 0.5
set mb_w 8
set mb_l 1

set out_gds [file join [pwd] build gds vga_core.gds]

# geometry helpers, every coordinate on the 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    set xl [expr {min($x1, $x2)}]
    set xh [expr {max($x1, $x2)}]
    set yl [expr {min($y1, $y2)}]
    set yh [expr {max($y1, $y2)}]
    box [um $xl] [um $yl] [um $xh] [um $yh]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack centred on (x, y) from metal `low` up to metal `high` (1 to 4)
proc stack {x y low high} {
    set pad {0 0.18 0.19 0.21}
    set cut {0 0.13 0.14 0.16}
    for {set level $low} {$level <= $high} {incr level} {
        set half 0
        if {$level > $low} { set half [lindex $pad [expr {$level - 1}]] }
        if {$level < $high} { set half [expr {max($half, [lindex $pad $level])}] }
        square m$level $x $y $half
    }
    for {set level $low} {$level < $high} {incr level} {
        square via$level $x $y [lindex $cut $level]
    }
}

# device frame: v runs from the device centre toward its gate pads
proc frame {kind w l} {
    set pitch [expr {$l + 0.29}]
    if {$kind eq "p"} {
        return [dict create pitch $pitch off 0.18 pad_lo 0.205 pad_hi 0.435]
    }
    return [dict create pitch $pitch off 0.155 pad_lo 0.16 pad_hi 0.39]
}

# half width of a generated device's guard ring
proc ring_half {l nf} {
    return [expr {$nf / 2.0 * ($l + 0.29) + 0.655}]
}

# One device row of nf = fingers + 2, the two end fingers being dummies tied to the source.
# Sources and the guard ring (body tie) are joined, gates share a bar on the pad side, drains
# share a metal2 bar at height y_drain. Returns the bars in tile coordinates.
# A dummy row (nf given) has every strip and gate on the ring's net, with optional via1 taps
# on every strip at y_drain.
proc device {name model kind w l cx cy dir y_drain {nf 0}} {
    global fingers
    set dummy [expr {$nf > 0}]
    set cx [on_grid $cx]
    set cy [on_grid $cy]
    if {!$dummy} { set nf [expr {$fingers + 2}] }
    set f [frame $kind $w $l]
    set pitch [dict get $f pitch]
    if {$dir > 0} { set pads {topc 1 botc 0} } else { set pads {topc 0 botc 1} }

    box [um $cx] [um $cy] [um $cx] [um $cy]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 {*}$pads
    select cell $name
    set bounds [box values]
    set x0 [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 400.0}]
    set y0 [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 400.0}]
    move e [um [expr {$cx - $x0}]]
    move n [um [expr {$cy - $y0}]]
    select clear

    set top [expr {$w / 2.0 - [dict get $f off]}]
    set bottom [expr {-$w / 2.0 - [dict get $f off]}]
    set pad_lo [expr {$top + [dict get $f pad_lo]}]
    set pad_hi [expr {$top + [dict get $f pad_hi]}]
    set pad_half [expr {($l - 0.04) / 2.0}]
    set strip0 [expr {-$nf / 2.0 * $pitch}]
    set ys [list]
    foreach v [list $top $bottom $pad_lo $pad_hi [expr {$bottom - 0.40}] [expr {$bottom - 0.17}] \
                   [expr {$bottom - 0.39}]] {
        lappend ys [expr {$cy + $dir * $v}]
    }
    lassign $ys y_top y_bottom y_pad_lo y_pad_hi y_bar_lo y_bar_hi y_ring

    # dummy gates to their outer strips
    foreach side {-1 1} {
        set strip [expr {$cx + $side * -$strip0}]
        set pad [expr {$cx + $side * ($nf - 1) / 2.0 * $pitch}]
        rect m1 [expr {$strip - 0.115}] $y_pad_lo [expr {$pad - $side * $pad_half}] $y_pad_hi
        rect m1 [expr {$strip - 0.115}] [expr {$y_top - $dir * 0.1}] [expr {$strip + 0.115}] $y_pad_hi
    }

    # gate bar
    set first [expr {$dummy ? 0.5 : 1.5}]
    set gate_left [expr {$cx + ($strip0 + $first * $pitch) - $pad_half}]
    set gate_right [expr {$cx - ($strip0 + $first * $pitch) + $pad_half}]
    rect m1 $gate_left $y_pad_lo $gate_right $y_pad_hi

    # source bar, source strips to the bar and to the guard ring
    rect m1 [expr {$cx + $strip0 - 0.115}] $y_bar_lo [expr {$cx - $strip0 + 0.115}] $y_bar_hi
    for {set i 0} {$i <= $nf} {incr i} {
        if {!$dummy && $i % 2 == 0 && $i != 0 && $i != $nf} { continue }
        set x [expr {$cx + $strip0 + $i * $pitch}]
        rect m1 [expr {$x - 0.115}] $y_bar_lo [expr {$x + 0.115}] [expr {$y_bottom + $dir * 0.1}]
        rect li [expr {$x - 0.085}] [expr {$y_ring - $dir * 0.05}] [expr {$x + 0.085}] [expr {$y_bottom + $dir * 0.1}]
    }

    if {$dummy} {
        if {$y_drain ne ""} {
            for {set i 0} {$i <= $nf} {incr i} {
                stack [expr {$cx + $strip0 + $i * $pitch}] $y_drain 1 2
            }
        }
        return [dict create gate [list $gate_left $gate_right $y_pad_lo $y_pad_hi] \
                    source [list [expr {$cx + $strip0 - 0.115}] [expr {$cx - $strip0 + 0.115}] $y_bar_lo $y_bar_hi]]
    }

    # drain bar
    set drains [list]
    for {set i 2} {$i < $nf} {incr i 2} {
        set x [expr {$cx + $strip0 + $i * $pitch}]
        lappend drains $x
        stack $x $y_drain 1 2
    }
    rect m2 [expr {[lindex $drains 0] - 0.18}] [expr {$y_drain - 0.18}] \
        [expr {[lindex $drains end] + 0.18}] [expr {$y_drain + 0.18}]

    return [dict create gate [list $gate_left $gate_right $y_pad_lo $y_pad_hi] \
                source [list [expr {$cx + $strip0 - 0.115}] [expr {$cx - $strip0 + 0.115}] $y_bar_lo $y_bar_hi] \
                drain [list [expr {[lindex $drains 0] - 0.18}] [expr {[lindex $drains end] + 0.18}] $y_drain]]
}

# tile plan (row 0 tile; y = 0 is the array's centre line, the pockets face it)
set pocket_margin 0.2
set half_strip 0.7
set ring_mn1 [ring_half $mn1_l [expr {$fingers + 2}]]
set ring_mn2 [ring_half $mn2_l [expr {$fingers + 2}]]
set ring_mp1 [ring_half $mp1_l [expr {$fingers + 2}]]
set ring_mb [ring_half $mb_l [expr {$fingers + 2}]]
set gap 0.85
set x_a [expr {$gap / 2 + $ring_mp1 + 0.18}]
set x_b [expr {$x_a + $ring_mp1 + 0.18 + $gap + $ring_mb + 0.125}]
set tile_w [expr {$x_b + $ring_mb + 0.125 + $gap / 2}]

set pocket_a [list [expr {$x_a - $ring_mn1 - $pocket_margin}] [expr {$x_a + $ring_mn1 + $pocket_margin}]]
set pocket_b [list [expr {$x_b - $ring_mn2 - $pocket_margin}] [expr {$x_b + $ring_mn2 + $pocket_margin}]]
if {[lindex $pocket_b 0] - [lindex $pocket_a 1] < 1.5 || \
        $tile_w + [lindex $pocket_a 0] - [lindex $pocket_b 1] < 1.5} {
    error "p-well pockets leave no room for the n-well strips between them"
}

set h_mn1 [expr {$mn1_w / 2.0 + 0.715}]
set h_mn2 [expr {$mn2_w / 2.0 + 0.715}]
set h_mp1 [expr {$mp1_w / 2.0 + 0.74}]
set h_mb [expr {$mb_w / 2.0 + 0.715}]
set y_mn1 [expr {$half_strip + $pocket_margin + $h_mn1}]
set y_mn2 [expr {$half_strip + $pocket_margin + $h_mn2}]
set pocket_top_a [expr {$half_strip + 2 * ($h_mn1 + $pocket_margin)}]
set pocket_top_b [expr {$half_strip + 2 * ($h_mn2 + $pocket_margin)}]
set dnwell_top [expr {max($pocket_top_a, $pocket_top_b) + 1.03}]
set nwell_top [expr {$dnwell_top + 0.4}]
set y_mb [expr {$nwell_top + 0.3 + $h_mb}]
set y_mp1 [expr {$dnwell_top + 4.5 + 0.18 + $h_mp1}]
set tile_top [expr {max($y_mp1 + $h_mp1 + 0.18, $y_mb + $h_mb + 0.125)}]

# drain rows: vdd across the pockets, D low in MP1, Y low in MB
set y_vdd [expr {$half_strip + $pocket_margin + 0.17 + 0.70 + ($mn2_w / 2.0)}]
set y_d [expr {$y_mp1 - $mp1_w / 2.0 + 0.5}]
set y_y [expr {$y_mb - 0.3}]

# half cell
load vga_core_half -silent
set mn1 [device mn1 nfet_01v8_lvt n $mn1_w $mn1_l $x_a $y_mn1 -1 $y_vdd]
set mn2 [device mn2 nfet_01v8_lvt n $mn2_w $mn2_l $x_b $y_mn2 -1 $y_vdd]
set mp1 [device mp1 pfet_01v8_lvt p $mp1_w $mp1_l $x_a $y_mp1 1 $y_d]
set mb [device mb nfet_01v8 n $mb_w $mb_l $x_b $y_mb 1 $y_y]

# vdd and nb rows run through every tile
rect m2 0 [expr {$y_vdd - 0.18}] $tile_w [expr {$y_vdd + 0.18}]
lassign [dict get $mb gate] gl gr glo ghi
set y_nb [expr {$glo + 0.18}]
stack $x_b $y_nb 1 2
rect m2 0 $glo $tile_w [expr {$glo + 0.36}]

# X: MN1 source to MP1 source
set x_strap [list [expr {$x_a - 0.4}] [expr {$x_a + 2.0}]]
rect m1 [lindex $x_strap 0] [lindex [dict get $mn1 source] 3] [lindex $x_strap 1] [lindex [dict get $mp1 source] 3]

# Y: MP1 gate, MB drain and MN2 source on one metal3 line
set x_y [expr {$x_b + 2.5}]
lassign [dict get $mp1 gate] gl gr glo ghi
set y_gate_p [expr {$glo + 0.18}]
stack [expr {$x_a + 1.0}] $y_gate_p 1 2
rect m2 [expr {$x_a + 1.0}] $glo $x_y [expr {$glo + 0.36}]
stack $x_y $y_gate_p 2 3
lassign [dict get $mb drain] dl dr dy
rect m2 $dl [expr {$dy - 0.18}] [expr {$x_y + 0.19}] [expr {$dy + 0.18}]
stack $x_y $dy 2 3
lassign [dict get $mn2 source] sl sr slo shi
set y_source_b [expr {min($slo, $shi) + 0.18}]
stack $x_y $y_source_b 1 3
rect m3 [expr {$x_y - 0.15}] $y_source_b [expr {$x_y + 0.15}] $y_gate_p

# vss: MB's dummy ties up to the rail along the tile's outer edge
set rail [list [expr {$tile_top - 0.2}] [expr {$tile_top + 0.4}]]
foreach side {-1 1} {
    set outer [expr {$x_b + $side * ($ring_mb - 0.54)}]
    set inner [expr {$x_b + $side * ($ring_mb - 1.325)}]
    rect m1 $outer [lindex [dict get $mb gate] 2] $inner [lindex $rail 0]
}
rect m1 0 [lindex $rail 0] $tile_w [lindex $rail 1]

select top cell
set tile_box [box values]

# the array
load vga_core -silent
set columns 4
set tiles {}
foreach row {0 1} sign {1 -1} {
    for {set col 0} {$col < $columns} {incr col} {
        set x [expr {round($col * $tile_w * 200) + [lindex $tile_box 0]}]
        if {$row == 0} {
            set cell [expr {$col + 1}]
            set y [lindex $tile_box 1]
            set flip {}
        } else {
            set cell [expr {$columns - $col}]
            set y [expr {-[lindex $tile_box 3]}]
            set flip v
        }
        box ${x}i ${y}i ${x}i ${y}i
        getcell vga_core_half {*}$flip
        lappend tiles [list $sign [expr {$col * $tile_w}] $cell]
    }
}
set array_w [expr {$columns * $tile_w}]

# dummies: at each end of every band a two-finger copy of the neighbour a tile would have
# there, then one long row above and below the array
set x_dummy_mn2 [expr {[lindex $pocket_b 1] - $tile_w - $pocket_margin - [ring_half $mn2_l 2]}]
set x_dummy_mb [expr {$x_b - $tile_w + $ring_mb - [ring_half $mb_l 2]}]
set x_dummy_mn1 [expr {$array_w + [lindex $pocket_a 0] + $pocket_margin + [ring_half $mn1_l 2]}]
set x_dummy_mp1 [expr {$array_w + $x_a - $ring_mp1 + [ring_half $mp1_l 2]}]
set dummy_pocket_left [expr {$x_dummy_mn2 - [ring_half $mn2_l 2] - $pocket_margin}]
set dummy_pocket_right [expr {$x_dummy_mn1 + [ring_half $mn1_l 2] + $pocket_margin}]
foreach sign {1 -1} name {top bottom} {
    set y_rail [expr {$sign * [lindex $rail 0]}]
    device dummy_mn2_$name nfet_01v8_lvt n $mn2_w $mn2_l $x_dummy_mn2 [expr {$sign * $y_mn2}] [expr {-$sign}] [expr {$sign * $y_vdd}] 2
    device dummy_mn1_$name nfet_01v8_lvt n $mn1_w $mn1_l $x_dummy_mn1 [expr {$sign * $y_mn1}] [expr {-$sign}] [expr {$sign * $y_vdd}] 2
    foreach {dummy model kind w l x} [list mb nfet_01v8 n $mb_w $mb_l $x_dummy_mb mp1 pfet_01v8_lvt p $mp1_w $mp1_l $x_dummy_mp1] {
        set bars [device dummy_${dummy}_$name $model $kind $w $l $x [expr {$sign * ($dummy eq "mb" ? $y_mb : $y_mp1)}] $sign "" 2]
        rect m1 [expr {$x - 0.4}] [lindex [dict get $bars gate] 2] [expr {$x + 0.4}] $y_rail
    }
}
set left_edge [expr {min($x_dummy_mb - [ring_half $mb_l 2] - 0.125, $dummy_pocket_left - 1.43)}]
set right_edge [expr {max($x_dummy_mp1 + [ring_half $mp1_l 2] + 0.18, $dummy_pocket_right + 1.43)}]

set row_w 2
set row_pitch [expr {$mb_l + 0.29}]
set row_fingers [expr {int(($right_edge - $left_edge - 1.31) / $row_pitch)}]
set y_row [expr {$tile_top + 0.3 + $row_w / 2.0 + 0.715}]
foreach sign {1 -1} name {top bottom} {
    set bars [device dummy_row_$name nfet_01v8 n $row_w $mb_l [expr {($left_edge + $right_edge) / 2.0}] \
                  [expr {$sign * $y_row}] $sign "" $row_fingers]
    lappend vss_rows [list [expr {$sign * [lindex $rail 0]}] [lindex [dict get $bars source] 3]]
}
set dummy_top [expr {$y_row + $row_w / 2.0 + 0.715}]

# wells: one deep n-well, an n-well ring and strips, a p-well pocket for each MN1 and MN2
set left [expr {$dummy_pocket_left - 1.03}]
set right [expr {$dummy_pocket_right + 1.03}]
rect dnwell $left [expr {-$dnwell_top}] $right $dnwell_top
rect nwell [expr {$left - 0.4}] [expr {-$nwell_top}] [expr {$right + 0.4}] $nwell_top
foreach tile $tiles {
    lassign $tile sign x cell
    rect pwell [expr {$x + [lindex $pocket_a 0]}] [expr {$sign * $half_strip}] \
        [expr {$x + [lindex $pocket_a 1]}] [expr {$sign * $pocket_top_a}]
    rect pwell [expr {$x + [lindex $pocket_b 0]}] [expr {$sign * $half_strip}] \
        [expr {$x + [lindex $pocket_b 1]}] [expr {$sign * $pocket_top_b}]
}
foreach sign {1 -1} {
    rect pwell $dummy_pocket_left [expr {$sign * $half_strip}] [expr {[lindex $pocket_b 1] - $tile_w}] [expr {$sign * $pocket_top_b}]
    rect pwell [expr {$array_w + [lindex $pocket_a 0]}] [expr {$sign * $half_strip}] $dummy_pocket_right [expr {$sign * $pocket_top_a}]
}

# n-taps of the deep n-well, tied to vdd where they cross the vdd rows
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    tap_contacts nsc $x1 $y1 $x2 $y2
}

# contacts 0.12 inside the tap, li 0.08 past the contacts along the line
proc tap_contacts {contact x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    } else {
        rect li [expr {$x1 + 0.12}] [expr {$y1 + 0.04}] [expr {$x2 - 0.12}] [expr {$y2 - 0.04}]
    }
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
set ring_x1 [on_grid [expr {$dummy_pocket_left - 0.715}]]
set ring_x2 [on_grid [expr {$dummy_pocket_right + 0.715}]]
set ring_y [expr {$pocket_top_a + 0.715}]
set strips [list $ring_x1 $ring_x2]
for {set col -1} {$col < $columns} {incr col} {
    set x [expr {$col * $tile_w}]
    if {$col >= 0} {
        lappend strips [on_grid [expr {$x + ([lindex $pocket_a 1] + [lindex $pocket_b 0]) / 2.0}]]
    }
    lappend strips [on_grid [expr {$x + ([lindex $pocket_b 1] + $tile_w + [lindex $pocket_a 0]) / 2.0}]]
}
foreach y [list [expr {-$ring_y}] 0 $ring_y] {
    ntap [expr {$ring_x1 - 0.205}] [expr {$y - 0.205}] [expr {$ring_x2 + 0.205}] [expr {$y + 0.205}]
}
foreach x $strips {
    ntap [expr {$x - 0.205}] [expr {-$ring_y - 0.205}] [expr {$x + 0.205}] [expr {$ring_y + 0.205}]
    foreach y [list [expr {-$y_vdd}] $y_vdd] {
        square mcon $x $y 0.085
        stack $x $y 1 2
    }
}

# tracks: inputs next to the centre line, then the X and Y joins of the two halves
# Swapping v1 with v2 and outa with outb maps cell 1 onto 3 and 2 onto 4, so every track
# must see the same neighbours as its image. vss shields part the input pair from the
# control pair and the inputs from the joins, and the joins run 1 2 4 3 so that X1 and X3,
# and X2 and X4, sit alike.
set track [dict create v1 1.4 v2 0.7 v3 -0.7 v4 -1.4 \
               x1 2.9 x2 3.7 x4 4.5 x3 5.3 y1 -2.9 y2 -3.7 y4 -4.5 y3 -5.3]
set shields {6.1 2.1 0 -2.1 -6.1}
set gate_net {1 v1 2 v1 3 v2 4 v2}
set source_net {1 v3 2 v4 3 v3 4 v4}
set drain_net {1 outa 2 outb 3 outb 4 outa}
set y_gate [expr {max([lindex [dict get $mn1 gate] 2], [lindex [dict get $mn1 gate] 3]) - 0.18}]
set y_strap [expr {[lindex [dict get $mn1 source] 2] + 1.0}]
set y_out [dict create outa [expr {$tile_top - 4.0}] outb [expr {$tile_top - 3.0}]]

# outa and outb each have a vss line between them and the vdd or nb line
set x_vdd [on_grid [expr {$left_edge - 0.8}]]
set x_outa [expr {$x_vdd - 1.6}]
set x_label [expr {$x_outa - 0.4}]
set x_nb [on_grid [expr {$right_edge + 0.8}]]
set x_outb [expr {$x_nb + 1.6}]
set x_guards [list [expr {$x_vdd - 0.8}] [expr {$x_nb + 0.8}]]

proc drop {x y_from low net} {
    global track spans
    set y_to [dict get $track $net]
    stack $x $y_from $low 3
    rect m3 [expr {$x - 0.15}] $y_from [expr {$x + 0.15}] $y_to
    # a drop shorter than its pads is widened to the metal3 minimum area
    if {abs($y_to - $y_from) < 0.4} {
        set y_mid [expr {($y_from + $y_to) / 2.0}]
        rect m3 [expr {$x - 0.21}] [expr {$y_mid - 0.3}] [expr {$x + 0.21}] [expr {$y_mid + 0.3}]
    }
    stack $x $y_to 3 4
    dict lappend spans $net $x
}

set spans [dict create]
foreach tile $tiles {
    lassign $tile sign x cell
    set near [expr {$sign > 0 ? 0 : 1}]
    drop [expr {$x + $x_a - 2.0 + $near}] [expr {$sign * $y_gate}] 1 [dict get $gate_net $cell]
    drop [expr {$x + $x_b - 1.2 + 0.8 * $near}] [expr {$sign * $y_gate}] 1 [dict get $source_net $cell]
    drop [expr {$x + $x_a + 0.5 + 0.8 * $near}] [expr {$sign * $y_strap}] 1 x$cell
    drop [expr {$x + $x_b + 0.5 + $near}] [expr {$sign * $y_source_b}] 1 y$cell

    set net [dict get $drain_net $cell]
    set y_trunk [dict get $y_out $net]
    if {$sign < 0} { set y_trunk [expr {-[dict get $y_out [expr {$net eq "outa" ? "outb" : "outa"}]]}] }
    stack [expr {$x + $x_a}] [expr {$sign * $y_d}] 2 3
    rect m3 [expr {$x + $x_a - 0.15}] [expr {$sign * $y_d}] [expr {$x + $x_a + 0.15}] $y_trunk
    stack [expr {$x + $x_a}] $y_trunk 3 4
}
# every join runs the full width, so X and Y load all four cells alike
set xs [lsort -real [concat {*}[dict values $spans]]]
# The inputs run on past outb as far as they start before outa, so both outputs cross them.
foreach net [dict keys $spans] {
    set y [dict get $track $net]
    if {[string match v* $net]} {
        rect m4 $x_label [expr {$y - 0.15}] [expr {$x_outb + 0.4}] [expr {$y + 0.15}]
    } else {
        rect m4 [lindex $xs 0] [expr {$y - 0.15}] [lindex $xs end] [expr {$y + 0.15}]
    }
}

# outputs as a matched pair: trunks swap order between the rows, outa turns left, outb right
foreach y [list [dict get $y_out outa] [dict get $y_out outb] [expr {-[dict get $y_out outa]}] [expr {-[dict get $y_out outb]}]] {
    rect m4 $x_outa [expr {$y - 0.2}] $x_outb [expr {$y + 0.2}]
}
set outa_top [dict get $y_out outa]
set outa_bottom [expr {-[dict get $y_out outb]}]
set outb_top [dict get $y_out outb]
set outb_bottom [expr {-[dict get $y_out outa]}]
foreach {x y1 y2} [list $x_outa $outa_bottom $outa_top $x_outb $outb_bottom $outb_top] {
    stack $x $y1 3 4
    stack $x $y2 3 4
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# vdd rows to the left edge, nb rows to the right edge
foreach y [list [expr {-$y_vdd}] $y_vdd] {
    rect m2 $x_vdd [expr {$y - 0.18}] $right_edge [expr {$y + 0.18}]
    stack $x_vdd $y 2 3
}
# the vdd line runs as far as the nb line, so outa and outb see the same neighbours
rect m3 [expr {$x_vdd - 0.15}] [expr {-$y_nb}] [expr {$x_vdd + 0.15}] $y_nb
foreach y [list [expr {-$y_nb}] $y_nb] {
    rect m2 $array_w [expr {$y - 0.18}] $x_nb [expr {$y + 0.18}]
    stack $x_nb $y 2 3
}
rect m3 [expr {$x_nb - 0.15}] [expr {-$y_nb}] [expr {$x_nb + 0.15}] $y_nb

# vss ring: p-tap, joined to the rails along the tiles' outer edges
set ring_left [expr {$x_outa - 1.2}]
set ring_right [expr {$x_outb + 1.2}]
set ring_top [expr {$dummy_top + 0.6}]
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    tap_contacts psc $x1 $y1 $x2 $y2
}
foreach y [list [expr {-$ring_top}] $ring_top] {
    ptap [expr {$ring_left - 0.205}] [expr {$y - 0.205}] [expr {$ring_right + 0.205}] [expr {$y + 0.205}]
    rect mcon [expr {$ring_left + 0.2}] [expr {$y - 0.085}] [expr {$ring_right - 0.2}] [expr {$y + 0.085}]
    rect m1 $ring_left [expr {$y - 0.3}] $ring_right [expr {$y + 0.3}]
}
foreach row $vss_rows {
    rect m1 $ring_left [lindex $row 0] $ring_right [lindex $row 1]
}
foreach x [list $ring_left $ring_right] {
    ptap [expr {$x - 0.205}] [expr {-$ring_top - 0.205}] [expr {$x + 0.205}] [expr {$ring_top + 0.205}]
    rect mcon [expr {$x - 0.085}] [expr {-$ring_top + 0.2}] [expr {$x + 0.085}] [expr {$ring_top - 0.2}]
    rect m1 [expr {$x - 0.3}] [expr {-$ring_top}] [expr {$x + 0.3}] $ring_top
}

# vss shields across the tracks and beside the output lines, tied to the ring at both ends
foreach y $shields {
    rect m4 $ring_left [expr {$y - 0.15}] $ring_right [expr {$y + 0.15}]
    foreach x [list $ring_left $ring_right] {
        stack $x $y 1 4
        square m3 $x $y 0.25
    }
}
foreach x $x_guards {
    rect m3 [expr {$x - 0.15}] [expr {-$ring_top}] [expr {$x + 0.15}] $ring_top
    foreach y [list [expr {-$ring_top}] $ring_top] {
        stack $x $y 1 3
    }
}

# ports
proc pin {name layer x y} {
    square $layer $x $y 0.15
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
    port make
}
foreach net {v1 v2 v3 v4} {
    pin $net m4 [expr {$x_label + 0.2}] [dict get $track $net]
}
pin outa m3 $x_outa 0
pin outb m3 $x_outb 0
pin nb m3 $x_nb 0
pin vdd m3 $x_vdd 0
pin vss m1 $ring_left 0

select top cell
set bounds [box values]
puts [format "vga_core: %.2f x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
          [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
