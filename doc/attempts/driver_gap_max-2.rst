driver_gap_max, attempt 2: sense nmos over a diode-connected nfet
=================================================================

Change
------

On top of run 1a of the first attempt (sense pmos 3 um, stack 4 um), the source of each sense nmos was moved from VSS to a new node held up by a diode-connected nfet_01v8 of L 0.15 um, so that the sense releases low_a or low_b while the opposite switch gate is still near two thresholds. The threshold is highest at the slow corners, so the sense starts earlier there, and the gap should spread less between them and ff, 85 C. It ran on an edited copy of the extracted core netlist of d5d34fa and was not drawn.

===========================  ==================================  =============  =============
device                       extracted, edited                   run 2a         run 2b
===========================  ==================================  =============  =============
sense nmos MNSA, MNSB        X121, X198, source to the diode     1 / 0.15 um    1 / 0.15 um
diode of pair A, pair B      added, gate and drain together      1 / 0.15 um    3 / 0.15 um
sense pmos MPSA, MPSB        X122, X196                          3 / 0.2 um     3 / 0.2 um
stack of both phase gates    X22, X193, X188, X95, X181, X172    4 / 0.15 um    4 / 0.15 um
===========================  ==================================  =============  =============

Runs
----

The method is that of the first attempt: the edge driver decks that `signoff sim signoff/trackhold.toml edge_driver --corner CORNER -j 1` wrote on d5d34fa, run by `ngspice -b run.sp` with the signoff run's .spiceinit and an edited cells.spice, at method=gear reltol=1e-4, on 2026-12-24.

Run 2a, 1 um diode:

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             2.6         0             0.251     0.273         1.014         1.017
ss_cold        5.6         65.8          -0.089    0.269         1.445         1.450
ss_hot         7.2         0             0.350     0.382         1.405         1.412
ff_hot         -6.0        0             0.188     0.203         0.813         0.807
ff_hot_1v62    0.9         0             0.280     0.303         1.080         1.081
=============  ==========  ============  ========  ============  ============  ============

Run 2b, 3 um diode:

=============  ==========  ============  ========  ============  ============  ============
corner         skew (ps)   overlap (ps)  gap (ns)  gap_max (ns)  delay A (ns)  delay B (ns)
=============  ==========  ============  ========  ============  ============  ============
tt             2.6         0             0.260     0.282         1.014         1.017
ss_cold        4.6         0             0.368     0.401         1.445         1.449
ss_hot         7.2         0             0.371     0.402         1.405         1.412
ff_hot         -6.0        0             0.196     0.210         0.813         0.807
ff_hot_1v62    0.9         0             0.293     0.316         1.080         1.081
=============  ==========  ============  ========  ============  ============  ============

The run 2b deck at ss, 85 C and ff, 85 C was rerun with the sense and gate nodes saved. After the closing gate passes 0.3 V, low_b crosses mid-supply 55 ps later at ff, 85 C and 84 ps later at ss, 85 C, pha_n 140 ps and 251 ps later, and PHA passes 0.3 V 196 ps and 371 ps later.

Result
------

The diode takes the spread between ss, -40 C and ff, 85 C from 2.3 to 1.9, and with a 3 um diode ss, -40 C and ss, 85 C end up alike (0.401 ns and 0.402 ns). The 1 um diode raises the trip at ss, -40 C so far that one switch gate rises above 0.3 V while the other is still above 0.6 V, 65.8 ps of overlap, while ss, 85 C gains only 0.02 ns. The threshold moves mostly with temperature, whereas what is left of the spread lies between ss and ff at 85 C, and there the sense is already the short part. The NAND stack and the output stage after it take 141 ps at ff, 85 C and 287 ps at ss, 85 C, a ratio of 2.0 that the sense does not reach. Neither run meets gap_max at the slow corners, and the 1 um diode breaks driver_overlap and driver_gap.
