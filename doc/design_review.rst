Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirement and the plan. The table keeps each fault they could show with a failing case, its severity, the fix taken into the plan and the bench, test or run that covers it. A second reading of the plan added D1 and D2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The spectrum kept samples from before READY, and one clamped sample in an unwindowed 128-point record puts about -36 dBc in every bin. The power average had the same gap.
     - Breaks sfdr, sfdr_typical and the model agreement
     - EN starts low and rises at 20 ns. The sfdr record drops 16 samples and runs 3.6 us, and power is averaged after 400 ns. Each post script fails when READY is not high before its first kept sample.
     - sfdr and power benches; test_record_before_ready_fails, test_ready_dropping_fails and test_power_window_before_ready_fails
   * - R2
     - A feedthrough deck that holds CLK low from the start never lets the synchroniser see an edge, so pair A never samples.
     - Breaks feedthrough with a good circuit
     - The clock runs eight whole periods, past READY, and then stays low. The post script fails unless pair A tracked the input before the hold window.
     - feedthrough bench; test_untracked_pair_fails and test_hold_before_ready_fails
   * - R3
     - Complementary phases overlap by 15 ps to 27 ps, so the pair that starts tracking dumps its stale sample into the source while the other is closing.
     - Breaks the sfdr rows
     - Only the rising edges of the switch and dummy gates are delayed, until the opposite gate is below 0.3 V.
     - edge_driver bench (driver_overlap, driver_gap and driver_gap_max rows at every corner); sfdr
   * - R4
     - With gm R_L fixed by the output common mode, mux HD3 is about 5.5e-3 g^3 Vov, -67.5 dBc at a path gain of 0.8.
     - Breaks a budget
     - Path gain 0.5 to 0.6 and Vov 0.15 V or less.
     - mux bench (mux_hd3 row; missed, on the pending list)
   * - R5
     - The aperture is the driver delay less the track lag, so a fast driver makes it slightly negative, and a row with a minimum of 0 fails a good circuit.
     - Risk to the aperture rows
     - Rows hold the aperture between -2.5 ns and 2.5 ns, and the driver delay is kept at 0.45 ns or more at ff_hot.
     - sfdr bench at every corner; test_aperture_sign (delays of each sign), test_tracking_output_is_a_half_period_late; edge_driver bench (driver_delay_a and driver_delay_b at ff_hot)
   * - R6
     - The tail gates push 0.35 pC to 0.48 pC into VBP at each select edge, and a larger decoupling capacitor settles more slowly with a 100 uA diode.
     - Breaks the VBP budget
     - At most 3 pF of VBP decoupling beyond the tail gates.
     - mux bench (mux_vbp_settling row at every corner)
   * - R7
     - The sleep figure read a bench supply that also fed the bias mirror's reference branch, so a leak-free circuit read about 10 uA.
     - Breaks sleep_current with a good circuit
     - The bias mirror has a supply of its own, and the figures are the VDD pin current plus the IBIAS pin current.
     - sleep and power benches, whose post scripts print each pin's current; test_power_includes_the_bias_pin and test_sleep_pins
   * - R8
     - Degeneration resistors 1.41 um wide give 0.6 % sigma of path gain difference, about -44 dBc worst image over 20 seeds.
     - Breaks the image row
     - Each degeneration resistor is about 9 um wide and 1000 um^2.
     - mux schematic; image bench at ss_cold with 20 seeds, not built yet and listed as pending
   * - R9
     - The offset difference between the two mux pairs makes an fs/2 tone that no row sees, because the sfdr rows run without mismatch.
     - Budget gap
     - The image bench records each seed's fs/2 tone, and the datasheet states it.
     - image bench, not built yet and listed as pending
   * - R10
     - Mux tail and load noise dominate, about four times the kT/C figure.
     - Breaks the noise budget of the stretch row
     - Noise budget restated at 0.3 mV rms input-referred.
     - noise bench, not built yet and listed as pending
   * - R11
     - A deselected pair's floating sources discharge through its input devices into the shared loads, about 0.38 uA at the read instant at ff_hot, steered by the live input.
     - Breaks sfdr at ff_hot
     - The deselected pair is kept out of the loads.
     - mux bench (mux_idle_pair row at every corner)
   * - R12
     - A wake bench with one EN phase, landing inside the synchroniser's recovery time, passes a design that settles late.
     - Risk; wake_ready passes a broken circuit
     - The wake bench runs twice, EN 5 ns before a rising edge and 1 ns after one.
     - wake bench; test_early_settles_last_late_readies_first and test_late_settles_last_early_readies_first
   * - R13
     - The CPU estimate left out the logic transistors in every bench.
     - Budget
     - Estimate redone at about 85 CPU minutes.
     - CI time recorded in the README
   * - D1
     - The plan keeps the drawn core out of the sign-off configuration, so a skew between the drawn phase wires to A and B (30 ps gives -55 dBc of image) would pass on schematic benches.
     - Breaks the extracted SFDR row once core is drawn
     - When core is drawn it is listed as the drawn block in place of its leaf cells, and sfdr, feedthrough and image take its extracted netlist and fail without it.
     - Not built yet: the drawn core is on the pending list with this rule
   * - D2
     - ready_margin_ns measured from the first sample after READY passes a READY that rises up to half a period before the output has settled.
     - wake_ready passes a broken circuit
     - ready_margin_ns is the time of READY at 50 % minus the read time of the settled sample, and the smaller of the two runs is reported.
     - wake post; test_ready_after_settling_in_both, test_early_settles_last_late_readies_first
