Model sweeps
============

`make sweeps` runs the real-number model at the five sign-off corners, and the on-resistance deck of the datasheet (sweeps/sweeps.toml, `JOBS` runs at a time, two unless set). At each corner the command first measures the model's parameters with the model bench's decks, then runs the model for 4096 samples at 40 MS/s, read 0.5 ns before each edge after 16 discarded samples, and prints the SFDR of each record. The frequency sweep is at 0.6 Vpp differential with a prime number of cycles in the record. The amplitude sweep is at 1951 cycles (19.053 MHz). It was run once on 2026-12-25 (starting 02:12 UTC, 29.4 minutes with `JOBS=1`) on commit 9da95a1, and every transient of the decks ran at `method=gear reltol=1e-4`. The tables give what it printed.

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
     - 78.0
     - 82.2
     - 86.9
     - 75.7
     - 75.7
   * - 2.998
     - 77.9
     - 82.2
     - 82.1
     - 75.7
     - 75.7
   * - 4.912
     - 77.6
     - 80.5
     - 78.6
     - 75.7
     - 75.6
   * - 6.924
     - 77.2
     - 78.4
     - 75.9
     - 75.7
     - 75.6
   * - 9.854
     - 76.5
     - 75.9
     - 72.9
     - 73.3
     - 75.4
   * - 11.729
     - 76.0
     - 74.6
     - 71.4
     - 72.0
     - 75.3
   * - 13.760
     - 75.4
     - 73.3
     - 70.1
     - 70.8
     - 75.1
   * - 15.635
     - 74.9
     - 72.3
     - 69.0
     - 69.7
     - 75.0
   * - 17.588
     - 74.4
     - 71.3
     - 68.0
     - 68.8
     - 74.8
   * - 19.053
     - 74.0
     - 70.6
     - 67.3
     - 68.1
     - 74.7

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
     - 74.0
     - 62.2
     - 67.3
     - 61.2
     - 74.7
   * - 150
     - 74.0
     - 70.2
     - 67.3
     - 68.1
     - 74.7
   * - 300
     - 74.0
     - 70.6
     - 67.3
     - 68.1
     - 74.7
   * - 450
     - 74.0
     - 70.6
     - 67.3
     - 68.1
     - 74.7
   * - 600
     - 74.0
     - 70.6
     - 67.3
     - 68.1
     - 74.7
   * - 660
     - 74.0
     - 70.6
     - 67.3
     - 68.1
     - 74.7

Near Nyquist the image at fs/2 - fin sets the figure at every corner, and it grows with the input frequency from the pairs' skew (2.6 ps at tt, 4.8 ps at ss, -40 C, 7.2 ps at ss, 85 C, -6.4 ps at ff, 85 C and 1.4 ps at ff, 85 C, 1.62 V in the model bench's run). Because the image scales with the signal, the SFDR at 19.053 MHz does not change with amplitude, except at 60 mVpp at ss, -40 C and ff, 85 C, where the fixed fs/2 tone of the pairs' offset difference sets it. At the low frequencies the mux curve's third harmonic sets the figure at ff, 85 C (75.7 dB) and ff, 85 C, 1.62 V. The model carries no third harmonic of the held node from the mux turn-on kick, which the switch bench measures at -76.5 dBc at ss, -40 C, so its figures at the slow corners are optimistic where that harmonic would lead.

On-resistance (ohm) of one tracking switch against its input level, 1 mV across it, from the ron_sweep deck that `sweeps/run ron_sweep` ran on 2026-12-25 (`JOBS=2`) on the circuit of 058d68f, which is that of 9da95a1:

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
     - 36.5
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
