# Aloft-Gain variable-gain IF amplifier, datasheet

Aloft-Gain is an analog-controlled variable-gain amplifier for the IF strip of a portable receiver, built on SKY130 for a 1.62 to 1.98 V supply and -20 to 85 C. A four-quadrant multiplier of four low-voltage composite cells multiplies the AC-coupled IF input by a control difference that a control interface derives from vctrl. The product current is folded into poly resistor loads, so each range gives more than 25 dB of continuous gain over 0.3 to 1.3 V of control, and a range pin drops the gain by 12 dB. A span pin divides the input by four in front of the core, which widens the input full scale to +-1 V differential and drops the gain by another 12 dB, so the gain is set in three digital steps and continuously within each. A small bandgap sets the control zero and holds the gain at its 0.3 V value below 0.3 V. The IP takes 1.27 mW at 1.8 V and needs a 10 uA reference current. An offset calibration, run by a small synthesised sequencer after every start and on a rising cal, cancels the output offset at the operating gain and holds the correction as a current. An enable pin turns the whole IP off between bursts, and every wake ends with a fresh calibration.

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

## Pins

| pin | type | direction | range | notes |
|---|---|---|---|---|
| inp, inn | analog | input | 0 to vdd DC, +-0.25 V differential full scale at full control with span at 0, +-1 V with span at 1 | AC-coupled through 2 pF, corner 0.50 to 0.79 MHz with span at 0 and about 0.16 MHz with span at 1, about 2 dB lost in the coupling |
| vctrl | analog | input | 0 to vdd, gain law over 0.3 to 1.3 V | 120 kOhm to vss, gain rises with vctrl, held below 0.3 V |
| range | digital | input | CMOS level | 1 selects the high range, 0 the low range (12 dB down); the high range is selected while a calibration runs |
| span | digital | input | CMOS level | 0 for the normal input span, 1 for the wide span (input divided by four, gain 12 dB down) |
| enable | digital | input | CMOS level | 1 runs the IP, 0 powers it down (section Power-down and wake); a rising enable starts the wake count and then a calibration |
| clk | digital | input | CMOS level, 20 MHz at most | calibration clock, 10 MHz nominal; runs from two periods before a rising cal, a rising enable or a release of rst_n until done rises, may stop while done is high or enable is 0 |
| rst_n | digital | input | CMOS level | active-low reset, asserted at once, released on the second clock edge; its release starts the wake count and then a calibration; hold rst_n (or enable) low until vdd is up and clk runs, because the sequencer has no power-on reset |
| cal | digital | input | CMOS level | a rising edge starts a calibration; held high for at least two clock periods; ignored while a calibration runs |
| done | digital | output | CMOS level | high once a calibration has ended and the correction is held |
| voutp, voutn | analog | output | common mode vdd/2, +-0.27 V differential full scale | specified with 0.5 pF on each pin; pulled to vss in power-down |
| iref | current | input | 10 uA | sunk into the pin from a source at vdd |
| vdd | supply | | 1.62 to 1.98 V | |
| vss | ground | | 0 V | |

## Conditions

Unless a row says otherwise, figures are for vdd = 1.8 V, 27 C and typical process (corner tt), with iref = 10 uA, a 100 Ohm source resistance on each input, 0.5 pF on each output, the range pin high, span at 0, vctrl = 1.3 V and the calibration at rest (short, track and sense_en low, as after done) with the correction of a calibration held. The five sign-off corners are these.

| corner | process | vdd | temperature | poly resistors and MIM capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_cold | fast | 1.98 V | -20 C | low |
| ff_hot | fast | 1.98 V | 85 C | low |

## Characteristics

Each row of the specification is listed with its figure as min / typ / max over the five corners, typ being the tt figure (or the spread of the tt figures where a row has several, such as both ranges or both supply ends). A row given one figure ran at one corner. The column "core extracted" comes from `signoff run signoff/vga.toml`, in which vga_core is simulated from its Magic extraction and every other block from its schematic. The column "schematic" comes from `signoff sim signoff/vga.toml BENCHES --schematic`, with every block schematic. The model rows are figures of the real-number model, fitted and compared at each corner by the model bench of the same run. The table is written by tcl/sheet.tcl (`make datasheet-tables`) from those two runs.

<!-- table rows, written by tcl/sheet.tcl -->
| row | limit | unit | schematic | core extracted | model |
|---|---|---|---|---|---|
| power: supply power in either range, transistors | at most 1.5 | mW | 1.27 | 1.27 |  |
| span: gain span per range, control 0.3 to 1.3 V, at 1.62 V, core extracted | at least 20 | dB | 25.2 / 25.3 / 26.0 | 25.2 / 25.3 / 26.0 |  |
| monotonic: smallest gain increase between control steps, each range, at 1.62 V, core extracted | at least 0 | dB | 0.386 / 0.393 to 0.394 / 0.4 | 0.386 / 0.393 to 0.394 / 0.4 |  |
| range_step: high range over low range at mid control, transistors | at least 10.5, at most 13.5 | dB | 12.3 | 12.3 |  |
| linearity: deviation from the best-fit line over V1-V2 of +-0.25 V at full control, share of full scale, core extracted | at most 2 | % | 0.604 / 0.795 / 1.31 | 0.605 / 0.795 / 1.30 |  |
| bandwidth: -3 dB bandwidth at maximum gain, high range, 0.5 pF on each output, core extracted | at least 30 | MHz | 53.4 / 63.5 / 76.1 | 52.0 / 61.8 / 74.0 |  |
| yield: samples with output offset at full control within +-40 mV and span of 20 dB or more, schematic | at least 0.95 | share | 1.0 (ss_cold, mean of 40 samples) | 1.0 (ss_cold, mean of 40 samples) |  |
| model: model against transistors, gain versus control, each range | at most 0.5 | dB |  |  | 0.0768 / 0.114 / 0.187 |
| bandwidth_hot: -3 dB bandwidth at 85 C and 1.62 V, core extracted (stretch) | at least 50 | MHz | 53.4 / 59.6 / 67.8 | 52.0 / 57.9 / 65.7 |  |
| hd3: third harmonic at 10 MHz and 400 mVpp differential output, model (stretch) | at most -45 | dBc |  |  | -58.9 / -54.9 / -48.6 |
| function_typical: 5 MHz tone through the whole channel with the range pin toggled, transistors | at least 10.5, at most 13.5 | dB | 12.3 | 12.3 |  |
| function: 5 MHz tone through the whole channel with the range pin toggled, transistors | at least 10.5, at most 13.5 | dB | 12.1 / 12.3 / 12.4 | 12.1 / 12.3 / 12.4 |  |
| gain_curve: gain traced by a slow control ramp through the whole channel, transistors | at least 20 | dB | 25.2 / 25.3 / 26.0 | 25.2 / 25.3 / 26.0 |  |
| cmfb_stability: output common-mode loop, each range | at least 45 | deg | 60.1 / 64.5 to 65.1 / 68.7 | 60.2 / 64.5 to 65.1 / 68.7 |  |
| servo_stability: replica loop that sets the common mode of V3 and V4 | at least 45 | deg | 55.5 / 56.3 / 57.0 | 55.0 / 55.8 / 56.6 |  |
| startup: output and V3/V4 common modes within 20 mV of final after the supply ramp | at most 10 | us | 2.72 / 2.91 to 2.96 / 3.14 | 2.72 / 2.90 to 2.96 / 3.14 |  |
| calrun_residual: output offset of the whole IP after a calibration started by the release of rst_n at 20 MHz, 40 mV planted, high range, full control, core extracted | at least -2, at most 2 | mV | not run | -0.311 / -0.116 / -0.0885 |  |
| calrun_time: release of rst_n to done at 20 MHz, the sequencer's gate netlist in Icarus driving the channel through kit buffer cells | at most 25 | us | not run | 23.1 / 23.1 / 23.1 |  |
| calrun_function: 5 MHz tone through the whole IP after a calibration, with the range pin toggled, transistors | at least 10.5, at most 13.5 | dB | not run | 12.1 / 12.3 / 12.4 |  |
| calrun_wake_residual: output offset of the whole IP after the calibration that a rising enable starts from power-down, through the wake count at 20 MHz, 40 mV planted, high range, full control, core extracted | at least -2, at most 2 | mV | not run | -0.311 / -0.116 / -0.0889 |  |
| calrun_wake_time: rising enable to done at 20 MHz, the wake count and the calibration, the sequencer's gate netlist in Icarus driving the channel through kit buffer cells | at most 25 | us | not run | 23.1 / 23.1 / 23.1 |  |
| calrun_wake_function: 5 MHz tone through the whole IP after the calibration that follows a wake, with the range pin toggled, transistors | at least 10.5, at most 13.5 | dB | not run | 12.1 / 12.3 / 12.4 |  |
| sign_at_full_supply: samples whose gain keeps its sign at vctrl = 0.3 V, at 1.98 V, core extracted | at least 0.95 | share | 1.0 (ff_cold, mean of 40 samples; ff_hot, mean of 40 samples) | 1.0 (ff_cold, mean of 40 samples; ff_hot, mean of 40 samples) |  |
| sign_at_zero_control: samples whose gain keeps its sign at vctrl = 0, at 1.98 V, core extracted | at least 0.95 | share | 1.0 (ff_cold, mean of 40 samples; ff_hot, mean of 40 samples) | 1.0 (ff_cold, mean of 40 samples; ff_hot, mean of 40 samples) |  |
| reference_stability: phase margin of the bandgap loop that sets ref and cref in the control interface, schematic | at least 45 | deg | 59.1 / 61.9 / 65.1 | 59.1 / 61.9 / 65.1 |  |
| clamp_stability: phase margin of the clamp loop on the halved control node at vctrl = 0, where the clamp acts, schematic | at least 45 | deg | 60.6 / 64.7 / 68.5 | 60.6 / 64.7 / 68.5 |  |
| reference_spread: spread of the ref tap (V0/2) over mismatch samples, schematic | at most 0.015 | share | 0.0121 (ss_cold, sigma/mean of 40 samples) | 0.0121 (ss_cold, sigma/mean of 40 samples) |  |
| reference_startup: bandgap tap within 1 % of its final value after the supply ramp, with iref on time and late, schematic | at most 10 | us | 5.70 / 7.50 to 7.55 / 8.76 | 5.70 / 7.49 to 7.55 / 8.76 |  |
| clamp_hold: gain at vctrl = 0 and 0.2 V against its 0.3 V value, each range, core extracted | at least -1, at most 1 | dB | -0.565 / -0.361 to -0.338 / -0.263 | -0.565 / -0.361 to -0.338 / -0.263 |  |
| calibration_residual: samples whose output offset after a calibration at full control is within +-2 mV in the high range, core extracted | at least 0.95 | share | not run | 1.0 (ss_cold, mean of 40 samples) |  |
| calibration_range: residual after calibrating a planted output offset of +40 and -40 mV, high range, full control, core extracted | at least -2, at most 2 | mV | not run | -0.308 / -0.113 to 0.113 / 0.308 |  |
| calibration_hold: drift of the held correction over 10 ms after calibrating a planted 40 mV offset, core extracted | at least -1, at most 1 | mV | not run | -0.568 to 0.0296 (ss_hot; ff_hot) |  |
| calibration_stability: track loop of the offset calibration, break at the hold nodes, high range, full control, the worst of balance and +40 and -40 mV planted | at least 45 | deg | not run | 60.8 / 71.6 / 75.4 |  |
| calibration_cm_stability: common-mode loop of the sense amplifier's outputs while tracking, high range, full control, the worst of balance and +40 and -40 mV planted | at least 45 | deg | not run | 86.8 / 93.3 / 98.7 |  |
| calibration_short: share of a 10 MHz differential tone at the pins that reaches V1 - V2 with the input short on, core extracted | at most 2 | % | not run | 0.617 / 0.849 / 1.20 |  |
| calibration_signal: residual after a calibration with a full-scale 10 MHz tone at the input throughout, against the same calibration with the input quiet, high range, full control, core extracted | at least -0.2, at most 0.2 | mV | -0.0494 / -0.0252 / -0.0252 | -0.0499 / -0.0257 / -0.0257 |  |
| sequencer_logic: failed checks of the sequencer's testbench: phase order and counts, residual offset within 2 mV, cal and reset with the clock stopped, short cal pulses, model | at most 0 | cases | not run | 0 |  |
| sequencer_reset: samples with an unknown output of the sequencer from the first reset on | at most 0 | samples | not run | 0 |  |
| sequencer_routing: detailed routing violations of the sequencer on sky130hd | at most 0 | violations | not run | 0 |  |
| sequencer_setup: worst setup slack at 20 MHz with a 5 % derate, routed, at ss_n40C_1v60 and ff_n40C_1v95 | at least 0 | ns | not run | 28.3 to 29.5 |  |
| sequencer_hold: worst hold slack with a 5 % derate, routed, at ss_n40C_1v60 and ff_n40C_1v95 | at least 0 | ns | not run | 0.276 to 0.92 |  |
| control_bandwidth: -3 dB bandwidth from vctrl to V3 - V4 at vctrl = 0.35 and 0.8 V, in the channel with its core load, core extracted | at least 1 | MHz | 2.65 / 3.02 to 3.58 / 4.07 | 2.65 / 3.01 to 3.57 / 4.06 |  |
| span_step: 5 MHz tone gain with span at 0 over span at 1, high range, vctrl = 0.8 V, core extracted | at least 11, at most 13 | dB | 11.9 / 12.1 / 12.3 | 11.7 / 12.0 / 12.1 |  |
| span_settle: differential output within 1 mV of its final value after span rises and after it falls, input quiet, high range, vctrl = 0.8 V, core extracted | at most 5 | us | 0 / 0 / 0 | 0 / 0 / 0 |  |
| span_bandwidth: -3 dB bandwidth at maximum gain with span at 1, high range, 0.5 pF on each output, core extracted | at least 30 | MHz | 54.2 / 63.6 / 75.6 | 52.7 / 62.0 / 73.6 |  |
| span_bandwidth_hot: -3 dB bandwidth at maximum gain with span at 1 at 85 C and 1.62 V, the stretch row's conditions, high range, core extracted | at least 30 | MHz | 54.2 / 59.9 / 67.3 | 52.7 / 58.1 / 65.2 |  |
| span_linearity: deviation from the best-fit line over +-1 V of input with span at 1 at full control, share of full scale, from a 2 MHz sine through the whole channel, core extracted | at most 2 | % | 0.375 / 0.496 / 0.775 | 0.37 / 0.49 / 0.76 |  |
| total_range: gain in the high range with span at 0 at vctrl = 1.3 V over the low range with span at 1 at 0.3 V, at 1.62 V, core extracted | at least 45 | dB | 49.2 / 49.5 / 49.9 | 49.1 / 49.4 / 49.8 |  |
| powerdown_current_typical: supply current of the whole IP with enable at 0 and clk running at 10 MHz, span 0, range 1, the higher of iref flowing and stopped, the sequencer's cells at transistor level, core extracted | at most 1 | uA | 0.242 | 0.243 |  |
| powerdown_current: supply current of the whole IP with enable at 0 and clk running at 10 MHz, span 0, range 1, the higher of iref flowing and stopped, the sequencer's cells at transistor level, core extracted | at most 10 | uA | 0.217 / 0.242 / 0.518 | 0.218 / 0.243 / 0.519 |  |
| wake_settle: rising enable to the output common mode within 20 mV and the gain of a 5 MHz tone within 0.5 dB of their final values, high range, vctrl = 0.8 V, from power-down with the hold nodes at vdd, core extracted | at most 10 | us | 5.00 / 6.00 / 7.20 | 5.00 / 6.00 / 7.20 |  |
| calibration_from_vss: residual of a planted 40 mV offset after a calibration that starts with both hold nodes at vss, where leakage alone could leave them, high range, full control, core extracted | at least -2, at most 2 | mV | not run | -0.308 / -0.114 / -0.0879 |  |
<!-- end of table rows -->

## Gain law

The gain follows the control difference V3 - V4, which the control interface makes proportional to vctrl - V0 with V0 = 0.245 V. Over 0.3 to 1.3 V the gain in dB therefore rises steeply at first and then flattens, about 20 dB over the first half and 5 dB over the second. Below 0.3 V the bandgap clamp holds the control node, and the gain stays within 0.26 to 0.53 dB of its 0.3 V value down to vctrl = 0 (row clamp_hold). Above 1.3 V nothing limits the control, so the gain keeps rising. At tt the control table of the model bench's run gives V3 - V4 of 209 mV at 1.3 V and 301 mV at 1.8 V, which is 3.2 dB more gain, but full scale and linearity are specified only up to 1.3 V.

![gain against control](plot_gain_control.png)

The absolute gain is not bound by the specification, and it moves by about 8 dB over the corners because Keq, the loads and the input coupling all move with process and temperature. The table gives the gain from inp - inn to voutp - voutn at 5 MHz at each corner's own supply, from the transistor sweep of the model bench in `signoff run signoff/vga.toml` (core extracted), with the model's figure beside it. At most corners the high range stays under 0 dB even at full control, so no control voltage inside the gain law gives 0 dB there.

<!-- table gain, written by tcl/sheet.tcl -->
| corner | supply (V) | high range at 0.3 / 1.3 V (dB) | low range at 0.3 / 1.3 V (dB) | vctrl for 0 dB, high range | model at 1.3 V, high / low (dB) |
|---|---|---|---|---|---|
| tt | 1.8 | -25.87 / -0.61 | -38.18 / -12.90 | none up to 1.3 V | -0.52 / -12.85 |
| ss_cold | 1.62 | -22.20 / 2.96 | -34.38 / -9.20 | 0.979 V | 3.12 / -9.07 |
| ss_hot | 1.62 | -25.67 / -0.41 | -37.77 / -12.51 | none up to 1.3 V | -0.32 / -12.46 |
| ff_cold | 1.98 | -26.56 / -1.32 | -38.98 / -13.72 | none up to 1.3 V | -1.23 / -13.66 |
| ff_hot | 1.98 | -30.84 / -4.84 | -43.16 / -17.16 | none up to 1.3 V | -4.78 / -17.13 |
<!-- end of table gain -->

The input common mode is set inside the IP. The composite gates sit at vdd through 100 kOhm, and the 2 pF coupling capacitors take any DC level at inp and inn within the supply. The output common mode is held at vdd/2 by the common-mode loop (0.899 V at tt in the model bench's output-stage run).

## Frequency response and linearity

The bandwidth at full control in the high range is 52.0 to 74.1 MHz over the corners with the core extracted (row bandwidth). The low-frequency corner comes from the input coupling and sits at 0.50 to 0.79 MHz.

![frequency response](plot_frequency.png)

The linearity row measures the output against V1 - V2 (the signal at the composite gates, after the coupling) over +-0.25 V at full control, and gives the largest deviation from the best-fit line as a share of full scale.

![linearity error](plot_linearity.png)

## Input span and gain steps

With span at 1, vga_att connects a 7.8 pF MIM shunt from each composite gate to vdd through a pFET switch of 56 um (46 to 72 Ohm over the corners). The 2 pF coupling capacitor then works into the shunt as well as the 0.5 to 0.7 pF that the gate node carries (from the share of the input at the gates, 0.75 to 0.79 at 10 MHz with span at 0, that the ac bench prints), so the signal at the gates falls by four and the input full scale grows from +-0.25 to +-1 V differential, the most that a source on a 1.8 V chip can give. The gain steps down by 12 dB, and with the range pin the gain has three steps 12 dB apart, each with about 25 dB of continuous control. The low range with span at 0 and the high range with span at 1 give the same gain for inputs of different size.

| span | range | gain at vctrl 0.3 / 1.3 V, tt (dB) | input full scale at full control |
|---|---|---|---|
| 0 | 1 | -25.9 / -0.6 | +-0.25 V differential |
| 0 | 0 | -38.2 / -12.9 | +-0.25 V differential |
| 1 | 1 | -37.8 / -12.6 | +-1 V differential |
| 1 | 0 | -50.1 / -24.9 | +-1 V differential |

The gains come from the transistor sweep of the model bench at tt (`signoff sim signoff/vga.toml model --corner tt`, core extracted), and the plot shows all four curves with the model beside them.

![gain steps](plot_model.png)

The shunt was sized from the share of the input that reaches the gates in the channel, because the gates' own capacitance is about a third of the coupling capacitor, and a divider sized from vga_att alone would step by about 13.5 dB. The two shunts are identical, and with span at 0 a small pFET holds each shunt at the top of its gate's bias resistor, so closing the switch moves only its own channel charge, the same on both sides. The open switch adds about 40 fF at each gate, which lowers the span-0 gain by about 0.13 dB (40 fF against the 2.6 pF that each gate sees). The figures below are from `signoff run signoff/vga.toml` (core extracted), except the last three rows, which come from `make span-input` (doc/span_input.txt, core extracted, high range, vctrl 1.3 V, 10 MHz, noise from .noise about the operating point).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| span step at vctrl 0.8 V, high range, 5 MHz (dB, 11 to 13) | 11.97 | 12.10 | 12.15 | 11.74 | 11.76 |
| bandwidth with span at 1, high range, full control (MHz, at least 30) | 62.0 | 58.2 | 52.7 | 73.6 | 66.0 |
| the same at 85 C and 1.62 V (MHz, at least 30) | 58.2 | 52.7 | 52.7 | 65.2 | 65.2 |
| linearity over +-1 V of input with span at 1, full control (% of full scale, at most 2) | 0.49 | 0.76 | 0.52 | 0.49 | 0.37 |
| total range at 1.62 V, top of the first step over the bottom of the last (dB, at least 45) | 49.35 | 49.41 | 49.47 | 49.08 | 49.77 |
| input noise, span 0 / span 1 (nV/rtHz) | 54.1 / 215 | 37.6 / 152 | 63.9 / 259 | 47.3 / 184 | 82.4 / 321 |
| capacitance of inp or inn, span 0 / span 1 (pF) | 0.46 / 1.62 | 0.48 / 1.81 | 0.48 / 1.81 | 0.45 / 1.43 | 0.45 / 1.43 |
| switch resistance, span at 1 (Ohm) | 57 | 72 | 72 | 46 | 49 |

The linearity with span at 1 is taken from a 2 MHz sine of 1 V peak differential through the whole channel, because the coupling capacitors pass no DC. The output is read where that sine crosses the 51 levels of the DC sweep, on both halves of two periods, and the deviation from the best-fit line is given as for the span-0 row. The input noise rises four times with span at 1, as the signal at the gates falls four times against the same amplifier noise, and a receiver should select the wide span only for inputs that need it. The pin capacitance is the input impedance at 10 MHz with the other pin's source held. With span at 1 the high-pass corner of the input falls from 0.6 to 0.16 MHz at tt, because each gate's 100 kOhm now sees about 10 pF.

A span change moves the gates' common mode by the switches' channel charge alone. In the nominal channel the differential output stays within 1 mV through both edges at every corner (row span_settle, at most 5 us, input quiet, high range, vctrl 0.8 V). The settling after a span change decays through the 100 kOhm bias resistors with a time constant of about 1 us with the shunt in.

## Control bandwidth and gain-step settling

The gain follows vctrl through the control interface, whose slowest node is the gate of its fold mirrors. The small-signal bandwidth from vctrl to V3 - V4, taken inside the whole channel with the core as its load, is 2.6 MHz or more at every corner (row control_bandwidth, at least 1 MHz), so an AGC loop around the IP can close at a few hundred kHz without counting the control path's phase. For a gain step we drive vctrl from 0.35 to 0.8 V at 2 us and back at 8 us, with 10 ns edges through 100 Ohm, and give the time from each edge until V3 - V4 stays within 1 % of its final value. That holds the gain within 0.09 dB. The step down takes longer because 1 % of the small V3 - V4 at 0.35 V (about 21 mV) is a tighter band.

| corner | bandwidth at vctrl = 0.35 / 0.8 V (MHz) | step up, within 1 % (us) | step down, within 1 % (us) |
|---|---|---|---|
| tt | 3.01 / 3.57 | 0.22 | 0.30 |
| ss_cold | 2.99 / 3.76 | 0.21 | 0.30 |
| ss_hot | 2.65 / 3.09 | 0.25 | 0.35 |
| ff_cold | 3.42 / 4.07 | 0.19 | 0.27 |
| ff_hot | 2.84 / 3.16 | 0.24 | 0.34 |

The bandwidths come from `signoff sim signoff/vga.toml control_bandwidth --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and the steps from `signoff sim benches/datasheet.toml control_step` at the same corners (`make control-step CORNER=...` runs one), both with the core extracted and every other block schematic. The step figures were taken before vga_cal joined the channel, which does not touch V3 and V4; the bandwidths above agree with the control_bandwidth row of `signoff run signoff/vga.toml`, which runs with vga_cal. With the earlier l=6 fold mirrors the same benches gave 1.16 to 1.44 MHz, and 0.60 us up and 0.76 us down at tt.

## Noise, distortion and supply rejection

These figures are not rows of the specification. `make datasheet-measurements` runs them at tt with the core extracted, and gates nothing. The printout of the run is kept in doc/measurements.txt, and the definitions are in doc/measurements.rst. The noise figures are small-signal estimates from ngspice's .noise about the operating point.

| figure, vctrl = 1.3 V | high range | low range |
|---|---|---|
| input-referred noise density at 10 MHz, from the source voltage (nV/rtHz) | 54.1 | 57.5 |
| output noise over 1 to 20 MHz, differential (uV rms) | 221 | 57.6 |

| figure, high range, vctrl = 1.3 V | transistors | model |
|---|---|---|
| HD3 at 10 MHz, 400 mVpp differential output (dBc) | -54.7 | -54.9 |
| HD2 at 10 MHz, 400 mVpp differential output (dBc) | -101.9 | none (the model is odd) |
| IM3, tones at 9.5 and 10.5 MHz, 400 mVpp envelope (dBc) | -54.7 | not run |
| output third-order intercept, differential, per tone (dBV peak) | +7.4 | not run |

The transistor HD3 comes from `make hd3` and the model's from the model bench at tt. The HD2 of the transistor channel comes from what is left of the drawn core's asymmetry. With the schematic core it lies under the simulation's floor.

Supply rejection is the signal gain over the gain from an AC source on vdd to the differential output. The nominal netlist with the schematic core gives 132 dB at 1 MHz and 131 dB at 10 MHz at full control, far beyond what mismatch leaves, so the figure comes from 20 mismatch samples with fixed seeds (core extracted).

| PSRR, high range, 20 samples (dB) | worst | median |
|---|---|---|
| vctrl = 1.3 V, 1 MHz | 26.6 | 37.2 |
| vctrl = 1.3 V, 10 MHz | 24.8 | 36.3 |
| vctrl = 0.8 V, 1 MHz | 20.9 | 31.0 |
| vctrl = 0.8 V, 10 MHz | 19.0 | 29.0 |

The drawn core was first not symmetric in its wiring, and its nominal HD2 and supply rejection were those of the wiring rather than of mismatch. The input tracks, the X and Y joins and the output lines were then rearranged so that every track has the same neighbours as its image when v1 and v2 and outa and outb are swapped (README, The drawn core). The table compares the nominal channel at tt, with no mismatch and the core extracted, before and after. The runs are `signoff sim benches/datasheet.toml hd3 --corner tt` and `signoff sim benches/datasheet.toml psrr --corner tt`, before on the earlier core and control interface and after within `make datasheet-measurements` (doc/measurements.txt). The after runs also carry the shorter control fold mirrors, vga_cal, vga_att and the calibrated state. Neither matters much here: the new core with the earlier control interface and no vga_cal gave -102.3 dBc and 109.3 / 86.1 dB at full control.

| nominal, tt, core extracted | before | after |
|---|---|---|
| HD2 at 10 MHz, 400 mVpp differential output (dBc) | -59.0 | -101.9 |
| PSRR at vctrl = 1.3 V, 1 / 10 MHz (dB) | 53.9 / 49.3 | 103.4 / 86.6 |
| PSRR at vctrl = 0.8 V, 1 / 10 MHz (dB) | 53.3 / 47.3 | 98.2 / 78.8 |
| outa / outb to vdd (fF) | 3.84 / 0.05 | 0.04 / 0.04 |
| nb to outa / outb (fF) | 1.69 / 5.51 | 1.69 / 1.69 |
| v2 / v1 to v3 (fF) | 7.88 / 0.25 | 0.22 / 0.25 |
| v1 / v2, v3 / v4 in all (fF) | 57.66 / 58.15, 37.15 / 36.40 | 62.80 / 62.61, 41.46 / 41.48 |

With mismatch the supply rejection hardly moves (the 20-sample table above), because the samples' own asymmetry is far larger than the wiring's.

## Offset calibration

The untrimmed output offset at full control has a sigma of about 7 mV at ss_cold, and its worst sample reaches about -22 mV (row yield). A calibration cancels it at the operating gain and holds the correction as a current, in the switched-current memory of "Performance Improvement of Current Memory for Low Power Wireless Communication MODEM" (Sections II and III). It runs after every start (a release of rst_n or a rising enable) and on a rising cal, needs no input from the user beyond a running clock and a reset while the supply rises, and leaves nothing on the outputs between calibrations.

During a calibration the sequencer (vga_cal_seq, 102 cells of sky130_fd_sc_hd) selects the high range whatever the range pin says, shorts V1 to V2 behind the coupling capacitors and turns on a sense amplifier that reaches voutp and voutn through series switches. After the output has settled it closes the memory switches (track). The sense amplifier then drives the gates of two pMOS memory devices, one feeding each output, in antiphase until the output difference is null. The switches open (hold), and after the switch charge has settled the short and the sense amplifier are released and done rises. Track always ends before the short is released, so the input never reaches a tracking memory, and a cal that rises while a calibration runs is ignored. The held correction is a current into the loads, so it holds across a range change, but it does not follow the part of the offset that moves with vctrl.

| phase | clock periods | at 20 MHz (us) | at 10 MHz (us) |
|---|---|---|---|
| cal, the release of rst_n or a rising enable to busy (synchroniser) | 3 edges | 0.15 | 0.3 |
| wake, after a start only: track high, short and sense amplifier off | 200 | 10.0 | 20.0 |
| settle: short and sense amplifier on | 40 | 2.0 | 4.0 |
| track | 200 | 10.0 | 20.0 |
| hold: switch charge settles | 20 | 1.0 | 2.0 |
| a calibration on cal, to done | 263 | 13.15 | 26.3 |
| a start, to done | 463 edges | 23.1 | 46.3 |

The counts are parameters of rtl/vga_cal_seq.sv, and the sequencer's testbench checks each of them in clock periods. A start counts the wake time first, because the bandgap can take 8.8 us to settle after the supply or enable rises, and a calibration must not track a channel that is still starting. The track loop has a time constant of 0.41 us at ss_hot, its slowest corner, and the first calibration after power-up (hold nodes still at vdd) settles within 6.0 us there, so 10 us of track leaves margin at 20 MHz. clk must run from two periods before a rising cal, a rising enable or a release of rst_n until done rises, cal must stay high for two periods, and clk may stop while done is high, which keeps the clock out of the IF band between calibrations. The sequencer has no power-on reset: rst_n or enable must be held low until vdd is up and clk runs, or the sequencer starts in whatever phase its flops power up in.

The picture shows one calibration of the whole IP (vga_ip, the sequencer as typed standard cells at transistor level, the cells form) after the release of rst_n, with 40 mV of output offset planted by a current source at the outputs and the range pin held low throughout.

![calibration](plot_calibration.png)

| figure | min | typ | max | run |
|---|---|---|---|---|
| untrimmed output offset, full control, 40 samples at ss_cold (mV) | -23.5 | sigma 7.1 | +9.5 | calibration |
| offset after a calibration, high range, the same samples (mV) | -0.69 | sigma 0.32 | +0.86 | calibration |
| the same samples read in the low range (mV) | -0.17 | sigma 0.08 | +0.21 | calibration |
| step at hold, the same samples (uV) | -7 | sigma 5 | +18 | calibration |
| residual of a planted +40 or -40 mV, every corner (mV) | -0.31 | +-0.11 | +0.31 | cal_range |
| whole IP after a calibration by the sequencer from the release of rst_n, 40 mV planted, every corner (mV) | -0.31 | -0.12 | -0.09 | calrun (Icarus form) |
| the same after a rising enable from power-down, every corner (mV) | -0.31 | -0.12 | -0.09 | calrun (Icarus form) |
| release of rst_n or rising enable to done at 20 MHz, every corner (us) | 23.13 | 23.13 | 23.13 | calrun (Icarus form) |
| tone step through the whole IP after either calibration (dB) | 12.09 | 12.29 | 12.40 | calrun (Icarus form) |
| residual of a planted 40 mV after a calibration from hold nodes at vss, every corner (mV) | -0.31 | -0.11 | -0.09 | cal_start |
| drift of the held correction over 10 ms at 85 C (mV) | -0.57 (ss_hot) | | +0.03 (ff_hot) | hold |
| track loop phase margin, at balance and with +40 or -40 mV planted, every corner (deg) | 60.7 | 71.6 | 75.4 | cal_stability |
| share of a 10 MHz tone past the input short, every corner (%) | 0.62 | 0.85 | 1.20 | cal_stability |
| residual shift by a full-scale 10 MHz tone present through the calibration, tt and ss_cold (mV) | -0.050 | -0.026 | | calsignal |
| track loop gain at DC, every corner (dB) | 43.5 | 50.2 | 51.7 | cal_stability |
| track loop unity gain, every corner (kHz) | 389 | 521 | 634 | cal_stability |

The runs are the benches of `signoff run signoff/vga.toml`, with vga_core extracted and every other block schematic. Typ is the tt figure, or the sigma where the row is a set of mismatch samples. The benches calibration, cal_range, hold, cal_stability and calsignal drive short, track, track_n and sense_en from sources with the sequencer's timing. calrun runs the sequencer itself, as its synthesised gate netlist in Icarus inside ngspice, whose outputs reach the channel through kit buffer cells at transistor level (the Icarus form). The same bench with the 102 cells at transistor level and the release of rst_n alone (the cells form, `make calrun-cells`, doc/calrun_cells.txt) gives -0.092 mV and 23.126 us at ss_cold against -0.088 mV and 23.127 us in the Icarus form (the cells run of a `make calrun-cells` that then stopped in its post script, doc/measurements.rst; the ff_cold comparison was not rerun). The picture above and `make calrun-step` come from the cells form of the sequencer before the wake count went in (13.13 us to done), and were not rerun with it. The sequencer's own checks are in the README (logic and flow rows). Most of the drift is ngspice's default gmin of 1 pS on each junction of the hold nodes. Trial runs of the hold bench with gmin at 1e-15 S, made while the block was sized and not kept as a bench, drifted by at most 0.08 mV, so the table's figures are an upper bound.

The input short is a pfet_01v8 of w=24, about 140 Ohm at tt against the 8 kOhm of each coupling capacitor at 10 MHz, so a signal present at the input during a calibration barely reaches the core, and a full-scale 10 MHz tone moves the residual by 0.05 mV at ss_cold. Turning the sense amplifier's bias on and off kicks charge into the outputs. In a calrun at tt the output common mode moves by -89 / +45 mV when sense_en rises, before track, and by +133 / -35 mV when it falls, and settles within about 0.2 us either way. The hold nodes see that second edge only through the open track switches: their difference moves by at most 9 uV and ends within 0.3 uV of its value, and the residual moves by under 1 uV (doc/measurements.rst, run on the cells form with the first, narrower input short).

The sense amplifier nulls the output less its own input offset. A calibration in the low range would therefore leave about four times that offset once the high range is selected, which is why the sequencer calibrates in the high range. The calibration bench shows it on the same 40 samples: calibrated with the range low and read in the high range, the residual spreads from -2.82 to +3.47 mV (sigma 1.31 mV), and 5 of the 40 samples fall outside 2 mV (figure residual_low_cal_mv, no row).

The correction does not follow the part of the offset that changes with the gain. After a calibration at vctrl = 0.8 V, 20 mismatch samples at ss_cold (`make cal-control`, doc/cal_control.txt, core extracted) leave this much as the control moves.

| vctrl (V) | 0.3 | 0.55 | 0.8 | 1.05 | 1.3 |
|---|---|---|---|---|---|
| residual, min to max (mV) | -1.60 to 2.46 | -0.83 to 1.26 | -0.37 to 0.86 | -1.28 to 0.90 | -2.61 to 1.75 |
| residual, sigma (mV) | 1.18 | 0.63 | 0.28 | 0.65 | 1.18 |

The untrimmed offset of the same samples spreads from -21.0 to 8.3 mV (sigma 6.84 mV). An AGC that moves the gain over the whole range should therefore recalibrate near its operating point when 2 mV matters.

The hold switches pair an nfet_01v8_lvt half, whose gate sits below both terminals in hold so that it never leaks, with a pfet_01v8 half at l=2, which leaks about 1 pA at ff_hot where a minimum-length device leaks 1 nA. Half-size dummies driven in antiphase and 3 pF MIM hold capacitors keep the step at hold small. The step is k times the held correction whatever the widths, because the channel charges of both halves move the same way with the held voltage, and over held voltages of +-0.27 V about balance k stays under 0.04 % at every corner (`make hold-switch`, doc/hold_switch.txt, schematic). For the part of the step that does not depend on the held voltage, the same run sweeps the switch widths without dummies (l = 2 um, 3 pF) and finds the pMOS width that cancels it: Wp = 3.87 Wn - 0.80 (um) at tt, against Wp = 5.62 Wn + 1.6 in the reference's own process (Table 3). This balance moves strongly with the corner (Wp = 6.45 Wn - 0.82 at ss_hot, 1.62 Wn - 0.51 at ff_cold, and no zero at ss_cold, where the pMOS half sits near its threshold), which is why the block relies on dummies and a large hold capacitor rather than on the ratio.

The memory pair carries its 10 uA a side at all times, but the common-mode loop takes the same current off the output stage's pMOS sources, so the supply hardly moves. The power bench gives 1.27 mW at tt with vga_cal at rest (row power, from a transient), and its idle current is 1.8 uA above that of the channel without vga_cal, which is the current of the divider that parks the sense inputs. Over the 40 samples of the calibration bench at ss_cold the supply current after a calibration is 0.07 uA above the one before it, and the sense amplifier adds 13.7 uA while a calibration runs. The sequencer's typed netlist (`make seq-clock`, 10 fF on each output and no wire capacitance) draws 6.3 uA at tt while it calibrates at 20 MHz and 1.35 nA with its clock stopped after done, both at tt with the 102 cells of the present sequencer (the 77 cells before the wake count drew 4.0 uA at ss_cold and 5.2 uA at ff_hot clocked, and 0.8 nA at ss_cold and 10.7 nA at ff_hot stopped; those corners were not rerun). With the sense switches open, vga_cal leaves the memory devices' drains and the open switches on the outputs, and the bandwidth at ss_hot is 52.0 MHz (row bandwidth), against 52.6 MHz before vga_cal and the shorter control mirrors came in together.

The noise bench of `make datasheet-measurements` (doc/measurements.txt, tt, core extracted) puts 0.89 % of the output noise power over 1 to 20 MHz in vga_cal in the high range and 0.79 % in the low range, with the calibration at rest and its correction held. vga_att with span at 0 adds under 0.0001 %.

## Power-down and wake

With enable at 0 the IP draws leakage only. vga_bias buffers the pin into en and en_n, and every block holds its bias lines and loop nodes at the rail that turns its devices off: the master gate line of the reference mirror, nb and nbias go to vss and pbias to vdd, the bandgap's mirror gate goes to vdd with its start-up node held low, the clamp follower is turned off and the control divider's foot is opened, the servo's pass device gate and vtop go to vdd, and the dividers and bias strings of vga_out, vga_cmfb and vga_cal are opened by series switches. The bias resistors of V1 and V2 hang from a switched top that falls to vss, so MN1 of every cell is off, and the span shunts follow that top through their hold-ups, so the open span switches have no voltage across them. In the sequencer, enable resets the state at once and the kit's clock-gating cell stops the clock inside, so clk may keep running. The sequencer holds track high with the short and the sense amplifier off, which charges both hold nodes to vdd and turns the memory devices off by their own gates.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| supply current with enable at 0, iref flowing (uA) | 0.243 | 0.218 | 0.264 | 0.230 | 0.519 | powerdown |
| the same, iref stopped (uA) | 0.171 | 0.149 | 0.181 | 0.169 | 0.439 | powerdown |
| wake, enable to output common mode within 20 mV and gain within 0.5 dB (us) | 6.0 | 7.0 | 7.2 | 5.0 | 5.2 | wake |
| rising enable to done at 20 MHz (us) | 23.13 | 23.13 | 23.13 | 23.13 | 23.13 | calrun (Icarus form) |
| iref pin with enable at 0 and 10 uA flowing (mV) | 219 | 238 | 262 | 183 | 200 | powerdown |
| outputs with enable at 0 (mV) | 0.00 | 0.00 | 0.01 | 0.00 | 0.22 | powerdown |

The powerdown and wake figures are from `signoff run signoff/vga.toml` (core extracted, every other block schematic), and the calrun figures from `signoff sim signoff/vga.toml calrun` at the five corners once its residual windows had moved into the high range.

The powerdown bench runs the whole IP (vga_ip, the sequencer as its 102 typed cells at transistor level) with clk at 10 MHz, span at 0, range at 1 and vctrl at 0.8 V, and averages i(vdd) over 3.7 to 4.7 us after enable falls with the reference current flowing from its own supply, and again over 1.5 to 2.5 us after the reference current stops. The current is still falling slowly then (by about 0.02 to 0.04 uA over the first window), so these figures are upper bounds of the settled current. The sequencer's cells take 71 nA of it at tt with clk at 10 MHz (142 nA at 20 MHz), almost all in the clock-gating cell's own input stage, against 5.9 uA for a sequencer clocked in reset (`make seq-clock`, doc/measurements.rst). With a reference current that keeps flowing, it leaves the iref pin through the pin's 19 kOhm resistor and a switch to vss, so the pin sits near 0.2 V. The vctrl pin sinks 6.62 uA through the 120 kOhm control divider at 0.8 V while the IP runs (powerdown bench, tt) and 6 to 9 nA in power-down (7.2 nA at tt, still falling at the end of the run), because the divider's foot is open. Both outputs are pulled to vss by small nMOS devices, and the span, range and vctrl pins may take any level while enable is 0.

On a rising enable the bandgap starts through its own start-up circuit, the bias lines follow, V1 and V2 recharge to vdd through their bias resistors (a time constant of about 0.25 us, 1.0 us with span at 1) and the loops settle. The bandgap is the slowest part, as after the supply ramp (row reference_startup, 5.7 to 8.8 us over the corners), and the gain follows it. The wake bench starts from power-down, solved as an operating point with enable at 0 and the hold nodes at vdd as the sequencer leaves them, and takes the final common mode and gain from the end of the same run (14 us, high range, vctrl = 0.8 V, a 5 MHz tone of 100 mVpp differential). The sequencer counts 200 periods of its clock after every start before it calibrates, 10 us at 20 MHz, so a start always calibrates a channel that has settled. From a rising enable to done takes 23.1 us at 20 MHz and 46.3 us at 10 MHz (463 clock edges, the sequencer's testbench). A fall of enable during a calibration ends it and discards the correction, and the next wake calibrates afresh. The calrun bench shows both starts at every corner, a release of rst_n with enable high and a rising enable after 3.5 us of power-down, each followed by the residual and a tone with the range toggled (rows calrun and calrun_wake). Left to leakage through a long power-down with the sequencer's track off, the hold nodes could come back at vss, where each memory device carries about 100 uA. A calibration started from there still ends within the residual limit (cal_start bench, row calibration_from_vss), though the sequencer never leaves them there.

## Model

model/vga_model.sv is the amplifier as a chip simulation sees it, a real-number SystemVerilog module for Icarus Verilog (12 or 13, with -g2012). It reads a parameter file that the model bench fits at one corner from block runs: the control table (V3 and V4 against vctrl, 0 to vdd), Keq and VTeq of the core, c3 from the core's linearity sweep, R m of each range from the output stage, the output pole and the input coupling. The model computes the four cells' square-law currents, bends their sum by 1 - c3 (V1 - V2)^2, scales it by R m and passes it through one pole. A control or input voltage outside the supply is reported with `$error`. With its enable input low the model's outputs sit at 0 V and the held correction is cleared, and it wakes at once, without the channel's wake time. The model also follows the calibration: a testbench sets an output offset, and the model shorts its input, tracks the correction with a time constant, and holds it with a step and a drift, all given as module parameters (doc/model.rst). The transistor track loop has a time constant of 0.25 to 0.41 us over the corners (cal_stability bench). doc/model.rst describes the fit and its limits. The input coupling is fitted for each span from the channel's own ac run at the gates. Against the transistor channel, with the span at 0 and at 1 and in both ranges, the model stays within 0.07 to 0.19 dB over the corners (row model), and the plot of the gain steps above shows tt. Every plot names its run in its title, and `make plots` draws them.

The parameters below are from the model bench of `signoff run signoff/vga.toml`, core extracted.

<!-- table parameters, written by tcl/sheet.tcl -->
| corner | Keq (mA/V2) | VTeq (V) | c3 (1/V2) | R m high / low (Ohm) | pole (MHz) | input coupling (dB, corner MHz) | input coupling, wide span (dB, corner MHz) | output common mode (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.834 | 0.338 | 0.291 | -3219 / -778 | 60.0 | -2.26, 0.61 | -14.28, 0.16 | 0.898 |
| ss_cold | 2.322 | 0.533 | 0.414 | -3539 / -869 | 55.4 | -2.10, 0.51 | -14.23, 0.14 | 0.808 |
| ss_hot | 1.529 | 0.305 | 0.289 | -3738 / -925 | 50.6 | -2.06, 0.49 | -14.22, 0.13 | 0.808 |
| ff_cold | 2.148 | 0.349 | 0.300 | -2721 / -651 | 71.7 | -2.53, 0.77 | -14.35, 0.20 | 0.988 |
| ff_hot | 1.432 | 0.122 | 0.231 | -2869 / -693 | 64.4 | -2.48, 0.80 | -14.34, 0.20 | 0.988 |
<!-- end of table parameters -->


## Layout

The multiplier core is the one drawn block (102.1 x 79.1 um, 8,086 um2, DRC clean and matched by LVS in `signoff run signoff/core.toml`). The other blocks are schematic.

![vga_core layout](vga_core.png)

## What was not run

No block but the core has a layout, so every figure includes the core's extracted wiring and no other block's, vga_att's shunts and switches included. The sequencer's typed netlist carries no wire capacitance and no clock tree (the cells form of calrun drives clk with 100 ps edges for that reason), and the Icarus form of calrun runs the logic with the kit's unit-delay Verilog models. Noise, distortion and supply rejection were run at tt only. The model holds one supply per fit and has no noise or mismatch, and its only offset is one that a testbench sets.

Every channel bench but the untrimmed yield bench starts from the calibrated state. The small-signal benches hold each hold node at its calibrated voltage through 1 GOhm from a bench source, which stands in for the held charge in an analysis that solves its own operating point (doc/measurements.rst). The start-up bench ramps the supply with the phases where the sequencer leaves them in reset, and the linearity bench's core-only circuit holds no vga_cal. The hold switch sweep of `make hold-switch` loads the switch with a stand-in for the sense output (1 MOhm and 30 fF), and the block's own step comes from the same run with the real block. Power-down and wake were run on the nominal netlists at the corners and crossings, with no mismatch. The vctrl pin current in power-down was still falling at the end of the powerdown run. The wide input span was run in the high range at mid and full control; the span step at the ends of the control range is not a row (the gate shares at 10 MHz that the ac bench of the same sign-off run prints give 11.79 to 12.14 dB at full control).
