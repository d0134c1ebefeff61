Corner crossings
================

The sign-off corners tie the supply and the passives to the process (slow at 1.62 V with high resistors and capacitors, fast at 1.98 V with low ones). The specification's ranges also allow the crossings, so the short benches were run once more outside CI at the six corners of benches/crossings.toml: fast process at 1.62 V and slow process at 1.98 V, both at -20 and 85 C with the passives that go with the process, and fast transistors with high passives or slow transistors with low passives at 27 C and 1.62 V. ``make crossings`` runs them with the core extracted from its layout (the headroom bench with the schematic core, because it reads device thresholds) and keeps the whole printout in doc/crossings.txt. The span, monotonic, total range and hold rows run at 1.62 V (and the hold row at 1.98 V too) whatever the corner's own supply, as they do in the sign-off.

The run was made with vga_cal and vga_att in the channel, every channel bench starting from the calibrated state, and the power-down gating in every block. Besides the channel's benches it takes the shortest bench of each block added since the first run: cal_range for vga_cal, span for vga_att, and wake and powerdown for the power-down gating (powerdown runs the whole IP with the sequencer's cells at transistor level).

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
     - 72.6
     - 60.9
     - 54.4
     - 3.11
     - 25.18
     - -0.42
     - 60.4 / 61.5
     - 7.38
   * - ff, 85 C, 1.62 V, low passives
     - 12.07
     - 0.65
     - 65.7
     - 61.9
     - 55.5
     - 2.81
     - 25.96
     - -0.57
     - 65.0 / 65.8
     - 6.59
   * - ss, -20 C, 1.98 V, high passives
     - 12.46
     - 1.00
     - 58.0
     - 67.6
     - 57.0
     - 3.12
     - 25.16
     - -0.29
     - 59.2 / 63.9
     - 7.54
   * - ss, 85 C, 1.98 V, high passives
     - 12.40
     - 0.72
     - 52.9
     - 67.7
     - 57.1
     - 2.84
     - 25.25
     - -0.42
     - 65.0 / 68.1
     - 7.58
   * - ff, 27 C, 1.62 V, high passives
     - 12.30
     - 0.83
     - 55.6
     - 66.3
     - 57.0
     - 2.91
     - 25.56
     - -0.38
     - 58.5 / 66.2
     - 7.81
   * - ss, 27 C, 1.62 V, low passives
     - 11.95
     - 0.93
     - 68.8
     - 63.1
     - 53.9
     - 3.05
     - 25.13
     - -0.35
     - 65.9 / 64.1
     - 7.55

.. list-table::
   :header-rows: 1

   * - crossing
     - span step (dB)
     - linearity with span at 1 (%)
     - bandwidth with span at 1 (MHz)
     - total range at 1.62 V (dB)
     - residual of a planted +-40 mV (mV)
     - wake (us)
     - power-down current, iref flowing / stopped (uA)
   * - ff, -20 C, 1.62 V, low passives
     - 11.73
     - 0.52
     - 72.7
     - 49.06
     - +-0.12
     - 6.0
     - 0.21 / 0.15
   * - ff, 85 C, 1.62 V, low passives
     - 11.76
     - 0.38
     - 65.2
     - 49.77
     - +-0.44
     - 6.0
     - 0.42 / 0.33
   * - ss, -20 C, 1.98 V, high passives
     - 12.12
     - 0.63
     - 58.5
     - 49.41
     - +-0.06
     - 5.8
     - 0.24 / 0.17
   * - ss, 85 C, 1.98 V, high passives
     - 12.16
     - 0.46
     - 53.1
     - 49.49
     - +-0.11
     - 6.2
     - 0.29 / 0.20
   * - ff, 27 C, 1.62 V, high passives
     - 12.18
     - 0.51
     - 56.1
     - 50.00
     - +-0.15
     - 6.2
     - 0.25 / 0.17
   * - ss, 27 C, 1.62 V, low passives
     - 11.71
     - 0.55
     - 69.4
     - 48.77
     - +-0.17
     - 7.0
     - 0.23 / 0.16

Every block kept working at these crossings and every row that the benches feed was met. The CMFB margin is the lower of the two ranges, the start-up the later of iref on time and late. The slowest wake (7.0 us) and the thinnest span step (11.71 dB) both come at slow transistors with low passives, and the highest power-down current (0.42 uA) at fast transistors and 85 C. The headroom bench at the same crossings shows its smallest margins at slow transistors with low passives: 196 mV at the MP1 drain, 88 mV at the fold mirror and 75 mV over the range switch's 0.2 V overdrive line. At the sign-off corner ss_cold that switch margin is 33 mV, the thinnest line of the headroom table.
