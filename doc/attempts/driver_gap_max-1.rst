driver_gap_max, attempt 1: wider sense and stack
================================================

Change
------

The sense pmos lifts low_a or low_b through the gate of the phase gate's NAND stack after the other switch gate has fallen, and with the stack it sets most of the gap. Here both are wider.

======================================  ==============  ==============
device                                  drawn           attempt
======================================  ==============  ==============
sense pmos MPSA, MPSB                   0.84 / 0.2 um   3 / 0.2 um
stack MNGAA to MNGAC, MNGBA to MNGBC    2 / 0.15 um     4 / 0.15 um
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

Attempt 1:

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             -0.8        0             0.167     0.171         0.611         0.610
ss_cold        0.3         0             0.259     0.266         0.861         0.861
ss_hot         5.2         0             0.236     0.243         0.836         0.841
ff_hot         2.9         0             0.120     0.124         0.476         0.479
ff_hot_1v62    -1.2        0             0.183     0.188         0.663         0.662
=============  ==========  ============  ========  ============  ============  ============

Result
------

The gap falls to about half, but its spread between ff, 85 C and ss, -40 C stays at 2.1 against the 1.5 that a 0.2 ns to 0.3 ns window allows. gap_max is met at every corner (0.266 ns at ss, -40 C) and the gap falls to 0.120 ns at ff, 85 C and 0.167 ns at tt, under the 0.2 ns of driver_gap. Skew and delay move by less than 0.2 ps and 0.03 ns.
