Image row, random skew, attempt 2
=================================

Change
------

Attempt 1 was retrimmed for the mean skew with two widths: the pass gate nmos (MNTG, 0.9 um to 1.5 um at L 0.3 um), which moves pair B's sampling edge, and the receiver nmos (MNR, 4.5 um to 9 um at L 0.35 um), which moves the rising CLK edge. Eight pairs of widths were run at the five corners. The best, MNTG 0.95/0.3 um and MNR 9/0.35 um, is given below.

Runs
----

As in attempt 1: the edge_driver deck of `signoff sim signoff/trackhold.toml edge_driver` at each corner, run in ngspice on the extracted netlist of the present core (639de7b) with the sizes edited, on 2026-12-24. The layout was not redrawn, so the image bench and the guards on the drawn core were not run.

Results
-------

| corner | skew (ps) | overlap (ps) | gap (ns) | gap_max (ns) | delay A (ns) | delay B (ns) |
|---|---|---|---|---|---|---|
| tt | 14.0 | 0 | 0.837 | 0.873 | 0.950 | 0.964 |
| ss_cold | 14.2 | 0 | 1.468 | 1.522 | 1.355 | 1.369 |
| ss_hot | 27.5 | 0 | 1.195 | 1.247 | 1.307 | 1.335 |
| ff_hot | 3.1 | 0 | 0.571 | 0.596 | 0.763 | 0.766 |
| ff_hot_1v62 | 33.2 | 0 | 0.854 | 0.889 | 1.018 | 1.052 |

Neither width moves ff_hot and ff_hot_1v62 apart: the two corners stay about 30 ps apart at every pair of widths, so no trim of these two devices holds 8 ps at all five corners. The wider pass gate also moves ss_cold four times as fast as ff_hot (about -270 ps/um against -95 ps/um at L 0.3 um).
