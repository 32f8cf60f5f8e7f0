Model sweeps
============

`make sweeps` runs the real-number model at the five sign-off corners, and the on-resistance deck of the datasheet (sweeps/sweeps.toml, `JOBS` runs at a time, two unless set). At each corner the command first measures the model's parameters with the model bench's decks, then runs the model for 4096 samples at 40 MS/s, read 0.5 ns before each edge after 16 discarded samples, and prints the SFDR of each record. The frequency sweep is at 0.6 Vpp differential with a prime number of cycles in the record. The amplitude sweep is at 1951 cycles (19.053 MHz). It was run once on 2026-12-25 (starting 10:08 UTC, 9.8 minutes with `JOBS=5`) on commit 6fc1026, whose circuit is that of b3c0117 (extracted core with the well junctions) and whose model is that of c266b99; the working tree then held uncommitted changes to the power bench and the datasheet only. The model's whole-circuit path deck and the switch bench's deck ran at `method=gear reltol=1e-5`, every other deck at reltol=1e-4. The tables give what it printed.

SFDR (dB) against input frequency, 0.6 Vpp differential:

.. list-table::
   :header-rows: 1

   * - Input (MHz)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_1v62
   * - 0.986
     - 78.6
     - 84.0
     - 85.2
     - 75.2
     - 76.6
   * - 2.998
     - 78.5
     - 83.4
     - 82.1
     - 75.1
     - 76.5
   * - 4.912
     - 78.5
     - 82.6
     - 78.8
     - 75.1
     - 76.5
   * - 6.924
     - 78.5
     - 80.3
     - 76.2
     - 75.1
     - 76.4
   * - 9.854
     - 78.3
     - 77.5
     - 73.3
     - 73.7
     - 76.1
   * - 11.729
     - 78.2
     - 76.0
     - 71.9
     - 72.2
     - 76.0
   * - 13.760
     - 78.1
     - 74.7
     - 70.5
     - 70.8
     - 75.8
   * - 15.635
     - 78.0
     - 73.6
     - 69.4
     - 69.7
     - 75.6
   * - 17.588
     - 77.8
     - 72.6
     - 68.4
     - 68.7
     - 75.4
   * - 19.053
     - 77.2
     - 72.0
     - 67.7
     - 68.0
     - 75.2

SFDR (dB) against differential amplitude at 19.053 MHz:

.. list-table::
   :header-rows: 1

   * - Amplitude (mVpp)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_1v62
   * - 60
     - 77.2
     - 72.0
     - 67.7
     - 68.0
     - 79.2
   * - 150
     - 77.2
     - 72.0
     - 67.7
     - 68.0
     - 81.9
   * - 300
     - 77.2
     - 72.0
     - 67.7
     - 68.0
     - 81.9
   * - 450
     - 77.2
     - 72.0
     - 67.7
     - 68.0
     - 80.2
   * - 600
     - 77.2
     - 72.0
     - 67.7
     - 68.0
     - 75.2
   * - 660
     - 76.1
     - 72.0
     - 67.7
     - 68.0
     - 73.5

Near Nyquist the image at fs/2 - fin sets the figure at four corners, and it grows with the input frequency from the pairs' skew. Because the image scales with the signal, the SFDR at 19.053 MHz does not change with amplitude at those corners up to full scale. At ff, 85 C, 1.62 V the third harmonic sets it: the held node's term and the mux curve together give 75.2 dB at full scale and 73.5 dB at 1.1 times full scale, while below 0.45 Vpp the fixed fs/2 tone of the pairs' offset difference leads. At the low frequencies the mux curve's third harmonic sets the figure at ff, 85 C (75.2 dB) and at ff, 85 C, 1.62 V (76.6 dB).

On-resistance (ohm) of one tracking switch against its input level, 1 mV across it, from the ron_sweep deck of the same run:

.. list-table::
   :header-rows: 1

   * - Input (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_1v62
   * - 0.1
     - 31.5
     - 30.7
     - 46.3
     - 31.1
     - 36.6
   * - 0.2
     - 33.1
     - 33.2
     - 50.2
     - 32.1
     - 39.3
   * - 0.3
     - 35.3
     - 36.7
     - 55.4
     - 33.5
     - 42.9
   * - 0.4
     - 38.1
     - 41.9
     - 62.7
     - 35.2
     - 47.9
   * - 0.5
     - 42.1
     - 50.0
     - 73.5
     - 37.5
     - 54.9
   * - 0.6
     - 47.7
     - 64.1
     - 90.7
     - 40.6
     - 65.5
   * - 0.7
     - 56.0
     - 93.7
     - 122.1
     - 44.7
     - 82.7
