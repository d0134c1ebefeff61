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
<!-- end of table rows -->

## Gain law

The gain follows the control difference V3 - V4, which the control interface makes proportional to vctrl - V0 with V0 = 0.245 V. Over 0.3 to 1.3 V the gain in dB therefore rises steeply at first and then flattens, about 20 dB over the first half and 5 dB over the second. Below 0.3 V the bandgap clamp holds the control node, and the gain stays within 0.26 to 0.54 dB of its 0.3 V value down to vctrl = 0 (row clamp_hold). Above 1.3 V nothing limits the control, so the gain keeps rising. At tt the control table of the model bench's run gives V3 - V4 of 211 mV at 1.3 V and 304 mV at 1.8 V, which is 3.2 dB more gain, but full scale and linearity are specified only up to 1.3 V.

![gain against control](plot_gain_control.png)

The absolute gain is not bound by the specification, and it moves by about 8 dB over the corners because Keq, the loads and the input coupling all move with process and temperature. The table gives the gain from inp - inn to voutp - voutn at 5 MHz at each corner's own supply, from the transistor sweep of the model bench in `signoff run signoff/vga.toml` (core extracted), with the model's figure beside it. At most corners the high range stays under 0 dB even at full control, so no control voltage inside the gain law gives 0 dB there.

<!-- table gain, written by tcl/sheet.tcl -->
<!-- end of table gain -->

The input common mode is set inside the IP. The composite gates sit at vdd through 100 kOhm, and the 2 pF coupling capacitors take any DC level at inp and inn within the supply. The output common mode is held at vdd/2 by the common-mode loop (0.899 V at tt in the model bench's output-stage run).

## Frequency response and linearity

The bandwidth at full control in the high range is 52.6 to 74.9 MHz over the corners with the core extracted (row bandwidth). The low-frequency corner comes from the input coupling and sits at 0.50 to 0.79 MHz.

![frequency response](plot_frequency.png)

The linearity row measures the output against V1 - V2 (the signal at the composite gates, after the coupling) over +-0.25 V at full control, and gives the largest deviation from the best-fit line as a share of full scale.

![linearity error](plot_linearity.png)

## Noise, distortion and supply rejection

These figures are not rows of the specification. `make datasheet-measurements` runs them at tt with the core extracted, and gates nothing. The printout of the run is kept in doc/measurements.txt, and the definitions are in doc/measurements.rst. The noise figures are small-signal estimates from ngspice's .noise about the operating point.

| figure, vctrl = 1.3 V | high range | low range |
|---|---|---|
| input-referred noise density at 10 MHz, from the source voltage (nV/rtHz) | 52.3 | 55.5 |
| output noise over 1 to 20 MHz, differential (uV rms) | 222 | 57.7 |

| figure, high range, vctrl = 1.3 V | transistors | model |
|---|---|---|
| HD3 at 10 MHz, 400 mVpp differential output (dBc) | -55.2 | -55.0 |
| HD2 at 10 MHz, 400 mVpp differential output (dBc) | -59.0 | none (the model is odd) |
| IM3, tones at 9.5 and 10.5 MHz, 400 mVpp envelope (dBc) | -55.0 | not run |
| output third-order intercept, differential, per tone (dBV peak) | +7.6 | not run |

The transistor HD3 comes from `make hd3` and the model's from the model bench at tt. The HD2 of the transistor channel comes from the drawn core, which is not exactly symmetric; with the schematic core it lies under the simulation's floor.

Supply rejection is the signal gain over the gain from an AC source on vdd to the differential output. The nominal netlist with the schematic core is symmetric and shows only the numerical floor, so the figure comes from 20 mismatch samples with fixed seeds (core extracted).

| PSRR, high range, 20 samples (dB) | worst | median |
|---|---|---|
| vctrl = 1.3 V, 1 MHz | 25.4 | 39.2 |
| vctrl = 1.3 V, 10 MHz | 24.1 | 37.1 |
| vctrl = 0.8 V, 1 MHz | 19.7 | 35.3 |
| vctrl = 0.8 V, 10 MHz | 18.3 | 30.9 |

## Model

model/vga_model.sv is the amplifier as a chip simulation sees it, a real-number SystemVerilog module for Icarus Verilog (12 or 13, with -g2012). It reads a parameter file that the model bench fits at one corner from block runs: the control table (V3 and V4 against vctrl, 0 to vdd), Keq and VTeq of the core, c3 from the core's linearity sweep, R m of each range from the output stage, the output pole and the input coupling. The model computes the four cells' square-law currents, bends their sum by 1 - c3 (V1 - V2)^2, scales it by R m and passes it through one pole. A control or input voltage outside the supply is reported with `$error`. doc/model.rst describes the fit and its limits.

The parameters below are from the model bench of `signoff run signoff/vga.toml`, core extracted.

<!-- table parameters, written by tcl/sheet.tcl -->
<!-- end of table parameters -->

![model against transistors](plot_model.png)

## Layout

The multiplier core is the one drawn block (100.9 x 79.1 um, 7,991 um2, DRC clean and matched by LVS in `signoff run signoff/core.toml`). The other blocks are schematic.

![vga_core layout](vga_core.png)

## What was not run

No block but the core has a layout, so every figure includes the core's extracted wiring and no one else's. Noise, distortion and supply rejection were run at tt only. The model holds one supply per fit and has no noise, offset or mismatch.
