Body forward bias: held third harmonic at ss, -40 C
====================================================

Change
------
None drawn. The switch bench's ``signoff sim`` deck at ss, -40 C, 1.62 V on the extracted core of 0afb52d was rerun by ngspice by hand, with the run's cells.spice edited inside ``.subckt core``, to see whether the body capacitor or the larger cancellation capacitors move the held third harmonic, and measured with ``python3 -m measure.switch`` by hand, 2026-12-24.

Runs
----
======================================================  ===================  ===================
netlist                                                 held_hd3_dbc (dBc)   held_image_dbc (dBc)
======================================================  ===================  ===================
as drawn, run by hand                                   -74.0                -73.2
as drawn, ``signoff sim``                               -70.8                -69.7
body capacitors removed, cancellation 3.1 um            -75.0                -74.4
body capacitors 4.4 um, cancellation back to 2.3 um     -73.0                -71.0
body capacitors 3.6 um, cancellation 3.1 um             -74.4                -73.8
======================================================  ===================  ===================

The body bench's deck at ff, 85 C on the same core with the body capacitors at 3.6 um square gave 0.288 V, 12 mV inside the row.

Result
------
The same deck gives -74.0 dBc by hand and -70.8 dBc through ``signoff sim``, and its lift_mv differs as well (-8.0 mV against 1.5 mV), so the two ways of running it differ in something not yet found, and a difference of a few dB between these netlists is not a finding. The held third harmonic at ss, -40 C is not a trusted figure until that is understood and a reltol=1e-5 run agrees. The drawn 4.4 um body capacitor is kept.

Since
-----
The switch bench's deck at ss, -40 C was later rerun by ngspice at reltol=1e-5 in a copy of a ``signoff sim`` run folder with its .spiceinit: -76.39 dBc as drawn and -76.40 dBc with 3.6 um body capacitors, so the spread above was the tolerance's (design failures, Transient tolerance).
