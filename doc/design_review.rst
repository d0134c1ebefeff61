Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, each working concrete cases at the worst corner. Two later rounds looked at the control interface: a second reading of the plan found the sign fault at 1.98 V (R2-1), and the change made for it, V0 = 0.243 V x vdd / 1.8 V in place of 0.26 V x vdd / 1.8 V, was given to a fresh reviewer with the specification and the plan alone (V0-1 to V0-4). The table keeps each fault that was shown, its fix, and the bench that now covers it with what that bench gives at tt. Unless a line says otherwise, figures are from ``signoff run signoff/vga.toml`` on the schematic netlists, and "open" cases are on signoff/pending or printed by a bench that gates nothing.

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
     - headroom bench: fold diode at 0.56 V at tt and 0.62 V at ss_cold at the peak current; linearity 1.43 % at tt, 1.87 % at ss_cold; the model bench is not built yet
   * - DR-3
     - ss_cold, low range: a standard switch at vdd/2 is off, so the range step is about 0 dB
     - breaks function
     - nfet_01v8_lvt switches at l=0.5 in a p-well tied to mid, Ron about 100 Ohm at ss_cold
     - tone bench: 11.98 dB at ss_cold and 12.02 dB at ss_hot; headroom bench: switch overdrive 187 mV over its 0.2 V line at tt, 33 mV over it at ss_cold
   * - DR-4
     - with loads to a floating midpoint the gain is R m Keq (V1 - V2)(V3 - V4), 6 dB under the first budget
     - breaks model if copied
     - gain equation corrected, full scale taken as measured
     - sweep bench: maximum gain +0.13 dB in the high range at tt and 1.62 V; linearity bench: full scale 310 mV at tt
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
     - an active clamp on the divided control node, at vctrl = 0.1475 vdd
     - sweep bench prints the gain at vctrl = 0 and 0.2 V: at tt and 1.62 V it is -34.8 dB against -22.0 dB at 0.3 V, so the sign holds without mismatch but the gain is not held at its 0.3 V value (see V0-2)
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
     - **open**. The clamp is an amplifier, and its level was raised from 18 to 20 to 25 mV of vctrl above V0 (0.1475 vdd), as far as a fixed fraction of vdd allows under 0.3 V at 1.98 V. The suggested fix, a clamp level at V0 + 30 mV of vctrl for every supply, needs an offset that does not scale with vdd.
     - polarity bench prints positive_at_zero (not gated): one sample in 40 at ff_hot and at ff_cold is inverted at vctrl = 0 (four in 40 before the change)
   * - V0-3
     - a systematic ratio error of -2 % in the V0 divider uses up the rest of the span margin
     - minor
     - **open**. The V0 chain still uses unequal resistor lengths, so its ratio depends on the end resistance
     - sweep bench: the control zero sits near its target at every corner (span 21.9 to 23.3 dB)
   * - V0-4
     - with k = 0.2 the full-control difference grows to 216 mV and costs 3 mV of the stack's headroom at ss_cold
     - minor
     - none, because the lvt cell leaves 193 mV of MP1 drain margin at ss_cold
     - headroom bench at ss_cold
