driver_gap_max, attempt 3: diode sense with a faster gate stack and output stage
================================================================================

Change
------

The second attempt left 141 ps to 287 ps between the sense and the opening gate, in the NAND stack and the output inverters. This attempt keeps the diode sense and widens that part, to see whether gap_max can be met at every corner and at what cost to the 0.2 ns floor. It ran on an edited copy of the extracted core netlist of d5d34fa and was not drawn.

================================  ==================================  ==============  ==============
device                            extracted                           drawn           run 3
================================  ==================================  ==============  ==============
sense pmos MPSA, MPSB             X122, X196                          0.84 / 0.2 um   4 / 0.2 um
sense nmos MNSA, MNSB             X121, X198, source to the diode     1 / 0.15 um     1 / 0.15 um
diode of pair A, pair B           added, gate and drain together      none            2 / 0.15 um
stack of both phase gates         X22, X193, X188, X95, X181, X172    2 / 0.15 um     6 / 0.15 um
output pmos MPPHA, MPPHB          X92, X127, X21, X180                8 / 0.2 um      12 / 0.2 um
output pmos MPPHBB, MPPHAB        X20, X91, X119, X68                 4.8 / 0.2 um    7.2 / 0.2 um
================================  ==================================  ==============  ==============

Each output pmos is extracted as two devices of half the width, and each was widened by half. The output nmos were left alone, so the sampling edges see only the extra gate load on pha_n and phb_n.

Runs
----

The method is that of the first attempt: the edge driver decks that `signoff sim signoff/trackhold.toml edge_driver --corner CORNER -j 1` wrote on d5d34fa, run by `ngspice -b run.sp` with the signoff run's .spiceinit and an edited cells.spice, at method=gear reltol=1e-4, on 2026-12-24.

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             2.6         0             0.197     0.211         1.045         1.047
ss_cold        4.5         0             0.191     0.251         1.489         1.493
ss_hot         7.1         0             0.280     0.2997        1.446         1.454
ff_hot         -6.2        0             0.150     0.161         0.837         0.831
ff_hot_1v62    0.8         0             0.229     0.245         1.113         1.113
=============  ==========  ============  ========  ============  ============  ============

The decks at ss, 85 C and ff, 85 C were rerun at reltol=1e-5. The gap moved by less than 1 ps (gap_max 0.29985 ns and 0.161 ns, gap 0.280 ns and 0.151 ns), skew by 0.1 ps.

Result
------

gap_max is met at every corner, at ss, 85 C by 0.3 ps, but the smallest gap falls below 0.2 ns at ff, 85 C (0.150 ns), ss, -40 C (0.191 ns) and tt (0.197 ns), so driver_gap is broken at three corners. The ratio of the largest gap over the corners to the smallest is 2.0, and a 0.2 ns to 0.3 ns window needs 1.5. At ss, -40 C the gap spreads over 60 ps between the edges the bench measures, where the other corners spread by 11 ps to 20 ps. Skew, overlap and delay at ff, 85 C (0.831 ns) still meet their rows.
