# Aloft-Gain: variable-gain IF amplifier on SKY130

Aloft-Gain is an analog-controlled variable-gain amplifier for the IF strip of a portable receiver. Its core is a four-quadrant multiplier of four low-voltage composite transistors, which multiplies the IF input (V1 - V2) by a control difference (V3 - V4). The product current is folded into res_high_po loads, and a range pin scales the load by 4:1, so each range gives more than 20 dB of continuous gain span and the low range sits 12 dB under the high one. A span pin switches a capacitor onto each composite gate, which divides the input by four, so the input full scale grows from +-0.25 to +-1 V differential and the gain steps down by another 12 dB. It runs from 1.62 to 1.98 V over -20 to 85 C and takes a 10 uA reference current. An offset calibration, run by a small synthesised sequencer after every start and on a rising cal, cancels the output offset at the operating gain and holds the correction in a switched-current memory. An enable pin powers the whole IP down between bursts, and the IP calibrates again after every wake. The datasheet is doc/datasheet.md.

```
            +---------------------------- vga_top ----------------------------+
 inp  --||--+-> v1  +-----------+ outa  +----------+                          |
 inn  --||--+-> v2  | vga_core  |------>| vga_out  |-----------+--> voutp     |
  (2 pF MIM,|  100 k| 4 cells,  | outb  | fold,    |---------+-|--> voutn     |
   res_high_po      | IB sinks  |------>| loads,   |  mid    | |            |
   to vdd)  |       +-----------+       | range sw |---+     | |  range <---|
            |          ^ v3  ^ v4       +----------+   |   +-v-v-------+    |
 vctrl --> +----------+|     |               ^ cmc +---v-+ | vga_cal   |    |
           | vga_ctrl |+-----+               +-----|vga_ | | sense amp,|<---| short, track,
           +----------+                            |cmfb | | current   |    | track_n,
            |   ^ vtop                             +-----+ | memory    |    | sense_en
           +-------------+     +----------+                +-----------+    |
           | vga_replica |<----| vga_bias |<------------------------- iref  |
           +-------------+     +----------+<----------------------- enable  |
            |  nb, nbias, pbias, and en, en_n for power-down, to every block|
            |  on v1 and v2: the input short of vga_cal, and vga_att, a     |
            |  switched 7.8 pF shunt on each gate to vdd <--------- span    |
            +---------------------------------------------------------------+

            +---------------------- vga_ip ----------------------+
 inp, inn, vctrl, span, iref ------------------>+----------+     |
 enable ----------------+---------------------->|          |     |
            |   +-------v-----+   range_sel     | vga_top  |-----------> voutp, voutn
 range -------->| vga_cal_seq |---------------->|          |     |
 clk, rst_n --->| 102 cells of|   short, track, |          |     |
 cal ---------->| sky130_fd_  |   track_n,      |          |     |
            |   | sc_hd       |   sense_en      |          |     |
            |   |             |---------------->|          |     |
            |   +-------------+                 +----------+     |
            +-----------|----------------------------------------+
                        +--> done
```

vga_top is the analog channel and holds vga_cal and vga_att. The short, track, track_n and sense_en inputs of vga_cal are CMOS-level inputs like range and span. vga_ip joins vga_top with vga_cal_seq, which drives those inputs and the channel's range (the range pin, or the high range while it calibrates). vga_bias buffers the enable pin into en and en_n for every block, and with enable at 0 each block holds its bias lines and loop nodes at the rails that turn its devices off (section Power-down). The pins of the IP are these.

| pin | use |
|---|---|
| inp, inn | IF input, AC-coupled through 2 pF, full scale +-0.25 V differential at full control with span at 0, +-1 V with span at 1 |
| vctrl | gain control, 0.3 to 1.3 V, gain rises with vctrl (input resistance 120 kOhm) |
| range | CMOS level: 1 selects the high range, 0 the low range, 12 dB down |
| span | CMOS level: 0 for the normal input span, 1 for the wide span (gain 12 dB down, full scale four times wider) |
| enable | CMOS level: 1 runs the IP, 0 powers it down; a rising enable starts the wake count and then a calibration |
| clk | calibration clock, CMOS level, 10 MHz nominal, 20 MHz at most; it must run from two periods before a rising cal, a rising enable or a release of rst_n until done rises, and may stop while done is high or enable is 0 |
| rst_n | active-low reset, asserted at once and released on the second clock edge; its release starts the wake count and then a calibration; the sequencer has no power-on reset, so rst_n (or enable) must be held low until vdd is up and clk runs |
| cal | a rising edge starts a calibration, and it must stay high for at least two clock periods; a cal while a calibration runs is ignored |
| done | high once a calibration has ended and the correction is held |
| voutp, voutn | differential output, common mode vdd/2, specified with 0.5 pF on each |
| iref | 10 uA flowing into the pin |
| vdd, vss | 1.62 to 1.98 V |

## Gain steps

The range and span pins set the gain in three steps 12 dB apart, and vctrl sets it continuously within each step. The low range with span at 0 and the high range with span at 1 give the same gain, but the second takes an input four times larger, so a receiver picks the span by the signal it expects and the range by the gain it needs. The figures are the whole channel's gain at 5 MHz from the model bench's own transistor sweep at tt, 1.8 V (`signoff sim signoff/vga.toml model --corner tt`, core extracted).

| span | range | gain at vctrl 0.3 / 1.3 V (dB) | input full scale at full control |
|---|---|---|---|
| 0 | 1 | -25.9 / -0.6 | +-0.25 V differential |
| 0 | 0 | -38.2 / -12.9 | +-0.25 V differential |
| 1 | 1 | -37.8 / -12.6 | +-1 V differential |
| 1 | 0 | -50.1 / -24.9 | +-1 V differential |

The span switch adds a shunt of 7.8 pF (five MIM units) to each gate through a pFET of 56 um, so each gate node carries about 8.4 pF against its 2 pF coupling capacitor. The shunt was sized as three times the coupling capacitor plus what the gate node already carries, measured as the share of the input that reaches the gates in the channel, because a divider sized from the capacitors alone would step by about 13.5 dB. The ac bench of `signoff run signoff/vga.toml` prints that share with span at 0 as 0.75 to 0.79 of the input at 10 MHz over the corners, which puts 0.5 to 0.7 pF on each gate. The span step is 11.7 to 12.2 dB over the corners (span bench), and the total range from the top of the first step to the bottom of the last is 49.1 to 49.8 dB at 1.62 V (sweep bench), both from `signoff run signoff/vga.toml` with the core extracted. With span at 1 the input high-pass corner falls from about 0.6 to 0.16 MHz and the input-referred noise rises four times, from 54 to 215 nV/rtHz at 10 MHz at tt (`make span-input`, doc/span_input.txt, core extracted).

## Results

Two configurations make the sign-off, and CI runs both. `signoff run signoff/vga.toml` simulates the whole channel with vga_core extracted from its drawn layout and every other block from its schematic netlist (each run's cells.spice begins with "vga_core, extracted by Magic", and the run's notes name the other blocks as simulated from their netlists). `signoff run signoff/core.toml` holds the drawn core alone to DRC, LVS and its linearity row on the extracted netlist, loaded by the output stage. The figures below are from the last of those runs. The span, monotonic, bandwidth at 85 C, ramp and hold rows run at the corner's process and temperature with the supply shown.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| power, either range (mW), vga_cal at rest | at most 1.5 | 1.27 |  |  |  |  |
| span at 1.62 V, high / low range (dB) | at least 20 | 25.25 / 25.27 | 25.16 / 25.18 | 25.25 / 25.27 | 25.18 / 25.19 | 25.96 / 25.96 |
| smallest step at 1.62 V, high / low (dB) | at least 0 | 0.39 / 0.39 | 0.39 / 0.39 | 0.40 / 0.40 | 0.39 / 0.39 | 0.40 / 0.40 |
| range step at 0.8 V control (dB) | 12 within 1.5 | 12.31 |  |  |  |  |
| linearity at full control (% of full scale) | at most 2 | 0.80 | 1.30 | 0.87 | 0.80 | 0.60 |
| bandwidth, 0.5 pF per output (MHz) | at least 30 | 61.8 | 56.8 | 52.0 | 74.0 | 66.8 |
| bandwidth at 85 C, 1.62 V (MHz, stretch) | at least 50 | 57.9 | 52.0 | 52.0 | 65.7 | 65.7 |
| yield, 40 samples (share) | at least 0.95 |  | 1.0 |  |  |  |
| model against transistors, both spans (dB) | at most 0.5 | 0.11 | 0.19 | 0.13 | 0.11 | 0.08 |
| HD3 at 10 MHz, 400 mVpp (dBc, stretch), model | at most -45 | -54.9 | -58.9 | -55.1 | -53.6 | -48.6 |
| tone step, whole channel (dB) | 12 within 1.5 | 12.32 | 12.19 | 12.12 | 12.42 | 12.33 |
| ramp span, whole channel (dB) | at least 20 | 25.28 | 25.17 | 25.26 | 25.26 | 26.01 |
| CMFB phase margin, high / low (deg) | at least 45 | 64.5 / 65.1 | 68.1 / 68.7 | 68.4 / 68.7 | 60.2 / 61.1 | 60.9 / 61.6 |
| servo phase margin (deg) | at least 45 | 55.8 | 56.1 | 56.6 | 55.0 | 56.1 |
| start-up, iref on time / late (us) | at most 10 | 2.96 / 2.90 | 3.14 / 3.10 | 2.85 / 2.80 | 3.03 / 2.97 | 2.79 / 2.72 |
| gain sign at 0.3 V control, 1.98 V, 40 samples (share) | at least 0.95 |  |  |  | 1.0 | 1.0 |
| gain sign at 0 V control, 1.98 V, 40 samples (share) | at least 0.95 |  |  |  | 1.0 | 1.0 |
| gain at 0 and 0.2 V control against 0.3 V, at 1.62 / 1.98 V (dB) | within 1 | -0.36 / -0.34 | -0.28 / -0.26 | -0.42 / -0.40 | -0.42 / -0.34 | -0.57 / -0.53 |
| bandgap loop phase margin (deg) | at least 45 | 61.9 | 60.0 | 65.1 | 59.1 | 64.9 |
| clamp loop phase margin at 0 V control (deg) | at least 45 | 64.7 | 64.9 | 68.5 | 60.6 | 65.4 |
| bandgap start-up, iref on time / late (us) | at most 10 | 7.55 / 7.49 | 8.76 / 8.72 | 7.71 / 7.66 | 6.43 / 6.37 | 5.78 / 5.70 |
| spread of the bandgap tap, 40 samples (sigma / mean) | at most 0.015 |  | 0.0121 |  |  |  |
| control bandwidth at vctrl = 0.35 / 0.8 V (MHz) | at least 1 | 3.01 / 3.57 | 2.99 / 3.76 | 2.65 / 3.09 | 3.42 / 4.06 | 2.84 / 3.16 |
| offset after calibration within 2 mV, high range, 40 samples (share) | at least 0.95 |  | 1.0 |  |  |  |
| residual of a planted +40 or -40 mV offset (mV) | within 2 | +-0.11 | +-0.09 | +-0.23 | +-0.09 | +-0.31 |
| drift of the held correction over 10 ms (mV) | within 1 |  |  | -0.57 |  | +0.03 |
| track loop phase margin, at balance and with +40 / -40 mV planted, worst (deg) | at least 45 | 71.6 | 60.8 | 69.1 | 73.7 | 75.4 |
| sense amplifier common-mode loop margin (deg) | at least 45 | 93.3 | 86.8 | 98.7 | 88.5 | 89.8 |
| share of a 10 MHz tone past the input short (%) | at most 2 | 0.85 | 1.20 | 1.20 | 0.62 | 0.65 |
| residual shift by a full-scale 10 MHz tone during a calibration (mV) | within 0.2 | -0.026 | -0.050 |  |  |  |
| whole IP: offset after a calibration from the release of rst_n at 20 MHz, 40 mV planted (mV) | within 2 | -0.12 | -0.09 | -0.23 | -0.10 | -0.31 |
| whole IP: rst_n release to done at 20 MHz (us) | at most 25 | 23.13 | 23.13 | 23.13 | 23.13 | 23.13 |
| whole IP: tone step after the calibration (dB) | 12 within 1.5 | 12.29 | 12.15 | 12.09 | 12.40 | 12.32 |
| whole IP: offset after the calibration that a rising enable starts (mV) | within 2 | -0.12 | -0.09 | -0.23 | -0.09 | -0.31 |
| whole IP: rising enable to done at 20 MHz (us) | at most 25 | 23.13 | 23.13 | 23.13 | 23.13 | 23.13 |
| whole IP: tone step after that calibration (dB) | 12 within 1.5 | 12.29 | 12.15 | 12.09 | 12.40 | 12.32 |
| sequencer testbench: failed checks / unknown outputs | 0 / 0 | 0 / 0 |  |  |  |  |
| sequencer routed on sky130hd: violations | 0 | 0 |  |  |  |  |
| sequencer setup / hold slack at 20 MHz, slow / fast Liberty (ns) | at least 0 | 28.34 / 29.53, 0.920 / 0.276 |  |  |  |  |
| span step at 0.8 V control, high range (dB) | 11 to 13 | 11.97 | 12.10 | 12.15 | 11.74 | 11.77 |
| settling after a span change, input quiet, rise / fall (us) | at most 5 | 0 | 0 | 0 | 0 | 0 |
| bandwidth with span at 1 (MHz) | at least 30 | 62.0 | 58.2 | 52.7 | 73.6 | 66.0 |
| bandwidth with span at 1 at 85 C, 1.62 V (MHz) | at least 30 | 58.1 | 52.7 | 52.7 | 65.2 | 65.2 |
| linearity over +-1 V of input with span at 1 (% of full scale) | at most 2 | 0.49 | 0.76 | 0.52 | 0.49 | 0.37 |
| total range at 1.62 V, high range and span 0 at 1.3 V over low range and span 1 at 0.3 V (dB) | at least 45 | 49.35 | 49.41 | 49.49 | 49.06 | 49.77 |
| power-down supply current, clk at 10 MHz, higher of iref flowing and stopped (uA) | at most 1 at tt, 10 at every corner | 0.24 | 0.22 | 0.26 | 0.23 | 0.52 |
| wake: enable to output common mode within 20 mV and gain within 0.5 dB (us) | at most 10 | 6.0 | 7.0 | 7.2 | 5.0 | 5.2 |
| residual of a planted 40 mV after a calibration from hold nodes at vss (mV) | within 2 | -0.11 | -0.09 | -0.23 | -0.09 | -0.31 |

Every figure of the table comes from `signoff run signoff/vga.toml`, with vga_core extracted and every other block schematic, vga_cal in the channel of every bench. The table is from the run that `bash .ci/run` made on a clean clone of the commit that added power-down. The power-down rows close the table (section Power-down). The datasheet's table beside it gives the same rows with every block schematic (`make schematic-runs`, outside CI). `signoff run signoff/core.toml` gives the same linearity on the extracted core alone. The rows from the gain sign down are the project's own. The model row compares the real-number model, fitted from block runs at the corner, with the model bench's own run of the whole channel, and the HD3 row is the model's figure (doc/model.rst). The start-up times are counted from the later of the supply ramp and iref (1.1 us, or 5.1 us when iref arrives late), the channel's when both output and V3/V4 common modes are within 20 mV of final, the bandgap's when its tap is within 1 % of final. The calibration rows are described below (Offset calibration), and the sequencer's rows run once, as logic and flow have no process corner of their own. The span rows close the table (Gain steps above). The nominal channel is symmetric, so a span change moves the differential output by under 1 mV and the settling reads 0; the row bites on an asymmetry between the two shunts, and the planted fault of one side's switch driven from the wrong phase of span fails the span step row at every corner in the sign-off's fault check.

In the yield run all 40 samples pass at ss_cold. The worst sample spans 22.79 dB, and the output offset at full control has a sigma of 7.0 mV, its worst sample at -22.0 mV. The V3 - V4 offset at vctrl = 0.3 V has a sigma of 1.15 mV, up from 0.98 mV before the control fold mirrors were shortened for bandwidth (`signoff sim signoff/vga.toml mismatch --corner ss_cold --samples 40`, core extracted). Every sample prints its offsets and span in the mismatch bench's log.

Magic extracts the p-well pockets only as area capacitance, 0.12 fF/um2 against the 0.29 fF/um2 of the kit's pw2dn junction at tt. `make wells CORNER=ss_hot` runs the ac bench again with the difference added at X and Y of every cell of the extracted core, as kit n+ diffusion diodes sized for the pw2dn zero-bias capacitance (the pw2dn model itself injects false current). The bandwidth moves from 53.25 to 53.19 MHz at ss_hot and from 63.24 to 63.16 MHz at tt, because X and Y are low-impedance nodes.

The headroom bench gates nothing and shows the margin of each line of the headroom table in the architecture (Architecture of the variable-gain IF amplifier, section Headroom and device flavours), together with the lines the cascoded output mirrors added. It reads device thresholds inside the core, so `make headroom` runs it on the schematic core. At tt and ss_cold, with the power-down switches in place (`signoff sim signoff/vga.toml headroom --schematic` at each corner):

| line | limit | tt | ss_cold |
|---|---|---|---|
| MP1 drain, D under Y + abs(Vtp) - 50 mV at the peak cell current | margin above 0 | 407 mV | 110 mV |
| IB sink drain voltage | at least 75 mV | 533 mV above | 134 mV above |
| servo pass device, vdd - vtop | at least 0.15 V | 280 mV above | 413 mV above |
| fold input cascode, output cascode, mirror | margin above 0 | 237, 441, 130 mV | 355, 348, 78 mV |
| range switch overdrive in the low range | at least 0.2 V | 188 mV above | 34 mV above |
| core cell current against the replica's target | | -0.95 % | -1.16 % |

The corners that the specification's ranges allow beyond the sign-off's own (fast process at 1.62 V, slow at 1.98 V, and passives against the process) are in doc/crossings.rst. The noise, intermodulation, HD3 and supply rejection that the datasheet quotes are measured at tt outside CI and described in doc/measurements.rst. The transistor HD3 at tt is -54.7 dBc (`make hd3`), and the model's is -54.9 dBc.

## CPU time

CPU time of every bench of signoff/vga.toml at ss_cold, one ngspice thread, as the user and system time of `signoff sim signoff/vga.toml BENCH --corner ss_cold` on this machine with other runs beside it (so a few seconds of each are the signoff command's own work). A bench whose rows run elsewhere was timed where its rows run, and a bench with mismatch rows was timed with its 40 samples. calrun, model, sweep, reference, powerdown, wake and cal_start were timed after the power-down work (the sweep and the model bench now take each operating point from their ac runs, and the reference bench's samples stop after the taps); the other benches keep the times measured before it.

| bench | CPU time (s) | notes |
|---|---|---|
| calibration | 351 | 40 samples |
| mismatch | 262 | 40 samples |
| polarity | 226 | 40 samples at ff_cold (its rows run at ff_cold and ff_hot) |
| calrun | 208 | the sequencer in Icarus, a release of rst_n and a wake from power-down, 62 us |
| model | 130 | block runs, the channel sweep in both spans and ranges, Icarus |
| linearity | 121 | the core's DC sweep and the whole channel with span at 1 |
| powerdown | 105 | the whole IP with the sequencer's cells at transistor level; the mean of a run of four corners side by side |
| reference | 93 | 40 samples for the spread row, each stopping after the taps |
| sweep | 89 | at 1.62 and 1.98 V |
| ramp | 70 | |
| calsignal | 48 | two calibrations of 15 us |
| tone | 45 | |
| startup | 36 | |
| cal_stability | 31 | balance and +-40 mV planted |
| span | 25 | |
| ac | 17 | the corner and 85 C at 1.62 V |
| cal_range | 13 | |
| wake | 11 | |
| hold | 11 | at ss_hot (its rows run at ss_hot and ff_hot) |
| power | 10 | |
| cal_start | 9 | |
| control_bandwidth | 9 | |
| range | 9 | |
| cmfb | 7 | |
| servo | 6 | |
| logic | 9 | Icarus, no corner |
| flow | 87 | OpenROAD flow and the corner timing, no corner |

`bash .ci/run` on a clean clone, which also runs `make`, builds everything from source and runs both sign-off configurations with their faults, took 39 minutes 9 seconds of wall time on eight cores in its latest run, of which the channel's rows took 1310 s and its five faults 723 s. That is over the 30-minute aim, and the cause was not found: an earlier clean-clone run with the same circuits and benches took 24 minutes 55 seconds (116 minutes of CPU, 756 s for the rows and 536 s for the faults). The CPU table above was not measured again. The faults run side by side, and the model bench's fault, which reruns the model bench at the five corners one after another, is the longest of them.

## Offset calibration

vga_cal holds the input short (a pMOS switch between v1 and v2), a sense amplifier of twelve 10/10 um lvt units a side that reaches voutp and voutn through CMOS switches closed only while sense_en is high, and a pMOS memory device on each output (8/1, 5 kOhm of res_high_po degeneration, 10 uA at balance). While track is high the sense amplifier drives the two memory gates in antiphase, and its outputs carry their own common-mode loop, so that the two integrators cannot drift apart in common mode. In hold the gates keep their voltage on 3 pF MIM capacitors behind CMOS switches of an nfet_01v8_lvt and a pfet_01v8 at l=2, with half-size dummies driven in antiphase. The sequencer (rtl/vga_cal_seq.sv) runs 40 periods of settling with the input shorted, 200 of track and 20 for the switch charge, 13.15 us at 20 MHz, with the high range selected throughout. After every start (a release of rst_n or a rising enable) it first counts 200 periods with track high and the short and sense amplifier off, while the channel wakes, so done rises 23.1 us after the start at 20 MHz. doc/datasheet.md gives the figures, and doc/design_review.rst the review of the plan (C1 to C6).

The sequencer synthesises to 102 cells of sky130_fd_sc_hd (18 flops and the kit's clock-gating cell on enable) and to 124 cells once the flow has added its clock tree and hold buffers, 1,301 um2 of cells on an 80 x 80 um die. circuits/vga_cal_seq.spice is typed from the synthesised netlist by circuits/vga_cal_seq_spice.tcl, and circuits/vga_cal_seq_gates.v is the same netlist for Icarus, written by circuits/vga_cal_seq_gates.tcl (both by `make seq-spice`). The flow bench fails when a fresh synthesis would give a different one of either.

The calrun bench, which CI runs at every corner, simulates the whole IP with the gate netlist in Icarus inside ngspice (d_cosim, circuits/vga_cal_seq_cosim.spice). The clock is made on the digital side, and short, track, track_n, sense_en, range_sel and done reach the channel through kit buffer cells at transistor level on the IP's supply, each with the drive of the cell behind that pin, so the channel sees real drivers while no cell inside the sequencer adds to the analog solution. The Makefile compiles the netlist with the kit's cell models into build/vga_cal_seq_gates.vvp before any sign-off. The earlier form, with the cells at transistor level through circuits/vga_ip.spice, runs outside CI as `make calrun-cells` with the release of rst_n alone (doc/calrun_cells.txt, doc/measurements.rst). That cells form has no clock tree, so it drives clk with 100 ps edges. Run at transistor level (`make seq-clock`, no wire capacitance), the sequencer draws 6.3 uA at tt while it calibrates at 20 MHz, 1.35 nA with its clock stopped after done, and 71 nA held in reset with enable low and clk at 10 MHz (142 nA at 20 MHz), where the clock-gating cell's own input stage is all that still switches.

Every channel bench starts from the calibrated state, as the IP always runs. A transient bench solves its operating point with the short, the sense amplifier and track on, which is the balance that a quiet calibration reaches, and releases track at the start and the short and sense amplifier 1 us later, in the sequencer's order. A small-signal bench first solves that operating point, then holds each hold node at its calibrated voltage through 1 GOhm from a bench source while the phases are off, because an ac analysis solves its own operating point and the open track switches would leave the hold nodes to leakage (doc/measurements.rst). Only the untrimmed yield bench (mismatch) keeps the phases off throughout.

The input short is a pfet_01v8 of w=24. It lets through at most 1.2 % of a 10 MHz tone at any corner (row calibration_short), so a full-scale tone at the input during a calibration moves the residual by 0.05 mV at ss_cold (row calibration_signal, calsignal bench). The track loop keeps at least 60.7 deg of margin at balance and with 40 mV of offset planted either way.

## Power-down

With enable at 0 the IP is off. vga_bias buffers the pin into en and en_n, and each block turns its own currents off.

| block | in power-down |
|---|---|
| vga_bias | master gate line of the reference mirror to vss, so a reference current that keeps flowing leaves through the pin's resistor and that switch; nb and nbias to vss, pbias to vdd |
| vga_ctrl | bandgap mirror gate to vdd with the start-up node held low, clamp follower gate to vss, control divider foot opened |
| vga_replica | pass device gate and vtop to vdd, so MN2 holds Y high in every cell |
| vga_top | bias resistors of V1 and V2 hung from a switched top that falls to vss, so MN1 of every cell is off |
| vga_att | span gate made span NAND en, so the switches open, and the shunts held at the switched top through transmission gates |
| vga_out | cascode string opened and cb to vss, outa and outb to vss, cmc to vdd, voutp and voutn pulled to vss |
| vga_cmfb | vdd/2 divider opened at its top |
| vga_cal | park string opened; the memory devices are turned off by their gates, which the parked sense outputs charge to vdd while track is high |
| vga_cal_seq | held in reset with track high and short, sense_en and done low; its clock stopped inside by the kit's clock-gating cell |

The series switches that carry a current (the control divider's foot, the divider tops and the cascode and park strings) move no margin of the headroom bench by more than 0.9 mV at any corner (doc/measurements.rst). With enable at 1 none of this draws current. The powerdown bench runs the whole IP with the sequencer's cells at transistor level and clk at 10 MHz, and the wake bench starts the channel from power-down with the hold nodes where the sequencer leaves them. Every start, including a rising enable, is followed by the wake count and a calibration, which the calrun bench shows at every corner (Offset calibration above, and doc/datasheet.md, section Power-down and wake). A planted slip that leaves the CMFB divider's top on vdd is caught by the typical power-down row in the sign-off's fault check, which reruns that row at tt (9.7 uA against 1 uA in the CI run).

## Control reference

V0, the control voltage at which V3 - V4 crosses zero, and the clamp point below which the gain is held come from a small current-mode bandgap inside vga_ctrl, so neither follows the supply. Two PNPs (one against eight) and an error amplifier set a branch current of about 2 uA, whose copy flows through a tapped res_high_po string. The taps give ref = 122.5 mV (V0 = 0.245 V) and cref = 150 mV (the clamp point, vctrl = 0.300 V). In the reference bench of `signoff run signoff/vga.toml` the ref tap stays within 121.8 to 122.8 mV over every corner at -20 and 85 C, because the ratio R2/R1 was chosen for stable tap voltages rather than a stable current. A clamp amplifier drives an nMOS follower into the halved control node, so below 0.3 V the gain stays within about 0.5 dB of its 0.3 V value, and it kept its sign in every mismatch sample at 1.98 V.

## Commands

    make            # the main job: a 5 MHz tone through the channel at tt, range toggled
    make test       # Tcl tests, the core's layout, then signoff run on every configuration in signoff/
    make layout     # draws the core into build/gds/vga_core.gds
    make picture    # redraws the core and renders doc/vga_core.png

    make wells      # the ac bench with the kit's pocket junction capacitance added to the extracted core
    make crossings  # the short benches at the crossing corners, printout in doc/crossings.txt
    make model      # the model bench at CORNER: fit, transistor sweep, model in Icarus
    make datasheet-measurements  # noise, IM3, supply rejection and HD3 at tt, printout in doc/measurements.txt
    make control-step  # settling of V3 - V4 after a control step at CORNER
    make logic      # the sequencer's testbench around the model, in Icarus
    make flow       # the sequencer through the stock OpenROAD flow on sky130hd, slack and violations
    make seq-spice  # synthesises the sequencer, types circuits/vga_cal_seq.spice and writes circuits/vga_cal_seq_gates.v
    make seq-clock  # the typed sequencer at transistor level through a reset release, at tt
    make hold-switch   # hold switch widths for the smallest step at hold, printout in doc/hold_switch.txt
    make cal-control   # offset over the control range after a calibration at 0.8 V, printout in doc/cal_control.txt
    make calrun-step   # the cells form of calrun at tt and ff_cold with a 1 ns and a 0.5 ns maximum step, printout in doc/calrun_step.txt
    make calrun-cells  # calrun with the sequencer's cells at transistor level and in Icarus, ss_cold and ff_cold, timed, printout in doc/calrun_cells.txt
    make span-input    # input noise and pin capacitance in both span states and vga_att's switch, every corner, printout in doc/span_input.txt
    make calibration-plot  # draws doc/plot_calibration.png from the tt run of make calrun-step at the bench's step
    make plots      # the sweep, ac, linearity and model benches, drawn into doc/plot_*.png
    make schematic-runs    # every bench with every block schematic, for the datasheet's schematic column
    make datasheet-tables  # fills the tables of doc/datasheet.md from the last sign-off run and the schematic runs

The plots are generated files, drawn by doc/plots.gp from the data that tcl/plotdata.tcl takes from the runs, and each names its run, the commit and the core's netlist in its title. Every plot is taken at each corner's own supply. `make plots` also redraws doc/plot_model.png from a model run at tt that it makes, or from the folder given as `MODEL_RUN=...`. It needs gnuplot (`apt-get install gnuplot-nox` on Debian).

`make BENCH CORNER=ss_cold` runs one bench at one corner (power, sweep, range, linearity, ac, mismatch, tone, ramp, cmfb, servo, startup, polarity, reference, control_bandwidth, calibration, cal_range, hold, cal_stability, calrun, span, calsignal, headroom). Each of these draws the core first.

## The drawn core

The multiplier core (vga_core) is the one drawn block. layout/vga_core.tcl draws it in Magic from the kit's device generators and writes build/gds/vga_core.gds, which is never committed. Each composite cell is split into two half cells, and the half cell is drawn once as a tile and placed eight times, 1 2 3 4 over 4 3 2 1 with the lower row mirrored, so the four cells share one centroid.

![vga_core](doc/vga_core.png)

| device | fingers in a tile | finger W / L (um) | well and body |
|---|---|---|---|
| MN1 | 4, plus a dummy at each end | 15 / 1 | own p-well pocket, tapped to X |
| MN2 | 4, plus a dummy at each end | 10 / 0.5 | own p-well pocket, tapped to Y |
| MP1 | 4, plus a dummy at each end | 10 / 1 | own n-well, tapped to X |
| MB | 4, plus a dummy at each end | 8 / 1 | substrate, vss guard ring |

The sixteen pockets sit in the middle band over one deep n-well, with n-well strips between them whose n-taps go to vdd. MP1's n-well must stay 4.5 um from the deep n-well (nwell.7), so MB sits beside MP1 and fills that gap. The end fingers of every device have gate, source and drain on the source net, and LVS drops them. Around the array there is a two-finger dummy of the neighbouring device at both ends of every band (the pocket dummies on vdd, the MB and MP1 dummies on vss) and a long row of nfet_01v8 dummies (W = 2, L = 1) above and below, all inside the vss p-tap ring.

The inputs v1 to v4 run on metal4 tracks beside the centre line, v1 and v2 above it and v3 and v4 below, with a vss shield between the two pairs and one on the far side of each. Every track has four drops whose lengths add up to the same total, so the four inputs see the same wiring. The X and Y joins between the two halves of a cell use eight more full-width tracks, in the order 1 2 4 3 out from the centre and with a vss shield on each side of the group, so no cell gets a shorter join than another. The order comes from the one symmetry that the differential signal sees: swapping v1 with v2 and outa with outb maps cell 1 onto cell 3 and cell 2 onto cell 4, so every track must have the same neighbours as its image. An input track beside a control track, for example, feeds the input into V3 - V4 and makes a second harmonic. outa and outb are a matched pair of trunks above and below the array (their order swaps between the rows), with outa closing on the left and outb on the right. vdd and nb leave on metal3 at the left and right edges, each parted from its output line by a vss line, and the input tracks and shields run past both output lines so that outa and outb cross the same wiring. vss is the outer ring. In the extracted core the X nodes of the four cells carry 120.1 to 120.5 fF, the Y nodes 83.1 to 83.3 fF, outa 62.8 fF and outb 62.7 fF, and no coupling differs from its image by more than 0.52 fF (X1 to Y4 against X3 to Y2).

The core measures 102.1 x 79.1 um, an area of 8,086 um2 (vga_core.area_um2, reported by `signoff run signoff/core.toml` and bound by no row). In that run DRC is clean in KLayout and in Magic, LVS matches the schematic, and the planted layout fault (tests/faults/core_y_join.patch, a Y join of the two half cells drawn at the X strap's height) is caught by LVS. signoff/vga.toml has two planted circuit faults. tests/faults/out_low_load_slip.patch, a low-range resistor copied onto the wrong output, is caught by the range step. tests/faults/core_sink_bias_slip.patch wires the core's sink bias to nbias in place of nb, so the channel leaves the model fitted from the block runs by 1.6 to 1.7 dB and the model row catches it.

## Device flavours

The specification names nfet_01v8 and pfet_01v8 for the composite cell. With those devices the composite gate must sit 2.1 V above ground at tt and 2.2 V at ss, 1.62 V, -20 C, which is above the supply, so no standard-threshold build can work. The cell therefore uses the low-threshold devices of the same 1.8 V family: MN1 and MN2 are nfet_01v8_lvt, each in its own isolated p-well tied to its source, and MP1 is pfet_01v8_lvt with its n-well tied to its source. The IF input is AC-coupled so that the composite gates can sit at vdd.

## Tools

The project needs ngspice (45, with its XSPICE code models and the ivlng library that runs Icarus inside ngspice for the calrun bench), Tcl 8.6, GNU make, Icarus Verilog 13 (the model alone also runs in 12, but the sequencer's testbench does not), Magic (8.3), Netgen, KLayout (with its Python module for the picture), Yosys, OpenROAD and OpenROAD-flow-scripts under FLOW_HOME for the sequencer, gnuplot for the plots, the sky130A PDK under PDK_ROOT, and `signoff`, the sign-off command. `signoff` runs every bench at every corner and with fixed-seed mismatch, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending). Both configurations end SIGNOFF PASS, the pending list is empty, and CI prints that list before the run.

## Netlists

Every block is a hand-written ngspice subcircuit in circuits/, with the reason for each size beside the device. Resistors and capacitors are the PDK's (res_high_po, cap_mim_m3_1), and the bandgap's bipolars are its PNPs. Each schematic block's ports carry a plain capacitor named `Cw_<port>`, an estimated wire load. vga_cell and vga_core hold only transistors, because the core is drawn and signed off from its extraction, which brings its own wiring and well capacitance. Junction areas are given on every device. The schematic p-well pockets of vga_out and vga_replica are modelled by the kit's n+ diffusion diode with `rs_int=0`, its area set for the pw2dn junction capacitance, because the kit's pw2dn model injects false current in ngspice (see doc/failures.rst).

| path | contents |
|---|---|
| circuits/ | vga_cell, vga_core, vga_ctrl, vga_replica, vga_out, vga_cmfb, vga_bias, vga_cal, vga_att, vga_top, vga_ip; vga_cal_seq.spice and vga_cal_seq_gates.v, generated by vga_cal_seq_spice.tcl and vga_cal_seq_gates.tcl from the flow's netlist; vga_cal_seq_cosim.spice, the gate netlist in Icarus with its kit output buffers |
| rtl/ | the calibration sequencer, vga_cal_seq.sv |
| flow/ | the sequencer's settings for the stock OpenROAD flow and the flow bench (flow.tcl) |
| benches/ | one ngspice deck per figure, and the crossing corners (crossings.toml) |
| tcl/ | raw file reader, measurements and the benches' post-processing |
| model/ | the real-number SystemVerilog model and the testbench the model bench runs |
| tests/ | Tcl tests (tests/run.tcl) with the model's Icarus test, the sequencer's testbench (cal_seq_tb.sv), their inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | the Magic script that draws vga_core |
| signoff/ | sign-off configurations (vga.toml, core.toml), the locked limits and the pending list |
| doc/ | datasheet, model notes, design review, design failures, corner crossings, datasheet measurements, plots and the layout picture with its script |
