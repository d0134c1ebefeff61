Corner crossings
================

The sign-off corners tie the supply to the process (slow at 1.62 V, fast at 1.98 V). Before the corners are taken as closed, the short benches were also run once at the crossings that the specification's ranges allow: fast process at the low supply, and slow process at the high supply, both at -20 and 85 C. Resistors and capacitors follow the process corner (low with fast, high with slow), so these runs also set the fast passives against the low-supply headroom. Each was run with ``signoff sim signoff/vga.toml BENCH --corner CORNER --at vdd=V`` on the schematic netlists. These runs are not part of CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - tone step (dB)
     - linearity (%)
     - bandwidth (MHz)
     - CMFB margin, high / low (deg)
     - servo margin (deg)
     - start-up (us)
     - span (dB)
   * - ff, -20 C, 1.62 V
     - 12.11
     - 1.53
     - 71.5
     - 50.5 / 52.9
     - 52.7
     - 1.25
     - 22.1 (sign-off run)
   * - ff, 85 C, 1.62 V
     - 12.09
     - 1.11
     - 64.0
     - 51.7 / 53.4
     - 54.1
     - 1.11
     - 23.2 (sign-off run)
   * - ss, -20 C, 1.98 V
     - 12.26
     - 1.86
     - 58.7
     - 57.7 / 60.3
     - 55.6
     - 1.23
     - 29.6
   * - ss, 85 C, 1.98 V
     - 12.31
     - 1.30
     - 52.5
     - 58.1 / 60.3
     - 55.9
     - 1.08
     - 29.8

Every block kept working at these crossings and no row was missed. The span rows of the sign-off already run the fast corners at 1.62 V, so their figures are quoted from that run. The headroom bench at ff, 85 C, 1.62 V shows 0.29 V across the servo pass device. The clamp level was raised after these runs; that change acts only below vctrl = 0.3 V, and the two spans at 1.98 V were run again with it (29.6 and 29.8 dB, as above).
