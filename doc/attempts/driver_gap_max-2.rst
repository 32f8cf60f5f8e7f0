driver_gap_max, attempt 2: wider sense, stack and stack pull-ups
================================================================

Change
------

Attempt 1 with the phase gate's other two pull-ups wider, so that the release of the stack's other inputs takes less of the gap.

======================================  ==============  ==============
device                                  drawn           attempt
======================================  ==============  ==============
sense pmos MPSA, MPSB                   0.84 / 0.2 um   3 / 0.2 um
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

Attempt 2:

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             -0.7        0             0.180     0.185         0.614         0.613
ss_cold        0.3         0             0.278     0.286         0.866         0.867
ss_hot         5.3         0             0.254     0.262         0.840         0.846
ff_hot         3.0         0             0.130     0.135         0.478         0.481
ff_hot_1v62    -1.0        0             0.197     0.202         0.666         0.665
=============  ==========  ============  ========  ============  ============  ============

Result
------

The extra load of the wider pull-ups on pha_n and phb_n adds about 0.01 ns to the gap at every corner. The spread stays at 2.1: gap_max is 0.286 ns at ss, -40 C and the gap 0.130 ns at ff, 85 C.
