#!/usr/bin/env tclsh
# Model bench: fits the real-number model at the corner and compares it with the channel

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl channel.tcl]
source [file join $root tcl model_fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

set folder [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set corner [setting SIGNOFF_CORNER]
set vdd [setting SIGNOFF_VDD]
set top [file join $root circuits vga_top.spice]
foreach path [list $header $netlist $top] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# Write a deck in the run folder, run ngspice on it and return the plots of
# its raw file. Any error line in the log, a missing raw file or the wrong
# number of plots stops the bench.
proc simulate {name body plots} {
    global folder header netlist vdd
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* model bench: $name"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [string map [list @VDD@ $vdd @RAW@ $name.raw] $body]
    puts $channel ".end"
    close $channel

    set log [file join $folder $name.log]
    file delete -force [file join $folder $name.raw]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {error|singular|too small.*timestep|timestep too small|aborted|no such vector|not found} $line]
            && ![regexp {IKR too small} $line]} {
            fail "ngspice run $name: $line (see $log)"
        }
    }
    if {$status} {
        fail "ngspice run $name failed: $message (see $log)"
    }
    if {[catch {raw::read [file join $folder $name.raw]} result]} {
        fail "ngspice run $name: $result"
    }
    if {[llength $result] != $plots} {
        fail "ngspice run $name wrote [llength $result] plots, $plots expected"
    }
    return $result
}

# A vector of a plot, every value a finite number
proc vector {plot name} {
    if {[catch {raw::vector $plot $name} values]} {
        fail $values
    }
    foreach value $values {
        foreach part $value {
            if {![string is double -strict $part] || $part != $part || [string match -nocase *inf* $part]} {
                fail "vector $name of [dict get $plot plotname] holds $part"
            }
        }
    }
    return $values
}

# Magnitude and phase in degrees of the first complex value of a over b
proc complex_ratio {a b} {
    lassign [lindex $a 0] ar ai
    lassign [lindex $b 0] br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        fail "a complex ratio over zero"
    }
    set re [expr {($ar * $br + $ai * $bi) / $denominator}]
    set im [expr {($ai * $br - $ar * $bi) / $denominator}]
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180 / acos(-1)}]]
}

# Run the model's testbench on a list of points; returns the fields of each
# "point" line: range span vctrl frequency amplitude fundamental phase third
proc icarus {points} {
    global folder root vdd
    set parameters [file join $folder vga_model.par]
    set binary [file join $folder vga_model_tb.vvp]
    set log [file join $folder icarus.log]
    if {[catch {exec iverilog -g2012 -o $binary -Pvga_model_tb.PARAMETER_FILE="$parameters" \
            [file join $root model vga_model.sv] [file join $root model vga_model_tb.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $binary +points=$points +vdd=$vdd 2>@1} output]} {
        fail "vvp: $output"
    }
    set channel [open $log a]
    puts $channel $output
    close $channel
    set results {}
    foreach line [split $output \n] {
        if {[regexp {^point (.*)$} $line -> fields]} {
            if {[llength $fields] != 8 || [catch {fit::CheckNumbers "model point" $fields 8}]} {
                fail "vvp printed an unreadable point: $line (see $log)"
            }
            lappend results $fields
        } elseif {$line ne "" && ![regexp {\$finish called at} $line]} {
            fail "vvp: $line (see $log)"
        }
    }
    return $results
}

set bench_supply {
vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
renable vdd enable 1k
}

# Control table. The core's gates draw no DC current, so V3 and V4 are left unloaded, and
# the pin is driven directly because the table is indexed by the pin voltage from 0 to vdd.
set plots [simulate control "$bench_supply
vctl vctrl 0 dc 0
xbias iref enable nb nbias pbias en en_n vdd 0 vga_bias
xctrl vctrl v3 v4 vtop nbias pbias en en_n vdd 0 vga_ctrl
xreplica vtop nbias pbias en en_n vdd 0 vga_replica

.control
option num_threads=1
dc vctl 0 @VDD@ 0.01
write @RAW@ v(vctrl) v(v3) v(v4)
.endc" 1]
if {[catch {fit::control_table [file join $folder control.raw] $vdd} table]} {
    fail $table
}

proc control_difference {control} {
    lassign [fit::lookup $::table $control] v3 v4
    return [expr {$v3 - $v4}]
}

# core product and linearity, V3 and V4 forced to the table
set low_control 0.3
set full_control 1.3
if {[catch {
    set difference_low [control_difference $low_control]
    set difference_full [control_difference $full_control]
    set difference_high [fit::balanced_difference $difference_low $difference_full]
    set high_control [fit::control_for_difference $table $difference_high $low_control $full_control]
} message]} {
    fail $message
}
set sweeps {}
foreach control [list $low_control $high_control $full_control] span {0.01 0.01 0.125} {
    lassign [fit::lookup $table $control] v3 v4
    lappend sweeps "alter vv3 dc=$v3" "alter vv4 dc=$v4" "dc vdiff -$span $span 0.005" \
        "write @RAW@ v(dp) v(dn) v(v3) v(v4) i(vammeter_a) i(vammeter_b) v(outa)"
}
set plots [simulate core "$bench_supply
vdiff dp vdd dc 0
ediff dn vdd dp vdd -1
vv3 v3 0 dc 0
vv4 v4 0 dc 0
vrange range 0 dc {vdd}
xbias iref enable nb nbias pbias en en_n vdd 0 vga_bias
xcore dp dn v3 v4 corea coreb nb vdd 0 vga_core
vammeter_a corea outa dc 0
vammeter_b coreb outb dc 0
xout outa outb voutp voutn mid cmc range en en_n vdd 0 vga_out
xcmfb mid cmc nbias en en_n vdd 0 vga_cmfb
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
set appendwrite
[join $sweeps \n]
.endc" 3]

proc core_sweep {plot} {
    set inputs {}
    foreach a [vector $plot v(dp)] b [vector $plot v(dn)] {
        lappend inputs [expr {$a - $b}]
    }
    set currents {}
    set totals {}
    foreach a [vector $plot i(vammeter_a)] b [vector $plot i(vammeter_b)] {
        lappend currents [expr {$a - $b}]
        lappend totals [expr {$a + $b}]
    }
    set controls {}
    foreach a [vector $plot v(v3)] b [vector $plot v(v4)] {
        lappend controls [expr {$a - $b}]
    }
    return [list $inputs $currents $totals $controls]
}
lassign [core_sweep [lindex $plots 0]] inputs currents totals controls
set slope_low [fit::slope_at_zero $inputs $currents]
lassign [core_sweep [lindex $plots 1]] inputs currents totals controls
set slope_high [fit::slope_at_zero $inputs $currents]
if {abs([lindex $controls 0] - $difference_high) > 1e-6} {
    fail "the core run held V3 - V4 at [lindex $controls 0] V, not $difference_high V"
}
if {[catch {fit::product_coefficient $slope_low $difference_low $slope_high $difference_high} keq]} {
    fail $keq
}
lassign [core_sweep [lindex $plots 2]] inputs currents totals controls
set slope_full [fit::slope_at_zero $inputs $currents]

# c3 from the cubic term over the linear one, full control
lassign [fit::cubic $inputs $currents] offset linear square cubic
set c3 [expr {-$cubic / $linear}]

# quiescent cell current and the fold-diode voltage at V1 = V2
set middle [lsearch -exact -real [lmap x $inputs {expr {round($x * 1e6)}}] 0]
if {$middle < 0} {
    fail "the core sweep has no point at V1 = V2"
}
set cell_current [expr {[lindex $totals $middle] / 4.0}]
set fold_voltage [lindex [vector [lindex $plots 2] v(outa)] $middle]

# one cell for VTeq, D held at the fold-diode voltage
set plots [simulate cell "$bench_supply
vg g 0 dc {vdd}
vs s 0 dc {vdd}
vd d 0 dc $fold_voltage
xbias iref enable nb nbias pbias en en_n vdd 0 vga_bias
xcell g s d nb vdd 0 vga_cell

.control
option num_threads=1
dc vs [expr {$vdd - 1.0}] @VDD@ 0.005
write @RAW@ v(g) v(s) i(vd)
.endc" 1]
set plot [lindex $plots 0]
set overdrives {}
foreach g [vector $plot v(g)] s [vector $plot v(s)] {
    lappend overdrives [expr {$g - $s}]
}
set cell_currents [vector $plot i(vd)]
if {[catch {fit::square_law $overdrives $cell_currents [expr {0.25 * $cell_current}] [expr {2.25 * $cell_current}]} result]} {
    fail $result
}
lassign $result cell_k vteq

# output stage fed a differential current step about the core's quiescent current
set side_current [expr {2.0 * $cell_current}]
set current_step 5e-6
set steps [list [expr {-$current_step}] 0.0 $current_step]
set lines {}
foreach level {1 0} {
    lappend lines "alterparam level=$level" "reset"
    foreach step $steps {
        lappend lines "alter ia dc=[expr {$side_current + $step / 2}]" \
            "alter ib dc=[expr {$side_current - $step / 2}]" "op" \
            "write @RAW@ v(voutp) v(voutn) v(range) v(vdd)"
    }
}
set plots [simulate output "$bench_supply
.param level=1
vrange range 0 dc {level*vdd}
ia vdd outa dc $side_current
ib vdd outb dc $side_current
xbias iref enable nb nbias pbias en en_n vdd 0 vga_bias
xout outa outb voutp voutn mid cmc range en en_n vdd 0 vga_out
xcmfb mid cmc nbias en en_n vdd 0 vga_cmfb
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.control
option num_threads=1
set appendwrite
[join $lines \n]
.endc" 6]
set index 0
foreach range {high low} {
    set outputs {}
    foreach step $steps {
        set plot [lindex $plots $index]
        incr index
        set level [lindex [vector $plot v(range)] 0]
        if {($level > $vdd / 2) != ($range eq "high")} {
            fail "the output run's range pin reads $level V in the $range range"
        }
        set p [lindex [vector $plot v(voutp)] 0]
        set n [lindex [vector $plot v(voutn)] 0]
        lappend outputs [expr {$p - $n}]
        if {$step == 0 && $range eq "high"} {
            set output_cm [expr {($p + $n) / 2}]
        }
    }
    set rm($range) [expr {([lindex $outputs 2] - [lindex $outputs 0]) / (2 * $current_step)}]
}

# whole channel at full control, high range: input coupling in each span, and pole
set channel_bench "$bench_supply
vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac -0.5
rinp sp inp 100
rinn sn inn 100
.param level=1
.param spanlevel=0
vctl csrc 0 dc 1.3
rctl csrc vctrl 100
vrange rsrc 0 dc {level*vdd}
rrange rsrc range 1k
vspan spansrc 0 dc {spanlevel*vdd}
rspan spansrc span 1k
* calibration inputs, on for the calibrated operating point and off for the small-signal runs
.param cal=1 held_a=0.7 held_b=0.7
vshort shsrc 0 dc {cal*vdd}
rshort shsrc short 1k
vtrack trsrc 0 dc {cal*vdd}
rtrack trsrc track 1k
vtrackn tnsrc 0 dc {(1-cal)*vdd}
rtrackn tnsrc track_n 1k
vsense sesrc 0 dc {cal*vdd}
rsense sesrc sense_en 1k
* A bench source behind 1 GOhm stands in for the charge on each hold capacitor, set to the
* drop from vdd of the calibrated operating point, because every ac run solves its own
* operating point with the track switches open.
vholda vdd holda dc {held_a}
rholda holda xdut.xcal.ha 1g
vholdb vdd holdb dc {held_b}
rholdb holdb xdut.xcal.hb 1g

xdut inp inn vctrl range span enable short track track_n sense_en voutp voutn iref vdd 0 vga_top
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p
.include $top"

# The channel runs start with an operating point in the calibrated state at full control in
# the high range, and hold it for the rest of the run.
set calibrated_state {op
let drop_a = v(vdd) - v(xdut.xcal.ha)
let drop_b = v(vdd) - v(xdut.xcal.hb)
set drop_a = "$&drop_a"
set drop_b = "$&drop_b"
alterparam held_a = $drop_a
alterparam held_b = $drop_b
alterparam cal = 0
reset
destroy all}
set plots [simulate channel_ac "$channel_bench

.control
option num_threads=1
$calibrated_state
set appendwrite
op
write @RAW@ v(span)
ac dec 20 100k 1g
write @RAW@ v(voutp) v(voutn) v(inp) v(inn) v(xdut.v1) v(xdut.v2)
alterparam spanlevel=1
reset
op
write @RAW@ v(span)
ac dec 20 100k 1g
write @RAW@ v(voutp) v(voutn) v(inp) v(inn) v(xdut.v1) v(xdut.v2)
.endc" 4]

# The coupling is a capacitive divider with a high-pass corner, so 1/|g|^2 is a straight
# line in 1/f^2 whose intercept gives the mid-band gain and whose slope gives the corner.
# The span-1 shunts move both, and the fit takes them from the gates in the channel, because
# the divider alone leaves out what V1 already carries.
proc input_coupling {op plot shunt} {
    global vdd
    if {([lindex [vector $op v(span)] 0] > $vdd / 2) != $shunt} {
        fail "the channel's ac run with span at $shunt reads the span pin at the other level"
    }
    set freqs [raw::real [vector $plot frequency]]
    set pins [raw::magnitude [difference [vector $plot v(inp)] [vector $plot v(inn)]]]
    set gates [raw::magnitude [difference [vector $plot v(xdut.v1)] [vector $plot v(xdut.v2)]]]
    set xs {}
    set ys {}
    foreach f $freqs pin $pins gate $gates {
        if {$f >= 1e6 && $f <= 20e6} {
            lappend xs [expr {1.0 / ($f * $f)}]
            lappend ys [expr {($pin / $gate) ** 2}]
        }
    }
    lassign [measure::linfit $xs $ys] slope intercept
    if {$intercept <= 0 || $slope <= 0} {
        fail "the input coupling fit with span at $shunt gives intercept $intercept and slope $slope"
    }
    return [list [expr {1.0 / sqrt($intercept)}] [expr {sqrt($slope / $intercept)}]]
}
lassign [input_coupling [lindex $plots 0] [lindex $plots 1] 0] input_gain input_corner
lassign [input_coupling [lindex $plots 2] [lindex $plots 3] 1] input_gain_span input_corner_span

set plot [lindex $plots 1]
set freqs [raw::real [vector $plot frequency]]
set gates [raw::magnitude [difference [vector $plot v(xdut.v1)] [vector $plot v(xdut.v2)]]]
set outputs [raw::magnitude [difference [vector $plot v(voutp)] [vector $plot v(voutn)]]]
set core_gains {}
foreach gate $gates output $outputs {
    lappend core_gains [expr {$output / $gate}]
}
if {[catch {measure::bandwidth $freqs $core_gains} pole]} {
    fail $pole
}

# parameter file
set parameters [file join $folder vga_model.par]
set channel [open $parameters w]
puts $channel "# vga_model parameters at $corner, fitted by tcl/model.tcl"
foreach {name value} [list vdd $vdd keq $keq vteq $vteq c3 $c3 rm_high $rm(high) rm_low $rm(low) \
        pole_hz $pole input_gain $input_gain input_corner_hz $input_corner \
        input_gain_span $input_gain_span input_corner_span_hz $input_corner_span output_cm $output_cm] {
    puts $channel [format "%-16s %.9g" $name $value]
}
foreach row $table {
    puts $channel [format "table %.6f %.9g %.9g" {*}$row]
}
close $channel

# transistor curve, its own run of the whole channel
set controls {}
for {set step 0} {$step <= 20} {incr step} {
    lappend controls [format %.2f [expr {0.3 + 0.05 * $step}]]
}
set plots [simulate channel_sweep "$channel_bench

.control
option num_threads=1
$calibrated_state
set appendwrite
foreach shunt 0 1
  alterparam spanlevel=\$shunt
  foreach level 1 0
    alterparam level=\$level
    reset
    foreach control $controls
      alter vctl dc=\$control
      * Each ac run keeps its operating point as a plot, written after the ac plot, so no
      * point is solved twice. A reset clears the option, so it is set before every run.
      option keepopinfo
      ac lin 1 5meg 5meg
      write @RAW@ v(voutp) v(voutn) v(inp) v(inn)
      destroy
      write @RAW@ v(vctrl) v(range) v(span) v(vdd)
      destroy
    end
  end
end
.endc" [expr {8 * [llength $controls]}]]
set curve {}
foreach {ac op} $plots {
    if {[catch {ac_pair channel_sweep channel_sweep.raw $ac $op} message]} {
        fail $message
    }
    set control [lindex [vector $op v(vctrl)] 0]
    set level [expr {[lindex [vector $op v(range)] 0] > $vdd / 2 ? 1 : 0}]
    set shunt [expr {[lindex [vector $op v(span)] 0] > $vdd / 2 ? 1 : 0}]
    set gain [complex_ratio [difference [vector $ac v(voutp)] [vector $ac v(voutn)]] \
        [difference [vector $ac v(inp)] [vector $ac v(inn)]]]
    lappend curve [list $level $shunt $control {*}$gain]
}

# the model over the same points, a small tone
set tone 5e6
set small 0.002
set points [file join $folder model_points.txt]
set channel [open $points w]
foreach row $curve {
    puts $channel [format "%d %d %.6f %g %g" [lindex $row 0] [lindex $row 1] [lindex $row 2] $tone $small]
}
close $channel
set results [icarus $points]
if {[llength $results] != [llength $curve]} {
    fail "the model run gave [llength $results] points for [llength $curve]"
}
set worst 0.0
set table_file [file join $folder model_gain.dat]
set channel [open $table_file w]
puts $channel "range span vctrl gain_transistor_db gain_model_db"
foreach row $curve result $results {
    lassign $row level shunt control magnitude phase
    lassign $result model_level model_shunt model_control frequency amplitude fundamental model_phase
    if {$model_level != $level || $model_shunt != $shunt || abs($model_control - $control) > 1e-4} {
        fail "the model run's point $result does not match the transistor point $row"
    }
    set transistor_db [measure::db $magnitude]
    set model_db [measure::db [expr {$fundamental / $amplitude}]]
    # polarity: the two phases must agree within a quarter turn
    if {cos(($model_phase - $phase) * acos(-1) / 180) < 0} {
        fail [format "the model's phase %.1f deg opposes the channel's %.1f deg at vctrl %.2f V" \
            $model_phase $phase $control]
    }
    set worst [expr {max($worst, abs($model_db - $transistor_db))}]
    puts $channel [format "%s %d %.2f %.4f %.4f" [expr {$level ? "high" : "low"}] $shunt $control $transistor_db $model_db]
}
close $channel

# third harmonic at 400 mVpp out, high range, full control
set amplitude [expr {0.4 / ($rm(high) * $keq * [control_difference 1.3] * $input_gain)}]
set amplitude [expr {abs($amplitude)}]
for {set pass 0} {$pass < 3} {incr pass} {
    set channel [open $points w]
    puts $channel [format "1 0 1.3 10e6 %.9g" $amplitude]
    close $channel
    lassign [lindex [icarus $points] 0] level shunt control frequency used fundamental phase third
    set amplitude [expr {$amplitude * 0.2 / $fundamental}]
}
if {abs($fundamental - 0.2) > 0.002} {
    fail "the HD3 tone reached [expr {2 * $fundamental}] Vpp, not 0.4 Vpp"
}
set hd3 [expr {20.0 * log10($third / $fundamental)}]

set channel [open [file join $folder model_fit.txt] w]
foreach name {keq vteq c3 cell_k cell_current fold_voltage output_cm input_gain input_corner \
        input_gain_span input_corner_span pole \
        low_control high_control slope_low slope_high slope_full difference_low difference_high \
        difference_full} {
    puts $channel [format "%-16s %.6g" $name [set $name]]
}
puts $channel [format "%-16s %.6g" rm_high $rm(high)]
puts $channel [format "%-16s %.6g" rm_low $rm(low)]
close $channel

figure error_db $worst
figure hd3_dbc $hd3
figure keq_ma_v2 [expr {1e3 * $keq}]
figure vteq_v $vteq
figure c3_per_v2 $c3
figure rm_high_ohm $rm(high)
figure rm_low_ohm $rm(low)
figure pole_mhz [expr {$pole / 1e6}]
figure input_gain_db [measure::db $input_gain]
figure input_corner_mhz [expr {$input_corner / 1e6}]
figure input_gain_span_db [measure::db $input_gain_span]
figure span_step_db [measure::db [expr {$input_gain / $input_gain_span}]]
