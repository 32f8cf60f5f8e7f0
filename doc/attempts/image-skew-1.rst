Image row, random skew, attempt 1
=================================

Change
------

The receiver and the split, which carry most of the random skew, were sized for matching. The pass gate and the split inverter kept their strength at twice the length (MNTG 1.1/0.3 um, MPTG 1.6/0.3 um, MNHI 4.4/0.3 um, MPHI 8.8/0.3 um), and the receiver was made twice as wide (MPR 7.2/0.35 um, MNR 6/0.35 um). The delay chain, the phase gates and the output stages were left as drawn.

Runs
----

The sizes were edited into the extracted netlist of the present core (build/extracted/core.spice of 639de7b, written by `signoff extract signoff/trackhold.toml core`), and the edge_driver deck that `signoff sim signoff/trackhold.toml edge_driver` writes for each corner was run on it in ngspice, on 2026-12-24. The mismatch runs used the 20 seeded decks of the same bench at ss_cold with a crossing measure added at every stage. The layout was not redrawn, so the image bench, core_skew, sleep, power, DRC and LVS were not run.

Results
-------

Over the 20 seeds at ss_cold the sampling skew has a sigma of 12.8 ps (26.5 ps for the drawn driver in the same decks), and the split's share fell from 20.7 ps to 6.8 ps.

| corner | skew (ps) | overlap (ps) | gap (ns) | gap_max (ns) | delay A (ns) | delay B (ns) |
|---|---|---|---|---|---|---|
| tt | 29.6 | 0 | 0.836 | 0.873 | 0.950 | 0.979 |
| ss_cold | 17.9 | 0 | 1.468 | 1.523 | 1.358 | 1.376 |
| ss_hot | 51.4 | 0 | 1.195 | 1.248 | 1.304 | 1.356 |
| ff_hot | 23.6 | 0 | 0.571 | 0.596 | 0.761 | 0.785 |
| ff_hot_1v62 | 54.9 | 0 | 0.854 | 0.890 | 1.017 | 1.072 |

The mean skew misses the driver_skew row (8 ps) at every corner, because the longer pass gate is weaker at the hot corners than the inverter beside it. The attempt was not drawn.
