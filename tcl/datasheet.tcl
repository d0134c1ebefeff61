#!/usr/bin/env tclsh
# Datasheet figures beyond the specification's rows: tclsh tcl/datasheet.tcl BENCH [DIR], or record BENCH OUTDIR...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl channel.tcl]

proc ratio {numerators denominators} {
    set result {}
    foreach a [raw::magnitude $numerators] b [raw::magnitude $denominators] {
        if {$b == 0} {
            error "datasheet: division by a zero magnitude"
        }
        lappend result [expr {$a / $b}]
    }
    return $result
}

# Value of a vector at a frequency that must be one of the sweep's points
proc at_frequency {freqs values frequency} {
    foreach f $freqs value $values {
        if {abs($f - $frequency) < 1e-6 * $frequency} {
            return $value
        }
    }
    error "datasheet: the sweep has no point at $frequency Hz"
}

proc range_of {op} {
    set level [lindex [raw::vector $op v(range)] 0]
    set supply [lindex [raw::vector $op v(vdd)] 0]
    return [expr {$level > $supply / 2 ? "high" : "low"}]
}

# noise

# Device totals of the integrated-noise plot, by name, in V rms at the output.
# ngspice also lists each device's parts (a MOSFET's .id or .1overf, a
# resistor's _thermal), which are left out so that no noise is counted twice.
proc noise_totals {plot} {
    set names {}
    foreach name [dict get $plot names] {
        set bare [string tolower $name]
        regexp {^v\((.*)\)$} $bare -> bare
        if {[regexp {^onoise_total[._](.+)$} $bare -> device]} {
            dict set names $device $name
        }
    }
    set totals {}
    dict for {device name} $names {
        set part 0
        for {set index [expr {[string length $device] - 1}]} {$index > 0} {incr index -1} {
            if {[string index $device $index] in {. _}
                && [dict exists $names [string range $device 0 $index-1]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set totals $device [lindex [raw::vector $plot $name] 0]
        }
    }
    if {[dict size $totals] == 0} {
        error "datasheet: the integrated-noise plot lists no device"
    }
    return $totals
}

# Instance path of a device total: r.xdut.xout.xrhp.rbody -> xdut.xout.xrhp
proc noise_instance {device} {
    if {[regexp {^[a-z]\.(.*)\.[a-z][^.]*$} $device -> path]} {
        return $path
    }
    return $device
}

proc noise_results {folder} {
    set plots [rawfile $folder noise.raw]
    if {[llength $plots] != 8} {
        error "datasheet: noise.raw holds [llength $plots] plots, not op, ac, spectrum and totals for two ranges"
    }
    set results {}
    foreach {op ac spectrum integrated} $plots {
        dict set results [range_of $op] [noise_range [range_of $op] $ac $spectrum $integrated]
    }
    if {[lsort [dict keys $results]] ne {high low}} {
        error "datasheet: noise.raw does not hold one run in each range"
    }
    return $results
}

# One range's noise figures from its ac, spectrum and integrated plots
proc noise_range {range ac spectrum integrated} {
    set freqs [raw::real [raw::vector $ac frequency]]
    set gains [ratio [difference [raw::vector $ac v(voutp)] [raw::vector $ac v(voutn)]] \
        [difference [raw::vector $ac v(sp)] [raw::vector $ac v(sn)]]]
    set noiseFreqs [raw::real [raw::vector $spectrum frequency]]
    if {$noiseFreqs ne $freqs} {
        error "datasheet: the noise and ac sweeps of the $range range have different points"
    }
    set output [raw::vector $spectrum onoise_spectrum]
    set source {}
    foreach p [raw::vector $spectrum onoise_rinp] n [raw::vector $spectrum onoise_rinn] {
        lappend source [expr {hypot($p, $n)}]
    }
    measure::CheckNumbers "output noise" $output 2

    # our own integral of the output density over 1 to 20 MHz
    set power 0.0
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set df [expr {[lindex $freqs $index] - [lindex $freqs $index-1]}]
        set power [expr {$power + $df * ([lindex $output $index] ** 2 + [lindex $output $index-1] ** 2) / 2.0}]
    }
    set rms [expr {sqrt($power)}]
    set ngspice [lindex [raw::vector $integrated v(onoise_total)] 0]
    if {abs($rms / $ngspice - 1) > 0.01} {
        error "datasheet: $range range output noise of [expr {$rms * 1e6}] uV by trapezoids against ngspice's [expr {$ngspice * 1e6}] uV"
    }
    lassign [noise_shares $range [noise_totals $integrated] $ngspice] instances poly loads

    set gain [at_frequency $freqs $gains 10e6]
    set density [at_frequency $freqs $output 10e6]
    set sourceDensity [at_frequency $freqs $source 10e6]
    return [dict create \
        gain_db [measure::db $gain] \
        in_nv [expr {1e9 * $density / $gain}] \
        in_amplifier_nv [expr {1e9 * sqrt($density ** 2 - $sourceDensity ** 2) / $gain}] \
        out_nv [expr {1e9 * $density}] \
        out_uv [expr {1e6 * $rms}] \
        poly_pct [expr {100 * $poly}] \
        loads_pct [expr {100 * $loads}] \
        instances [lsort -real -decreasing -stride 2 -index 1 $instances]]
}

# Contributors by instance, as shares of the integrated output power, with the
# shares of the kit's poly resistors and of the output loads among them
proc noise_shares {range totals ngspice} {
    set sum 0.0
    set instances {}
    set poly 0.0
    set loads 0.0
    dict for {device value} $totals {
        set share [expr {$value ** 2 / $ngspice ** 2}]
        set sum [expr {$sum + $share}]
        set instance [noise_instance $device]
        set before [expr {[dict exists $instances $instance] ? [dict get $instances $instance] : 0.0}]
        dict set instances $instance [expr {$before + $share}]
        # the kit's res_high_po is a head and a body resistor
        if {[regexp {^r\..*\.(rbody|rhead)$} $device]} {
            set poly [expr {$poly + $share}]
            if {[regexp {^r\.xdut\.xout\.xr[hl][pn]\.} $device]} {
                set loads [expr {$loads + $share}]
            }
        }
    }
    if {abs($sum - 1) > 0.01} {
        error "datasheet: $range range device totals add up to [expr {100 * $sum}] % of the output noise power"
    }
    if {$loads <= 0 || $poly <= 0} {
        error "datasheet: the $range range shows no noise from the kit's poly resistors"
    }
    return [list $instances $poly $loads]
}

proc noise {folder} {
    set results [noise_results $folder]
    foreach range {high low} {
        foreach key {in_nv in_amplifier_nv out_nv out_uv gain_db poly_pct loads_pct} {
            figure noise_${key}_$range [dict get $results $range $key]
        }
    }
}

# distortion

proc tone_window {folder file} {
    set plot [lindex [rawfile $folder $file] 0]
    set times [raw::vector $plot time]
    set output [difference [raw::vector $plot v(voutp)] [raw::vector $plot v(voutn)]]
    set input [difference [raw::vector $plot v(sp)] [raw::vector $plot v(sn)]]
    return [list $times $output $input]
}

# Steps inside the window that differ from its longest, which is the fixed step
proc uneven_steps {times start stop} {
    lassign [measure::steps $times $start $stop] shortest longest
    set count 0
    set lastTime ""
    foreach time $times {
        if {$lastTime ne "" && $lastTime >= $start && $time <= $stop
            && abs($time - $lastTime - $longest) > 1e-3 * $longest} {
            incr count
        }
        set lastTime $time
    }
    return [list $longest $count]
}

proc swing {times values start stop} {
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    return [expr {$high - $low}]
}

# 9.5 and 10.5 MHz share a 2 us period, so the window from 3 to 7 us holds
# two of it and every product lands on a 0.25 MHz bin. Odd bins such as
# 9.75 MHz hold no product and show the floor of the run.
proc im3_results {folder} {
    lassign [tone_window $folder im3.raw] times output input
    set start 3e-6
    set stop 7e-6
    set f1 9.5e6
    set f2 10.5e6
    set amplitudes {}
    foreach {name frequency} [list tone1 $f1 tone2 $f2 lower [expr {2 * $f1 - $f2}] \
            upper [expr {2 * $f2 - $f1}] floor 9.75e6 input1 $f1 input2 $f2] {
        set values [expr {[string match input* $name] ? $input : $output}]
        dict set amplitudes $name [measure::dft $times $values $frequency $start $stop]
    }
    dict with amplitudes {
        lassign [measure::intermod $tone1 $tone2 $lower $upper] im3 intercept
        # the same from each beat period alone, to show the run had settled
        set halves {}
        foreach {from to} {3e-6 5e-6 5e-6 7e-6} {
            set parts {}
            foreach frequency [list $f1 $f2 [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] {
                lappend parts [measure::dft $times $output $frequency $from $to]
            }
            lappend halves [lindex [measure::intermod {*}$parts] 0]
        }
        set tone [expr {($tone1 + $tone2) / 2.0}]
        lassign [uneven_steps $times $start $stop] longest uneven
        return [dict create \
            im3_dbc $im3 \
            im3_lower_dbc [measure::db [expr {$lower / $tone}]] \
            im3_upper_dbc [measure::db [expr {$upper / $tone}]] \
            oip3_dbv [measure::db $intercept] \
            oip3_mv [expr {1000 * $intercept}] \
            tone_mv [expr {1000 * $tone}] \
            swing_mvpp [expr {1000 * [swing $times $output $start $stop]}] \
            input_mv [expr {1000 * ($input1 + $input2) / 2.0}] \
            floor_dbc [measure::db [expr {max($floor, 1e-15) / $tone}]] \
            settle_db [expr {[lindex $halves 1] - [lindex $halves 0]}] \
            step_ns [expr {1e9 * $longest}] \
            uneven_steps $uneven]
    }
}

proc im3 {folder} {
    dict for {name value} [im3_results $folder] {
        figure $name $value
    }
}

# 20 periods of 10 MHz from 3 to 5 us; 25 MHz holds no harmonic
proc hd3_results {folder} {
    lassign [tone_window $folder hd3.raw] times output input
    set start 3e-6
    set stop 5e-6
    foreach {name frequency} {first 10e6 second 20e6 third 30e6 floor 25e6} {
        set $name [measure::dft $times $output $frequency $start $stop]
    }
    set halves {}
    foreach {from to} {3e-6 4e-6 4e-6 5e-6} {
        lappend halves [measure::db [expr {[measure::dft $times $output 30e6 $from $to] \
            / [measure::dft $times $output 10e6 $from $to]}]]
    }
    lassign [uneven_steps $times $start $stop] longest uneven
    return [dict create \
        hd3_dbc [measure::db [expr {$third / $first}]] \
        hd2_dbc [measure::db [expr {max($second, 1e-15) / $first}]] \
        fundamental_mv [expr {1000 * $first}] \
        swing_mvpp [expr {1000 * [swing $times $output $start $stop]}] \
        input_mv [expr {1000 * [measure::dft $times $input 10e6 $start $stop]}] \
        floor_dbc [measure::db [expr {max($floor, 1e-15) / $first}]] \
        settle_db [expr {[lindex $halves 1] - [lindex $halves 0]}] \
        step_ns [expr {1e9 * $longest}] \
        uneven_steps $uneven]
}

proc hd3 {folder} {
    dict for {name value} [hd3_results $folder] {
        figure $name $value
    }
}

# supply rejection

# Signal gain from the pins and supply gain, both to voutp - voutn, from an
# op, a signal ac and a supply ac plot at each control
proc psrr_results {folder} {
    set plots [rawfile $folder psrr.raw]
    if {[llength $plots] != 6} {
        error "datasheet: psrr.raw holds [llength $plots] plots, not op, signal and supply runs at two controls"
    }
    set results {}
    foreach {op signal supply} $plots {
        set control [lindex [raw::vector $op v(vctrl)] 0]
        if {[range_of $op] ne "high"} {
            error "datasheet: the psrr run is not in the high range"
        }
        set name [expr {$control > 1.0 ? "full" : "mid"}]
        if {[lindex [raw::magnitude [raw::vector $signal v(vdd)]] 0] != 0
            || abs([lindex [raw::magnitude [raw::vector $supply v(vdd)]] 0] - 1) > 1e-9} {
            error "datasheet: psrr.raw does not pair a quiet-supply run with a supply run at $control V"
        }
        set freqs [raw::real [raw::vector $signal frequency]]
        set gains [ratio [difference [raw::vector $signal v(voutp)] [raw::vector $signal v(voutn)]] \
            [difference [raw::vector $signal v(inp)] [raw::vector $signal v(inn)]]]
        set leaks [raw::magnitude [difference [raw::vector $supply v(voutp)] [raw::vector $supply v(voutn)]]]
        foreach frequency {1e6 10e6} label {1mhz 10mhz} {
            set gain [at_frequency $freqs $gains $frequency]
            set leak [at_frequency $freqs $leaks $frequency]
            if {$leak <= 0} {
                error "datasheet: no supply gain at all at $control V and $frequency Hz"
            }
            dict set results psrr_${name}_${label}_db [measure::db [expr {$gain / $leak}]]
        }
        dict set results gain_${name}_1mhz_db [measure::db [at_frequency $freqs $gains 1e6]]
        dict set results gain_${name}_10mhz_db [measure::db [at_frequency $freqs $gains 10e6]]
    }
    if {[dict size $results] != 8} {
        error "datasheet: psrr.raw does not hold one run at full and one at mid control"
    }
    return $results
}

proc psrr {folder} {
    dict for {name value} [psrr_results $folder] {
        figure $name $value
    }
}

# record of a whole make target, from the runs of signoff sim under OUTDIR

# V3 - V4 within 1 % of its final value after the control edges at 2 and 8 us
proc control_step {folder} {
    set plot [lindex [rawfile $folder control_step.raw] 0]
    set times [raw::vector $plot time]
    set control [difference [raw::vector $plot v(xdut.v3)] [raw::vector $plot v(xdut.v4)]]
    figure up_us [expr {1e6 * [measure::settle_window $times $control 0.01 2.0e-6 8.0e-6]}]
    figure down_us [expr {1e6 * [measure::settle_window $times $control 0.01 8.0e-6 14.0e-6]}]
    figure low_mv [expr {1000 * [lindex $control end]}]
}

# input noise and pin capacitance with span at 0 and 1

proc single {plot name} {
    set values [raw::vector $plot $name]
    if {[llength $values] != 1} {
        error "datasheet: [dict get $plot plotname] holds [llength $values] points of $name, not 1"
    }
    return [lindex $values 0]
}

# Seven plots for each span level: op, differential ac, noise, inp alone, inn alone,
# and vga_att alone at 10 and 100 MHz
proc span_input_results {folder} {
    set plots [rawfile $folder span_input.raw]
    if {[llength $plots] != 14} {
        error "datasheet: span_input.raw holds [llength $plots] plots, not 7 for each span level"
    }
    set results {}
    foreach want {0 1} {
        set plots [lassign $plots op ac spectrum alone_p alone_n att_low att_high]
        set level [single $op v(span)]
        set supply [single $op v(vdd)]
        if {($level > $supply / 2) != $want} {
            error "datasheet: the span pin reads $level V in the run meant for span at $want"
        }
        foreach plot [list $ac $alone_p $alone_n $att_low $att_high] expected {10e6 10e6 10e6 10e6 100e6} {
            set frequency [lindex [single $plot frequency] 0]
            if {abs($frequency / $expected - 1) > 1e-6} {
                error "datasheet: [dict get $plot plotname] is at $frequency Hz, not $expected Hz"
            }
        }

        set gain [lindex [ratio [difference [raw::vector $ac v(voutp)] [raw::vector $ac v(voutn)]] \
            [difference [raw::vector $ac v(sp)] [raw::vector $ac v(sn)]]] 0]
        set density [single $spectrum onoise_spectrum]
        set sourceDensity [expr {hypot([single $spectrum onoise_rinp], [single $spectrum onoise_rinn])}]
        measure::CheckNumbers "span_input noise" [list $gain $density $sourceDensity] 3

        # vga_att alone: the current into its v1 from a 1 V source
        set low [single $att_low i(vatt1)]
        set high [single $att_high i(vatt1)]
        set admittance [list [expr {-[lindex $low 0]}] [expr {-[lindex $low 1]}]]
        set impedance [measure::complex_divide {1.0 0.0} [list [expr {-[lindex $high 0]}] [expr {-[lindex $high 1]}]]]

        dict set results $want [dict create \
            gain_db [measure::db $gain] \
            in_nv [expr {1e9 * $density / $gain}] \
            in_amplifier_nv [expr {1e9 * sqrt($density ** 2 - $sourceDensity ** 2) / $gain}] \
            out_nv [expr {1e9 * $density}] \
            inp_pf [measure::pin_capacitance [single $alone_p v(sp)] [single $alone_p v(inp)] 100.0 10e6] \
            inn_pf [measure::pin_capacitance [single $alone_n v(sn)] [single $alone_n v(inn)] 100.0 10e6] \
            att_pf [expr {1e12 * [lindex $admittance 1] / (2.0 * acos(-1) * 10e6)}] \
            att_ohm [lindex $impedance 0]]
    }
    return $results
}

proc span_input {folder} {
    set results [span_input_results $folder]
    foreach span {0 1} {
        foreach key {gain_db in_nv in_amplifier_nv out_nv inp_pf inn_pf att_pf} {
            figure ${key}_span$span [dict get $results $span $key]
        }
    }
    figure att_on_ohm [dict get $results 1 att_ohm]
}

proc run_folders {outdirs bench} {
    set folders {}
    foreach outdir $outdirs {
        set found [lsort -dictionary [glob -nocomplain -type d [file join $outdir spec $bench *]]]
        if {[llength $found] == 0} {
            error "datasheet: no run of $bench under $outdir"
        }
        lappend folders {*}$found
    }
    return $folders
}

# Which vga_core a run simulated, from the netlist that signoff gave it
proc core_of {folder} {
    set handle [open [file join $folder cells.spice]]
    set text [read $handle]
    close $handle
    if {[regexp {vga_core, extracted by Magic} $text]} {
        return "core extracted"
    }
    if {[regexp {(?m)^\.subckt vga_core } $text]} {
        return "core schematic"
    }
    error "datasheet: $folder holds no vga_core"
}

proc extracted {folder} {
    if {[core_of $folder] ne "core extracted"} {
        error "datasheet: $folder did not simulate the extracted core"
    }
    return $folder
}

proc line {text args} {
    puts [format $text {*}$args]
}

# one column for each corner
proc record_span_input {folders} {
    set corners {}
    set columns {}
    foreach folder $folders {
        extracted $folder
        lappend corners [file tail $folder]
        lappend columns [span_input_results $folder]
    }
    line "== span_input, vga_core extracted and every other block schematic"
    line "runs: [file dirname [lindex $folders 0]]/CORNER"
    line "High range, vctrl 1.3 V, 10 MHz. Input noise is referred to the differential source voltage"
    line "(ahead of its 100 Ohm per side), from .noise about the operating point. A pin's capacitance is"
    line "taken with its own source driven and the other pin's source held. vga_att alone is driven at v1"
    line "from an ideal source: its capacitance at 10 MHz, and with span at 1 its resistance as the real"
    line "part of the impedance at 100 MHz."
    set format "%-48s[string repeat { %9s} [llength $corners]]"
    line $format "" {*}$corners
    foreach {span key words} {
        0 gain_db "gain from the source, span 0 (dB)"
        1 gain_db "gain from the source, span 1 (dB)"
        0 in_nv "input noise, span 0 (nV/rtHz)"
        1 in_nv "input noise, span 1 (nV/rtHz)"
        0 in_amplifier_nv "input noise, amplifier alone, span 0 (nV/rtHz)"
        1 in_amplifier_nv "input noise, amplifier alone, span 1 (nV/rtHz)"
        0 out_nv "output noise, span 0 (nV/rtHz)"
        1 out_nv "output noise, span 1 (nV/rtHz)"
        0 inp_pf "inp capacitance, span 0 (pF)"
        0 inn_pf "inn capacitance, span 0 (pF)"
        1 inp_pf "inp capacitance, span 1 (pF)"
        1 inn_pf "inn capacitance, span 1 (pF)"
        0 att_pf "vga_att at v1, switch open (pF)"
        1 att_pf "vga_att at v1, switch closed (pF)"
        1 att_ohm "vga_att switch resistance (Ohm)"
    } {
        set values {}
        foreach column $columns {
            lappend values [format %.4g [dict get $column $span $key]]
        }
        line $format $words {*}$values
    }
}

proc record_noise {folders} {
    set folder [extracted [lindex $folders 0]]
    set results [noise_results $folder]
    line "run, core extracted: $folder"
    line "Small-signal estimate from .noise about the operating point, vctrl 1.3 V, output voutp - voutn."
    line "Input-referred to the differential source voltage (ahead of its 100 Ohm per side)."
    line "%-52s %10s %10s" "" high low
    foreach {key words} {
        gain_db "gain from the source at 10 MHz (dB)"
        in_nv "input noise at 10 MHz, source included (nV/rtHz)"
        in_amplifier_nv "input noise at 10 MHz, amplifier alone (nV/rtHz)"
        out_nv "output noise at 10 MHz (nV/rtHz)"
        out_uv "output noise over 1 to 20 MHz (uV rms)"
        poly_pct "share of output noise power, res_high_po (%)"
        loads_pct "share of it in the output loads (%)"
    } {
        line "%-52s %10.4g %10.4g" $words [dict get $results high $key] [dict get $results low $key]
    }
    foreach range {high low} {
        line "share of output noise power over 1 to 20 MHz by block, $range range:"
        set blocks {}
        foreach {instance share} [dict get $results $range instances] {
            set block [join [lrange [split $instance .] 0 1] .]
            set before [expr {[dict exists $blocks $block] ? [dict get $blocks $block] : 0.0}]
            dict set blocks $block [expr {$before + $share}]
        }
        foreach {block share} [lsort -real -decreasing -stride 2 -index 1 $blocks] {
            line "  %-40s %8.3g %%" $block [expr {100 * $share}]
        }
        line "largest single instances, $range range:"
        foreach {instance share} [lrange [dict get $results $range instances] 0 11] {
            line "  %-40s %8.3g %%" $instance [expr {100 * $share}]
        }
    }
}

proc record_im3 {folders} {
    set folder [extracted [lindex $folders 0]]
    set results [im3_results $folder]
    line "run, core extracted: $folder"
    line "Tones at 9.5 and 10.5 MHz, vctrl 1.3 V, high range, each tone's input scaled so that the"
    line "differential output spans 400 mVpp (peak to peak of the two-tone envelope, 4 times one tone's peak)."
    line "DFT at each exact frequency over 3 to 7 us (two 2 us periods of the tone pair) on a 0.2 ns step."
    line "IM3 is the larger of the 8.5 and 11.5 MHz products against the mean tone amplitude."
    line "OIP3 is the per-tone peak differential output at which the products would equal the tones,"
    line "A^1.5 / sqrt(Aim3), in dBV as 20 log10 of that peak voltage."
    foreach {key words} {
        im3_dbc "IM3, worse product (dBc)"
        im3_lower_dbc "product at 8.5 MHz (dBc)"
        im3_upper_dbc "product at 11.5 MHz (dBc)"
        oip3_dbv "OIP3 (dBV, peak)"
        oip3_mv "OIP3 (mV peak, differential)"
        tone_mv "each tone at the output (mV peak)"
        swing_mvpp "output envelope (mVpp)"
        input_mv "each tone at the source (mV peak, differential)"
        floor_dbc "empty bin at 9.75 MHz (dBc)"
        settle_db "IM3 of the second beat period less the first (dB)"
        step_ns "time step (ns)"
        uneven_steps "steps of another length in the window"
    } {
        line "%-52s %10.4g" $words [dict get $results $key]
    }
}

proc record_hd3 {folders} {
    set folder [extracted [lindex $folders 0]]
    set results [hd3_results $folder]
    line "run, core extracted: $folder"
    line "10 MHz tone, vctrl 1.3 V, high range, input scaled so that the differential output spans 400 mVpp."
    line "DFT at 10, 20 and 30 MHz over 3 to 5 us (20 periods) on a 0.2 ns step."
    foreach {key words} {
        hd3_dbc "HD3 (dBc)"
        hd2_dbc "HD2 (dBc)"
        fundamental_mv "fundamental at the output (mV peak)"
        swing_mvpp "output swing (mVpp)"
        input_mv "input at the source (mV peak, differential)"
        floor_dbc "empty bin at 25 MHz (dBc)"
        settle_db "HD3 of the second microsecond less the first (dB)"
        step_ns "time step (ns)"
        uneven_steps "steps of another length in the window"
    } {
        line "%-52s %10.4g" $words [dict get $results $key]
    }
}

proc record_psrr {folders outdirs} {
    set samples {}
    foreach folder $folders {
        if {[regexp {_sample_\d+$} $folder]} {
            lappend samples [extracted $folder]
        } else {
            line "nominal run, no mismatch, [core_of $folder]: $folder"
            dict for {name value} [psrr_results $folder] {
                line "  %-28s %10.4g" $name $value
            }
        }
    }
    if {[llength $samples] < 2} {
        error "datasheet: psrr has [llength $samples] mismatch samples under $outdirs"
    }
    line "[llength $samples] mismatch samples with fixed seeds, core extracted: [file dirname [lindex $samples 0]]/tt_sample_*"
    line "PSRR is the signal gain from inp - inn to voutp - voutn over the gain from vdd to voutp - voutn,"
    line "high range, range pin pulled up to vdd, at vctrl 1.3 V (full) and 0.8 V (mid). Worst is the least."
    set table {}
    foreach folder $samples {
        dict for {name value} [psrr_results $folder] {
            dict lappend table $name $value
        }
    }
    line "%-28s %10s %10s %10s" "" worst median best
    dict for {name values} $table {
        if {[llength $values] != [llength $samples]} {
            error "datasheet: $name is missing from some psrr samples"
        }
        line "%-28s %10.4g %10.4g %10.4g" $name [measure::worst $values min] \
            [measure::median $values] [measure::worst $values max]
    }
}

proc record {bench outdirs} {
    set folders [run_folders $outdirs $bench]
    switch -- $bench {
        span_input {
            record_span_input $folders
        }
        noise - im3 - hd3 {
            line "== $bench at tt, 1.8 V, 27 C, vga_core as each run states and every other block schematic"
            record_$bench $folders
        }
        psrr {
            line "== $bench at tt, 1.8 V, 27 C, vga_core as each run states and every other block schematic"
            record_psrr $folders $outdirs
        }
        default {error "datasheet: no record for $bench"}
    }
}

if {[lindex $argv 0] eq "record"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tcl/datasheet.tcl record BENCH OUTDIR..."
        exit 2
    }
    if {[catch {record [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}

post_bench datasheet {noise im3 hd3 psrr control_step span_input} $argv
