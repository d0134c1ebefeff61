Datasheet measurements
======================

Noise, intermodulation, harmonic distortion and supply rejection are not rows of the specification, but the datasheet quotes them. Four benches measure them at tt (1.8 V, 27 C) with the channel at full control, and ``make datasheet-measurements`` runs them through ``signoff sim benches/datasheet.toml``, so vga_core is simulated from its extracted layout with the kit's models and every other block from its schematic. CI runs none of them and none gates a landing. The whole printout, failures included, is kept in doc/measurements.txt, where every figure is given with the run folder that made it. ``make noise``, ``make im3``, ``make psrr`` and ``make hd3`` run one bench each. The benches keep the conventions of the sign-off benches: 100 Ohm source resistors per side, 0.5 pF on each output, iref of 10 uA from vdd, vctrl through 100 Ohm, the range and span pins through 1 kOhm, and the calibrated state of the other channel benches.

Results
-------

The figures below are from the run recorded in doc/measurements.txt (build/datasheet/BENCH/spec/BENCH/tt, core extracted).

.. list-table::
   :header-rows: 1

   * - figure
     - high range
     - low range
   * - gain from the source at 10 MHz, full control (dB)
     - -0.65
     - -12.89
   * - input noise at 10 MHz, source resistors included (nV/rtHz)
     - 54.1
     - 57.5
   * - input noise at 10 MHz, amplifier alone (nV/rtHz)
     - 54.1
     - 57.4
   * - output noise at 10 MHz (nV/rtHz)
     - 50.2
     - 13.0
   * - output noise over 1 to 20 MHz (uV rms)
     - 221
     - 57.5
   * - share of output noise power from res_high_po resistors (%)
     - 23.6
     - 31.2

.. list-table::
   :header-rows: 1

   * - figure, high range, full control
     - value
   * - IM3 at 400 mVpp out, 9.5 and 10.5 MHz tones (dBc)
     - -54.7
   * - OIP3, differential (dBV peak / mV peak)
     - +7.38 / 2337
   * - HD3 at 400 mVpp out, 10 MHz (dBc)
     - -54.7
   * - HD2 at 400 mVpp out, 10 MHz (dBc)
     - -101.9

.. list-table::
   :header-rows: 1

   * - PSRR, high range, 20 mismatch samples (dB)
     - worst
     - median
   * - full control (vctrl 1.3 V), 1 MHz
     - 26.6
     - 37.2
   * - full control, 10 MHz
     - 24.8
     - 36.3
   * - mid control (vctrl 0.8 V), 1 MHz
     - 20.9
     - 31.0
   * - mid control, 10 MHz
     - 19.0
     - 29.0

Noise
-----

The noise bench runs ngspice's .noise about the operating point, with the output taken across voutp and voutn and the differential source as the input. The input-referred density is the output density divided by the gain from the source voltage, ahead of its two 100 Ohm resistors, and the figure for the amplifier alone removes those resistors' share first. The output noise is integrated by trapezoids over 1 to 20 MHz on a 0.1 MHz grid, and the script checks that ngspice's own integral agrees within 1 %. These are small-signal estimates. They hold for the quiescent channel and say nothing of noise under a large signal.

The kit's res_high_po model is a head and a body resistor, and both make thermal noise in .noise. Each high-range load contributes 1.97 % of the output noise power, which is 7.1 nV/rtHz at the output, close to the 7.4 nV/rtHz of 4kTR for its 3.3 kOhm. The output stage (fold diodes, mirrors and their degeneration) gives about 59 % of the output noise power, the core about 37 % and vga_cal 0.9 %. The bias, control and common-mode blocks give almost nothing, because their noise reaches both outputs alike and the nominal netlist is symmetric. With mismatch they would add a little, which this bench does not show.

Distortion
----------

Both distortion benches run a transient at a fixed 0.2 ns step (only the last step, which ends the run on its stop time, is shorter) and take a DFT at each exact frequency over whole periods, after 3 us of settling (the input is AC-coupled with a corner near 0.8 MHz). Each bench sets its input in two passes. A small-signal AC run gives the first estimate, and a short transient then rescales it by the output's measured peak-to-peak, so that compression does not leave the output short.

In the two-tone bench the 9.5 and 10.5 MHz tones share a 2 us period, and the DFT window from 3 to 7 us holds two of them. The output is 400 mVpp as the peak-to-peak of the two-tone envelope, which is four times the peak of one tone (about 100 mV each). IM3 is the larger of the products at 8.5 and 11.5 MHz against the mean of the two tones. OIP3 is the peak differential amplitude per tone at which the extrapolated products would equal the tones, A^1.5 / sqrt(A_IM3), given in dBV as 20 log10 of that peak voltage. At 2.4 V it lies far beyond the channel's full scale of about 0.27 V, so it is only a way to compare third-order figures.

The HD3 bench drives one 10 MHz tone to 400 mVpp differential at the output (200 mV peak) and takes the DFT at 10, 20 and 30 MHz over 20 periods from 3 to 5 us. Both benches print the level of an empty bin (-142 dBc for the two tones, -130 dBc for HD3) and the figure from each half of the window (equal within 0.001 dB), which show that the DFT leaks nothing and the run had settled.

The HD2 of -101.9 dBc comes from the small asymmetry left in the drawn core's wiring. The same bench with the schematic core (``signoff sim benches/datasheet.toml hd3 --corner tt --schematic``) gives no HD2 above the floor. Before the core's tracks were arranged for symmetry (doc/failures.rst, drawn core not symmetric) the extracted core gave -59 dBc.

Supply rejection
----------------

PSRR is the signal gain from the input pins (inp - inn) to voutp - voutn over the gain from an AC source on vdd to the same output, at 1 and 10 MHz. The range pin is pulled up to vdd itself, as a logic high from the same supply would be. The schematic run shows a PSRR of 131 to 132 dB, which is what vga_cal and vga_att leave (the same run gave over 200 dB, the numerical floor, before vga_cal joined the channel). The nominal run with the extracted core shows 79 to 103 dB, set by the small asymmetry of the drawn core that also gives the HD2 above (47 to 54 dB before the tracks were arranged for symmetry). The figures in the table come from 20 mismatch samples (fixed seeds 1 to 20, core extracted), and worst means the least PSRR of the samples. Note that the signal gain at 1 MHz is about 1.3 dB under its 10 MHz value, because of the input's high-pass corner.

Calibration run in two forms
----------------------------

The calrun bench (benches/calrun.sp), which CI runs at every corner, simulates the whole IP with the sequencer's synthesised gate netlist in Icarus inside ngspice (d_cosim). circuits/vga_cal_seq_gates.v is the flow's netlist without its attributes, written by circuits/vga_cal_seq_gates.tcl (``make seq-spice``), and the flow bench fails when a fresh synthesis gives a different one, as it does for circuits/vga_cal_seq.spice. The Makefile compiles it with the kit's Verilog models into build/vga_cal_seq_gates.vvp before the calrun bench or the sign-off needs it. The clock is made on the digital side at 20 MHz, rst_n, enable, cal and range reach the logic through adc_bridge at vdd/2, and short, track, track_n, sense_en, range_sel and done each leave through a dac_bridge with 200 ps edges into a kit buffer at transistor level on the IP's supply. Each buffer has the drive of the cell behind that pin in the synthesised netlist (buf_4 for short, buf_2 for range_sel, buf_1 for track, track_n, sense_en and done). The channel therefore sees real drivers, while no clock edge or cell inside the sequencer reaches the analog solution.

The earlier form, with the cells at transistor level through circuits/vga_ip.spice, is kept as benches/calrun_cells.sp and runs outside CI. The table below was run with the sequencer of 77 cells before the wake count went in, so its times to done are 13.13 us (see the end of this section for the present sequencer). ``make calrun-cells`` runs both forms at ss_cold and ff_cold, one run at a time, and keeps the printout in doc/calrun_cells.txt. Every figure in the table is from that printout (build/calrun_cells/cells_CORNER and icarus_CORNER, core extracted, every other block schematic). CPU time is the user time of ``signoff sim`` with one ngspice thread, on a shared machine, and includes a few seconds of the signoff command's own work.

.. list-table::
   :header-rows: 1

   * - corner and form
     - residual (mV)
     - rst_n release to done (us)
     - tone step (dB)
     - CPU time (s)
   * - ss_cold, cells
     - -0.0915
     - 13.126
     - 12.156
     - 903
   * - ss_cold, Icarus
     - -0.0882
     - 13.127
     - 12.156
     - 87
   * - ff_cold, cells
     - -0.0942
     - 13.125
     - 12.403
     - 744
   * - ff_cold, Icarus
     - -0.1016
     - 13.127
     - 12.403
     - 87

At ss_cold the two forms agree within 3.3 uV on the residual and 1.7 ns on the time to done, against the 0.2 mV and the one clock period (50 ns) they must meet, and at ff_cold within 7.4 uV and 1.9 ns. The Icarus form takes a tenth of the CPU time at ss_cold. Done rises later in the Icarus form because the kit's Verilog flop switches 1 ns after the clock edge and the bridge and buffer add about 0.7 ns more, where the transistor flop takes 0.4 ns.

With the wake count and the clock-gating cell the sequencer has 102 cells, and the Icarus form of calrun also runs a wake from power-down, while the cells form keeps the release of rst_n alone. The first run of ``make calrun-cells`` after that change ran the cells form at ss_cold to its end (1455 s of CPU) and then failed in its post script, which still read the tone windows of the two-case Icarus bench, and the make target stopped there. That printout is kept in doc/calrun_cells_failed.txt. A second run of the make target, once the cells form had its own post procedure, hit the signoff command's 30-minute time-out in the same cells run at ss_cold (1804 s of CPU) and stopped there; its printout is doc/calrun_cells.txt. benches/sequencer.toml now doubles the time-out (patience = 2), and the make target has not been run with it, so neither form was compared at ff_cold with the present sequencer. The same run folder read with the cells form's own windows (``tclsh tcl/post.tcl calrun_cells``) gives a residual of -0.0924 mV, 23.126 us to done and a 12.158 dB tone step, against -0.0885 mV, 23.127 us and 12.154 dB in the Icarus form at ss_cold (``signoff sim signoff/vga.toml calrun``).

The Icarus form differs from the cells form in two details of the run. d_cosim passes nothing from Icarus to the analog side at time zero, so the outputs of the sequencer read 0 in the operating point and the channel sits in the low range there. The deck therefore sizes the planted current from the run itself at 20 ns, with the high range selected, and goes on with it (doc/failures.rst). The untrimmed offset then reads -40.01 mV instead of -40.00 mV. ngspice also lowers trtol from 7 to 1 in a circuit with any XSPICE device, and the deck sets it back to 7 (``set xtrtol=7``), as the cells form runs. With trtol at 1 the ss_cold deck of the table's run, run again by hand in ngspice, gave -0.0958 mV in 71 s. A 0.5 ns maximum step (``signoff sim signoff/vga.toml calrun --corner ss_cold --at maxstep=0.5n``) gave -0.0915 mV, the same time to done and tone step, in 185 s.

Channel benches from the calibrated state
-----------------------------------------

The IP always runs calibrated, so every channel bench now starts from the balance that a quiet calibration reaches, and only the untrimmed yield bench (mismatch) and the benches that run a calibration themselves keep their own phases. Before, the benches held short, sense_en and track low from the start, so the open track switches left the hold nodes wherever leakage put them. In the operating point of the ac deck that was 0.900 V with 21.0 uA in each memory device at tt and 0.810 V with 5.7 uA at ss_cold, against 1.057 V with 10.5 uA and 0.716 V with 10.8 uA once calibrated.

The transient benches (tone, ramp, power, im3, hd3 and control_step) solve their operating point with short, sense_en and track on, and release the phases as the sequencer does: track falls at the start, and short and sense_en follow 1 us later (20 periods at 20 MHz). The first tone window still starts 0.5 us after the release, which moves the tone amplitude by under 0.1 % against a window 0.9 us later, and the ramp's first window now runs from 1.4 to 2.0 us. The im3 and hd3 benches take their first guess of the input amplitude from an ac run with the phases idle, and the transient that rescales it starts from the calibrated state.

An ac or noise analysis solves its own operating point, in which open track switches leave the hold nodes to leakage again. The small-signal benches (ac, sweep, range, polarity, control_bandwidth, noise and psrr) therefore first solve an operating point with the phases on, read each hold node's drop from vdd, and then run with the phases off and a bench source behind 1 GOhm from vdd on each hold node, set to that drop. The source stands in for the charge on the hold capacitor. It returns to vdd like the capacitor, so the hold nodes still follow vdd above about 50 Hz, which the supply rejection needs, and its 1 GOhm adds under 1 nV/rtHz at the hold node above 1 MHz. Each sample of a mismatch run calibrates its own offset this way. The sweep calibrates at full control in the high range and holds that correction over the whole sweep and both ranges, as the IP does. The ac bench prints the hold voltage in both operating points (hold_v and held_v), 1.0569 and 1.0560 V at tt and 0.7161 and 0.7167 V at ss_cold.

The model bench's own channel runs (its ac runs and its control sweep) first solve an operating point in the calibrated state at full control in the high range and then hold each hold node through 1 GOhm from a bench source, as the small-signal benches do. A netlist-only way was tried first: a second vga_top calibrating throughout, with each hold node of the channel tied to its twin's through a 1 GOhm bench resistor, held the hold nodes at 1.0560 V at tt against the twin's 1.0569 V and moved the model error at ss_cold from 0.1790 to 0.1791 dB, but every operating point of the sweep then needed gmin stepping, and the bench took 661 s of CPU at ss_cold against 111 s. With the bench source the model error is 0.075 to 0.186 dB over the corners (``signoff run signoff/vga.toml``, both spans), and the bench takes about 200 s at ss_cold with its span sweeps.

The start-up bench ramps the supply from zero with uic, so it has no calibrated operating point to start from, and its phases stay where the sequencer holds them in reset, track high with the short and the sense amplifier off. The linearity and headroom benches hold no vga_cal at all, so their figures leave out the 10 uA that each memory device feeds into an output.

The table gives the figures of the power, ac, tone and headroom benches at tt and ss_cold before the change, with the calibrated state and the first input short (w=2), and with the calibrated state and the input short of the next section (w=24). Every run simulates vga_core from its extracted layout and every other block from its schematic, except headroom, which needs the schematic core.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt calibrated
     - tt calibrated, w=24
     - ss_cold before
     - ss_cold calibrated
     - ss_cold calibrated, w=24
   * - power, high / low range (mW)
     - 1.2727 / 1.2727
     - 1.2728 / 1.2727
     - 1.2728 / 1.2727
     - 1.1747 / 1.1747
     - 1.1748 / 1.1747
     - 1.1748 / 1.1747
   * - bandwidth (MHz)
     - 61.859
     - 61.868
     - 61.859
     - 56.876
     - 56.876
     - 56.870
   * - bandwidth at 85 C, 1.62 V (MHz)
     - 57.962
     - 57.955
     - 57.950
     - 51.993
     - 51.991
     - 51.984
   * - tone step (dB)
     - 12.306
     - 12.310
     - 12.319
     - 12.175
     - 12.176
     - 12.188
   * - tone, high / low range (mV)
     - 25.232 / 6.118
     - 25.242 / 6.118
     - 25.134 / 6.086
     - 38.320 / 9.433
     - 38.323 / 9.433
     - 38.191 / 9.387

The power does not move, because the common-mode loop takes back from the output stage's pMOS sources whatever the memory devices feed into the outputs. The headroom bench holds no vga_cal, so its figures are the same in every column: at tt the MP1 drain margin is 406.9 mV, the sink margin 533.1 mV, the pass device 280.1 mV, the fold input cascode, output cascode and mirror 236.5, 441.5 and 130.3 mV and the range switch 186.8 mV, and at ss_cold 110.3, 134.2, 413.4, 354.6, 349.0, 78.1 and 33.1 mV.

The figures come from these runs, the before column from the commit ahead of the change and the others from this one (the calibrated column with XMSH at w=2 in circuits/vga_cal.spice):

    signoff sim signoff/vga.toml power --corner tt --out build/calstate_before/power_tt
    signoff sim signoff/vga.toml ac --corner tt --out build/calstate_before/ac_tt
    signoff sim signoff/vga.toml tone --corner tt --out build/calstate_before/tone_tt
    signoff sim signoff/vga.toml headroom --corner tt --schematic --out build/calstate_before/headroom_tt

and the same at ss_cold, into the same folders under build/ for the before state, the calibrated state with w=2 and the calibrated state with w=24. With the calibrated state and the new short, ac, tone, ramp, sweep, startup, control_bandwidth and cal_range were run at all five corners, power and range at tt and ss_cold, model at every corner (with the twin of the paragraph above, 0.09 to 0.18 dB, before the span sweeps and the bench source), hold at ss_hot and ff_hot, calibration at ss_cold with its 40 samples and polarity at ff_cold and ff_hot with 40 samples each. Every row of the sign-off that these benches feed still holds at each corner it names.

Calibration with a signal at the input
--------------------------------------

The input short must hold V1 - V2 near zero while the track loop runs, because the sense amplifier and the core rectify whatever gets through. The first short (pfet_01v8, w=2) let through 10.7 % of a 10 MHz differential tone at tt and 15.2 % at ss_cold and ss_hot. At w=24 the share is 0.85 % at tt and at most 1.2 % at any corner, and the row calibration_short (cal_stability.short_share_pct, at most 2 %) holds it at every corner. The switch's off capacitance on v1 and v2 lowers the span-0 gain at 5 MHz by 0.04 to 0.06 dB.

The calsignal bench runs the sequencer's phases twice at full control in the high range, once with the input quiet and once with a full-scale 10 MHz tone (0.5 Vpp differential at the pins) through settling, track and hold. The tone stops at a zero crossing 0.1 us before the short opens, so that the input's high-pass carries no step into the read-out from 14.5 to 15 us (doc/failures.rst). The row calibration_signal holds the shift of the residual within 0.2 mV at tt and ss_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - share past the short, w=2 / w=24 (%)
     - residual shift with the tone, w=2 / w=24 (mV)
     - span-0 gain at 5 MHz, w=2 / w=24 (dB)
   * - tt
     - 10.66 / 0.85
     - -0.474 / -0.026
     - -5.934 / -5.980
   * - ss_cold
     - 15.18 / 1.20
     - -0.901 / -0.050
     - -2.301 / -2.344
   * - ss_hot
     - 15.01 / 1.20
     -
     - -5.769 / -5.823
   * - ff_cold
     - 7.75 / 0.62
     -
     - -6.595 / -6.642
   * - ff_hot
     - 7.98 / 0.65
     -
     - -10.291 / -10.350

The shares come from cal_stability, the residual shifts from calsignal and the gains from range (high_db), each run as ``signoff sim signoff/vga.toml BENCH --corner CORNER`` with the core extracted. The w=2 column ran from a copy of this commit with XMSH at w=2.

The track loop at the ends of the correction range
---------------------------------------------------

cal_stability now also plants +40 and -40 mV of output offset (sized from the output's response with the phases off, as cal_range does) and prints the worst margin of the three cases under phase_margin_deg and cm_margin_deg. The ends differ only in sign, and the table gives the margins at balance and at the ends.

.. list-table::
   :header-rows: 1

   * - corner
     - track loop, balance / ends (deg)
     - common-mode loop, balance / ends (deg)
     - offset left with 40 mV planted (mV)
   * - tt
     - 71.6 / 76.3
     - 93.3 / 121.1
     - 0.12
   * - ss_cold
     - 61.7 / 60.7
     - 86.8 / 94.6
     - 0.11
   * - ss_hot
     - 69.1 / 73.1
     - 98.7 / 118.7
     - 0.23
   * - ff_cold
     - 73.7 / 76.9
     - 88.5 / 108.8
     - 0.10
   * - ff_hot
     - 75.4 / 76.6
     - 89.8 / 94.9
     - 0.32

With an offset planted the two halves of the loop differ, so the differential break no longer gives a clean return ratio, and its reading at 10 Hz falls from 44 to 52 dB at balance to 18 to 25 dB at the ends. The operating point shows that the loop still suppresses the planted 40 mV by 120 to 400 times.

Kick of the sense amplifier's bias
----------------------------------

The sense amplifier's bias is switched with sense_en, and the switching kicks charge into the outputs and, through the open track switches, towards the hold nodes. The calrun bench at tt (``signoff sim signoff/vga.toml calrun --corner tt``, transistor-level sequencer, core extracted, run from a copy of the commit ahead of this change, with the first input short, whose deck also writes the hold nodes and sense_en) shows both edges. In that bench each edge of sense_en comes with a change of the channel's range (busy selects the high range), so the output figures hold both.

.. list-table::
   :header-rows: 1

   * - edge
     - output common mode, peak (mV)
     - output difference, peak (mV)
     - hold nodes, common / differential, peak (uV)
     - hold difference after the edge (uV)
   * - sense_en on (0.33 us)
     - -89 / +45
     - range change to high
     - +-10 / 3.6
     - +3.1
   * - sense_en off (13.33 us)
     - +133 / -35
     - +0.10, then the range change to low
     - +45 / +-9
     - -0.3
   * - track off, for scale (12.33 us)
     - +-0.04
     - +0.027
     - -1160 / +496, ending at -80 / -15
     - -15

The output settles from either edge within about 0.2 us. The kick at turn-on comes before track, so the loop removes it. At turn-off the track switches have been open for 1 us, and only their off capacitance couples the kick to the 3 pF hold capacitors. The hold difference moves by at most 9 uV and ends within 0.3 uV of its value before the edge, about 0.06 uV at the output. The residual in the high range reads -0.1168 mV before the edge and -0.1163 mV from 14.5 us on, and that 0.5 uV includes the leakage drift of the held correction over the same time. The kick therefore changes the residual by under 1 uV, against about 4 uV from the switch charge at hold.

Power-down gating
-----------------

The power-down switches were checked against the channel as it stood before them. The headroom bench (``signoff sim signoff/vga.toml headroom --corner CORNER --schematic``) moves no margin by more than 0.89 mV at any of the five corners. The largest move is the range switch's overdrive margin, 0.82 to 0.89 mV up, because the switch on top of the CMFB divider lifts the output common mode by about 0.8 mV. The core cell current against the replica's target moves by under 0.0001 %. The tone step at tt reads 12.319 dB before and 12.320 dB after, and the power bench 1.2727 mW in both.

With enable at 0 the hold nodes sit at vdd at every corner (powerdown bench), because the sequencer holds track high in reset and the parked sense outputs reach them. The start-up bench now holds the phases the same way while the supply ramps. Its settling moved from 2.72 to 3.15 us to 2.72 to 3.14 us over the corners (``signoff sim signoff/vga.toml startup`` at the five corners), and the bandgap's from 5.70 to 8.76 us to 5.70 to 8.76 us.

The powerdown bench averages the supply current while a slow tail is still falling. In a longer run at tt made while the bench was written (enable falling at 1 us, 13 us in all, not kept as a bench) the current fell from 0.47 uA 2 us after enable to 0.22 uA after 5 us and 0.13 uA after 11 us. The bench's windows end 4.7 and 7.2 us after enable falls, so its figures are upper bounds. The same run with clock edges of 1 ns instead of 100 ps gave the same current within 1.5 nA for 12 % less CPU, and the bench keeps the sharp edges of the other decks that run the typed cells.

The sequencer's typed cells alone (``make seq-clock``, tt, one ngspice thread, 10 fF on each output and no wire capacitance) draw 71.0 nA held in reset with enable low and clk at 10 MHz and 141.9 nA at 20 MHz, where only the clock-gating cell's own input stage still switches, against 5.91 uA held in reset with enable high and clk at 20 MHz, as an ungated clock would leave it. They draw 6.26 uA while calibrating at 20 MHz and 1.35 nA with the clock stopped after done. The printout of that run is not kept in the project.

The sweep bench and the model bench's channel sweep used to solve an operating point before every ac run, which solves its own. Each ac run now keeps its operating point (``option keepopinfo``), which the deck writes after the ac plot, and the scripts pair the two. At ss_cold the sweep figures and the model error (0.18668 dB) are the same to the printed digits, and the CPU time fell from about 170 to 89 s for the sweep and from about 200 to 130 s for the model bench.

