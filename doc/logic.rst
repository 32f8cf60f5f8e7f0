Wake-up controller benches
==========================

wake_ctrl is checked by two benches that the command bench ``logic`` runs together
(``python3 -m measure.logic``). The first is a self-checking Verilator bench of the controller around the
real-number model of the whole circuit (logic/wake_bench.sv), and the second is a reset test of the
controller alone in Icarus Verilog (logic/reset_test.sv). Both read rtl/wake_ctrl.sv as it is, since
``iverilog -g2012`` and Verilator read it without the synthesised netlist. Neither takes a corner, so both
rows are judged at tt.

Logic bench
-----------

The bench runs CLK at 20 MHz with 50 % duty, rising first at 25 ns, and feeds the model 0.3 V of
differential DC at 0.4 V common mode. EN is raised and lowered at 18 phases of the clock period, from
10 ps to 1 ns on either side of both clock edges and spread over the rest of the period. Each phase starts
one long pulse of 30 rising edges, which is long enough for READY and the model's output to settle, and ten
short pulses that see 0 to 9 rising edges, so that EN falls before DRIVE_EN, before the clamp is released,
before READY, just after READY rises and later. The low time between pulses is 0.11 ns to about five periods.

The bench keeps its own count of the rising CLK edges after EN rose and compares every output with the value
that count gives, 1 ps after every CLK edge and every EN edge.

=========  ==================================================================
output     expected while EN is high
=========  ==================================================================
BIAS_EN    equal to EN at all times
DRIVE_EN   high from the first falling edge after the third rising edge
CLAMP      high until the fifth rising edge
READY      high from the seventh rising edge
=========  ==================================================================

Every output must be at its reset value 1 ps after EN falls, wherever EN falls in the period. DRIVE_EN must
never change while CLK is high unless EN is low. The differential output is sampled 0.5 ns before every
clock edge, as in the wake bench. In each long pulse the settled value is the mean of the last eight samples,
and every sample after READY rises must lie within 1 mV of it. The settled value must also be more than
10 mV from zero, so that a model whose output never leaves the clamp cannot pass.

Each failed comparison prints one line starting ``failure at`` with its time and what was wrong, and the
bench prints ``failures = N``. It also prints the number of EN pulses and the smallest time, over the long
pulses, from the sample at which the output settled to the first sample after READY
(``model_ready_margin_ns``, negative when READY comes too soon).

Reset test
----------

The reset test starts with CLK and EN unknown. EN goes low at 3 ns while CLK stays unknown for another
40 ns, and CLK is made unknown again for about 200 ns in two later times that EN is low. In between, EN is raised
past READY twice and lowered in the high and the low half of the clock, once after 20 ps low, and given one
3 ns pulse. From 1 ps after EN first goes low, every output is checked 1 ps after each of its changes and
every nanosecond. Each unknown value found prints one line starting ``unknown at``, and the test prints
``unknowns = N``. The 1 ps wait keeps the values within one time step of the zero-delay flops out of the
count.

Runner
------

``python3 -m measure.logic`` builds the bench with ``verilator --binary --timing`` and one build job, runs
it, then compiles the reset test with ``iverilog -g2012`` and runs it with ``vvp``. It fails when a tool is
missing, a source does not compile, a simulation exits non-zero, a count line is missing or unreadable, or
the count differs from the number of lines that it counts. ``--rtl`` and ``--model`` name other sources,
which the tests use for a stand-in model (tests/cases/trackhold_stub.sv) and faulted copies of the
controller.

The planted fault tests/faults/drive_en_rising_edge.patch clocks the DRIVE_EN flop on the rising edge and
must fail logic_bench.

Results
-------

On 2026-12-25 ``signoff sim`` of the logic bench on the design with the model's tt defaults gave the
following figures, in 12 s of CPU time. A fault run of signoff on the planted fault alone took 25 s.

==================================  ==========  =========================
figure                              design      DRIVE_EN on rising edge
==================================  ==========  =========================
failures                            0           261
unknowns                            0           0
EN pulses                           198         198
model_ready_margin_ns               100         100
==================================  ==========  =========================

The transistor wake bench at tt agrees with the counts above. With EN 5 ns before a rising edge and 1 ns
after one, READY rose 0.2 ns after the seventh rising edge and CLAMP fell on the fifth, and the output
settled 75.7 ns before the first sample after READY, against 100 ns in the model.
