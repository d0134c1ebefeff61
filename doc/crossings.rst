Corner crossings
================

The sign-off corners tie the supply and the passives to the process (slow at 1.62 V with high resistors and capacitors, fast at 1.98 V with low ones). The specification's ranges also allow the crossings, so the short benches were run once more outside CI at the six corners of benches/crossings.toml: fast process at 1.62 V and slow process at 1.98 V, both at -20 and 85 C with the passives that go with the process, and fast transistors with high passives or slow transistors with low passives at 27 C and 1.62 V. ``make crossings`` runs them with the core extracted from its layout (the headroom bench with the schematic core, because it reads device thresholds) and keeps the whole printout in doc/crossings.txt. The span, monotonic and hold rows run at 1.62 V (and the hold row at 1.98 V too) whatever the corner's own supply, as they do in the sign-off.

.. list-table::
   :header-rows: 1

   * - crossing
     - tone step (dB)
     - linearity (%)
     - bandwidth (MHz)
     - CMFB margin (deg)
     - servo margin (deg)
     - start-up (us)
     - span at 1.62 V (dB)
     - hold below 0.3 V (dB)
     - bandgap / clamp margin (deg)
     - bandgap start-up (us)
   * - ff, -20 C, 1.62 V, low passives
     - 12.17
     - 0.87
     - 73.3
     - 61.0
     - 54.6
     - 3.93
     - 25.20
     - -0.40
     - 60.4 / 61.5
     - 7.39
   * - ff, 85 C, 1.62 V, low passives
     - 12.06
     - 0.65
     - 66.3
     - 61.9
     - 55.6
     - 3.51
     - 26.16
     - -0.53
     - 65.0 / 66.1
     - 6.60
   * - ss, -20 C, 1.98 V, high passives
     - 12.46
     - 0.99
     - 58.7
     - 67.6
     - 57.1
     - 3.90
     - 25.15
     - -0.28
     - 59.2 / 64.0
     - 7.55
   * - ss, 85 C, 1.98 V, high passives
     - 12.39
     - 0.73
     - 53.5
     - 67.8
     - 57.3
     - 3.58
     - 25.25
     - -0.41
     - 65.0 / 68.1
     - 7.56
   * - ff, 27 C, 1.62 V, high passives
     - 12.29
     - 0.84
     - 56.2
     - 66.4
     - 57.2
     - 3.70
     - 25.55
     - -0.37
     - 58.5 / 66.3
     - 7.81
   * - ss, 27 C, 1.62 V, low passives
     - 11.95
     - 0.93
     - 69.6
     - 63.2
     - 54.1
     - 3.98
     - 25.12
     - -0.34
     - 65.9 / 64.1
     - 7.55

Every block kept working at these crossings and every row that the benches feed was met. The CMFB margin is the lower of the two ranges, the start-up the later of iref on time and late. The headroom bench at the same crossings shows its smallest margins at slow transistors with low passives: 194 mV at the MP1 drain, 88 mV at the fold mirror and 74 mV over the range switch's 0.2 V overdrive line. At the sign-off corner ss_cold that switch margin is 33 mV, the thinnest line of the headroom table.
