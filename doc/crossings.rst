Crossings
=========

`make crossings` was run once on 2026-12-24, with `JOBS=7`, on the circuit of that day's sign-off run: the sfdr, switch, mux and edge_driver benches at the 18 corners of crossings/crossings.toml, which are sf and fs and the crossings of process, supply and temperature that the five locked corners leave out. Every figure is from the schematic. The table gives what it printed. Limits that the locked rows and the project's own rows set at the locked corners are quoted for comparison, and no row judges these corners.

The SFDR is below 60 dB at nine of the 18 crossings, and each time the image at fs/2 - fin sets it. The edge driver's inverter receiver moves its threshold at sf and fs, and its sampling skew in the driver bench is -30 ps at sf, -40 C and +13 ps at fs, 1.62 V, against the 8 ps budget. At ff, -40 C and at fs, 1.98 V, -40 C the driver bench shows less than 9 ps, yet the whole circuit's image is near -56 dBc, so part of the pair mismatch there comes from the loads that the bench leaves out. A receiver that held the driver bench within 8 ps at every crossing was taken back because it broke the locked corners (doc/failures.rst, Edge driver skew at sf and fs). The third harmonic is -64.1 dBc at ss, 1.98 V, -40 C, where the held node gives -63.0 dBc. These misses stay on the pending list.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - R, C
     - SFDR (dB)
     - HD3 (dBc)
     - Image (dBc)
     - Held HD3 (dBc)
     - Switch bench held HD3 (dBc)
     - Mux HD3, full scale / 1.1 (dBc)
     - Driver skew (ps)
     - Driver gap max (ns)
     - Driver delay A (ns)
   * - ss_cold_1v98
     - ss
     - 1.98
     - -40
     - high
     - 60.8
     - -64.1
     - -60.8
     - -63.0
     - -72.9
     - -73.2 / -72.9
     - -11.6
     - 0.357
     - 0.682
   * - ss_hot_1v98
     - ss
     - 1.98
     - 85
     - high
     - 63.8
     - -78.8
     - -63.8
     - -90.1
     - -78.9
     - -73.0 / -73.0
     - -4.8
     - 0.351
     - 0.722
   * - tt_cold
     - tt
     - 1.8
     - -40
     - typ
     - 63.1
     - -70.7
     - -63.1
     - -69.4
     - -69.8
     - -74.5 / -73.7
     - -7.1
     - 0.388
     - 0.709
   * - tt_hot
     - tt
     - 1.8
     - 85
     - typ
     - 72.0
     - -82.0
     - -72.0
     - -77.4
     - -77.2
     - -76.3 / -76.2
     - -2.7
     - 0.370
     - 0.725
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - 56.1
     - -71.7
     - -56.1
     - -72.8
     - -68.6
     - -71.7 / -70.2
     - -8.4
     - 0.269
     - 0.526
   * - ff_cold_1v62
     - ff
     - 1.62
     - -40
     - low
     - 57.3
     - -76.6
     - -57.3
     - -70.7
     - -70.4
     - -73.1 / -71.7
     - -3.8
     - 0.438
     - 0.752
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typ
     - 54.0
     - -75.2
     - -54.0
     - -78.0
     - -70.7
     - -74.8 / -73.3
     - -29.6
     - 0.592
     - 0.976
   * - sf_hot
     - sf
     - 1.62
     - 85
     - typ
     - 60.2
     - -66.8
     - -60.2
     - -75.9
     - -75.8
     - -68.1 / -66.2
     - -18.4
     - 0.502
     - 0.895
   * - sf_cold_1v98
     - sf
     - 1.98
     - -40
     - typ
     - 55.2
     - -67.1
     - -55.2
     - -69.7
     - -65.8
     - -74.5 / -73.6
     - -30.1
     - 0.337
     - 0.641
   * - sf_hot_1v98
     - sf
     - 1.98
     - 85
     - typ
     - 58.5
     - -76.4
     - -58.5
     - -75.6
     - -91.0
     - -76.7 / -76.6
     - -19.4
     - 0.325
     - 0.660
   * - sf_typical
     - sf
     - 1.8
     - 27
     - typ
     - 57.4
     - -72.5
     - -57.4
     - -72.5
     - -86.1
     - -77.2 / -77.0
     - -22.3
     - 0.410
     - 0.756
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typ
     - 59.7
     - -67.0
     - -59.7
     - -69.6
     - -69.1
     - -73.7 / -72.6
     - 13.4
     - 0.471
     - 0.830
   * - fs_hot
     - fs
     - 1.62
     - 85
     - typ
     - 67.1
     - -67.1
     - -72.9
     - -72.6
     - -76.4
     - -71.3 / -69.9
     - 12.3
     - 0.443
     - 0.837
   * - fs_cold_1v98
     - fs
     - 1.98
     - -40
     - typ
     - 55.8
     - -69.5
     - -55.8
     - -74.1
     - -76.9
     - -74.0 / -73.1
     - 3.2
     - 0.290
     - 0.580
   * - fs_hot_1v98
     - fs
     - 1.98
     - 85
     - typ
     - 65.6
     - -73.4
     - -65.6
     - -78.6
     - -76.4
     - -74.8 / -74.0
     - 5.5
     - 0.293
     - 0.628
   * - fs_typical
     - fs
     - 1.8
     - 27
     - typ
     - 59.3
     - -73.1
     - -59.3
     - -84.0
     - -74.6
     - -74.3 / -73.5
     - 9.2
     - 0.357
     - 0.696
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
     - 69.3
     - -77.9
     - -69.3
     - -80.3
     - -71.2
     - -79.1 / -78.9
     - -2.0
     - 0.613
     - 1.025
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 85
     - high
     - 66.3
     - -77.9
     - -66.3
     - -81.6
     - -75.2
     - -72.7 / -72.3
     - -3.4
     - 0.267
     - 0.562

At the locked corners the limits are 60 dB of SFDR (64 dB at tt), -74 dBc for the switch bench's held node, -72 dBc for the mux at full scale, 8 ps of skew, 0.3 ns of gap and 0.45 ns of delay at ff, 85 C.
