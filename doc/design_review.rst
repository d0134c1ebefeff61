Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, each working concrete cases at the worst corner. Two later rounds looked at the control interface: a second reading of the plan found the sign fault at 1.98 V (R2-1), and the change made for it, V0 = 0.243 V x vdd / 1.8 V in place of 0.26 V x vdd / 1.8 V, was given to a fresh reviewer with the specification and the plan alone (V0-1 to V0-4). The table keeps each fault that was shown, its fix, and the bench that covers it. Its figures are from ``signoff run signoff/vga.toml`` on the schematic netlists as they stood when the schematic channel first landed, except in DR-7, V0-2 and V0-3, which were closed later. The tables further down give the figures of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run, and what it shows
   * - DR-0
     - nfet_01v8 and pfet_01v8 need the composite gate 2.1 V (tt) or 2.2 V (ss, 1.62 V, -20 C) above ground, over the supply
     - breaks every row
     - all three cell devices are the lvt flavours of the 1.8 V family, the inputs are AC-coupled and biased to vdd (README, device flavours)
     - tone bench: 12.24 dB step at tt, 11.98 dB at ss_cold; headroom bench: MP1 drain margin 469 mV at tt and 193 mV at ss_cold
   * - DR-1
     - ff_hot: MN2 on the substrate raises its threshold 0.21 V, vtop must rise over vdd and the servo loses its gain
     - breaks servo_stability
     - MN2 in its own p-well tied to Y, widened to w=80 for pass headroom
     - servo bench: 54.4 deg at tt, 54.7 deg at ff_hot; headroom bench: vdd - vtop is 0.42 V at tt, 0.28 V at ff_hot and 0.29 V at ff, 85 C, 1.62 V
   * - DR-2
     - ss_cold, full control and input: an nfet_01v8 fold diode sits at 0.82 to 0.92 V, over the 0.70 V at which MP1 leaves saturation
     - breaks model and risks span
     - lvt fold diodes, widened to 192 squares because 96 squares still gave 0.656 V (doc/failures.rst)
     - headroom bench: fold diode at 0.56 V at tt and 0.62 V at ss_cold at the peak current; linearity 1.43 % at tt, 1.87 % at ss_cold; the model bench fits VTeq with D held at the fold-diode voltage of its core run, and the model then agrees with the channel within 0.18 dB at ss_cold
   * - DR-3
     - ss_cold, low range: a standard switch at vdd/2 is off, so the range step is about 0 dB
     - breaks function
     - nfet_01v8_lvt switches at l=0.5 in a p-well tied to mid, Ron about 100 Ohm at ss_cold
     - tone bench: 11.98 dB at ss_cold and 12.02 dB at ss_hot; headroom bench: switch overdrive 187 mV over its 0.2 V line at tt, 33 mV over it at ss_cold
   * - DR-4
     - with loads to a floating midpoint the gain is R m Keq (V1 - V2)(V3 - V4), 6 dB under the first budget
     - breaks model if copied
     - gain equation corrected, full scale taken as measured
     - sweep bench: maximum gain +0.13 dB in the high range at tt and 1.62 V; linearity bench: full scale 310 mV at tt; the model takes R m from the output stage as measured, with the loads to the midpoint, and the model bench agrees with the channel within 0.08 to 0.18 dB over the corners
   * - DR-5
     - ss, 85 C, 1.62 V: node Y and a tightly matched fold diode add poles near 86 and 98 MHz, 36 MHz in all
     - thins bandwidth, breaks bandwidth_hot
     - IB of 20 uA and R of 3.5 kOhm as planned; the fold mirrors sit at l=0.625 and MN1, MP1 at l=1, trades against linearity and yield (doc/failures.rst)
     - ac bench: 61.2 MHz at tt, 51.9 MHz at ss_hot, and 51.9 MHz at every ss corner at 85 C, 1.62 V
   * - DR-6
     - ss_cold, 40 samples: interface and core offsets in V3 - V4 move the control zero and take the span under 20 dB in about 5 % of samples
     - breaks yield
     - V0 budgeted in vctrl units with the interface included; control tails at ten times the area (the first run showed 3.6 mV of interface offset); MN1 and MP1 at l=1 with four times the area, because the first channel run passed only 37 of 40 samples
     - mismatch bench: 39 of 40 samples pass at ss_cold (0.975); the interface offset at vctrl = 0.3 V is 1.8 mV sigma, the output offset 11.9 mV sigma
   * - DR-7
     - vctrl under V0 (an AGC overshoot to 0 V): V3 - V4 changes sign and the gain rises with inverted phase
     - risk
     - an active clamp on the divided control node, first at vctrl = 0.1475 vdd, now at 0.300 V from the bandgap (R7)
     - sweep bench, row clamp_hold: the gain at vctrl = 0 and 0.2 V is 0.28 to 0.53 dB under its 0.3 V value at every corner (it was 12.8 dB under at tt)
   * - R2-1
     - 1.98 V, vctrl = 0.3 V: with V0 = 0.26 V x vdd / 1.8 V the control difference is 2.8 mV against 2.6 mV of offset sigma, and one part in seven starts inverted
     - breaks function at the high supply
     - V0 = 0.243 V x vdd / 1.8 V (0.219 V at 1.62 V, 0.267 V at 1.98 V)
     - polarity bench, the project's row sign_at_full_supply: 40 of 40 samples keep the sign at ff_cold and at ff_hot
   * - V0-1
     - the new V0 leaves 30 mV of vctrl above the span limit at ss_cold, about 2.3 sigma
     - minor
     - none beyond DR-6, because a higher V0 gives back the sign margin of R2-1
     - mismatch bench (DR-6)
   * - V0-2
     - a clamp at a fixed fraction of vdd must go from full hold to off within about 5 mV on the halved node at 1.98 V, so below 0.3 V the sign is not held under mismatch
     - major
     - fixed with R7: V0 and the clamp point now come from one bandgap tap string, 55 mV of vctrl apart at every supply
     - project row sign_at_zero_control: 40 of 40 samples keep the sign at vctrl = 0 at ff_cold and ff_hot (one in 40 was inverted at each before)
   * - V0-3
     - a systematic ratio error of -2 % in the V0 divider uses up the rest of the span margin
     - minor
     - the vdd chain is gone. The bandgap's tap string still uses unequal resistor lengths, so the tap voltages carry any error of the end resistance, which the corner runs bound
     - reference bench: ref within 121.8 to 122.8 mV at every corner and temperature; span 25.2 to 26.2 dB at 1.62 V
   * - V0-4
     - with k = 0.2 the full-control difference grows to 216 mV and costs 3 mV of the stack's headroom at ss_cold
     - minor
     - none, because the lvt cell leaves 193 mV of MP1 drain margin at ss_cold
     - headroom bench at ss_cold

Review of the first landing, and of the drawn core
--------------------------------------------------

A later review read the landed netlists and benches and ran the sign-off and the headroom bench (R1 to R8). The plan's new sections on the drawn core and the model were then read by a fresh reviewer (L1 to L4, of which L1 belongs to the model). Figures are from ``signoff run signoff/vga.toml`` with vga_core extracted from its layout and the other blocks as schematics, unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing or thin case
     - severity
     - fix, or reason for none
     - covering run, and what it shows
   * - R1
     - ss_cold, 40 samples: 39 pass, the failing sample spans 19.44 dB
     - thin, breaks yield on another seed set
     - runs with one group's mismatch left out found the control fold mirrors (1.48 of 1.83 mV of V3 - V4 offset sigma) and the core's VTeq; the fold mirrors are twice as wide with 45 mV of source degeneration, and the control tails and pair have four times their area (doc/failures.rst)
     - mismatch bench prints offset_mv, span_db and control_offset_mv per sample: 40 of 40 pass at ss_cold, the worst span 22.78 dB, the output offset sigma 6.9 mV (worst -22.1 mV) after the fold units were degenerated too (doc/failures.rst), and the V3 - V4 offset sigma at 0.3 V 0.98 mV
   * - R2
     - ss_cold: linearity 1.87 % on the schematic
     - thin once extracted
     - the output fold mirrors are cascoded on both sides and the high-range loads shortened to l=13
     - linearity bench: 1.30 % at ss_cold and 0.61 to 0.87 % at the other corners, the same in ``signoff run signoff/core.toml`` on the extracted core alone with the output stage as its load
   * - R3
     - ff_cold: CMFB phase margin 49.6 deg
     - thin
     - Miller capacitor from 1 to 1.5 pF
     - cmfb bench: 60.2 deg at ff_cold and 64.6 to 68.7 deg elsewhere, in both ranges
   * - R4
     - the replica's fold-diode copy had another length than the fold diodes, so the replica's MP1 saw another drain voltage than the core's
     - risk to gain spread
     - the replica is a quarter copy of one core cell built from the core's own finger widths and lengths, with half a fold unit as its diode, and its load branch copies the control half as now sized
     - headroom bench prints cell_replica_pct (not gated): -0.15 to -0.99 % between a core cell and the replica's target over the five corners (schematic core, ``make headroom``)
   * - R5
     - the well junctions were modelled with diffusion diodes, and any diode in the drawn core fails LVS
     - wrong device, breaks LVS
     - the drawn core holds only transistors and Magic extracts its wells as area capacitance. The kit's pw2dn model injects false current in ngspice (doc/failures.rst), so the schematic pockets of vga_out and vga_replica keep the diffusion diode with its area set for the pw2dn zero-bias capacitance, and the replica's n-well uses the kit's pd2nw
     - ``make wells`` (outside CI) runs the ac bench again with the kit's missing pocket capacitance added at X and Y of the extracted core: 53.25 MHz extracted against 53.19 MHz with the kit's figure at ss_hot, and 63.24 against 63.16 MHz at tt, because X and Y are low-impedance nodes
   * - R6
     - maximum gain spans 7.3 dB over the corners, and no row bounds it
     - datasheet item
     - to be stated in the datasheet with the control voltage for 0 dB at each corner
     - **open** with the datasheet (signoff/pending); the sweep bench prints peak_gain_db at every corner
   * - R7
     - below vctrl = 0.3 V the gain is not held at its 0.3 V value, and one sample in 40 at 1.98 V inverts at vctrl = 0
     - risk to an AGC loop
     - the clamp point and V0 now come from a bandgap inside vga_ctrl, so they no longer follow vdd (reviewed as BG-1 to BG-4 below), and the clamp pair is of standard threshold so that it stays saturated (three attempts in doc/failures.rst)
     - the sweep prints hold_db, gated by the project's row clamp_hold (within 1 dB at 1.62 and 1.98 V): -0.28 to -0.53 dB at 1.62 V; the polarity bench keeps the sign at vctrl = 0 in 40 of 40 samples at ff_cold and ff_hot
   * - R8
     - signoff/vga.toml listed vga_top, a parent of vga_core, which would hide the drawn core
     - breaks the extracted sign-off silently
     - only leaf blocks are listed, and the benches include circuits/vga_top.spice themselves
     - every run's cells.spice begins with "vga_core, extracted by Magic", and the run's notes name every other block as simulated from its netlist
   * - L1
     - Keq read from the slope of one cell's square-root line is not the multiplier's gain coefficient where the cell is not square-law, by 0.7 to 2.4 dB on a hand estimate
     - breaks the model row
     - Keq is measured on the extracted core as the change of d(Ia - Ib)/d(V1 - V2) between two control values over the change of V3 - V4, the second value placed where the secant balances the coefficient's fall with V3 - V4 (doc/model.rst); the square-root line gives VTeq only
     - model bench of ``signoff run signoff/vga.toml``: the model is within 0.076 to 0.179 dB of the channel over the corners (worst at ss_cold); a first secant from 0.3 to 1.3 V left 0.35 dB at ss_cold (doc/failures.rst)
   * - L2
     - the core alone needs a locked limits file of its own name
     - breaks the lock check
     - signoff/core.toml includes signoff/core.limits.toml, an unchanged copy of the locked file
     - lock check passes in both configurations
   * - L3
     - whole cells in a 2x2 cross-quad leave a threshold gradient in the control's zero
     - risk in silicon, no simulation shows it
     - each cell is split into two half cells placed 1 2 3 4 over 4 3 2 1, so all four cells share one centroid
     - layout/vga_core.tcl places the tiles; LVS in ``signoff run signoff/core.toml`` merges the halves and matches
   * - L4
     - a bench whose included top netlist also carried the schematic core would hold two vga_core definitions
     - breaks the extracted sign-off silently
     - no block netlist includes another file or holds another block's subcircuit
     - circuits/ holds no .include, and each run's cells.spice holds one vga_core, the extracted one

Review of the bandgap reference
-------------------------------

Holding the gain below 0.3 V needed a clamp point that does not follow vdd, so the control interface was given a small current-mode bandgap that sets both V0 and the clamp point. Before it was built, the change was given to a fresh reviewer with the specification, the plan and the proposal alone, who checked it by hand and with trial circuits of its own at the worst corners. The faults below were carried into the build. Figures in the last column are from ``signoff run signoff/vga.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run, and what it shows
   * - BG-1
     - a clamp point at vctrl = 0.295 V already costs 0.83 dB, and each 1 % of common tap error costs about 0.47 dB more, so a 2 % error gives 1.74 dB
     - minor, breaks the aim of holding the 0.3 V gain
     - clamp point at 0.300 V nominal
     - sweep bench, row clamp_hold: -0.28 to -0.53 dB over the corners
   * - BG-2
     - with a temperature-stable branch current the taps drift with the res_high_po temperature coefficient, 5.6 % from -20 to 85 C
     - minor
     - R2/R1 = 10.3, chosen by a temperature sweep, so that the tap voltages are stable
     - reference bench: ref 121.8 to 122.8 mV over every corner at -20 and 85 C
   * - BG-3
     - the taps move about 1.15 % per mV of error amplifier offset, which the proposal did not budget
     - risk
     - the error pair is two nfet_01v8_lvt w=48 l=8 in series on each side, and the mirror is w=64 l=8
     - project row reference_spread: ref sigma 1.16 % of its value over 40 samples at ss_cold; in the same samples of the reference bench the clamp point spreads from 297 to 314 mV
   * - BG-4
     - the proposal quoted 0.39 mW of power margin, where the plan's budget leaves 0.18 mW
     - minor
     - none needed, the bandgap adds about 14 uW
     - power row: 1.28 mW at tt
   * - BG-5
     - with the PNPs nearly off the R2 resistors carry 40 % of the branch current while the amplifier sees under 1 mV, so a start-up released on the emitter voltage can stop short, and an nfet_01v8 sense device stayed on at 85 C in the reviewer's trial
     - risk
     - the start-up compares a copy of the branch current with 2.5 uA from pbias and pulls the mirror gate through a weak device
     - project rows reference_startup (at most 10 us, with iref on time and late) and reference_stability; the reference bench also starts with 3 mV of adverse offset

Review of the second and third landings
---------------------------------------

A review of the built channel read the netlists, the layout picture and the extracted core's netlist, made small-signal runs of its own and ran the README's commands on a fresh clone (R9 to R11). Figures are from the runs that each line names, with vga_core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing or thin case
     - severity
     - fix, or reason for none
     - covering run, and what it shows
   * - R9
     - the control path from vctrl to V3 - V4 had a -3 dB bandwidth of 1.30 MHz at tt, after the fold mirrors had grown to w=400 l=6 for yield, and the datasheet gave no control bandwidth
     - datasheet item, risk to an AGC loop
     - fold mirrors at l=1.5 with 6.75 kOhm of degeneration in place of 4.5 kOhm, the pair drains no higher than before (doc/failures.rst); the datasheet gives the bandwidth and the settling of a gain step
     - project row control_bandwidth (at least 1 MHz, every corner): 2.65 to 4.07 MHz; the control_step bench of benches/datasheet.toml settles within 1 % in 0.25 us up and 0.35 us down at ss_hot; 40 of 40 mismatch samples still pass at ss_cold, V3 - V4 offset sigma 1.15 mV
   * - R10
     - the extracted core was not symmetric (outa 3.84 fF to vdd and outb 0.05 fF, v2 7.88 fF to v3), which gave an HD2 of -59 dBc and a supply rejection of 47 to 54 dB in the nominal channel
     - risk, costs distortion and supply rejection
     - tracks, joins and output lines arranged so that every wire has the same neighbours as its image under the swap of v1 with v2 and outa with outb, with vss shields between the groups (doc/failures.rst)
     - hd3 and psrr benches of benches/datasheet.toml at tt, nominal: HD2 -101.5 dBc, supply rejection 79 to 103 dB; ``signoff run signoff/core.toml`` passes, with the layout fault caught
   * - R11
     - ``make`` failed on a fresh clone because the bench targets did not draw the core first
     - breaks the first command a newcomer types
     - every bench target depends on the layout target, and CI runs ``make`` before ``make test`` on its clean clone
     - ``make`` on a fresh clone with an empty HOME: the tone bench at tt gives a 12.32 dB step

Review of offset calibration
----------------------------

The offset calibration was reviewed as a plan, before it was built, by a reviewer with the specification and the plan's section on it, who worked cases by hand and with short runs of the kit's devices and the project's circuits (C1 to C6). Figures in the last column are from the runs that each line names, with vga_core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run, and what it shows
   * - C1
     - a sense pair large enough for 0.4 mV of offset put 0.87 pF on each output even with its tail off, which took the bandwidth at ss_hot from 53.6 to 27.1 MHz
     - breaks bandwidth
     - the pair reaches voutp and voutn through w=2 CMOS switches closed only while sense_en is high, and its inputs wait at vdd/2 otherwise; the memory devices (8/1) and the open switches leave a few fF on each output
     - ac bench at ss_hot with vga_cal in the channel: 52.1 MHz against 52.6 MHz before (rows bandwidth and the stretch row bandwidth_hot)
   * - C2
     - a calibration in the low range leaves about four times the sense offset once the high range is selected
     - breaks the residual
     - the sequencer selects the high range while busy, whatever the range pin says
     - calibration bench, 40 samples at ss_cold: calibrated in the high range, 40 of 40 within 2 mV (row calibration_residual); calibrated with the range low and read in the high range, 5 of 40 outside 2 mV (figure residual_low_cal_mv, no row); the calrun bench holds the range pin low through the calibration
   * - C3
     - the step at hold is k times the corrected offset whatever Wp / Wn, and minimum-length switches leak about 1 nA at ff_hot
     - breaks the residual or the drift
     - an nfet_01v8_lvt half (gate below both terminals in hold) with a pfet_01v8 half at l=2, half-size antiphase dummies and 3 pF hold capacitors; the sense side of the open switch is pulled to vdd, so both hold nodes leak the same way
     - ``make hold-switch`` (doc/hold_switch.txt): k of the block at most 0.04 % over held voltages of +-0.27 V; hold bench: drift -0.57 mV at ss_hot and +0.03 mV at ff_hot over 10 ms (row calibration_hold)
   * - C4
     - a sequencer that gates its own clock after done never sees a later cal or reset release, and a synchroniser on a free-running clock toggles in the IF band
     - breaks the mode change
     - no clock gate in the sequencer; clk runs from two periods before a cal or a reset release until done and may stop while done is high; cal is held for two periods
     - logic bench (rows sequencer_logic and sequencer_reset): cal with the clock stopped and restarted, a short cal pulse, reset asserted and released during track and hold and with the clock stopped; the calrun bench stops the clock after done
   * - C5
     - a 50 us calibration of the whole IP at a 0.5 ns step costs about 26 minutes a corner
     - breaks the CI time
     - a 13.2 us calibration in the high range at 20 MHz; the calrun bench's maximum step was first 5 ns, which agreed with 0.5 ns at tt but let the typed counter skip a count at ff_cold, so it is 1 ns, checked against 0.5 ns at tt and ff_cold outside CI (``make calrun-step``)
     - calrun bench at every corner; CPU time of every new bench at ss_cold in the README
   * - C6
     - with the sequencer inside vga_top every channel bench would carry about a thousand standard-cell transistors
     - breaks the CI time
     - vga_top stays the analog top with the sequencer's outputs as inputs, driven at idle by the channel benches; vga_ip joins vga_top and vga_cal_seq and is run by the calrun bench alone
     - the channel benches carry vga_cal (about 80 devices) and no sequencer cell; the tone bench at tt took 51 s of CPU before and 42 s after on a shared host

Review of offset calibration as built, and of the wide input span
-----------------------------------------------------------------

Offset calibration was reviewed once more as built, by reading its netlists, rerunning CI on a clean clone and solving the channel with and without the calibration phases (R12 to R16). The plan's sections on the wide input span and on power-down were then given to a fresh reviewer with the specification, the plan and the circuits, who worked them at their limits by hand and with short runs (P1 to P5). The rows below are the ones that the wide input span, the calibrated benches and power-down close. Figures are from the runs that each line names, with vga_core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing or thin case
     - severity
     - fix, or reason for none
     - covering run, and what it shows
   * - R12
     - every channel bench held short, track and sense_en low from the start, so the hold nodes sat at their leakage balance (0.90 V and 21 uA in each memory device at tt, against 1.06 V and 11 uA calibrated), a state the IP never runs in
     - risk, every channel figure off its operating point
     - transient benches solve the operating point with the short, sense amplifier and track on and release the phases in the sequencer's order; small-signal benches take the hold voltages from such an operating point and hold them through 1 GOhm from a bench source, which the decks state (doc/measurements.rst)
     - power, ac, tone and headroom at tt and ss_cold before and after (doc/measurements.rst): power 1.2727 to 1.2728 mW and tone step 12.306 to 12.319 dB at tt, bandwidth 56.88 to 56.87 MHz at ss_cold; the ac bench prints the hold voltages of both operating points
   * - R13
     - clean-clone CI took 31.8 to 40.3 minutes, with calrun at 13 to 24 minutes a corner
     - breaks the CI aim
     - calrun runs the synthesised gate netlist in Icarus inside ngspice (d_cosim), the clock made on the digital side and the outputs reaching vga_top through kit buffer cells at transistor level; the cells form stays as ``make calrun-cells``
     - ``make calrun-cells`` (doc/calrun_cells.txt): 87 s of CPU at ss_cold against 903 s, residuals within 3.3 uV and done within 1.7 ns of the cells form; ``make test`` (both configurations with their faults) in 24 minutes of wall time on eight cores
   * - R14
     - the track loop's margin was shown at balance only, and 11 % (tt) to 15 % (ss_cold) of a 10 MHz tone got past the input short, moving the residual by -0.47 mV (tt) and -0.90 mV (ss_cold) for a full-scale tone
     - risk to the residual in use
     - cal_stability also runs with +40 and -40 mV planted; the input short widened from w=2 to w=24 (0.05 dB of gain); a calsignal bench calibrates with a full-scale 10 MHz tone present
     - rows calibration_stability (60.7 deg at worst, ss_cold, -40 mV), calibration_short (at most 1.20 % at any corner) and calibration_signal (residual shift -0.026 mV at tt, -0.050 mV at ss_cold); the sense amplifier's bias kick moves the residual by under 1 uV (calrun at tt, doc/measurements.rst)
   * - P3
     - V1 already carries about 0.5 pF, so a 6.3 pF shunt gave a span step of 10.96 dB at tt, and a divider ratio from vga_att alone would read 13.5 dB for a true 12.0 dB
     - breaks the span step, risks the model row
     - the shunt sized as 3 (Cs + Cp) from the gate share measured in the channel (0.773 of the input at 10 MHz at tt), 7.8 pF a side with the switch; the model takes the span-1 input gain from the channel's own ac run at the gates
     - span bench: 11.77 to 12.18 dB over the corners (row span_step, 11 to 13 dB); model bench: its error covers both spans (row model)
   * - P4
     - the wake count would add about 600 s a corner to the cells form of calrun, and the routed netlist with its clock tree would still cost about 19 minutes a corner
     - breaks the CI aim
     - as R13: the cells at transistor level leave CI, and the Icarus form costs about the same whatever the count
     - as R13
   * - R15
     - the crossings of the specification (slow and cold, fast and hot at low supply, passives against transistors) were last run before vga_cal joined the channel
     - leaves the corners open for the calibration
     - ``make crossings`` reruns each block's shortest bench at the six crossings with vga_cal and vga_att in the channel and the power-down gating in place, adding cal_range, span, wake and powerdown to the channel's benches
     - doc/crossings.rst and doc/crossings.txt: every row that the benches feed is met at every crossing; the thinnest figures are a span step of 11.71 dB, a wake of 7.0 us (both slow transistors with low passives) and 0.42 uA in power-down (fast, 85 C, 1.62 V)
   * - R16
     - the release of rst_n at power-on started a calibration after 40 settle periods (2 us at 20 MHz), while the bandgap can take 8.8 us to start, so a calibration could track a channel still starting
     - breaks the residual at power-on
     - every start (a release of rst_n or a rising enable) first counts WAKE_CYCLES = 200 periods with track high and the short and sense amplifier off, then calibrates
     - logic bench (row sequencer_logic): the wake count checked in periods for both starts; calrun (rows calrun_residual and calrun_wake_residual): -0.31 to -0.09 mV after a release of rst_n and after a rising enable at every corner
   * - P1
     - a 240-period wake count would put done 25.125 us after the release of rst_n at 20 MHz, over the row calrun_time
     - breaks calrun_time
     - WAKE_CYCLES = 200, 10 us at 20 MHz
     - calrun (rows calrun_time and calrun_wake_time): 23.13 us from the release of rst_n and from the rising enable to done at every corner; the logic bench counts 463 edges from a start to done
   * - P2
     - a sequencer clocked at 20 MHz in reset draws 4.28 uA at tt, and a span switch left with the supply across it in power-down leaks about 1.5 uA at ff_hot
     - breaks the power-down current at tt
     - the kit's clock-gating cell on enable inside the sequencer; the span shunts held at the switched top of the bias resistors, which falls to vss, and the span gate made span NAND en so that the switches open in power-down whatever span does; the reference current fed from its own supply in the powerdown bench
     - powerdown (rows powerdown_current_typical and powerdown_current): 0.22 to 0.52 uA at the five corners with clk at 10 MHz, iref flowing or stopped; the gated sequencer draws 71 nA at tt with clk at 10 MHz against 5.9 uA clocked in reset (``make seq-clock``); the planted fault of the CMFB divider left on vdd is caught
   * - P5
     - left to leakage, the hold nodes can come back from power-down at vss, where each memory device carries about 100 uA and the output common mode at ff_hot sits 277 mV high
     - breaks the wake row in a case the plan allowed
     - the sequencer holds track high with sense_en low in reset and through the wake count, so the parked sense outputs charge both hold nodes to vdd; no switch in the memory sources
     - powerdown: both hold nodes at vdd at every corner in power-down; wake (row wake_settle): 5.0 to 7.2 us at the five corners; cal_start (row calibration_from_vss): a calibration started with both hold nodes at vss ends at -0.09 to -0.31 mV
   * - R17
     - with rst_n and enable tied high, flops power up anywhere: done high uncalibrated, or calibration during bandgap start-up
     - risk at power-on
     - pin tables: rst_n or enable low until vdd is up and clk runs
     - none, read from the RTL
