Design failures
===============

Each note gives what failed, its cause and the fix. They are in the order in which they were met, the first cut of the channel first and later pieces of work under their own headings.

Kit well diodes inject false current
   The p-well and n-well junction diodes (sky130_fd_pr__diode_pw2nd_05v5, diode_pd2nw_05v5) have a default series resistance near 1e-9 Ohm, so their internal node has a conductance near 1e11 S and round-off injects up to 20 uA. A composite cell showed 12.6 uA with G - S = 0, and the output common mode moved 38 mV. Every such diode now carries ``rs_int=0``. The parasitic pw2dn and pd2nw models hard-code their resistance and are not used.

Fold diodes at 2 uA per square miss the MP1 drain line
   At 180 uA in ss_cold, 96 squares of nfet_01v8_lvt at l=0.5 put outa at 0.656 V, over the 0.63 V at which the weakest MP1 keeps its margin. The lvt threshold at that length is 0.58 V there. The diodes now have 192 squares (about 1 uA per square).

Range switch at minimum length
   At l=0.15 the nfet_01v8_lvt switch had 0.145 V of overdrive at ss_cold, because its short-channel threshold is 0.665 V. It is now w=60 l=0.5, with 0.23 V of overdrive and about 100 Ohm.

Range ratio short of 12 dB
   With 1.08 kOhm low-range resistors the ratio was 3.67 (11.3 dB), because the output resistance of about 27 kOhm per side shunts the high range more than the low one. The low-range resistors were shortened to 0.95 kOhm.

Standard pMOS output sources leave the CMFB amplifier no room
   pfet_01v8 sources need 1.32 V of Vsg at ss_cold, which puts cmc near 0.3 V. The sources are pfet_01v8_lvt.

Control clamp too weak
   A plain nMOS follower on the halved control node let it fall to 79 mV at vctrl = 0, and V3 - V4 went to -15 mV. A follower cannot switch from full hold to off within the few mV between the clamp level and the 0.3 V point. The clamp is now a small amplifier driving an lvt nMOS into the node, which holds it within 1.7 mV of its level.

Control pair near triode at ff_hot
   With the pair gates near 0.13 V and the lvt threshold near 0.27 V, the pair drains must stay under about 0.45 V. A standard fold diode left the pair in triode, k fell to 0.189 with 1.3 % nonlinearity and the zero moved 22 mV. The fold devices are now weakly inverted nfet_01v8_lvt at w=200 l=6.

Model width bins
   A pfet_01v8 at w=16 nf=1 on pbias gave 9.6 uA instead of 10 uA, and an nfet_01v8 at w=64 nf=1 on nb gave 20.5 uA. Devices that copy a bias unit are drawn with fingers of the unit width.

DIBL in the control fold and the servo error mirror
   With the fold output at V3 and its diode at 0.45 V, each load carried 10.8 uA, which put the common mode 16 mV under its target. The servo's error mirror was 3 to 9 % off for the same reason. Both have lvt cascodes on a stacked-diode bias.

Control tails dominate the V3 - V4 offset
   The first tails (pfet_01v8 w=16 l=2) alone gave 2.7 mV of offset sigma at ss_cold, against a budget of 1.7 mV for the whole interface. They are now w=54 l=6 nf=6, ten times the area, and the interface offset at vctrl = 0.3 V is 1.8 mV sigma.

Replica load sink from an nbias unit runs high
   An nbias unit at the replica's S node carried 11.5 uA instead of 10 uA, because its drain sat 0.5 V above the nbias diode. The replica cell then ran at 39 uA. The sink is now a copy of one cascoded control half.

Servo loop margin
   A loop-gain break between the error node and the pass gate gave a meaningless phase, because it also opened the Miller capacitor's own loop. The break was moved into the sense path (XRG in vga_replica). With l=2 error mirrors the d pole fell and the margin dropped from 56 to 42 deg, so they are back at l=1, and a 0.5 pF Miller capacitor gave 41 deg, so it is 1 pF.

Pass device headroom at ff_hot
   With MN2 at w=40, vdd - vtop was 0.172 V at ff_hot. MN2 is now w=80, which gives 0.22 V.

Linearity at ss_cold
   The channel showed 2.24 % at ss_cold against the 2 % limit, with the core alone at 0.98 %. The rest came from the output stage, where the l=0.5 mirror ratio and the l=1 pMOS sources move with the 0.4 V output swing of the cold corner. The sources are now l=2, and the mirrors went to l=0.75 (1.95 %). Mirrors at l=1 gave 1.89 % but only 49 MHz at ss, 85 C, 1.62 V. After the cell change below, the mirrors went back to l=0.625 (1.87 %, 51.9 MHz at that corner). The longer sources cost CMFB phase margin (66 to 54 deg at tt).

Yield at ss_cold short of 38 of 40
   With the enlarged control tails, 36 and then 37 of 40 samples passed at ss_cold, all failures on span. The span margin at V0 = 0.219 V is about 5 mV of V3 - V4, and the core's VTeq mismatch added about 2.5 mV of sigma to the interface's 1.8 mV, most of it from MP1 at w=40 l=0.5. MP1 and then MN1 went to l=1 at the same W/L (four times the area), and 39 of 40 samples pass. The replica cell follows at a quarter of the width, and its larger capacitance took the servo margin to 44.7 deg at ff_cold, so the servo's Miller capacitor went from 1 to 1.4 pF (53 deg).

Control source impedance in the benches
   With 1 kOhm in series, the vctrl pin sat up to 13 mV under the source, and the sweep's post-processing dropped the 0.3 and 1.3 V points from the span. The benches now drive vctrl through 100 Ohm, and the sweep puts the pin voltage on the deck's 50 mV grid.

ngspice pitfalls
   ``option num_threads=1`` as a netlist line stops ngspice, so it is given inside ``.control``. A vector made with ``let`` belongs to the plot that was current, and after a later analysis it is gone or refers to the wrong plot, so the mismatch and range benches keep values in string variables or print them before the next analysis.

Control fold mirrors set the span yield
   With the yield at 39 of 40 (worst span 19.44 dB at ss_cold), runs that left out one group's mismatch at a time showed the weakly inverted l=6 fold mirrors of the control interface giving 1.48 mV of the 1.83 mV V3 - V4 offset sigma at vctrl = 0.3 V, the tails 0.83 mV and the pair 0.67 mV. The worst sample was about half fold mirrors and half core VTeq. The mirrors are now twice as wide with 4.5 kOhm of res_high_po source degeneration (45 mV at 10 uA), and the tails and pair have four times their area. The interface offset sigma fell to 0.78 mV and 40 of 40 samples pass, the worst spanning 20.94 dB. A degeneration of 55 mV at the old width was tried first and dropped, because it put the pair drains at 0.434 V at ff_hot and pushed the pair toward triode. The larger gate areas, charged from the 10 uA tails, took the start-up from about 1.2 to about 3.8 us.

Output mirror shapes the linearity
   The channel showed 1.87 % at ss_cold with the core current alone at 0.80 %. The uncascoded l=0.625 fold mirror had about 37 kOhm of output resistance that moved with the swing, which took about 9 % of the signal current, and its copy ratio bent by 1.65 % over the sweep. Both sides of the mirror now have lvt cascodes, biased inside vga_out from a res_high_po ratio, and the high-range loads went from l=14 to l=13 to give back the 0.5 dB of gain that the cascodes added. Linearity at ss_cold is now 1.07 % on the schematic. The cascode bias was first taken at a third of vdd - cb, which left the input cascodes 7 mV of Vds margin at ff_hot and 1.98 V. A quarter leaves 83 mV there.

CMFB margin at ff_cold
   Once the switch pocket's capacitance at mid was corrected, the common-mode loop had 45.2 deg at ff_cold. A 2 kOhm zero resistor in series with the 1 pF Miller capacitor gave 51.8 deg. The capacitor is now 1.5 pF, which gives 60.1 deg.

Kit well-junction models inject false current
   The kit's sky130_fd_pr__model__parasitic__diode_pw2dn has a fixed series resistance (rs = 900e-12), which ngspice scales by the area to a few pOhm. Round-off across it injects current: a node fed through 500 Ohm read 0.471 V instead of 0.460 V, a node fed through 1 MOhm gave a singular matrix, and the ac and range benches at ss_hot lost their operating point. With pw2dn at the three schematic pockets, the replica cell ran 9 % high and voutp moved 100 mV at tt. The schematic pockets of vga_out and vga_replica therefore keep the n+ diffusion diode with ``rs_int=0``, its area set for the pw2dn zero-bias capacitance of the pocket. The n-well of the replica's MP1 uses the kit's pd2nw (the ps2nw of the older library), which is safe only because its series resistance sits on the grounded substrate side. The drawn core has no diode at all, since Magic extracts the wells as area capacitance.

Gmin stepping and the IKR warning
   Every operating point of the channel needs gmin stepping, with or without the well diodes. The node that needs the help is the output common mode (mid, voutp, voutn), held only by the CMFB loop: with cmc fixed, or a nodeset on mid alone, the operating point converges at once. In the sign-off's HSPICE-compatible mode each point of a DC sweep restarts gmin stepping, which slows the linearity bench but gives the same result. The 'IKR too small' warning comes from ``ikr = 0`` in the kit's own diode cards, where zero turns the effect off, so it stays.

Generator cells came out empty
   In the first run of the layout script the device cells were empty and LVS saw no transistors. A helper procedure named ``snap`` had replaced Magic's own command of that name, which the kit's generators call. The procedure was renamed.

Layout rule slips in the core
   Midpoints between pockets fell on a 2.5 nm grid and li strips rounded to 0.165 um (li.1), so every coordinate is now rounded to the 5 nm grid. A 5 um wide metal1 X strap set off the 0.28 um wide-metal spacing (met1.3b) against strip ends 0.17 um away, so it was narrowed to 2.4 um. Crossing tap lines left li slivers at the ring corners (li.1, li.5), and a lone via-stack pad for the shield tie was under the metal3 minimum area (met3.6). Both were redrawn.

Core fault lost its reach
   The planted circuit fault swapped a gate of the core's schematic netlist. Once vga_core was signed off from its layout, the patched schematic no longer reached the simulation, and the fault check reported that no item failed. The circuit fault now sits in the output stage (a low-range resistor copied to the wrong output), caught by the range step, and the core carries a layout fault of its own, caught by LVS.

Output fold units set the output offset
   With the core drawn, the yield row still passed 40 of 40 but the output offset sigma at ss_cold was 13.4 mV (worst sample +38.4 mV), over the 13 mV that a 40 mV limit at 3 sigma allows. Runs that kept one group's mismatch at a time gave 7.3 mV from the fold diodes, 7.9 mV from the fold mirrors, 6.3 mV from the core and 2.8 mV from the pMOS sources. The plan had counted 58 uA and 1 % per fold group, but each group carries about 123 uA near weak inversion at ss_cold (gm/I about 21 /V), so its 0.63 mV of threshold mismatch becomes 1.3 % of current. Every diode and mirror unit now has its own res_high_po source resistor of 1.15 kOhm (35 mV at rest). One resistor per unit halves the resistors' own share against one per group. 1.54 kOhm gave 8.5 mV but cost linearity (1.56 %) and MP1 drain margin (78 mV), and about 575 Ohm per group took the MP1 drain margin at ss_cold to 2.7 mV and the bandwidth at 85 C to 51.4 MHz. Wider fold units (w=45) took that bandwidth to 49.7 MHz. The offset sigma is now 6.9 mV with the core extracted, where the core is the largest share. The replica's fold copy got the same degeneration, because its tracking had gone from -0.8 to -1.2 %.

Clamp point follows the supply
   The clamp level and V0 both came from one res_high_po chain across vdd, and no fraction of vdd can put the clamp within the 4 to 9 mV of vctrl that holding the 0.3 V gain needs (first attempt at 0.1497 vdd: 11 to 12 dB under the 0.3 V gain at 1.62 V). A level from iref through a res_high_po resistor moves about 17 % over the corners and fails too. A current-mode bandgap in vga_ctrl now sets ref and cref (second attempt), which gave 0.5 to 0.8 dB at every corner but 1.71 dB at ff_hot. There half sat 3 mV under cref at vctrl = 0, because the clamp pair's lvt devices put its common source near 0.6 V while the follower gate needs 0.53 V, which left the pair in triode with a loop gain of about 20. The pair is now pfet_01v8, whose higher threshold lifts the common source and keeps it saturated (third attempt, 0.28 to 0.53 dB). The higher loop gain took the clamp margin to 35 deg, so its capacitor went from 0.4 to 2 pF (61 deg at ff_cold).

Bandgap sizing
   With R2/R1 of 15, the ratio that makes the branch current temperature-stable, the taps rose 6 % from -20 to 85 C, because they are that current through res_high_po with its own positive temperature coefficient. R2/R1 = 10.3 holds them within 0.1 %. A single-device error pair (nfet_01v8_lvt w=64 l=8) showed 0.6 to 2.2 mV of systematic offset from DIBL across the 0.2 V between its drains, and each mV moves the taps by about 1.15 %. The pair is now two devices in series on each side. The kit's MOS models stop at l=8, so longer devices are series stacks. The mirror at w=32 l=4 gave 2.5 mV of ref sigma at ss_cold, and w=64 l=8 gives 1.4 mV. Compensation of 1 pF gave 15 deg, 24 pF gave 70 deg but did not settle in 15 us at some corners, and the chosen 5 pF with a shorter load stack gives 59 to 65 deg and 5.7 to 8.8 us of start-up. A start-up release on the emitter voltage is unsafe, since the R2 resistors carry 40 % of the branch current before the amplifier sees 1 mV, so the start-up compares a copy of the branch current with 2.5 uA from pbias. The first start-up runs with an adverse amplifier offset set the pair's delvto outright, which wiped out the corner's own threshold shift and gave taps of 92 and 140 mV at ff and ss; the bench now adds the offset to the value already there.

Headroom bench on the extracted core
   The headroom bench reads MP1's threshold inside the core (@m.xcore.x1.xmp1...), which the extracted netlist does not name, so it fails with the drawn core. It runs with the schematic core (``make headroom``, and the crossings target), and it gates nothing.

Model gap at the control knee and the low end
   The first version of the model fit met the model row at every corner, with gaps of 0.13 to 0.37 dB, but two faults of the fit made most of it. The control table was sampled every vdd/72, so the clamp knee at 0.3 V fell between two rows and the interpolated V3 - V4 there was about 7 % high. That lifted the model by 0.6 dB at 0.3 V alone, to 0.27 dB over the transistors at ss_cold and 0.37 dB at ss_hot. Keq was the secant between 0.3 and 1.3 V, and the core's coefficient falls with the square of V3 - V4 (3.7 % over the range at ss_cold), so the model sat 0.35 dB low over the lower half of the range. The table is now sampled every 10 mV, so each control point of the curve is a row, and the second control value of the Keq secant is placed where the secant lands midway between the coefficients at the two ends. The gaps are now 0.08 to 0.18 dB (doc/model.rst).

Model not readable by Icarus 12
   The first model and its testbench read their files with ``$fgets`` into a string and skipped comment lines with ``continue``. Icarus 13 accepts both, but Icarus 12 (the Debian package) stops at ``continue`` with a syntax error and takes only a vector as ``$fgets``'s target. Both files now read each line into a vector, convert it to a string and skip blank and comment lines by a flag. The model's own test was run with both versions.

Offset calibration
------------------

Sense pair alone had too little gain
   The first sense amplifier was a plain lvt pair (four 10/10 units a side) with long pMOS loads. Its pair units showed a Vds of 0.35 to 0.5 V and an output conductance of about 56 nS each, so the amplifier gain was near 180 and the track loop gain near 16, with a 19 kOhm memory degeneration. A 16 mV offset left 1 mV after calibration. The pair now has lvt cascodes biased 0.11 vdd above the output common mode, and the memory degeneration is 5 kOhm (gm near 60 uA/V), which takes the loop gain to 123 to 230 over the corners.

Pair loads out of saturation at ff_hot
   With the cascodes in place, the loop gain at ff_hot was 67 with 4/8 loads and fell to 31 with 4/16 loads. The lvt threshold drops near 0.25 V there, and a narrow load at 1.25 uA needed about 0.57 V of overdrive against 0.57 V of Vsd. Loads of 8/8 run near 0.25 V of overdrive and give 42 dB of loop gain at ff_hot.

Hold switch dead zone at ss_cold
   A CMOS hold switch of standard devices at l=2 reached 15 MOhm with the hold node near 1 V at ss_cold, where neither half conducts. Low-threshold halves at long length conduct, but a pfet_01v8_lvt at l=8 still leaks about 90 pA at ff_hot. The switch now pairs an nfet_01v8_lvt (which never leaks in hold, because its gate sits below both terminals) with a standard pfet_01v8 at l=2 (about 1 pA), and the hold nodes sit under about 0.9 V at ss_cold, where the nMOS half conducts.

Sense offset over its share
   With four 10/10 units a side and plain 8/8 loads, the sense offset at ss_cold came to 0.63 mV sigma (20 samples, from the closed-loop operating point), against the 0.4 mV that a 1.2 mV share at 3 sigma allows. Eight units gave 0.48 mV, which put the pair's share near 0.58 mV with four units and the rest near 0.25 mV. The pair now has twelve units a side and each load unit an 80 kOhm source resistor, which gives 0.28 mV.

Sense switches slowed the track loop
   The larger pair has about 3 pF of gate a side, and the minimum-width sense switches, whose nMOS halves sit near threshold at ss_cold, put a pole near 0.4 MHz beside it. The track loop margin at ss_cold fell from 63 to 34 deg. Switches of w=2 bring it back to 62 deg and cost 0.1 MHz of bandwidth at ss_hot (52.1 MHz).

Unknown outputs everywhere in the sequencer's testbench
   The first run of tests/cal_seq_tb.sv counted an unknown output at the first sample after reset, although every output read 0 or 1. Icarus 13 returns 1 for ``$isunknown`` of any concatenation, even of known bits. The check now takes the reduction XOR of the outputs and compares it with x, which a planted reset slip (the state register left out of the reset) still trips.

Model offset read through the input coupling
   The sequencer's testbench first read an output offset of -48 mV for a set offset of 40 mV. It had started the model with 200 mV across the inputs, and the model's input high-pass (1 Hz in tests/cases/model_known.par) keeps the inputs' starting levels as its mean, so removing the difference later drove the core by -200 mV. The testbench now starts with the inputs balanced and applies the difference after reset.

Typed sequencer skips counts under a slow clock edge
   The first deck of the typed sequencer (benches/seq_clock.sp) drove clk with 1 ns edges. Its phases came out right at a 1 ns maximum step, but at 0.5 ns the settle phase took 15 cycles instead of 40, and at 5 ns it took 147. The counter skipped values (39, 37, 36, 35, 34, 27), because the typed netlist is the synthesised one, with no clock tree and no hold buffers, and the flops' short feedback paths through the half adders and muxes changed D while the slow edge was still rising. With 100 ps edges the count is right, and maximum steps of 5 and 0.5 ns give the same phase edges within 10 ps at tt. A deck that runs the typed sequencer must drive clk with sharp edges, as the flow's clock tree does on the chip.

Planted offset of the calrun bench sized in the low range
   The first calrun deck sized its planted current from an operating point with the IP in reset and the range pin low, where the sequencer passes the pin through. The current gave 40 mV in the low range and 160 mV in the high range, where the calibration runs, so the memory pair ran out of range and left -32.6 mV at ss_cold. The range pin is now high for that operating point and low from 0.1 us until after done, so the plant is 40 mV in the high range and the calibration still has to select the high range itself.

Typed counter skipped a count at a 5 ns step
   The calrun bench first ran with a 5 ns maximum step, which agreed with 0.5 ns at tt. At ff_cold the track phase then lasted 231 periods instead of 200, so hold had not ended when the bench stopped the clock, and done never rose. The extra 31 periods match one missed borrow in the counter. The sequencer alone (benches/seq_clock.sp) counted right at ff_cold, and so did the whole IP at a 1 ns or a 0.5 ns maximum step, with the same residual within 0.01 uV and the same calibration time. The bench now takes a 1 ns maximum step, checked against 0.5 ns at tt and ff_cold by ``make calrun-step``.

Input short let a tone through to the sense amplifier
   The first input short was a pfet_01v8 at w=2, about 1.5 kOhm against the 8 kOhm of each 2 pF coupling capacitor at 10 MHz. With the short on, 10.7 % (tt) to 15.2 % (ss_cold, ss_hot) of a 10 MHz differential tone still reached V1 - V2, and a calibration with a full-scale tone at the input left a residual 0.47 mV (tt) and 0.90 mV (ss_cold) away from the quiet one, because the sense amplifier and the core rectify what gets through. The short is now w=24, which lets through 0.6 to 1.2 % and moves the residual by 0.03 and 0.05 mV. Its off capacitance costs 0.04 to 0.06 dB of span-0 gain.

Tone-present calibration read through the input's high-pass
   The first calsignal deck kept its tone running until after the short opened. A tone that starts at the release acts on the input's high-pass (0.25 us) like a switched-on sine, which leaves a decaying step of about A / (2 pi f tau) across V1 - V2, and the read-out from 1 to 1.5 us after the release still held most of a mV of it. With the wider short the artefact read as a shift of 0.72 mV at tt and 1.22 mV at ss_cold, against 0.03 and 0.05 mV once it was removed. The tone now stops at a zero crossing 0.1 us before the short opens, after settling, track and hold.

Control bandwidth and the drawn core's symmetry
------------------------------------------------

Control bandwidth lost to the fold mirror gates
   Once the control fold mirrors had grown to w=400 l=6 for yield, the path from vctrl to V3 - V4 had a -3 dB bandwidth of 1.16 to 1.44 MHz over the corners, and a control step took 0.6 to 0.9 us to settle within 1 %. About 21 pF of weakly inverted gate sat on each mirror diode, fed by a gm of about 0.1 mS after the 4.5 kOhm degeneration. The mirrors are now l=1.5 at the same width, a quarter of the gate area. The shorter gate runs deeper in weak inversion and needs about 20 mV less gate voltage, so the degeneration could grow to 6.75 kOhm with the pair drains no higher than before (0.435 V at ff_hot and full control). A first try with 9 kOhm gave more bandwidth but lifted the pair drains by 34 mV at ff_hot. The bandwidth is now 2.65 to 4.07 MHz (row control_bandwidth), and the V3 - V4 offset sigma at ss_cold went from 0.98 to 1.15 mV with every yield and polarity sample still passing.

Drawn core not symmetric
   The nominal channel with the extracted core showed an HD2 of -59 dBc and a supply rejection of 47 to 54 dB, where the schematic core shows neither. Averaging the extracted couplings over the core's symmetry one group at a time showed three causes, each worth several dB. The v2 track lay beside the v3 track (7.9 fF, against 0.3 fF from v1), which feeds the input into V3 - V4. The X and Y joins of cell 1 lay beside the input tracks and those of cell 4 beside the vss shields, about 7 fF more than the other cells. The outa line on metal3 ran beside the vdd line and the outb line beside the nb line (3.84 against 0.05 fF to vdd). The input pairs now have vss shields between and around them, the joins run 1 2 4 3 between shields, a vss line parts each output line from vdd or nb, and the input tracks cross both output lines. HD2 is now -101.5 dBc and the nominal supply rejection 79 to 103 dB. The wider core first left the tiles' vss rails short of the moved ring, which LVS reported as devices tied to vss only through the substrate, and input drops shorter than their via pads broke the metal3 minimum area.

Main job on a fresh clone
   ``make`` stopped on a fresh clone with "there is no file build/gds/vga_core.gds", because the bench targets ran without drawing the core. Every bench target now depends on the layout target, and CI runs ``make`` on its clean clone before ``make test``.

Wide input span
---------------

Shunt capacitor units over the generator's limit
   The first cut of vga_att drew each shunt as two 43.2 um square MIM capacitors, but the kit's Magic generator draws cap_mim_m3_1 no larger than 30 um a side, so the block could not have been drawn as written. Each side now has five units of 27.5 um (1.53 pF each), sized from the gate share measured in the channel: V1 - V2 is 0.773 of inp - inn at 10 MHz at tt with the switches open, so Cs + Cp is 2.59 pF and the shunt, with the switch's own capacitance, is 7.8 pF. The first cut gave a step of 11.93 dB at tt and 11.75 dB at ff_cold at 10 MHz, and the span bench in ``signoff run signoff/vga.toml`` now gives 11.74 to 12.15 dB over the corners (11.97 dB at tt).

Conditional netlist lines break the kit's models
   A first linearity deck held the core-only channel and the whole channel in ``.if`` and ``.else`` branches on a parameter, so that each analysis would simulate only its own circuit. Any ``.if`` in a deck leaves the kit's resistor and capacitor parameters undefined (rrdl, cp1f and others), even in a deck of two resistors, so ngspice stopped. The whole channel now sits beside the core-only channel with its own supply, which is held at 0 through the DC sweep.

Linearity bench slowed by the whole channel
   With the whole channel powered beside the core-only channel, the linearity bench took 230 s of CPU at ss_cold against 38 s, because gmin stepping restarts at every point of the DC sweep and now had the whole channel to solve. With the channel's supply at 0 through the sweep it takes 121 s (CPU table of the README). The locked linearity figures are unchanged at every corner (1.2966 % at ss_cold).

Span level read from an ac plot
   The first model bench that followed the span pin checked the span level of each of its channel ac runs from v(span) in the AC plot. An AC plot holds the small-signal value of every node, which is 0 on a pin with no AC source, so the bench stopped with "the channel's ac run with span at 1 reads the span pin at the other level". Each ac run is now preceded by an operating point whose v(span) the bench checks.

Whole channel in the core's own configuration
   Once the linearity bench had the whole channel beside the core-only circuit for the span-1 figure, ``signoff run signoff/core.toml`` stopped with "unknown subckt: vga_att", because that configuration lists only the core and the deck included every other block but vga_cal and vga_att. The deck now includes those two as well. In signoff/vga.toml the listed blocks replace the deck's copies, so nothing changes there.

Sequencer in Icarus inside ngspice
----------------------------------

Logic lost after the sizing operating point
   The first deck of the co-simulated calrun kept the old sequence of an op that sizes the planted current and then the transient. Icarus's engine (libvvp) runs only once in a process, so the transient printed "This VVP simulation has already run and can not be reused" and ran with a d_cosim of no ports, and the logic never moved. The deck now has no op of its own. It sizes the current from its own transient and goes on with it (stop, alter, resume).

Planted offset sized with the logic's outputs at 0
   d_cosim passes nothing from Icarus to the analog side at time zero, so in the operating point every output of the sequencer reads 0, range_sel and track_n included, and the channel sits in the low range. A plant sized there came out four times too large (-165 mV in the high range at tt), and the calrun residual was -2.64 mV, outside the row's 2 mV. The outputs take their reset levels in the first nanosecond and the output offset settles within 20 ns (time constant about 2.5 ns), so the deck now sizes the plant at 20 ns with 6 uA in place and the high range selected. The untrimmed offset then reads -40.01 mV, and the residual -0.116 mV at tt.

Power-down and wake
-------------------

Enable buffer leaking at minimum length
   A pfet_01v8 at l=0.15 leaks about 57 nA per um of width at ff_hot when it is open with the whole supply across it. With the buffer widened to drive the channel's switch gates (8 um per pMOS), one of its two inverters would have left about 0.45 uA flowing in either state of enable. The pMOS devices are l=0.25 instead, which leaks about 5 pA per um.

Y floating with vtop at vss
   A trial that pulled vtop to vss in power-down left Y of every cell floating, since MN2 then has its gate at vss and the sinks are off. With the composite gates still at vdd, the core drew 1.1 mA at tt. vtop now goes to vdd, so MN2 holds Y high and MP1 stays off in the replica and in the core whatever G does, and the pass device has no voltage across it.

Span shunts left floating with span at 1
   The first cut of the power-down hold-up was a transmission gate from each shunt to the switched top of the bias resistors, driven by span and its plain inverse. With span at 1 in power-down the switch gates sit at vss, and once V1 falls to vss the switches have no gate drive left, so both shunts floated. At ff_hot shunt1 still sat at 0.19 V 38 us after enable fell. The span inverter is now a NAND of span and en, so in power-down the switches open and the transmission gate's nMOS ties both shunts to the top at vss whatever level span takes. A span pin left between the rails then draws no current either.

Divider switch moved the output common mode
   A pfet_01v8 at w=20 l=0.35 on top of the CMFB divider dropped about 3 mV at tt, which moved ref and the output common mode by 1.6 mV (vcm_error_mv from -0.70 to -2.33 in the cmfb bench) and the range switch margin of the headroom bench by the same amount. At w=40 the shift is 0.8 mV. Longer than 0.15 um is needed because a w=4 l=0.15 pfet_01v8 leaks 147 nA at ff_hot with the supply across it, against 90 fA at l=0.35.

Fold gates floating in power-down
   With cb pulled to vss, the cascodes cut the fold diodes off from their own gates, and nothing else held outa and outb. Core leakage floated outa to 0.92 V at tt and 1.09 V at ff_hot, with the diode and mirror devices on behind their off cascodes. A small nMOS on each of outa and outb now pulls it to vss in power-down, which adds 6 nA of core leakage at ff_hot.

Reset rule raced the stimulus
   The first run of the testbench's new rule, that every output keeps its reset level while rst_n or enable is low, failed in each reset case although the sequencer was right. The outputs were sampled every 5 ns on the same grid as the stimulus, so a sample could see rst_n fall before the flops had reset in the same time step. The samples now sit 50 ps off that grid.

String case items in Icarus
   The first power-down cases picked the phase to wait for with a ``case`` on a string. Icarus 13 stopped each comparison with "VVP ERROR: %cmp/u operand width mismatch", no item matched, and the run waited forever. The phases are integers now.

Testbench set the sequencer's counts
   The testbench passed its own counts to the sequencer, so a wake count of 199 typed into the RTL as a slip on a copy still passed the logic bench. The sequencer now runs with its own defaults, and the testbench holds them to the counts that it expects. The same slip now fails every wake and every start-to-done count.

A broken sequence hung the testbench
   With the reset taken from rst_n alone (another slip tried on a copy), the power-down cases waited forever for a wake that never came, and the logic bench never printed its figures. A watchdog now ends the run with a failure when a case makes no progress for 4080 clock periods.

Typed sequencer lost wake periods at a 5 ns step
   The seq_clock deck first kept its 5 ns maximum step and gave 22.38 us from the release of rst_n to done, 15 periods short, all of them in the wake count. At a 1 ns and at a 0.2 ns step the count fell by one every edge and the wake count ended on the 207th edge of the run, as the RTL does. The flops are now clocked through the clock-gating cell, whose output rises in about 420 ps into the 18 flops of the synthesised netlist (it has no clock tree) and is no breakpoint of any source, so a coarse step misses edges. The deck now takes a 1 ns maximum step, as the cells form of calrun does.

Residual read in the low range
   The first deck of the two-case calrun kept the range pin low until the tone's high-range window, which now began after the residual window. Once done had risen, range_sel followed the pin, so both residuals were read in the low range, a quarter of the high-range figure (-0.028 mV at tt against -0.116 mV). The pin now goes high shortly after each done, before the residual window.

Operating point option lost on reset
   The first cut of the sweep without its separate operating points set ``option keepopinfo`` once at the top of the control block. The ``reset`` between ranges cleared it, the ac runs kept no operating point, and every write of the DC values failed, so the bench gave no figure. The option is now set before every ac run.

calrun_cells post read the two-case windows
   After calrun gained its wake case, the cells form (which runs the release of rst_n alone, 31 us) still used the calrun post script, whose tone windows reach 62 us, and ``make calrun-cells`` stopped after its first 25-minute run. The cells form has its own post procedure now.

calrun_cells past the time-out
   The next run of ``make calrun-cells`` took 1804 s of CPU in the cells form at ss_cold, where the run before had finished in 1455 s, and the signoff command ended it at its 30-minute time-out. The typed sequencer has 102 cells now and the run is 31 us long, so a corner sits near the default time-out. benches/sequencer.toml doubles it (patience = 2); that setting has not been run yet.

