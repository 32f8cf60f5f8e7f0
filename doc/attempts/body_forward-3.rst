Body forward bias: body capacitor drawn
========================================

Change
------
Each switch cell carries a 4.4 um square cap_mim_m3_1 left of the switch, clear of the hold-side strap, with its bottom plate on the body (through the body transistor's guard ring) and its top plate on the input strap. The four feedthrough cancellation capacitors grew from 2.3 um to 3.1 um square, after the second attempt. The body still floats in hold: nothing but the body transistor ties it while tracking. Extracted, each body sees the capacitor and 3.2 fF of wiring to its input (0.8 fF before).

Runs
----
All on the extracted core of 0afb52d, 2026-12-24: ``signoff run signoff/core.toml --only drc,lvs`` passed, and ``signoff sim signoff/trackhold.toml BENCH --corner CORNERS -j 1`` (``-j 2`` for the first two feedthrough corners) gave:

=============  ==================  ===================
corner         body_forward_v (V)  feedthrough_db (dB)
=============  ==================  ===================
tt             0.183               -79.7
ss_cold        0.098               -70.5
ss_hot         0.151               -66.7
ff_hot         0.259               -85.4
ff_hot_1v62    0.207               -63.2
=============  ==================  ===================

Before the change the body bench gave 0.409 V at ff, 85 C and the feedthrough bench -54.5 dB at ss, -40 C and -64.0 dB at ff, 85 C. ``signoff sim signoff/core.toml core --corner tt`` gave a skew of 2.8 ps and an offset difference of -0.009 mV.

The switch bench on the same core:

=============  ===================  =========  ===================
corner         held_hd3_dbc (dBc)   ron_ratio  held_image_dbc (dBc)
=============  ===================  =========  ===================
ss_cold        -70.8                1.608      -69.7
ss_hot         -75.9                1.541      -67.2
ff_hot_1v62    -79.4                1.456      -75.8
=============  ===================  =========  ===================

The same bench at ss, -40 C on 565aac0, before the change, gave -72.4 dBc and a ratio of 1.608.

Result
------
body_forward is met at every corner with 41 mV to spare at ff, 85 C, the feedthrough row with 18 dB to spare, and switch_ron_ratio at ss, 85 C (1.541 against 1.55). switch_held_hd3 was already missed at ss, -40 C and stays on the pending list; the change moves it by 1.5 dB, from -72.4 dBc to -70.8 dBc.
