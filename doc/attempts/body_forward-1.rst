Body forward bias: size of a body capacitor to the input
=========================================================

Change
------
A capacitor from each floating switch body to its own input, so that the body follows the input in hold and the lift cannot push it forward of a falling input. These runs were made on an edited extracted netlist, not on a drawn circuit: the ``signoff sim`` deck of the body bench at ff, 85 C, 1.98 V on the core as drawn before the body capacitor, with a sky130_fd_pr__cap_mim_m3_1 from each body net to its input added inside ``.subckt core`` of the run's cells.spice, rerun by ngspice and measured with ``python3 -m measure.body`` by hand. The cancellation capacitors were left at 2.3 um square.

Runs
----
``signoff sim signoff/trackhold.toml body --corner ff_hot -j 1`` on 565aac0 for the deck, then the edited reruns, all on 2026-12-24. The cap_low corner of ff gives about 1.78 fF/um^2.

==================================  ==================  ================  ===============
body capacitor                      body_forward_v (V)  body_input_v (V)  body_held_v (V)
==================================  ==================  ================  ===============
none                                0.409               0.409             0.001
4.0 um square (about 28 fF at ff)   0.285               0.285             0.032
4.6 um square (about 38 fF at ff)   0.259               0.259             0.048
==================================  ==================  ================  ===============

Result
------
4.0 um square meets the row at ff, 85 C with 15 mV to spare in the netlist, which the drawn wiring and the other corners could take. 4.4 um square (about 34 fF at ff, 39 fF typical) was taken forward, interpolated at about 0.27 V, and its cost in feedthrough is the subject of the next attempt.
