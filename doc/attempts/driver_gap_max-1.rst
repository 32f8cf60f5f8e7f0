driver_gap_max, attempt 1: faster sense and gate stack
======================================================

Change
------

Both attempts below widen the non-overlap sense and the NAND stack of the phase gate, so that less gate delay lies between one switch gate falling and the other rising. They ran on an edited copy of the extracted core netlist of d5d34fa and were not drawn.

=====================================  ==============  ==================  ==============  ==============
device                                 drawn           extracted           run 1a          run 1b
=====================================  ==============  ==================  ==============  ==============
sense pmos MPSA, MPSB                  0.84 / 0.2 um   X122, X196          3 / 0.2 um      6 / 0.2 um
sense nmos MNSA, MNSB                  1 / 0.15 um     X121, X198          1 / 0.15 um     1 / 0.15 um
stack MNGAA to MNGAC, MNGBA to MNGBC   2 / 0.15 um     X22, X193, X188,    4 / 0.15 um     6 / 0.15 um
                                                       X95, X181, X172
=====================================  ==============  ==================  ==============  ==============

The sense pmos of 0.84 um lifts low_a or low_b through the NAND stack's gate, the gate stack's pull-up, the hold and select gates and their wires, and set most of the gap on the drawn driver. The junction areas and perimeters were scaled with the width.

Runs
----

The edge driver bench was run through signoff at each corner on d5d34fa (`signoff sim signoff/trackhold.toml edge_driver --corner CORNER -j 1`, 2026-12-24). Its run.sp, cells.spice and the run's .spiceinit were copied to a scratch folder, cells.spice was edited, and `ngspice -b run.sp` ran there at method=gear reltol=1e-4, as in the deck. An unedited copy gave signoff's figures to the last digit at tt and ss, -40 C (gap_max 0.874 ns and 1.523 ns).

Unedited, for reference:

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             2.6         0             0.837     0.874         1.004         1.006
ss_cold        4.6         0             1.468     1.523         1.430         1.434
ss_hot         7.2         0             1.195     1.248         1.390         1.397
ff_hot         -6.0        0             0.571     0.596         0.804         0.798
ff_hot_1v62    0.9         0             0.854     0.892         1.069         1.070
=============  ==========  ============  ========  ============  ============  ============

Run 1a, sense pmos 3 um, stack 4 um (ngspice, 2026-12-24):

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             2.6         0             0.328     0.344         1.014         1.017
ss_cold        4.6         0             0.531     0.562         1.445         1.450
ss_hot         7.2         0             0.466     0.490         1.405         1.412
ff_hot         -5.9        0             0.234     0.243         0.813         0.807
ff_hot_1v62    0.9         0             0.357     0.373         1.080         1.081
=============  ==========  ============  ========  ============  ============  ============

Run 1b, sense pmos 6 um, stack 6 um (ngspice, 2026-12-24):

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             2.7         0             0.214     0.229         1.025         1.028
ss_cold        4.6         0             0.349     0.373         1.461         1.465
ss_hot         7.2         0             0.308     0.330         1.421         1.428
ff_hot         -6.1        0             0.156     0.166         0.822         0.816
ff_hot_1v62    0.9         0             0.243     0.258         1.092         1.093
=============  ==========  ============  ========  ============  ============  ============

Result
------

The gap falls to a third of the drawn driver's, but its spread between ff, 85 C and ss, -40 C stays at 2.3 in both runs, against the 1.5 that a 0.2 ns to 0.3 ns window allows. Run 1a meets the 0.2 ns floor at every corner and misses gap_max everywhere but ff, 85 C. Run 1b comes closer at the slow corners (0.373 ns at ss, -40 C) but already gives 0.156 ns at ff, 85 C. Skew, overlap and delay are unchanged within 0.2 ps, 0 ps and 0.04 ns. Sizing alone cannot meet both rows.
