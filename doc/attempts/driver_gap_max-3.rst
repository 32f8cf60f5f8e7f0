driver_gap_max, attempt 3: attempt 2 with a stronger sense nmos
===============================================================

Change
------

Attempt 2 with the sense nmos twice as wide, so that the sense output falls sooner when its switch gate rises and the gap's fast-corner end grows.

======================================  ==============  ==============
device                                  drawn           attempt
======================================  ==============  ==============
sense pmos MPSA, MPSB                   0.84 / 0.2 um   3 / 0.2 um
sense nmos MNSA, MNSB                   1 / 0.15 um     2 / 0.15 um
stack MNGAA to MNGAC, MNGBA to MNGBC    2 / 0.15 um     4 / 0.15 um
pull-ups MPGAB, MPGAC, MPGBB, MPGBC     1.5 / 0.2 um    3 / 0.2 um
======================================  ==============  ==============

Runs
----

The edge driver bench was run through signoff on the schematic at each corner, on a scratch copy of the project with the second edge driver and only the sizes below changed (`signoff sim signoff/trackhold.toml edge_driver --corner CORNER --schematic`, 2026-12-25). That driver had the receiver at 0.35 um, the pass gate at 1.0/0.8 um and the split inverter at 4.8/2.0 um, its sizes before they were set on the extracted core. The gap is set by the sense and the phase gate behind the chains, which are the same in the drawn driver.

The second edge driver as drawn, for reference:

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             -0.8        0             0.348     0.355         0.596         0.595
ss_cold        0.3         0             0.556     0.564         0.840         0.840
ss_hot         5.2         0             0.492     0.501         0.815         0.820
ff_hot         3.0         0             0.249     0.255         0.464         0.467
ff_hot_1v62    -1.0        0             0.364     0.373         0.646         0.645
=============  ==========  ============  ========  ============  ============  ============

Attempt 3:

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             -0.7        0             0.184     0.190         0.615         0.614
ss_cold        0.3         0             0.285     0.294         0.867         0.868
ss_hot         5.4         0             0.260     0.268         0.841         0.847
ff_hot         3.0         0             0.133     0.138         0.479         0.482
ff_hot_1v62    -1.2        0             0.200     0.207         0.667         0.666
=============  ==========  ============  ========  ============  ============  ============

Result
------

The gap grows by about 3 ps at every corner and its spread stays at 2.1: 0.133 ns at ff, 85 C against 0.294 ns at ss, -40 C. A gap set by gate delays scales with them, and the 2.1 to 2.3 spread of gate delay between the fast, hot and the slow, cold corner cannot fit a window of 1.5. Sizing alone cannot meet both rows, as on the first driver.
