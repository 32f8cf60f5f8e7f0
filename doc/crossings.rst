Crossings
=========

`make crossings` was run once on 2026-12-24 (starting 23:29 UTC, about 55 minutes with `JOBS=8`) on commit 5f5c0b4: the sfdr, switch, mux and edge_driver benches at the 18 corners of crossings/crossings.toml, which are sf and fs and the crossings of process, supply and temperature that the five locked corners leave out. Core is the extracted one, as in the sign-off runs, and every transient ran at `method=gear reltol=1e-4`, the switch bench at reltol=1e-5 from its own control block. The mux bench had become a command bench, and the runner then read only the figures of plain decks, so its 18 mux runs printed FAILED although each had written its figures. The runner was mended to read a command bench's log as well, and `crossings/run mux` was run again on 2026-12-25 on 8c5fa9e, whose circuit is the same. The table below is written by crossings/table.py from what the two runs printed.

Ten of the 18 crossings miss 60 dB of SFDR, and each time the image at fs/2 - fin sets it: all five sf corners (43.6 dB at sf, 1.62 V, -40 C), four of the fs corners and ss, 1.98 V, -40 C (58.6 dB). The edge driver bench gives the cause. Its sampling skew is -109 ps at sf, 1.62 V, -40 C, -74 ps at sf, 1.98 V, -40 C, +47 ps at fs, 1.62 V, -40 C and -18.6 ps at ss, 1.98 V, -40 C, against the 8 ps that the driver_skew row holds at the locked corners. The receiver is one CMOS inverter, and pair A's sampling edge leaves it on a rising output while pair B's leaves it on a falling one, so its threshold shift and the difference between its pull-up and pull-down at sf and fs go straight into the skew. The AC-coupled receiver of the design failures (Edge driver skew at sf and fs) held the driver bench within 7.2 ps over these crossings on the schematic, and it has not been drawn. The misses stand on the pending list.

The mux bench's third harmonic misses the project's -72 dBc row at ff, -40 C (-71.2 dBc), ff, 1.62 V, -40 C (-70.9 dBc), sf, 85 C (-70.2 dBc), fs, -40 C (-71.9 dBc) and fs, 85 C (-69.4 dBc), where VBP also settles to 1.23 mV against 1 mV. In the whole circuit the third harmonic is -72.6 dBc and -77.0 dBc at the two ff crossings and -68.1 dBc at fs, 85 C, under the image each time. The switch bench's held third harmonic is -76.2 dBc or lower at every crossing. Its on-resistance ratio, whose row is set at ss, 85 C alone, reaches 1.64 at fs, -40 C and 1.61 at ss, -40 C with low resistors and capacitors. No phase overlap was found. The smallest gap is 0.57 ns, and the largest is 1.52 ns against the 0.3 ns of the driver_gap_max row, which is recorded as out of reach.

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
     - Mux gain
     - Driver skew (ps)
     - Driver gap max (ns)
     - Driver delay A (ns)
   * - ss_cold_1v98
     - ss
     - 1.98
     - -40
     - high
     - 58.6
     - -81.0
     - -58.6
     - -87.9
     - -86.4
     - -73.6 / -72.9
     - 0.404
     - -18.6
     - 0.855
     - 0.950
   * - ss_hot_1v98
     - ss
     - 1.98
     - 85
     - high
     - 64.4
     - -79.8
     - -64.4
     - -79.0
     - -85.7
     - -74.2 / -74.0
     - 0.385
     - -10.3
     - 0.808
     - 1.015
   * - tt_cold
     - tt
     - 1.80
     - -40
     - typical
     - 78.6
     - -78.6
     - -83.8
     - -83.0
     - -87.3
     - -73.6 / -72.3
     - 0.392
     - 1.0
     - 0.920
     - 0.981
   * - tt_hot
     - tt
     - 1.80
     - 85
     - typical
     - 73.2
     - -76.8
     - -73.2
     - -82.5
     - -83.4
     - -76.0 / -75.2
     - 0.373
     - 1.6
     - 0.836
     - 1.024
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - 65.3
     - -72.6
     - -65.3
     - -89.8
     - -92.0
     - -71.2 / -69.6
     - 0.384
     - -7.1
     - 0.618
     - 0.743
   * - ff_cold_1v62
     - ff
     - 1.62
     - -40
     - low
     - 77.0
     - -77.0
     - -80.0
     - -73.7
     - -82.8
     - -70.9 / -69.3
     - 0.376
     - 1.3
     - 1.037
     - 1.066
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical
     - 43.6
     - -74.6
     - -43.6
     - -74.4
     - -80.9
     - -76.9 / -75.7
     - 0.390
     - -109.2
     - 1.488
     - 1.428
   * - sf_hot
     - sf
     - 1.62
     - 85
     - typical
     - 51.5
     - -76.5
     - -51.5
     - -78.8
     - -80.6
     - -70.2 / -68.3
     - 0.373
     - -44.5
     - 1.164
     - 1.295
   * - sf_cold_1v98
     - sf
     - 1.98
     - -40
     - typical
     - 47.0
     - -84.5
     - -47.0
     - -72.7
     - -92.1
     - -73.3 / -72.0
     - 0.397
     - -74.3
     - 0.808
     - 0.929
   * - sf_hot_1v98
     - sf
     - 1.98
     - 85
     - typical
     - 52.1
     - -84.2
     - -52.1
     - -80.5
     - -88.4
     - -76.9 / -76.3
     - 0.378
     - -41.4
     - 0.747
     - 0.948
   * - sf_typical
     - sf
     - 1.80
     - 27
     - typical
     - 50.1
     - -86.6
     - -50.1
     - -83.6
     - -86.1
     - -76.3 / -75.5
     - 0.381
     - -51.5
     - 0.966
     - 1.084
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical
     - 51.1
     - -74.2
     - -51.1
     - -75.8
     - -77.3
     - -71.9 / -70.4
     - 0.383
     - 47.1
     - 1.108
     - 1.141
   * - fs_hot
     - fs
     - 1.62
     - 85
     - typical
     - 54.6
     - -68.1
     - -54.6
     - -78.0
     - -76.2
     - -69.4 / -67.7
     - 0.365
     - 29.3
     - 0.982
     - 1.182
   * - fs_cold_1v98
     - fs
     - 1.98
     - -40
     - typical
     - 58.9
     - -82.6
     - -58.9
     - -78.7
     - -91.6
     - -74.1 / -72.8
     - 0.392
     - 18.9
     - 0.667
     - 0.792
   * - fs_hot_1v98
     - fs
     - 1.98
     - 85
     - typical
     - 61.0
     - -77.9
     - -61.0
     - -79.2
     - -86.9
     - -74.9 / -73.9
     - 0.372
     - 13.4
     - 0.655
     - 0.878
   * - fs_typical
     - fs
     - 1.80
     - 27
     - typical
     - 55.8
     - -79.0
     - -55.8
     - -77.0
     - -84.7
     - -73.7 / -72.5
     - 0.376
     - 26.6
     - 0.808
     - 0.965
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
     - 70.9
     - -75.3
     - -70.9
     - -73.3
     - -78.1
     - -73.0 / -71.5
     - 0.380
     - 4.6
     - 1.524
     - 1.430
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 85
     - high
     - 69.0
     - -85.7
     - -69.0
     - -77.7
     - -87.9
     - -73.6 / -73.1
     - 0.381
     - -6.1
     - 0.597
     - 0.804

At the locked corners the limits are 60 dB of SFDR (64 dB at tt), -74 dBc for the switch bench's held node, -72 dBc for the mux at full scale, 8 ps of skew, 0.3 ns of gap and 0.45 ns of delay at ff, 85 C. No row judges these corners.
