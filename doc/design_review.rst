Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirement and the plan. The table keeps each fault they could show with a failing case, its severity, the fix taken into the plan and the bench, test or run that covers it. A second reading of the plan added D1 and D2, the review of the held common-mode revision added C1 to C4 and H1 to H5, the review of the drawn core added E1 to E11, the review of the finished specification added F1 to F8 and G1 to G4, and a reading of the datasheet added I1. F1, G1, G2 and G3 concern the second edge driver. One was built, drawn and taken back, because with the clock stopped it does not hold its state (design failures, Second edge driver taken back), so they stand on the pending list.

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
     - mux bench (mux_hd3 row, met at every corner at the lifted common mode)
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
     - mux schematic; image bench at ss_cold with 20 seeds (image row); test_gain_and_skew_of_each_sign, test_equation_terms
   * - R9
     - The offset difference between the two mux pairs makes an fs/2 tone that no row sees, because the sfdr rows run without mismatch.
     - Budget gap
     - The image bench records each seed's fs/2 tone, and the datasheet states it.
     - image bench prints fs2_dbc per seed; test_offset_difference_at_half_the_sample_rate
   * - R10
     - Mux tail and load noise dominate, about four times the kT/C figure.
     - Breaks the noise budget of the stretch row
     - Noise budget restated at 0.3 mV rms input-referred.
     - noise bench (an estimate, the stretch noise row); test_hold_and_loads_give_kt_over_c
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
     - core is listed with its layout in signoff/trackhold.toml, so the sfdr, feedthrough, image and every other bench that uses it simulate its extracted netlist and fail without it; signoff/core.toml judges it alone (DRC, LVS, core_skew, core_offset_difference)
   * - D2
     - ready_margin_ns measured from the first sample after READY passes a READY that rises up to half a period before the output has settled.
     - wake_ready passes a broken circuit
     - ready_margin_ns is the time of READY at 50 % minus the read time of the settled sample, and the smaller of the two runs is reported.
     - wake post; test_ready_after_settling_in_both, test_early_settles_last_late_readies_first
   * - C1
     - The mux input device nearest triode set the third harmonic: its saturation margin at the worst peak was 0.41 V to 0.09 V from ss, -40 C to ff, 85 C, and mux HD3 followed it (-70.7 dBc to -52.5 dBc).
     - Breaks sfdr and sfdr_typical
     - Path gain about 0.41, a common-mode lift of the held nodes set by a replica of the tail drop and of an input device at its peak density, tails of 320 um, 40 um drain switches.
     - headroom bench (tail_vsd_v, held_cm_min_v, held_cm_max_v, margin_v); mux bench at the lifted common mode and at 1.1 times full scale (mux_hd3 at every corner, hd3_over_dbc)
   * - C2
     - The headroom bench drove ideal static held inputs, so it missed the kick and the lift, and the feedthrough bench read only the held node.
     - A bench that measures the wrong thing
     - Headroom runs the whole circuit and reads 0.5 ns before each edge. Feedthrough reads the held node and the output.
     - headroom bench (tail_headroom row); feedthrough bench; test_worst_of_both_pairs_and_polarities, test_worse_of_held_node_and_output
   * - C3
     - A track time-constant budget of 0.4 ns capped the hold capacitor near 1 pF, although the product of on-resistance and capacitance sets the switch distortion.
     - A budget that blocks the fix
     - The budget is gone. The hold capacitor stays at 1.1 pF with the 24 um switch, because 28 um and 32 um switches lost more at ss, -40 C than they gained at ff, 85 C, 1.62 V, where the held node misses its row by 0.2 dB.
     - switch deck, run by the model bench (switch_held_hd3 at every corner); ron bench (ron_ohm_025, ron_ohm_055, switch_ron_ratio)
   * - C4
     - The first circuit's sfdr bench gave 44.3 dB at ff, 85 C, 1.62 V, outside the four locked corners, and the image rose to -57 dBc at sf and at ss, 1.98 V, -40 C.
     - Breaks sfdr at a corner that was not run
     - A fifth locked corner, ff_hot_1v62. The lift grows as the lvt threshold falls. The skew is held to 8 ps at the crossings too.
     - sfdr at ff_hot_1v62 in every sign-off run; make crossings outside it, recorded in doc/crossings.rst
   * - H1
     - The budget gave nothing to the kick, and the first whole circuit was 4.7 dB to 8.2 dB worse than its mux bench.
     - Breaks sfdr at the hot corners
     - Whole-path budget of -64.5 dBc. The idle pair keeps a trickle through its tail and sends it to VSS, so its sources and channels stay near their operating point.
     - sfdr bench (held_hd3_dbc); switch deck, clocked with the lift and the real mux and run by the model bench (switch_held_hd3)
   * - H2
     - A MOS-capacitor lift has a charge that depends on the held voltage, which attenuates the held signal and bends near threshold at ss, -40 C.
     - Breaks sfdr at ss and the noise budget
     - The hold capacitors' own bottom plates are the lift capacitors, stepped by a follower from the replica level. No MOS capacitor is on the held node.
     - switch deck, run by the model bench (held_hd3_dbc at every corner); lift_mv and held_gain by `python3 -m measure.switch` on its record; headroom at ss_cold; the image decks run the whole sampled path
   * - H3
     - At a path gain near 0.42 the output node alone gives 0.29 mV at the input, and the total is about 0.5 mV against a 0.3 mV budget.
     - Breaks the noise budget, and the estimate reads low
     - A 1.2 pF cap_mim_m3_1 at each output. The noise estimate adds the poly resistors' 4kTR by hand and checks it against the models' own resistor noise.
     - noise bench (a stretch row); test_hold_and_loads_give_kt_over_c, test_silent_resistors_are_added_once
   * - H4
     - Tails twice as wide push 0.7 pC to 0.96 pC into VBP at each select edge, and 1 mV to 2 mV remain 5.5 ns before the edge.
     - Breaks the VBP budget
     - A 160 uA VBP diode grown with the tail area, and the idle tail's gate on VBPT, a trickle level, so that the gate swings by about 0.25 V.
     - mux bench (mux_vbp_settling at every corner)
   * - H5
     - Feedthrough read at the output alone can pass a circuit whose held node fails, because the idle pair's path can cancel part of it.
     - The feedthrough row could pass on a changed definition
     - feedthrough_db is the worse of the held-node ratio and the output ratio, with the path gain from the same deck.
     - feedthrough bench (held_db, out_db, feedthrough_db); test_worse_of_held_node_and_output, test_output_is_referred_through_the_path_gain
   * - E1
     - At ngspice's default tolerance the held nodes of the sfdr bench carried 0.22 % less signal on pair B than on pair A at tt (image -59.4 dBc), an error of the simulator where the floating held nodes close.
     - Every whole-circuit figure and every decision taken on one
     - method=gear reltol=1e-4 in [spice] of every configuration, the crossings and the layout match included; the command benches take it from the header. The decisions taken on whole-circuit figures at the default were tried again (design failures, Transient tolerance). The switch bench runs at reltol=1e-5 in its own control block, since at 1e-4 its held third harmonic at ss_cold wandered by 4 dB.
     - every bench; the convergence record in the design failures (Transient tolerance)
   * - E2
     - HAN and HBN coupled to the other pair's lift line (1.68 fF and 2.25 fF, and 1.37 fF and 1.75 fF from the P nodes), so the lift removal of one pair stepped the other pair's held differential and made an fs/2 tone of -60.3 dBc at ff_hot.
     - Breaks sfdr at ff_hot
     - Grounded metal3 shields on both sides of the plate tracks between the array rows, and the lift trunks outside both plate trunks; each held node now sees under 0.05 fF of the other pair's lift line.
     - core bench (offset_a_mv, offset_b_mv, offset_difference_mv) with the row core_offset_difference at tt, ss_cold and ff_hot_1v62; test_offset_of_each_pair, test_no_offset_without_one; sfdr at ff_hot
   * - E3
     - The crossings record was made on the schematic at the default tolerance.
     - The crossings are not closed
     - make crossings again on the extracted core at reltol=1e-4.
     - doc/crossings.rst, with the date and the commit of the run
   * - E4
     - While CLAMP is high the differential output carried 8.4 mV to 11.2 mV with 0.3 V at the input, because the mux ran before the clamp let go.
     - Misses a function of the specification
     - The clamp is a 400 um nfet_01v8_lvt switch of about 4 ohm on a kit inverter of its own, which holds the outputs within 1 mV of each other against the running mux and its select-edge pulses, at the common mode that the mux gives in operation (design failures, Output clamp against the running mux).
     - wake bench (clamp_mv, clamp_cm_v) with the row wake_clamp at every corner; test_wake.py (the clamp window, both orders of the two runs, CLAMP never high, a missing column)
   * - E5
     - The mux bench set the held common mode from a core with its clock stopped, 16 mV to 32 mV above what the whole circuit holds at the read.
     - A bench that measures the wrong operating point
     - The mux bench is a command that first runs the clocked core with the bias and the mux at full scale near Nyquist, reads the held common mode of the pair being read 0.5 ns before each edge, and then drives the ideal held inputs there and 30 mV either side; hd3_dbc and hd3_over_dbc are the worst of the three.
     - mux bench (mux_hd3 at every corner, held_cm_v, hd3_low_dbc, hd3_mid_dbc, hd3_high_dbc); test_held_common_mode_of_the_pair_being_read, test_worst_of_the_three_levels
   * - E6
     - Each output sample keeps part of the one before (0.18 % at tt, 0.66 % at ss_cold), the same for both pairs, which a scanning converter carries into its next channel.
     - Risk to the user
     - The sfdr bench prints it for each pair; the README states it.
     - sfdr bench (memory_a_pct, memory_b_pct, memory_pct at every corner); test_memory_of_each_pair in both orders, test_memory_keeps_its_sign, test_settled_output_has_no_memory
   * - E7
     - The two pairs' output offsets differ by up to about 7 mV over the 20 seeds at ss_cold, an fs/2 tone up to -23.2 dBc that no row judges.
     - Risk to the user until the trim exists
     - The README states the range of the fs/2 tone and of the offsets that the trim must cover.
     - image bench (fs2_dbc, offset_a_mv, offset_b_mv over the 20 seeds)
   * - E8
     - No deck saved the floating bodies, and an input that falls in hold with the lift pushing the body up could forward-bias the body's input-side junction.
     - Risk of hold leakage and distortion at ff_hot
     - A deck of its own saves the four bodies, now through core's body ports. See the design failures (Floating body in hold).
     - body bench (body_forward_v, body_input_v, body_held_v) with the row body_forward at every corner; test_known_bump, test_worst_of_the_switches in both orders, test_tracking_is_left_out
   * - E9
     - Dual-edge sampling turns the clock's duty-cycle error into sampling skew one for one, 500 ps for 1 % at 20 MHz.
     - Risk to the user, outside the bench's ideal clock
     - The datasheet states the duty-cycle tolerance, asks for equal rise and fall times and names a duty-cycle corrector as the source.
     - datasheet (Clock, pin CLK)
   * - E10
     - The out_of_reach entries of driver_gap_max were text, which signoff reads as file names, and described an earlier driver.
     - A recorded miss that cannot stand at a release
     - Each out_of_reach entry names a record file of one attempt on the present design, with its figures.
     - signoff run shows the row as unmet and recorded; doc/attempts/
   * - E11
     - At reltol=1e-4 the image bench's 20 seeds at ss_cold gave a random sampling skew sigma of 24 ps and a worst image of -51.4 dBc.
     - The image row holds with no margin
     - The sampling edge was followed stage by stage over the 20 seeds: the split carries 69 % of the variance and the receiver 15 %. Three sizings of the split for matching (doc/attempts/image-skew-1.rst to -3.rst) halved the sigma to about 13 ps but none held the mean skew within 8 ps at the five corners, so the drawn driver is unchanged. The image row held by 1.4 dB on the core of that search, and by 0.1 dB (-50.11 dBc at seed 19, 50.5 ps of skew) in the `.ci/run` of cde03c4, whose body capacitors and mux loads draw the seeds' mismatch anew (design failures, Random skew by stage).
     - image bench, 20 seeds at ss_cold; doc/attempts/image-skew-1.rst to -3.rst
   * - F2
     - reltol=1e-4 is not converged for the whole circuit: the sfdr deck at tt gave 73.2 dB at reltol=1e-4 and 76.6 dB at reltol=1e-5, and model_error_db compared two figures at reltol=1e-4.
     - The sfdr rows and the model's agreement judged on unconverged figures
     - The sfdr bench, the model's whole-circuit deck and the image deck set reltol=1e-5 in their own control blocks. reltol=1e-6 moves the sfdr bench at tt by 0.24 dB; the other whole-circuit benches move by less than a tenth of their margin and stay at reltol=1e-4.
     - sfdr bench (sfdr_typical, sfdr, sfdr_stretch); convergence record at the five corners (design failures, Converged whole-circuit figures)
   * - F3
     - The model's agreement held by construction where the image sets the SFDR, and at ff_hot_1v62, where the third harmonic sets it, the model read 75.33 dB against 72.04 dB.
     - The model's own prediction untested
     - The model carries the held node's third-order terms, in phase and as a sampling instant that moves with the square of the input, fitted at each corner from the switch bench's deck, beside the mux curve. Its error is a goal of its own at each corner.
     - model bench at the five corners (held_cube_per_v2, held_lag_ps_per_v2, held_hd3_dbc, own_held_hd3_dbc); goals model_error_ss_cold_db, model_error_ss_hot_db, model_error_ff_hot_db and model_error_ff_hot_1v62_db (3 dB at most) beside model_error_db at tt; test_model.py (known held terms recovered from a record and from the model's own held node)
   * - F4
     - At reltol=1e-5 the image bench's worst seed of cd9e196 read -49.9997 dBc, and the image deck has no wake-up controller on CLK, whose flops moved the pairs' gain difference by 0.04 % in the model's deck.
     - The image row not met on the converged figure, and a load missing from its deck
     - The image deck runs at reltol=1e-5. Each change of the netlist draws the seeds anew: -52.25 dBc at worst with the well junctions as a cell of their own, -48.13 dBc with them in the top level, so the row stands on the pending list until the second edge driver. CLK's real load in the image deck is not built yet and stands there too.
     - image bench, 20 seeds at ss_cold (image row, pending); the three worst seeds at both tolerances (design failures, Converged whole-circuit figures and Image seeds drawn anew)
   * - F5
     - The body bench's hold window ran from one clock edge to the next and missed the end of the hold, where the lift is released and the dummy turns off.
     - A guard row that cannot see its failure
     - The bench saves the switch gates and judges each body from its gate's fall to its next rise.
     - body bench (body_forward at every corner); test_end_of_hold_after_the_clock_edge, test_before_the_gate_falls_is_left_out, test_missing_gate_fails
   * - F6
     - Magic extracts each well's junction to the deep n-well as a fixed 13 fF, against 33 fF to 49 fF from the kit's card for the drawn well, and the cancellation capacitors were sized on the 13 fF.
     - Margins of body_forward and feedthrough not known
     - The kit's junction took 68 % to 74 % of the feedthrough row's margin in scratch runs, so every bench carries it: core has body ports, the top level's well_junctions carry the card from each body to VDD beside the wire estimates, and the simulated extraction leaves Magic's fixed capacitance out. The cancellation capacitors went from 3.1 um to 2.95 um square.
     - scratch runs of the body, feedthrough and switch decks at ff_hot and ss_cold with and without the junction (design failures, Well junction in every bench); every bench; test_well_caps.py
   * - F7
     - The datasheet's key SFDR figure was without mismatch, while the same run's seeds give an untrimmed fs/2 tone of -53.9 dBc to -21.1 dBc.
     - Misleads a converter designer
     - The key figure says "without mismatch" and its row gives the fs/2 tone over the 20 seeds.
     - datasheet table, written by doc/datasheet.py from the run; test_datasheet.py
   * - F8
     - The README and the datasheet repeated each other and disagreed, the design failures repeated a paragraph and kept overturned entries unmarked, few comments were bare labels, and the bench mirror and the wire estimates were typed in several files.
     - Slows every reader and every change
     - README with the IP, its block diagram, one results table and its use; pins, timing and curves in the datasheet; overturned design failures say so in their first sentence; comments as labels; the mirror in benches/fixture.spice and the wire estimates in the top level, which every deck and command deck includes.
     - reading; test_power.py (the power deck's blocks against the top level)
   * - G4
     - With the sfdr deck converged and the model's path deck at reltol=1e-4, the model's agreement would read 4.3 dB against the locked 3 dB.
     - Breaks model_error_db as the plan words it
     - The model's path deck runs at reltol=1e-5, as the sfdr deck does.
     - model bench at tt against the sfdr bench at tt, both at reltol=1e-5 (model_error_db)
   * - I1
     - The datasheet offered a divide-by-two for CLK, and omitted equal clock edges, EN low at power-up and 58.6 dB SFDR at ss, 1.98 V, -40 C.
     - Misleads a converter designer
     - The datasheet states each.
     - datasheet; test_key_sfdr_is_without_mismatch_with_the_fs2_tone, test_crossing_is_the_lowest_sfdr_outside_sf_and_fs_in_either_order
