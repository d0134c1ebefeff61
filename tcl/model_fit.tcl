# Fitting of the real-number model's parameters from block runs

namespace eval fit {}

proc fit::CheckNumbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "fit: $what needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value
            || [string match -nocase *inf* $value]} {
            error "fit: $what holds a value that is no finite number: $value"
        }
    }
}

# Rows {x y ...} sorted by x, in either order on entry; x must not repeat
proc fit::sorted_table {rows} {
    if {[llength $rows] < 2} {
        error "fit: a table needs at least two rows, got [llength $rows]"
    }
    set width [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $width || $width < 2} {
            error "fit: table row '$row' does not have $width columns"
        }
        fit::CheckNumbers "table row" $row $width
    }
    set table [lsort -real -index 0 $rows]
    for {set index 1} {$index < [llength $table]} {incr index} {
        if {[lindex $table $index 0] == [lindex $table $index-1 0]} {
            error "fit: table repeats x = [lindex $table $index 0]"
        }
    }
    return $table
}

# Linear interpolation in a table of {x y ...} rows, all columns after x.
# Fails outside the table rather than extrapolating.
proc fit::lookup {rows x} {
    fit::CheckNumbers "lookup point" [list $x]
    set table [fit::sorted_table $rows]
    set low [lindex $table 0 0]
    set high [lindex $table end 0]
    if {$x < $low - 1e-12 || $x > $high + 1e-12} {
        error "fit: lookup at $x lies outside the table ($low to $high)"
    }
    for {set index 1} {$index < [llength $table]} {incr index} {
        set x1 [lindex $table $index 0]
        if {$x <= $x1 || $index == [llength $table] - 1} {
            set before [lindex $table $index-1]
            set after [lindex $table $index]
            set x0 [lindex $before 0]
            set share [expr {($x - $x0) / double($x1 - $x0)}]
            set result {}
            foreach y0 [lrange $before 1 end] y1 [lrange $after 1 end] {
                lappend result [expr {$y0 + $share * ($y1 - $y0)}]
            }
            return $result
        }
    }
}

# Square law I = K/2 (v - VT)^2: the straight line through sqrt(I) over the
# points whose current lies within [low, high]. Returns {K VT}.
proc fit::square_law {voltages currents low high} {
    fit::CheckNumbers "square_law voltage" $voltages 2
    fit::CheckNumbers "square_law current" $currents 2
    if {[llength $voltages] != [llength $currents]} {
        error "fit: square_law needs as many voltages as currents"
    }
    set xs {}
    set ys {}
    foreach v $voltages i $currents {
        if {$i >= $low && $i <= $high} {
            lappend xs $v
            lappend ys [expr {sqrt($i)}]
        }
    }
    if {[llength $xs] < 3} {
        error "fit: square_law has [llength $xs] points between $low and $high A"
    }
    lassign [measure::linfit $xs $ys] slope intercept
    if {$slope <= 0} {
        error "fit: square_law found a falling sqrt(I) line"
    }
    return [list [expr {2.0 * $slope ** 2}] [expr {-$intercept / $slope}]]
}

# Least squares of y = a1 x + a2 x^2 + a3 x^3 + a0. Returns {a0 a1 a2 a3}.
proc fit::cubic {xs ys} {
    fit::CheckNumbers "cubic x" $xs 5
    fit::CheckNumbers "cubic y" $ys 5
    if {[llength $xs] != [llength $ys]} {
        error "fit: cubic needs as many x as y values"
    }
    # normal equations in x scaled to the span, solved by elimination
    set scale [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
    if {$scale == 0} {
        error "fit: cubic needs distinct x values"
    }
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set m($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        set powers [list 1.0 $u [expr {$u * $u}] [expr {$u ** 3}]]
        for {set row 0} {$row < 4} {incr row} {
            for {set column 0} {$column < 4} {incr column} {
                set m($row,$column) [expr {$m($row,$column) + [lindex $powers $row] * [lindex $powers $column]}]
            }
            set m($row,4) [expr {$m($row,4) + [lindex $powers $row] * $y}]
        }
    }
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        if {abs($m($pivot,$pivot)) < 1e-300} {
            error "fit: cubic is singular"
        }
        for {set row [expr {$pivot + 1}]} {$row < 4} {incr row} {
            set factor [expr {$m($row,$pivot) / $m($pivot,$pivot)}]
            for {set column $pivot} {$column < 5} {incr column} {
                set m($row,$column) [expr {$m($row,$column) - $factor * $m($pivot,$column)}]
            }
        }
    }
    for {set row 3} {$row >= 0} {incr row -1} {
        set sum $m($row,4)
        for {set column [expr {$row + 1}]} {$column < 4} {incr column} {
            set sum [expr {$sum - $m($row,$column) * $a($column)}]
        }
        set a($row) [expr {$sum / $m($row,$row)}]
    }
    return [list $a(0) [expr {$a(1) / $scale}] [expr {$a(2) / $scale ** 2}] [expr {$a(3) / $scale ** 3}]]
}

# Product coefficient from the slopes d(Ia - Ib)/d(V1 - V2) at two control
# values, with the cell law's sign: Ia - Ib = -Keq (V1 - V2)(V3 - V4)
proc fit::product_coefficient {slope1 difference1 slope2 difference2} {
    fit::CheckNumbers "product_coefficient" [list $slope1 $difference1 $slope2 $difference2]
    if {abs($difference2 - $difference1) < 1e-6} {
        error "fit: product_coefficient needs two distinct V3 - V4 values"
    }
    set keq [expr {-($slope2 - $slope1) / ($difference2 - $difference1)}]
    if {$keq <= 0} {
        error "fit: the core's product has the wrong sign for its cell law (Keq = $keq)"
    }
    return $keq
}

# Slope of y against x at x = 0 from the points nearest zero on each side
proc fit::slope_at_zero {xs ys} {
    fit::CheckNumbers "slope_at_zero x" $xs 2
    fit::CheckNumbers "slope_at_zero y" $ys 2
    set below ""
    set above ""
    foreach x $xs y $ys {
        if {$x < 0 && ($below eq "" || $x > [lindex $below 0])} {
            set below [list $x $y]
        }
        if {$x > 0 && ($above eq "" || $x < [lindex $above 0])} {
            set above [list $x $y]
        }
    }
    if {$below eq "" || $above eq ""} {
        error "fit: slope_at_zero needs points on both sides of zero"
    }
    return [expr {([lindex $above 1] - [lindex $below 1]) / ([lindex $above 0] - [lindex $below 0])}]
}

# Lower -3 dB frequency of a band-pass magnitude response, relative to its
# peak, interpolated on a log frequency axis
proc fit::lower_edge {freqs magnitudes} {
    fit::CheckNumbers "lower_edge frequency" $freqs 2
    fit::CheckNumbers "lower_edge magnitude" $magnitudes 2
    set peak [tcl::mathfunc::max {*}$magnitudes]
    set top [lsearch -exact -real $magnitudes $peak]
    set level [expr {$peak / sqrt(2.0)}]
    for {set index $top} {$index > 0} {incr index -1} {
        set here [lindex $magnitudes $index-1]
        if {$here <= $level} {
            set after [lindex $magnitudes $index]
            set f0 [expr {log10([lindex $freqs $index])}]
            set f1 [expr {log10([lindex $freqs $index-1])}]
            set share [expr {($after - $level) / ($after - $here)}]
            return [expr {10.0 ** ($f0 + $share * ($f1 - $f0))}]
        }
    }
    error "fit: lower_edge found no -3 dB point below the peak (sweep starts at [lindex $freqs 0])"
}

# Control table {vctrl V3 V4} from the raw file of a vctrl sweep from 0 to vdd
proc fit::control_table {path vdd} {
    set plots [raw::read $path]
    if {[llength $plots] != 1} {
        error "fit: $path holds [llength $plots] plots, one control sweep expected"
    }
    set plot [lindex $plots 0]
    set rows {}
    foreach control [raw::vector $plot v(vctrl)] v3 [raw::vector $plot v(v3)] v4 [raw::vector $plot v(v4)] {
        lappend rows [list $control $v3 $v4]
    }
    set table [fit::sorted_table $rows]
    if {abs([lindex $table 0 0]) > 1e-9 || abs([lindex $table end 0] - $vdd) > 1e-9} {
        error "fit: the control table of $path spans [lindex $table 0 0] to [lindex $table end 0] V, not 0 to $vdd V"
    }
    return $table
}

# Second control difference for the product coefficient. The core's coefficient falls
# with the square of V3 - V4, so the secant through first and second lands midway
# between its values at first and last when
# second^2 + first second + first^2 = (first^2 + last^2) / 2.
proc fit::balanced_difference {first last} {
    fit::CheckNumbers "balanced_difference" [list $first $last]
    if {$last <= $first || $first < 0} {
        error "fit: balanced_difference needs 0 <= first < last, not $first and $last"
    }
    set c [expr {$first * $first - ($first * $first + $last * $last) / 2.0}]
    return [expr {(-$first + sqrt($first * $first - 4.0 * $c)) / 2.0}]
}

# Control voltage between low and high at which V3 - V4 of the table reaches
# difference, interpolated; V3 - V4 must rise over that span
proc fit::control_for_difference {rows difference low high} {
    set previous ""
    foreach row [fit::sorted_table $rows] {
        lassign $row control v3 v4
        if {$control < $low - 1e-9 || $control > $high + 1e-9} {
            continue
        }
        set here [expr {$v3 - $v4}]
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {$here <= $y0} {
                error "fit: V3 - V4 does not rise between $x0 and $control V"
            }
            if {$difference >= $y0 && $difference <= $here} {
                return [expr {$x0 + ($difference - $y0) / ($here - $y0) * ($control - $x0)}]
            }
        }
        set previous [list $control $here]
    }
    error "fit: V3 - V4 of the table never reaches $difference V between $low and $high V"
}
