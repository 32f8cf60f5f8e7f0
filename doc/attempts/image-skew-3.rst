Image row, random skew, attempt 3
=================================

Change
------

Attempt 2 with the cross-coupled keepers of the split made 1.5 times as wide (MNXH and MNXL 2.52/0.35 um, MPXH and MPXL 5.04/0.35 um), so that they line up the crossings of clk_hi and clk_lo more firmly, and the pass gate nmos retrimmed to 1.05/0.3 um. The other sizes are those of attempt 2 (MPTG 1.6/0.3 um, MNHI 4.4/0.3 um, MPHI 8.8/0.3 um, MPR 7.2/0.35 um, MNR 9/0.35 um). Keepers 1.5 times as wide with the pass gate at 0.95 um were run as well, and gave 1.9 ps (ff_hot) to 39.4 ps (ff_hot_1v62).

Runs
----

As in attempt 1: the edge_driver deck of `signoff sim signoff/trackhold.toml edge_driver` at each corner and its 20 seeded decks at ss_cold, run in ngspice on the extracted netlist of the present core (639de7b) with the sizes edited, on 2026-12-24. The layout was not redrawn, so the image bench and the guards on the drawn core were not run.

Results
-------

Over the 20 seeds at ss_cold the sampling skew has a sigma of 14.5 ps and a mean of -5.7 ps. The split's share is 8.7 ps and the receiver's 2.5 ps.

| corner | skew (ps) | overlap (ps) | gap (ns) | gap_max (ns) | delay A (ns) | delay B (ns) |
|---|---|---|---|---|---|---|
| tt | 3.7 | 0 | 0.837 | 0.874 | 0.991 | 0.994 |
| ss_cold | -3.1 | 0 | 1.468 | 1.527 | 1.406 | 1.403 |
| ss_hot | 10.5 | 0 | 1.195 | 1.250 | 1.362 | 1.373 |
| ff_hot | -10.2 | 0 | 0.571 | 0.596 | 0.801 | 0.791 |
| ff_hot_1v62 | 20.6 | 0 | 0.854 | 0.891 | 1.063 | 1.083 |

Stronger keepers did not close the 30 ps between ff_hot and ff_hot_1v62, and the mean skew misses the driver_skew row at ss_hot, ff_hot and ff_hot_1v62. The attempt was not drawn, and the drawn driver stays as it is.
