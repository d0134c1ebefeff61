# Aloft-Gain variable-gain IF amplifier, datasheet

Aloft-Gain is an analog-controlled variable-gain amplifier for the IF strip of a portable receiver, built on SKY130 for a 1.62 to 1.98 V supply and -20 to 85 C. A four-quadrant multiplier of four low-voltage composite cells multiplies the AC-coupled IF input by a control difference that a control interface derives from vctrl. The product current is folded into poly resistor loads, so each range gives more than 25 dB of continuous gain over 0.3 to 1.3 V of control, and a range pin drops the gain by 12 dB. A small bandgap sets the control zero and holds the gain at its 0.3 V value below 0.3 V. The IP takes 1.28 mW at 1.8 V and needs a 10 uA reference current.

```
            +---------------------------- vga_top ----------------------------+
 inp  --||--+-> v1  +-----------+ outa  +----------+                          |
 inn  --||--+-> v2  | vga_core  |------>| vga_out  |--------------> voutp     |
  (2 pF MIM, 100 k  | 4 cells,  | outb  | fold,    |--------------> voutn     |
   res_high_po      | IB sinks  |------>| loads,   |  mid                     |
   to vdd)          +-----------+       | range sw |-----+        range <-----|
                       ^ v3  ^ v4       +----------+     |                    |
 vctrl --> +----------+|     |               ^ cmc  +----v-----+              |
           | vga_ctrl |+-----+               +------| vga_cmfb |              |
           +----------+                             +----------+              |
                ^ vtop                                                        |
           +-------------+     +----------+                                   |
           | vga_replica |<----| vga_bias |<------------------------- iref    |
           +-------------+     +----------+  nb, nbias, pbias to every block  |
            +-----------------------------------------------------------------+
```

## Pins

| pin | type | direction | range | notes |
|---|---|---|---|---|
| inp, inn | analog | input | 0 to vdd DC, +-0.25 V differential full scale at full control | AC-coupled through 2 pF, corner 0.50 to 0.79 MHz, about 2 dB lost in the coupling |
| vctrl | analog | input | 0 to vdd, gain law over 0.3 to 1.3 V | 120 kOhm to vss, gain rises with vctrl, held below 0.3 V |
| range | digital | input | CMOS level | 1 selects the high range, 0 the low range (12 dB down) |
| voutp, voutn | analog | output | common mode vdd/2, +-0.27 V differential full scale | specified with 0.5 pF on each pin |
| iref | current | input | 10 uA | sunk into the pin from a source at vdd |
| vdd | supply | | 1.62 to 1.98 V | |
| vss | ground | | 0 V | |

## Conditions

Unless a row says otherwise, figures are for vdd = 1.8 V, 27 C and typical process (corner tt), with iref = 10 uA, a 100 Ohm source resistance on each input, 0.5 pF on each output, the range pin high and vctrl = 1.3 V. The five sign-off corners are these.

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
| span: gain span per range, control 0.3 to 1.3 V, at 1.62 V, core extracted | at least 20 | dB | 25.1 / 25.3 / 26.2 | 25.2 / 25.3 / 26.2 |  |
| monotonic: smallest gain increase between control steps, each range, at 1.62 V, core extracted | at least 0 | dB | 0.385 / 0.393 to 0.394 / 0.401 | 0.385 / 0.393 to 0.394 / 0.401 |  |
| range_step: high range over low range at mid control, transistors | at least 10.5, at most 13.5 | dB | 12.3 | 12.3 |  |
| linearity: deviation from the best-fit line over V1-V2 of +-0.25 V at full control, share of full scale, core extracted | at most 2 | % | 0.604 / 0.796 / 1.31 | 0.605 / 0.796 / 1.30 |  |
| bandwidth: -3 dB bandwidth at maximum gain, high range, 0.5 pF on each output, core extracted | at least 30 | MHz | 53.9 / 64.1 / 76.8 | 52.6 / 62.5 / 74.8 |  |
| yield: samples with output offset at full control within +-40 mV and span of 20 dB or more, schematic | at least 0.95 | share | 1.0 (ss_cold, mean of 40 samples) | 1.0 (ss_cold, mean of 40 samples) |  |
| model: model against transistors, gain versus control, each range | at most 0.5 | dB |  |  | 0.0792 / 0.117 / 0.183 |
| bandwidth_hot: -3 dB bandwidth at 85 C and 1.62 V, core extracted (stretch) | at least 50 | MHz | 53.9 / 60.2 / 68.3 | 52.6 / 58.6 / 66.3 |  |
| hd3: third harmonic at 10 MHz and 400 mVpp differential output, model (stretch) | at most -45 | dBc |  |  | -59.0 / -55.0 / -48.8 |
| function_typical: 5 MHz tone through the whole channel with the range pin toggled, transistors | at least 10.5, at most 13.5 | dB | 12.3 | 12.3 |  |
| function: 5 MHz tone through the whole channel with the range pin toggled, transistors | at least 10.5, at most 13.5 | dB | 12.1 / 12.3 / 12.4 | 12.1 / 12.3 / 12.4 |  |
| gain_curve: gain traced by a slow control ramp through the whole channel, transistors | at least 20 | dB | 25.2 / 25.3 / 26.2 | 25.2 / 25.3 / 26.2 |  |
| cmfb_stability: output common-mode loop, each range | at least 45 | deg | 60.1 / 64.6 to 65.2 / 68.8 | 60.2 / 64.6 to 65.2 / 68.7 |  |
| servo_stability: replica loop that sets the common mode of V3 and V4 | at least 45 | deg | 55.6 / 56.4 / 57.1 | 55.2 / 56.0 / 56.8 |  |
| startup: output and V3/V4 common modes within 20 mV of final after the supply ramp | at most 10 | us | 3.32 / 3.69 to 3.74 / 4.05 | 3.32 / 3.69 to 3.74 / 4.05 |  |
| sign_at_full_supply: samples whose gain keeps its sign at vctrl = 0.3 V, at 1.98 V, core extracted | at least 0.95 | share | 1.0 (ff_cold, mean of 40 samples; ff_hot, mean of 40 samples) | 1.0 (ff_cold, mean of 40 samples; ff_hot, mean of 40 samples) |  |
| sign_at_zero_control: samples whose gain keeps its sign at vctrl = 0, at 1.98 V, core extracted | at least 0.95 | share | 1.0 (ff_cold, mean of 40 samples; ff_hot, mean of 40 samples) | 1.0 (ff_cold, mean of 40 samples; ff_hot, mean of 40 samples) |  |
| reference_stability: phase margin of the bandgap loop that sets ref and cref in the control interface, schematic | at least 45 | deg | 59.1 / 61.9 / 65.1 | 59.1 / 61.9 / 65.1 |  |
| clamp_stability: phase margin of the clamp loop on the halved control node at vctrl = 0, where the clamp acts, schematic | at least 45 | deg | 60.7 / 64.7 / 68.6 | 60.7 / 64.7 / 68.6 |  |
| reference_spread: spread of the ref tap (V0/2) over mismatch samples, schematic | at most 0.015 | share | 0.0116 (ss_cold, sigma/mean of 40 samples) | 0.0116 (ss_cold, sigma/mean of 40 samples) |  |
| reference_startup: bandgap tap within 1 % of its final value after the supply ramp, with iref on time and late, schematic | at most 10 | us | 5.70 / 7.50 to 7.56 / 8.76 | 5.70 / 7.50 to 7.56 / 8.76 |  |
| clamp_hold: gain at vctrl = 0 and 0.2 V against its 0.3 V value, each range, core extracted | at least -1, at most 1 | dB | -0.535 / -0.35 to -0.33 / -0.259 | -0.535 / -0.35 to -0.33 / -0.259 |  |
<!-- end of table rows -->

## Gain law

The gain follows the control difference V3 - V4, which the control interface makes proportional to vctrl - V0 with V0 = 0.245 V. Over 0.3 to 1.3 V the gain in dB therefore rises steeply at first and then flattens, about 20 dB over the first half and 5 dB over the second. Below 0.3 V the bandgap clamp holds the control node, and the gain stays within 0.26 to 0.54 dB of its 0.3 V value down to vctrl = 0 (row clamp_hold). Above 1.3 V nothing limits the control, so the gain keeps rising. At tt the control table of the model bench's run gives V3 - V4 of 211 mV at 1.3 V and 304 mV at 1.8 V, which is 3.2 dB more gain, but full scale and linearity are specified only up to 1.3 V.

![gain against control](plot_gain_control.png)

The absolute gain is not bound by the specification, and it moves by about 8 dB over the corners because Keq, the loads and the input coupling all move with process and temperature. The table gives the gain from inp - inn to voutp - voutn at 5 MHz at each corner's own supply, from the transistor sweep of the model bench in `signoff run signoff/vga.toml` (core extracted), with the model's figure beside it. At most corners the high range stays under 0 dB even at full control, so no control voltage inside the gain law gives 0 dB there.

<!-- table gain, written by tcl/sheet.tcl -->
| corner | supply (V) | high range at 0.3 / 1.3 V (dB) | low range at 0.3 / 1.3 V (dB) | vctrl for 0 dB, high range | model at 1.3 V, high / low (dB) |
|---|---|---|---|---|---|
| tt | 1.8 | -25.56 / -0.30 | -37.88 / -12.61 | none up to 1.3 V | -0.23 / -12.55 |
| ss_cold | 1.62 | -21.91 / 3.24 | -34.10 / -8.93 | 0.955 V | 3.39 / -8.81 |
| ss_hot | 1.62 | -25.36 / -0.11 | -37.48 / -12.21 | none up to 1.3 V | -0.03 / -12.16 |
| ff_cold | 1.98 | -26.26 / -1.01 | -38.68 / -13.42 | none up to 1.3 V | -0.94 / -13.36 |
| ff_hot | 1.98 | -30.69 / -4.50 | -43.03 / -16.83 | none up to 1.3 V | -4.46 / -16.80 |
<!-- end of table gain -->

The input common mode is set inside the IP. The composite gates sit at vdd through 100 kOhm, and the 2 pF coupling capacitors take any DC level at inp and inn within the supply. The output common mode is held at vdd/2 by the common-mode loop (0.899 V at tt in the model bench's output-stage run).

## Frequency response and linearity

The bandwidth at full control in the high range is 52.6 to 74.9 MHz over the corners with the core extracted (row bandwidth). The low-frequency corner comes from the input coupling and sits at 0.50 to 0.79 MHz.

![frequency response](plot_frequency.png)

The linearity row measures the output against V1 - V2 (the signal at the composite gates, after the coupling) over +-0.25 V at full control, and gives the largest deviation from the best-fit line as a share of full scale.

![linearity error](plot_linearity.png)

## Control bandwidth and gain-step settling

The gain follows vctrl through the control interface, whose slowest node is the gate of its fold mirrors. The small-signal bandwidth from vctrl to V3 - V4, taken inside the whole channel with the core as its load, is 2.6 MHz or more at every corner (row control_bandwidth, at least 1 MHz), so an AGC loop around the IP can close at a few hundred kHz without counting the control path's phase. For a gain step we drive vctrl from 0.35 to 0.8 V at 2 us and back at 8 us, with 10 ns edges through 100 Ohm, and give the time from each edge until V3 - V4 stays within 1 % of its final value. That holds the gain within 0.09 dB. The step down takes longer because 1 % of the small V3 - V4 at 0.35 V (about 21 mV) is a tighter band.

| corner | bandwidth at vctrl = 0.35 / 0.8 V (MHz) | step up, within 1 % (us) | step down, within 1 % (us) |
|---|---|---|---|
| tt | 3.01 / 3.57 | 0.22 | 0.30 |
| ss_cold | 2.99 / 3.76 | 0.21 | 0.30 |
| ss_hot | 2.65 / 3.09 | 0.25 | 0.35 |
| ff_cold | 3.42 / 4.07 | 0.19 | 0.27 |
| ff_hot | 2.84 / 3.16 | 0.24 | 0.34 |

The bandwidths come from `signoff sim signoff/vga.toml control_bandwidth --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and the steps from `signoff sim benches/datasheet.toml control_step` at the same corners (`make control-step CORNER=...` runs one), both with the core extracted and every other block schematic. With the earlier l=6 fold mirrors the same benches gave 1.16 to 1.44 MHz, and 0.60 us up and 0.76 us down at tt.

## Noise, distortion and supply rejection

These figures are not rows of the specification. `make datasheet-measurements` runs them at tt with the core extracted, and gates nothing. The printout of the run is kept in doc/measurements.txt, and the definitions are in doc/measurements.rst. The noise figures are small-signal estimates from ngspice's .noise about the operating point.

| figure, vctrl = 1.3 V | high range | low range |
|---|---|---|
| input-referred noise density at 10 MHz, from the source voltage (nV/rtHz) | 52.8 | 56.1 |
| output noise over 1 to 20 MHz, differential (uV rms) | 221 | 57.5 |

| figure, high range, vctrl = 1.3 V | transistors | model |
|---|---|---|
| HD3 at 10 MHz, 400 mVpp differential output (dBc) | -54.9 | -55.0 |
| HD2 at 10 MHz, 400 mVpp differential output (dBc) | -101.5 | none (the model is odd) |
| IM3, tones at 9.5 and 10.5 MHz, 400 mVpp envelope (dBc) | -54.8 | not run |
| output third-order intercept, differential, per tone (dBV peak) | +7.4 | not run |

The transistor HD3 comes from `make hd3` and the model's from the model bench at tt. The HD2 of the transistor channel comes from what is left of the drawn core's asymmetry. With the schematic core it lies under the simulation's floor.

Supply rejection is the signal gain over the gain from an AC source on vdd to the differential output. The nominal netlist with the schematic core is symmetric and shows only the numerical floor, so the figure comes from 20 mismatch samples with fixed seeds (core extracted).

| PSRR, high range, 20 samples (dB) | worst | median |
|---|---|---|
| vctrl = 1.3 V, 1 MHz | 25.0 | 40.0 |
| vctrl = 1.3 V, 10 MHz | 23.7 | 38.1 |
| vctrl = 0.8 V, 1 MHz | 19.4 | 35.3 |
| vctrl = 0.8 V, 10 MHz | 18.1 | 31.5 |

The drawn core was first not symmetric in its wiring, and its nominal HD2 and supply rejection were those of the wiring rather than of mismatch. The input tracks, the X and Y joins and the output lines were then rearranged so that every track has the same neighbours as its image when v1 and v2 and outa and outb are swapped (README, The drawn core). The table compares the nominal channel at tt, with no mismatch and the core extracted, before and after. The runs are `signoff sim benches/datasheet.toml hd3 --corner tt` and `signoff sim benches/datasheet.toml psrr --corner tt`, before on the earlier core and control interface and after within `make datasheet-measurements` (doc/measurements.txt). The shorter control fold mirrors, which the after runs also carry, matter little here, since the new core with the earlier control interface gave -102.3 dBc and 109.3 / 86.1 dB at full control.

| nominal, tt, core extracted | before | after |
|---|---|---|
| HD2 at 10 MHz, 400 mVpp differential output (dBc) | -59.0 | -101.5 |
| PSRR at vctrl = 1.3 V, 1 / 10 MHz (dB) | 53.9 / 49.3 | 103.0 / 86.4 |
| PSRR at vctrl = 0.8 V, 1 / 10 MHz (dB) | 53.3 / 47.3 | 97.9 / 78.7 |
| outa / outb to vdd (fF) | 3.84 / 0.05 | 0.04 / 0.04 |
| nb to outa / outb (fF) | 1.69 / 5.51 | 1.69 / 1.69 |
| v2 / v1 to v3 (fF) | 7.88 / 0.25 | 0.22 / 0.25 |
| v1 / v2, v3 / v4 in all (fF) | 57.66 / 58.15, 37.15 / 36.40 | 62.80 / 62.61, 41.46 / 41.48 |

With mismatch the supply rejection hardly moves (the 20-sample table above), because the samples' own asymmetry is far larger than the wiring's.

## Model

model/vga_model.sv is the amplifier as a chip simulation sees it, a real-number SystemVerilog module for Icarus Verilog (12 or 13, with -g2012). It reads a parameter file that the model bench fits at one corner from block runs: the control table (V3 and V4 against vctrl, 0 to vdd), Keq and VTeq of the core, c3 from the core's linearity sweep, R m of each range from the output stage, the output pole and the input coupling. The model computes the four cells' square-law currents, bends their sum by 1 - c3 (V1 - V2)^2, scales it by R m and passes it through one pole. A control or input voltage outside the supply is reported with `$error`. doc/model.rst describes the fit and its limits. Against the transistor channel the model stays within 0.08 to 0.18 dB over the corners (row model), and the plot below shows tt. Every plot names its run in its title, and `make plots` draws them.

The parameters below are from the model bench of `signoff run signoff/vga.toml`, core extracted.

<!-- table parameters, written by tcl/sheet.tcl -->
| corner | Keq (mA/V2) | VTeq (V) | c3 (1/V2) | R m high / low (Ohm) | pole (MHz) | input coupling (dB, corner MHz) | output common mode (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.837 | 0.338 | 0.290 | -3218 / -779 | 60.6 | -2.04, 0.63 | 0.899 |
| ss_cold | 2.323 | 0.533 | 0.414 | -3539 / -869 | 56.0 | -1.90, 0.53 | 0.809 |
| ss_hot | 1.532 | 0.306 | 0.290 | -3737 / -925 | 51.1 | -1.84, 0.50 | 0.809 |
| ff_cold | 2.152 | 0.349 | 0.300 | -2721 / -651 | 72.4 | -2.30, 0.79 | 0.989 |
| ff_hot | 1.435 | 0.122 | 0.231 | -2869 / -693 | 65.0 | -2.24, 0.76 | 0.989 |
<!-- end of table parameters -->

![model against transistors](plot_model.png)

## Layout

The multiplier core is the one drawn block (102.1 x 79.1 um, 8,086 um2, DRC clean and matched by LVS in `signoff run signoff/core.toml`). The other blocks are schematic.

![vga_core layout](vga_core.png)

## What was not run

No block but the core has a layout, so every figure includes the core's extracted wiring and no other block's. Noise, distortion and supply rejection were run at tt only. The model holds one supply per fit and has no noise, offset or mismatch.
