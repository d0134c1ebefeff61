# Aloft-Gain: variable-gain IF amplifier on SKY130

Aloft-Gain is an analog-controlled variable-gain amplifier for the IF strip of a portable receiver. Its core is a four-quadrant multiplier of four low-voltage composite transistors, which multiplies the IF input (V1 - V2) by a control difference (V3 - V4). The product current is folded into res_high_po loads, and a range pin scales the load by 4:1, so each range gives more than 20 dB of continuous gain span and the low range sits 12 dB under the high one. It runs from 1.62 to 1.98 V over -20 to 85 C and takes a 10 uA reference current.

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

| pin | use |
|---|---|
| inp, inn | IF input, AC-coupled through 2 pF, full scale +-0.25 V differential at full control |
| vctrl | gain control, 0.3 to 1.3 V, gain rises with vctrl (input resistance 120 kOhm) |
| range | CMOS level: 1 selects the high range, 0 the low range, 12 dB down |
| voutp, voutn | differential output, common mode vdd/2, specified with 0.5 pF on each |
| iref | 10 uA flowing into the pin |
| vdd, vss | 1.62 to 1.98 V |

## Results

Every figure below is from `signoff run signoff/vga.toml`, the run that CI makes, on the schematic netlists of every block. The core is drawn (see The drawn core), but signoff/vga.toml does not give it its layout yet, so the rows that the specification judges with the core extracted are still judged on its schematic. The table was taken before the core's netlists lost their estimated wire loads and well diodes. The span, monotonic, bandwidth at 85 C and ramp rows run at the corner's process and temperature with the supply shown.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| power, either range (mW) | at most 1.5 | 1.29 | | | | |
| span at 1.62 V, high / low range (dB) | at least 20 | 22.16 / 22.25 | 21.96 / 22.10 | 22.23 / 22.31 | 22.10 / 22.19 | 23.23 / 23.28 |
| smallest step at 1.62 V, high / low (dB) | at least 0 | 0.37 / 0.38 | 0.36 / 0.38 | 0.38 / 0.39 | 0.36 / 0.37 | 0.39 / 0.39 |
| range step at 0.8 V control (dB) | 12 within 1.5 | 12.24 | | | | |
| linearity at full control (% of full scale) | at most 2 | 1.43 | 1.87 | 1.33 | 1.57 | 1.11 |
| bandwidth, 0.5 pF per output (MHz) | at least 30 | 61.2 | 57.8 | 51.9 | 72.7 | 64.9 |
| bandwidth at 85 C, 1.62 V (MHz, stretch) | at least 50 | 57.1 | 51.9 | 51.9 | 64.0 | 64.0 |
| yield, 40 samples (share) | at least 0.95 | | 0.975 | | | |
| model against transistors (dB) | at most 0.5 | not built | not built | not built | not built | not built |
| HD3 at 10 MHz, 400 mVpp (dBc, stretch) | at most -45 | not built | | | | |
| tone step, whole channel (dB) | 12 within 1.5 | 12.24 | 11.98 | 12.02 | 12.37 | 12.36 |
| ramp span, whole channel (dB) | at least 20 | 25.10 | 21.97 | 22.24 | 29.78 | 30.67 |
| CMFB phase margin, high / low (deg) | at least 45 | 54.2 / 56.6 | 58.4 / 60.8 | 58.9 / 60.8 | 49.6 / 52.4 | 50.6 / 52.9 |
| servo phase margin (deg) | at least 45 | 54.4 | 54.9 | 55.4 | 53.2 | 54.7 |
| start-up, on time / late iref (us) | at most 10 | 1.18 / 1.12 | 1.26 / 1.22 | 1.13 / 1.08 | 1.22 / 1.15 | 1.08 / 1.01 |
| gain sign at 0.3 V control, 1.98 V, 40 samples (share) | at least 0.95 | | | | 1.0 | 1.0 |

The last row is the project's own, added for the sign of the gain at the high supply. The model row and the HD3 row wait for the real-number model and stay on the pending list (signoff/pending). The start-up time is counted from the later of the supply ramp and iref (1.1 us, or 5.1 us when iref arrives late).

The headroom bench gates nothing and shows the margin of each line of the headroom table in the architecture (Architecture of the variable-gain IF amplifier, section Headroom and device flavours). At tt, from `signoff sim signoff/vga.toml headroom --corner tt` on the schematic:

| line | limit | margin at tt |
|---|---|---|
| MP1 drain, D under Y + abs(Vtp) - 50 mV at the peak cell current | above 0 | 469 mV (worst cell) |
| IB sink drain voltage | at least 75 mV | 533 mV above it |
| servo pass device, vdd - vtop | at least 0.15 V | 275 mV above it |
| fold diode voltage at the peak current | about 0.63 V | 0.56 V |
| range switch overdrive in the low range | at least 0.2 V | 187 mV above it |

## Commands

    make            # the main job: a 5 MHz tone through the channel at tt, range toggled
    make test       # Tcl tests, the core's layout, then signoff run on every configuration in signoff/
    make layout     # draws the core into build/gds/vga_core.gds
    make picture    # redraws the core and renders doc/vga_core.png

`make BENCH CORNER=ss_cold` runs one bench at one corner (power, sweep, range, linearity, ac, mismatch, tone, ramp, cmfb, servo, startup, headroom, polarity).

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

The inputs v1 to v4 run on metal4 tracks beside the centre line. Every track spans the full array and has four drops whose lengths add up to the same total, so the four inputs see the same wiring. The X and Y joins between the two halves of a cell use eight more full-width tracks, so no cell gets a shorter join than another, and two vss lines flank the outermost ones. In the extracted core the X nodes of the four cells carry 119.8 to 120.0 fF, the Y nodes 82.7 to 82.9 fF, outa 61.1 fF and outb 60.8 fF. outa and outb are a matched pair of trunks above and below the array (their order swaps between the rows), with outa closing on the left and outb on the right. vdd and nb leave on metal3 at the left and right edges, and vss is the outer ring.

The core measures 100.9 x 79.1 um, an area of 7,991 um2 (vga_core.area_um2). `signoff run signoff/core.toml --only drc,lvs` is clean in KLayout and Magic and matches the schematic. The planted layout fault (tests/faults/core_y_join.patch) is caught by LVS.

## Device flavours

The specification names nfet_01v8 and pfet_01v8 for the composite cell. With those devices the composite gate must sit 2.1 V above ground at tt and 2.2 V at ss, 1.62 V, -20 C, which is above the supply, so no standard-threshold build can work. The cell therefore uses the low-threshold devices of the same 1.8 V family: MN1 and MN2 are nfet_01v8_lvt, each in its own isolated p-well tied to its source, and MP1 is pfet_01v8_lvt with its n-well tied to its source. The IF input is AC-coupled so that the composite gates can sit at vdd.

## Tools

The project needs ngspice (45), Tcl 8.6, GNU make, Magic (8.3), KLayout with its Python module (for the picture), the sky130A PDK under PDK_ROOT, and `signoff`, the sign-off command. `signoff` runs every bench at every corner and with fixed-seed mismatch, holds each figure to the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which is where the project stands now. CI prints that list before the run.

## Netlists

Every block is a hand-written ngspice subcircuit in circuits/, with the reason for each size beside the device. Resistors and capacitors are the PDK's (res_high_po, cap_mim_m3_1). Each block port carries a plain capacitor named `Cw_<port>`, an estimated wire load that goes away once the block is drawn and extracted. Junction areas are given on every device, and the kit's well diodes carry `rs_int=0` (see doc/failures.rst).

| path | contents |
|---|---|
| circuits/ | vga_cell, vga_core, vga_ctrl, vga_replica, vga_out, vga_cmfb, vga_bias, vga_top |
| benches/ | one ngspice deck per figure |
| tcl/ | raw file reader, measurements and the benches' post-processing |
| tests/ | Tcl tests (tests/run.tcl), their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
