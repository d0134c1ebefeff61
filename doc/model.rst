Real-number model
=================

model/vga_model.sv is the amplifier as the chip's simulations see it. It is written as the channel's equations, and every number in it comes from block runs at one corner:

.. code-block:: text

   V1, V2  = vdd + a (inp, inn high-passed at fc)
   V3, V4  = table(vctrl)
   Iout    = sum of the four cells, Keq/2 max(0, G - S - VTeq)^2, times (1 - c3 (V1 - V2)^2)
   Vout    = R(range) m Iout through one pole

Cells 1 and 4 (G = V1, S = V3 and G = V2, S = V4) feed outa, cells 2 and 3 feed outb, and Iout is outa minus outb. While all four cells conduct, the sum is exactly -Keq (V1 - V2)(V3 - V4), and it clips where a cell cuts off. The minus sign comes from S sitting on the source side of each cell, and the output stage's R m is negative as measured, so the channel is non-inverting. The bench checks that the model's phase at 5 MHz agrees with the transistor channel's at every point.

The input coupling term was not in the first plan. The 2 pF coupling capacitors form a divider with the core's input capacitance, which costs about 2 dB (-2.04 dB at tt), so the model takes the mid-band gain a and the corner fc of that divider from the channel's own ac run at the gates (V1 - V2 over inp - inn). The span pin switches the shunts of vga_att onto the gates, and the model takes a second pair, a and fc with span at 1, from a second ac run of the channel with span at 1. A divider ratio from vga_att alone would leave out the 0.5 to 0.6 pF that the gates already carry and read 13.5 dB for a step that is 12.0 dB in the channel. At tt the fit gives -2.27 dB and 0.61 MHz with span at 0 and -14.27 dB and 0.16 MHz with span at 1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - type
     - use
   * - inp, inn
     - input real
     - IF input in volts, within 0 to vdd, AC-coupled inside the model
   * - vctrl
     - input real
     - gain control in volts, within 0 to vdd
   * - vdd
     - input real
     - supply, which must match the fitted supply within 10 mV
   * - range
     - input logic
     - 1 selects the high range, 0 the low range
   * - span
     - input logic
     - 1 divides the input by the wide span's coupling, 0 takes the normal coupling
   * - enable
     - input logic
     - 1 runs the amplifier, 0 powers it down: both outputs at 0 V and the held correction cleared
   * - offset
     - input real
     - output offset in volts at the high range, set by a testbench (0 in the model bench)
   * - short, track, track_n, sense_en
     - input logic
     - calibration controls from the sequencer, idle at 0, 0, 1 and 0
   * - voutp, voutn
     - output real
     - differential output about the output stage's measured common mode

The parameter file is a module parameter (PARAMETERS), and STEP_NS (default 0.1 ns) sets the internal time step. The input high-pass and the output pole are exact first-order discretisations for inputs held over one step. A control or input voltage outside 0 to vdd, or a supply away from the fitted one, is reported once per excursion by ``$error`` with the pin, its value and the supply. The control is then held at the table's end rather than extrapolated.

Offset calibration
------------------

The offset and the correction are both currents into the loads, so they are written in volts at the high range and scale with R m when the range changes:

.. code-block:: text

   Vout    = R(range) m (Iout + (offset - correction) / R(high) m), through the pole
   short   V1 = V2 = their mean
   track   d correction / dt = Vout / tau, while track is high, track_n low and sense_en high
   hold    correction steps by k times itself as track falls, then drifts at a fixed rate

tau, k and the drift rate are module parameters (TRACK_TAU_NS, default 1 us, HOLD_STEP and DRIFT_V_PER_S, both 0 by default), because they come from the calibration's own transistor runs and not from the model bench. track equal to track_n, or an unknown level on a calibration input, is reported once per excursion and leaves the memory open. The sequencer's testbench (tests/cal_seq_tb.sv) sets k to 1.4 % and the drift to 0.1 V/s.

With enable low the outputs sit at 0 V, as the output stage's pull-downs hold them, and the correction is cleared, because the sequencer charges both memory gates to vdd in power-down. The correction is cleared too while track is closed with the sense amplifier off, which is how the sequencer holds the memory through its wake count. The model wakes at once when enable rises. It has none of the channel's wake time (5.0 to 7.2 us over the corners, wake bench), so a chip simulation that needs it must wait for done, which the wake count already puts 10 us or more after the start.

Parameters
----------

tcl/model.tcl writes vga_model.par into the bench's run folder. Each line holds a name and a value, and the table rows hold vctrl, V3 and V4.

.. list-table::
   :header-rows: 1

   * - name
     - meaning
     - block run
   * - keq
     - product coefficient (A/V2)
     - extracted vga_core loaded by vga_out, vga_cmfb and vga_bias, through 0 V ammeters at outa and outb, V3 and V4 forced to the table
   * - vteq
     - equivalent threshold, used only for each cell's cut-off (V)
     - one vga_cell with D held at the fold-diode voltage of the core run, zero crossing of the straight line through sqrt(I) between 0.25 and 2.25 times the quiescent cell current
   * - c3
     - cubic term over the linear term of Iout (1/V2)
     - the core run's sweep of V1 - V2 over +-0.25 V at full control (1.3 V)
   * - rm_high, rm_low
     - differential output over Iout (Ohm)
     - vga_out with vga_cmfb and vga_bias, fed a 5 uA differential current step about the core's quiescent current, each range
   * - pole_hz
     - output pole
     - -3 dB point of (voutp - voutn) over (V1 - V2) in an ac run of the whole channel at 1.3 V, high range
   * - input_gain, input_corner_hz
     - mid-band gain and high-pass corner of the input coupling, span at 0
     - the same ac run, a straight line of 1/a^2 against 1/f^2 from 1 to 20 MHz
   * - input_gain_span, input_corner_span_hz
     - the same with span at 1
     - a second ac run of the channel with span at 1, fitted the same way
   * - output_cm
     - output common mode (V)
     - the output stage run with equal currents
   * - table
     - V3 and V4 against vctrl, every 10 mV from 0 to vdd
     - vga_ctrl with vga_bias and vga_replica, vctrl driven at the pin

We take Keq from the difference of two slopes, Keq = -[d(Ia - Ib)/d(V1 - V2) at c2 - the same at c1] / [(V3 - V4)(c2) - (V3 - V4)(c1)], which cancels any offset of the core in the control direction. c1 is 0.3 V. The core's coefficient falls with the square of V3 - V4 (by 3.7 % from 0.3 to 1.3 V at ss_cold), so in the first version of the fit a secant from 0.3 to 1.3 V put the model 0.35 dB low over the lower half of the range at that corner. c2 is therefore placed where the secant lands midway between the coefficients at the two ends, near 0.96 V at every corner (fit::balanced_difference in tcl/model_fit.tcl).

The model bench
---------------

``make model CORNER=tt`` runs the bench at one corner. It is a command bench (tclsh tcl/model.tcl) that lists every leaf block, so vga_core comes from its extracted layout and the other blocks from their schematics. The transistor curve comes from its own run of the whole channel (every leaf block and circuits/vga_top.spice), in both ranges and both span settings and from 0.3 to 1.3 V in 50 mV steps, as an operating point and a one-point ac analysis at 5 MHz with 100 Ohm source resistors on the inputs and on vctrl and 0.5 pF loads. The model runs in Icarus over the same points with a 2 mV tone at 5 MHz, and its amplitude and phase come from a correlation over four whole periods. Every channel run starts from an operating point in the calibrated state (full control, high range) and holds the hold nodes there through 1 GOhm from a bench source, as the small-signal benches do. The run folder keeps model_gain.dat (range, span, vctrl, transistor gain and model gain in dB), vga_model.par and model_fit.txt with the intermediate values.

The bench prints error_db, the largest gap between the two curves over both ranges and both spans, and hd3_dbc, the model's third harmonic at 10 MHz with the input set for 400 mVpp differential output in the high range at 1.3 V. Any ngspice error line, missing vector, value that is no number, unreadable testbench line or Icarus failure stops it with a non-zero exit.

Results
-------

From ``signoff run signoff/vga.toml`` (vga_core extracted, the other blocks schematic). One corner takes about 200 s of CPU at ss_cold, most of it in the whole-channel sweep over both ranges and both spans. The gaps are model against transistors, and HD3 is the model's own figure.

.. list-table::
   :header-rows: 1

   * - corner
     - error_db (at most 0.5)
     - hd3_dbc (stretch, at most -45)
     - Keq (mA/V2)
     - VTeq (V)
     - c3 (1/V2)
     - R m high / low (Ohm)
     - pole (MHz)
     - input gain (dB), corner (MHz)
     - the same with span at 1
   * - tt
     - 0.114
     - -54.9
     - 1.834
     - 0.338
     - 0.291
     - -3219 / -779
     - 60.1
     - -2.27, 0.61
     - -14.27, 0.16
   * - ss_cold
     - 0.186
     - -58.9
     - 2.322
     - 0.533
     - 0.414
     - -3539 / -869
     - 55.5
     - -2.10, 0.51
     - -14.23, 0.14
   * - ss_hot
     - 0.126
     - -55.1
     - 1.529
     - 0.305
     - 0.289
     - -3738 / -925
     - 50.6
     - -2.07, 0.49
     - -14.22, 0.13
   * - ff_cold
     - 0.106
     - -53.6
     - 2.148
     - 0.349
     - 0.300
     - -2721 / -651
     - 71.8
     - -2.53, 0.77
     - -14.35, 0.20
   * - ff_hot
     - 0.075
     - -48.6
     - 1.432
     - 0.122
     - 0.231
     - -2869 / -693
     - 64.4
     - -2.50, 0.79
     - -14.34, 0.20

The largest gap sits at 0.35 V in the low range with span at 1 at every corner, where the balanced secant leaves the model 0.07 to 0.19 dB low. At 1.3 V the model is up to 0.16 dB high. HD3 is worst at ff_hot because the gain at full control is lowest there, so 400 mVpp out needs the largest input.

Planted fault
-------------

tests/faults/core_sink_bias_slip.patch wires the core's sink bias in vga_top to nbias instead of nb, so every IB sink runs near six times its 20 uA. The block runs wire the core to nb and do not see it, and the channel's gain at tt rises 1.55 dB at 0.3 V and 1.57 dB at 1.3 V (high range, in a one-off ac run of the patched channel). Its [[fault]] in signoff/vga.toml fails the model row. In ``signoff run signoff/vga.toml`` the faults check passes, and the patched copy gave error_db of 1.70, 1.60, 1.67, 1.66 and 1.67 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot.

Limits of the model
-------------------

c3 comes from the core current alone, so the output stage's own bending is not in the HD3 figure. The coefficient's fall with V3 - V4 is not modelled, only spread over the range by the choice of c2. The model holds one supply, the one it was fitted at. It has no noise or mismatch, its only offset is the one a testbench sets, and its common mode does not move with the input.
