Body forward bias: cancellation capacitors for the body capacitor
==================================================================

Change
------
With a 4.4 um square body capacitor on each switch, the body carries more of the input to the held side through its hold-side junctions, and the feedthrough cancellation capacitors, 2.3 um square, no longer match the off switch's coupling. The cancellation capacitors were resized in the same kind of edited extracted netlist as the first attempt: the ``signoff sim`` deck of the feedthrough bench at ss, -40 C, 1.62 V on the core before the body capacitor, with the body capacitors added inside ``.subckt core`` of the run's cells.spice and the four cancellation capacitors' W and L changed, rerun by ngspice and measured with ``python3 -m measure.feedthrough`` by hand.

Runs
----
``signoff sim signoff/trackhold.toml feedthrough --corner ss_cold -j 1`` on 565aac0 for the deck (-54.5 dB as drawn), then the edited reruns, all on 2026-12-24.

=========================  =====================  ===========  ==========
cancellation capacitor     feedthrough_db (dB)    held_db      out_db
=========================  =====================  ===========  ==========
2.9 um square              -52.7                  -52.7        -53.1
3.2 um square              -58.4                  -58.4        -60.4
3.5 um square              -46.0                  -46.0        -47.4
=========================  =====================  ===========  ==========

Result
------
A parabola through the three held residuals, taken as powers, puts the best size at about 3.1 um square (9.6 um^2) at ss, -40 C. Each um^2 of cancellation area away from the best moves the residual by about 0.2 % of the input, so the row at -45 dB leaves about 3 um^2 either side. 3.1 um square was drawn.
