Datasheet measurements
======================

Noise, intermodulation, harmonic distortion and supply rejection are not rows of the specification, but the datasheet quotes them. Four benches measure them at tt (1.8 V, 27 C) with the channel at full control, and ``make datasheet-measurements`` runs them through ``signoff sim benches/datasheet.toml``, so vga_core is simulated from its extracted layout with the kit's models and every other block from its schematic. CI runs none of them and none gates a landing. The whole printout, failures included, is kept in doc/measurements.txt, where every figure is given with the run folder that made it. ``make noise``, ``make im3``, ``make psrr`` and ``make hd3`` run one bench each. The benches keep the conventions of the sign-off benches: 100 Ohm source resistors per side, 0.5 pF on each output, iref of 10 uA from vdd, vctrl through 100 Ohm and the range pin through 1 kOhm.

Results
-------

The figures below are from the run recorded in doc/measurements.txt (build/datasheet/BENCH/spec/BENCH/tt, core extracted).

.. list-table::
   :header-rows: 1

   * - figure
     - high range
     - low range
   * - gain from the source at 10 MHz, full control (dB)
     - -0.47
     - -12.70
   * - input noise at 10 MHz, source resistors included (nV/rtHz)
     - 52.9
     - 56.2
   * - input noise at 10 MHz, amplifier alone (nV/rtHz)
     - 52.8
     - 56.2
   * - output noise at 10 MHz (nV/rtHz)
     - 50.1
     - 13.0
   * - output noise over 1 to 20 MHz (uV rms)
     - 221
     - 57.5
   * - share of output noise power from res_high_po resistors (%)
     - 24.0
     - 31.6

.. list-table::
   :header-rows: 1

   * - figure, high range, full control
     - value
   * - IM3 at 400 mVpp out, 9.5 and 10.5 MHz tones (dBc)
     - -54.7
   * - OIP3, differential (dBV peak / mV peak)
     - +7.41 / 2348
   * - HD3 at 400 mVpp out, 10 MHz (dBc)
     - -54.9
   * - HD2 at 400 mVpp out, 10 MHz (dBc)
     - -101.5

.. list-table::
   :header-rows: 1

   * - PSRR, high range, 20 mismatch samples (dB)
     - worst
     - median
   * - full control (vctrl 1.3 V), 1 MHz
     - 24.7
     - 39.6
   * - full control, 10 MHz
     - 23.4
     - 36.9
   * - mid control (vctrl 0.8 V), 1 MHz
     - 19.1
     - 34.8
   * - mid control, 10 MHz
     - 17.7
     - 30.3

Noise
-----

The noise bench runs ngspice's .noise about the operating point, with the output taken across voutp and voutn and the differential source as the input. The input-referred density is the output density divided by the gain from the source voltage, ahead of its two 100 Ohm resistors, and the figure for the amplifier alone removes those resistors' share first. The output noise is integrated by trapezoids over 1 to 20 MHz on a 0.1 MHz grid, and the script checks that ngspice's own integral agrees within 1 %. These are small-signal estimates. They hold for the quiescent channel and say nothing of noise under a large signal.

The kit's res_high_po model is a head and a body resistor, and both make thermal noise in .noise. Each high-range load contributes 1.98 % of the output noise power, which is 7.1 nV/rtHz at the output, close to the 7.4 nV/rtHz of 4kTR for its 3.3 kOhm. The output stage (fold diodes, mirrors and their degeneration) gives about 59 % of the output noise power, the core about 37 % and vga_cal 1.2 %. The bias, control and common-mode blocks give almost nothing, because their noise reaches both outputs alike and the nominal netlist is symmetric. With mismatch they would add a little, which this bench does not show.

Distortion
----------

Both distortion benches run a transient at a fixed 0.2 ns step (only the last step, which ends the run on its stop time, is shorter) and take a DFT at each exact frequency over whole periods, after 3 us of settling (the input is AC-coupled with a corner near 0.8 MHz). Each bench sets its input in two passes. A small-signal AC run gives the first estimate, and a short transient then rescales it by the output's measured peak-to-peak, so that compression does not leave the output short.

In the two-tone bench the 9.5 and 10.5 MHz tones share a 2 us period, and the DFT window from 3 to 7 us holds two of them. The output is 400 mVpp as the peak-to-peak of the two-tone envelope, which is four times the peak of one tone (about 100 mV each). IM3 is the larger of the products at 8.5 and 11.5 MHz against the mean of the two tones. OIP3 is the peak differential amplitude per tone at which the extrapolated products would equal the tones, A^1.5 / sqrt(A_IM3), given in dBV as 20 log10 of that peak voltage. At 2.4 V it lies far beyond the channel's full scale of about 0.27 V, so it is only a way to compare third-order figures.

The HD3 bench drives one 10 MHz tone to 400 mVpp differential at the output (200 mV peak) and takes the DFT at 10, 20 and 30 MHz over 20 periods from 3 to 5 us. Both benches print the level of an empty bin (below -150 dBc) and the figure from each half of the window (equal within 0.001 dB), which show that the DFT leaks nothing and the run had settled.

The HD2 of -101.5 dBc comes from the small asymmetry left in the drawn core's wiring. The same bench with the schematic core (``signoff sim benches/datasheet.toml hd3 --corner tt --schematic``) gives no HD2 above the floor. Before the core's tracks were arranged for symmetry (doc/failures.rst, drawn core not symmetric) the extracted core gave -59 dBc.

Supply rejection
----------------

PSRR is the signal gain from the input pins (inp - inn) to voutp - voutn over the gain from an AC source on vdd to the same output, at 1 and 10 MHz. The range pin is pulled up to vdd itself, as a logic high from the same supply would be. The schematic run shows a PSRR of 107 to 151 dB, which is what vga_cal leaves (the same run gave over 200 dB, the numerical floor, before vga_cal joined the channel). The nominal run with the extracted core shows 78 to 103 dB, set by the small asymmetry of the drawn core that also gives the HD2 above (47 to 54 dB before the tracks were arranged for symmetry). The figures in the table come from 20 mismatch samples (fixed seeds 1 to 20, core extracted), and worst means the least PSRR of the samples. Note that the signal gain at 1 MHz is about 1.3 dB under its 10 MHz value, because of the input's high-pass corner.

Calibration run in two forms
----------------------------

The calrun bench (benches/calrun.sp), which CI runs at every corner, simulates the whole IP with the sequencer's synthesised gate netlist in Icarus inside ngspice (d_cosim). circuits/vga_cal_seq_gates.v is the flow's netlist without its attributes, written by circuits/vga_cal_seq_gates.tcl (``make seq-spice``), and the flow bench fails when a fresh synthesis gives a different one, as it does for circuits/vga_cal_seq.spice. The Makefile compiles it with the kit's Verilog models into build/vga_cal_seq_gates.vvp before the calrun bench or the sign-off needs it. The clock is made on the digital side at 20 MHz, rst_n, cal and range reach the logic through adc_bridge at vdd/2, and short, track, track_n, sense_en, range_sel and done each leave through a dac_bridge with 200 ps edges into a kit buffer at transistor level on the IP's supply. Each buffer has the drive of the cell behind that pin in the synthesised netlist (buf_4 for short and sense_en, buf_2 for range_sel, buf_1 for track, track_n and done). The channel therefore sees real drivers, while no clock edge or cell inside the sequencer reaches the analog solution.

The earlier form, with the 77 cells at transistor level through circuits/vga_ip.spice, is kept as benches/calrun_cells.sp and runs outside CI. ``make calrun-cells`` runs both forms at ss_cold and ff_cold, one run at a time, and keeps the printout in doc/calrun_cells.txt. Every figure in the table is from that printout (build/calrun_cells/cells_CORNER and icarus_CORNER, core extracted, every other block schematic). CPU time is the user time of ``signoff sim`` with one ngspice thread, on a shared machine, and includes a few seconds of the signoff command's own work.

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

The Icarus form differs from the cells form in two details of the run. d_cosim passes nothing from Icarus to the analog side at time zero, so the outputs of the sequencer read 0 in the operating point and the channel sits in the low range there. The deck therefore sizes the planted current from the run itself at 20 ns, with the high range selected, and goes on with it (doc/failures.rst). The untrimmed offset then reads -40.01 mV instead of -40.00 mV. ngspice also lowers trtol from 7 to 1 in a circuit with any XSPICE device, and the deck sets it back to 7 (``set xtrtol=7``), as the cells form runs. With trtol at 1 the ss_cold deck of the table's run, run again by hand in ngspice, gave -0.0958 mV in 71 s. A 0.5 ns maximum step (``signoff sim signoff/vga.toml calrun --corner ss_cold --at maxstep=0.5n``) gave -0.0915 mV, the same time to done and tone step, in 185 s.
