# trackhold datasheet

trackhold is a differential dual-edge track-and-hold for the 10-bit SAR ADC of a SKY130 microcontroller, delivered as a hard macro. It samples at 40 MS/s from a 20 MHz clock, one sample on each clock edge, from 1.62 V to 1.98 V and -40 C to 85 C. Two pairs of dynamic body bias switches (nfet_01v8_lvt in deep n-well, each with a half-width dummy and a body transistor that ties the body to the input while tracking and floats it in hold) take turns onto cap_mim_m3_1 hold capacitors, and a 2:1 PMOS mux passes the pair that is holding to resistive loads. After each sampling instant a lift driver raises the bottom plates of the pair's hold capacitors, so that the selected mux tail keeps its headroom at the input peak. A matched edge driver makes both sampling edges, a bias mirror with power-down feeds the mux tails, and a wake-up controller sequences enable.

## Key figures

The figures are those of the transistor-level circuit, with the core as Magic extracts it (wire capacitance, no wire resistance) and the mux, bias, output clamp and controller from their schematics, unless a row says model. The SFDR is that of a circuit without mismatch. Mismatch adds a tone at fs/2 from the offset difference between the pairs, which the converter's trim must remove. The SFDR at ss, 1.98 V, -40 C, like the figures at sf and fs in the Limitations, comes from the crossings record, on the extracted core at reltol=1e-4, and was not repeated at reltol=1e-5.

<!-- key begin: written by doc/datasheet.py -->
| figure | value | conditions |
|---|---|---|
| sample rate | 40 MS/s | 20 MHz clock, both edges |
| SFDR without mismatch | 76.5 dB typical, 67.5 dB worst of the five sign-off corners (ss_hot), 58.6 dB at ss, 1.98 V, -40 C, with an fs/2 tone before trim of -48.1 to -20.9 dBc over 20 mismatch seeds | 0.6 Vpp differential at 19.0625 MHz, the seeds at ss_cold |
| image at fs/2 - fin before trim | -48.1 dBc worst of 20 mismatch seeds | ss_cold, 19.0625 MHz |
| hold feedthrough | -60.5 dB worst corner | 19.0625 MHz |
| path gain | 0.357 to 0.397 | over the five corners |
| output noise | 153 uV rms (0.409 mV referred to the input), an estimate | tt |
| power | 1.72 mW | 1.8 V, 27 C, 40 MS/s |
| sleep current | 7.22 nA | EN low, CLK low, 1.98 V, ff, 85 C |
| wake-up | output settled 274 ns after EN, READY 75.6 to 75.8 ns later | every corner |
| input capacitance | 2.44 pF per side | slow input, tt |
| model agreement | 77.2 dB against 76.5 dB, 0.683 dB apart | tt, same 128-sample record |

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25, and the SFDR at ss, 1.98 V, -40 C from the crossings record, make crossings on 5f5c0b4 (2026-12-24).
<!-- key end -->

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | differential input, 0.4 V common mode, 0.6 Vpp differential full scale, driven through up to 200 ohm per side |
| OUTP, OUTN | output | held differential output, 0.23 V to 0.36 V common mode over the corners, for a 0.5 pF load per side |
| CLK | input | 20 MHz, 50 % duty within 0.033 %, equal rise and fall times (see Clock), a sample is taken on each edge |
| EN | input | high to run, low to sleep, clears the controller asynchronously. EN must be low while VDD ramps up, because it is the controller's only reset |
| READY | output | high from the seventh rising CLK edge after EN |
| IBIAS | input | 10 uA sourced into the pin |

## Block diagram

```
            +---------------------------------- core ---------------------------------+
 INP --+--->| dbb_switch A+ --+-- hold_caps --+                                        |
 INN --|--->| dbb_switch A- --+   ^ bottom    |                                        |
       +--->| dbb_switch B+ --+   | plates    +--> HAP HAN HBP HBN --------------------+--> mux ---> OUTP
       +--->| dbb_switch B- --+   LIFTA LIFTB                                          |     ^  ^    OUTN
 CLK ------>| edge_driver ---> PHA PHAB PHB PHBB --> lift_driver                       |     |  |
            |              \--> SELA SELAB SELB SELBB -------------------------------------+  |
            +------------------------------------------------------------------- VBP -+     |
 IBIAS ---> bias (power-down) ---> VBP, VBPT -------------------------------------------------+
 EN -----> wake_ctrl ---> BIAS_EN, DRIVE_EN, CLAMP ---> out_clamp (OUTP to OUTN)
                     \--> READY
```

## Timing

Pair A tracks while CLK is high and samples on its falling edge. Pair B tracks while CLK is low and samples on its rising edge. While one pair holds, the mux passes it to the output, so the output carries pair A's sample while CLK is low and pair B's while CLK is high. Each select edge disturbs the output common mode, and the differential output settles back within the half period. The converter should take each sample at the end of its half period. The figures here read it 0.5 ns before the next clock edge, and the output is valid from the time in the table until that read instant.

<!-- timing begin: written by doc/datasheet.py -->
| parameter | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|
| aperture, effective sampling instant after the edge (ns) | 0.683 | 1.05 | 0.977 | 0.530 | 0.771 |
| sampling skew between the pairs (ps) | 2.63 | 4.61 | 7.23 | -6.13 | 0.885 |
| gap between the pairs' switch gates (ns) | 0.838 to 0.874 | 1.47 to 1.52 | 1.20 to 1.25 | 0.572 to 0.597 | 0.856 to 0.893 |
| output within 1 mV of its read value, after the edge (ns) | 20.6 |  |  |  |  |
| output settled after EN (ns) | 274 | 274 | 274 | 274 | 274 |
| READY after the output has settled (ns) | 75.7 | 75.8 | 75.8 | 75.6 | 75.7 |

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25.
<!-- timing end -->

<!-- timing_curve begin: written by doc/datasheet.py -->
Timing at tt with full scale at 19.0625 MHz, from the .ci/run of d918f3c on a clean clone, 2026-12-25. The dashed lines are the read instants, 0.5 ns before each edge, and the shaded spans are where the output is within 1 mV of its read value, from 20.6 ns after the edge:

![timing](datasheet/timing.png)
<!-- timing_curve end -->

After EN rises, the controller powers the bias and the clock receiver at once, clamps OUTP to OUTN, starts the edge driver on a falling CLK edge once a two-flop synchroniser has let EN through, releases the clamp and raises READY on fixed counts of rising edges. EN low clears every output of the controller at once.

## Clock

Both clock edges sample, so any departure of CLK from 50 % duty moves pair B's sampling instant against pair A's one for one. 1 % of duty at 20 MHz is 500 ps of skew. A skew dt between the pairs puts an image at fs/2 - fin of about pi x fin x dt relative to the signal. For an image under -60 dBc at 19.0625 MHz with everything else ideal, dt must stay within 16.7 ps, which is a duty cycle of 50 % +/- 0.033 %. The core's own skew and the pairs' gain difference use part of that. Unequal rise and fall times at CLK move the skew in the same way, so the figures hold only for equal rise and fall times. CLK therefore needs a source whose duty cycle and edge balance at the pin hold that bound, such as a duty-cycle corrector. A divide-by-two of a 40 MHz clock built from the kit's standard cells and a clock buffer holds neither, and with it the SFDR falls below the specification's 60 dB. A clock whose duty cycle drifts shows up as the image, which the path-gain trim that follows does not remove. The benches use an ideal 50 % clock with equal 200 ps rise and fall times.

## Input

Each input sees a static capacitance and, at the start of each track, the sampling capacitance of the pair that starts to track. That pair draws the charge to move its hold capacitors from its previous sample to the present input, so for a slow input the two pairs and the static part add up to the total in the table. Around each sampling instant a burst of common-mode charge is drawn from both sources alike and returns when the other pair's switches close, about 1 ns later. The net charge of a half period at a DC input is the difference that remains.

The input charge bench drives the whole circuit through 200 ohm per side with the input at mid-scale, then steps it to 0.3 V differential in the middle of a half period and back, and ends with full scale at 19.0625 MHz. The charge through each source resistor is integrated over each half period, from one read instant to the next. The charge of the half period with the step less that of the next, over the step, is the static capacitance, and the charge of the next half period over the step is the sampling capacitance. Kicks are the largest excursion of the integrated charge within a half period, positive when drawn from the source. They are split into the common-mode part (the mean of the two sides) and the differential part (half their difference).

<!-- input begin: written by doc/datasheet.py -->
| figure, per side | tt |
|---|---|
| sampling capacitance, drawn by each pair as it starts to track (fF) | 1140 |
| static capacitance (fF) | 149 |
| total for a slow input, both pairs and the static part (fF) | 2440 |
| common-mode kick at each sampling instant, mid-scale (fC) | 39.2 |
| common-mode kick at each sampling instant, 0.3 V differential (fC) | 39.3 |
| differential kick, 0.3 V differential, in the input's sense (fC) | -1.80 |
| net charge of a half period, DC input (fC) | -0.0501 |

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25.
<!-- input end -->

## Results

Each row below is a row of the sign-off configuration at each of the five corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C) and ff_hot_1v62 (1.62 V, 85 C). "extracted" means that the bench simulated the core as Magic extracts it, with the mux, bias, output clamp and controller from their schematics and the controller as the kit's standard-cell transistor netlists. The model rows come from the real-number model with its parameters measured at each corner, the logic rows from the RTL and the flow rows from the routed controller.

<!-- results begin: written by doc/datasheet.py -->
Circuit:

| row | unit | limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | from | status |
|---|---|---|---|---|---|---|---|---|---|
| aperture_typical | ns | -2.5 to 2.5 | 0.683 |  |  |  |  | extracted | met |
| aperture | ns | -2.5 to 2.5 | 0.683 | 1.05 | 0.977 | 0.530 | 0.771 | extracted | met |
| sfdr_typical | dB | 64 min | 76.5 |  |  |  |  | extracted | met |
| sfdr | dB | 60 min | 76.5 | 71.8 | 67.5 | 68.4 | 72.9 | extracted | met |
| sfdr_stretch | dB | 66 min, stretch | 76.5 | 71.8 | 67.5 | 68.4 | 72.9 | extracted | printed |
| feedthrough | dB | -45 max | -75.8 | -61.4 | -60.5 | -67.1 | -60.9 | extracted | met |
| image | dBc | -50 max |  | -48.1 (worst of 20) |  |  |  | extracted, through the model | missed |
| power | mW | 1.8 max | 1.72 |  |  |  |  | extracted | met |
| sleep_current | uA | 2 max |  |  |  | 0.00722 |  | extracted | met |
| wake_settle | ns | 400 max | 274 | 274 | 274 | 274 | 274 | extracted | met |
| wake_ready | ns | 0 min | 75.7 | 75.8 | 75.8 | 75.6 | 75.7 | extracted | met |
| tail_headroom | V | 0.2 min |  | 0.332 |  |  |  | extracted | met |
| noise | uV | none, stretch | 153 | 143 | 162 | 160 | 155 | extracted | printed |
| input_capacitance | fF | none, stretch | 2440 |  |  |  |  | extracted | printed |
| wake_clamp | mV | 1 max | 0.506 | 0.437 | 0.617 | 0.276 | 0.319 | extracted | met |
| sfdr_ss_cold | dB | none, stretch |  | 71.8 |  |  |  | extracted | printed |
| sfdr_ss_hot | dB | none, stretch |  |  | 67.5 |  |  | extracted | printed |
| sfdr_ff_hot | dB | none, stretch |  |  |  | 68.4 |  | extracted | printed |
| sfdr_ff_hot_1v62 | dB | none, stretch |  |  |  |  | 72.9 | extracted | printed |
| body_forward | V | 0.3 max | 0.206 | 0.140 | 0.185 | 0.269 | 0.223 | extracted | met |
| mux_gain_a |  | 0.35 to 0.45 | 0.379 | 0.397 | 0.380 | 0.363 | 0.357 | extracted | met |
| mux_gain_b |  | 0.35 to 0.45 | 0.379 | 0.397 | 0.380 | 0.363 | 0.357 | extracted | met |
| mux_hd3 | dBc | -72 max | -74.9 | -74.7 | -73.2 | -74.5 | -74.0 | extracted | met |
| mux_vbp_settling | mV | 1 max | 0.0469 | 0.000100 | 0.252 | 0.0950 | 0.293 | extracted | met |
| mux_idle_pair | nA | 70 max | 0.00359 | 1.29e-06 | 0.0495 | 0.352 | 0.311 | extracted | met |
| driver_skew | ps | -8 to 8 | 2.63 | 4.61 | 7.23 | -6.13 | 0.885 | extracted | met |
| driver_overlap | ps | 0 max | 0 | 0 | 0 | 0 | 0 | extracted | met |
| driver_gap | ns | 0.2 min | 0.838 | 1.47 | 1.20 | 0.572 | 0.856 | extracted | met |
| driver_gap_max | ns | 0.3 max | 0.874 | 1.52 | 1.25 | 0.597 | 0.893 | extracted | missed, out of reach after three attempts |
| driver_delay_a | ns | 0.45 min |  |  |  | 0.804 |  | extracted | met |
| driver_delay_b | ns | 0.45 min |  |  |  | 0.798 |  | extracted | met |
| image_systematic | dBc | -66 max |  | -70.9 |  |  |  | extracted, through the model | met |
| switch_ron_ratio |  | 1.55 max |  |  | 1.54 |  |  | extracted | met |

Model:

| row | unit | limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | from | status |
|---|---|---|---|---|---|---|---|---|---|
| model_sfdr | dB | none, stretch | 77.2 |  |  |  |  | model | printed |
| model_sfdr_4096 | dB | none, stretch | 77.2 | 72.0 | 67.7 | 68.0 | 75.2 | model | printed |
| model_sfdr_min | dB | 60 min | 77.2 | 71.9 | 67.7 | 68.0 | 75.2 | model | met |
| model_sfdr_typical | dB | 64 min | 77.2 |  |  |  |  | model | met |
| model_sfdr_ss_cold | dB | none, stretch |  | 71.9 |  |  |  | model | printed |
| model_sfdr_ss_hot | dB | none, stretch |  |  | 67.7 |  |  | model | printed |
| model_sfdr_ff_hot | dB | none, stretch |  |  |  | 68.0 |  | model | printed |
| model_sfdr_ff_hot_1v62 | dB | none, stretch |  |  |  |  | 75.2 | model | printed |
| switch_held_hd3 | dBc | -74 max | -85.6 | -76.2 | -75.9 | -87.6 | -80.8 | extracted | met |
| model_error_db | dB | 3 max | 0.683 |  |  |  |  | model against extracted | met |
| model_error_ss_cold_db | dB | 3 max |  | 0.159 |  |  |  | model against extracted | met |
| model_error_ss_hot_db | dB | 3 max |  |  | 0.212 |  |  | model against extracted | met |
| model_error_ff_hot_db | dB | 3 max |  |  |  | 0.416 |  | model against extracted | met |
| model_error_ff_hot_1v62_db | dB | 3 max |  |  |  |  | 2.27 | model against extracted | met |

Logic and flow:

| row | unit | limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | from | status |
|---|---|---|---|---|---|---|---|---|---|
| logic_bench |  | 0 max | 0 |  |  |  |  | RTL | met |
| logic_reset |  | 0 max | 0 |  |  |  |  | RTL | met |
| flow_routing |  | 0 max | 0 |  |  |  |  | routed | met |
| flow_slack_slow | ns | 0 min | 0.391 |  |  |  |  | routed | met |
| flow_slack_fast | ns | 0 min | 0.204 |  |  |  |  | routed | met |

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25.
<!-- results end -->

## Model and transistors

The model bench runs the sfdr bench's 128-sample record through the model with the parameters of each corner. Its SFDR stands beside the transistors' from the same run below.

<!-- model begin: written by doc/datasheet.py -->
| corner | transistors (dB) | model (dB) | model less transistors (dB) |
|---|---|---|---|
| tt | 76.5 | 77.2 | 0.683 |
| ss_cold | 71.8 | 71.9 | 0.159 |
| ss_hot | 67.5 | 67.7 | 0.212 |
| ff_hot | 68.4 | 68.0 | -0.416 |
| ff_hot_1v62 | 72.9 | 75.2 | 2.27 |

The model is within 3 dB of the transistors at every corner.

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25.
<!-- model end -->

## Power

The power bench runs the whole circuit at 40 MS/s with the 19.0625 MHz tone and averages the supply currents from 400 ns, after READY, to 1.4 us. It places the blocks of the top level itself, each on a VDD branch of its own, so that their currents add up to the VDD pin's. The IBIAS pin's 10 uA is counted at the VDD level.

<!-- power begin: written by doc/datasheet.py -->
| block | contains | VDD current (uA) | power (mW) |
|---|---|---|---|
| core | switches, hold capacitors, lift driver, edge driver | 109 | 0.197 |
| mux | mux and its tails | 669 | 1.20 |
| bias | bias mirror | 165 | 0.297 |
| controller | wake_ctrl and its three inverters | 1.45 | 0.00262 |
| rest | output clamp, well junctions | -0.00199 | < 0.001 |
| IBIAS pin | reference current at the VDD level | 9.96 | 0.0179 |
| total | | 955 | 1.72 |

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25.
<!-- power end -->

## Noise

ngspice has no periodic noise analysis, so the noise is an estimate, not a measurement. It is .noise of the tracking path and of the mux with the poly resistors' 4kTR added by hand (the kit's resistor models are silent), plus the hold capacitors' kT/C. The noise budget allows 0.3 mV rms referred to the input.

<!-- noise begin: written by doc/datasheet.py -->
| contribution at tt | output (uV rms) |
|---|---|
| mux tail sources | 125 |
| load resistors | 66.2 |
| degeneration resistors | 40.1 |
| hold capacitors, kT/C | 31.2 |
| mux input pairs | 24.5 |
| switches | 11.6 |
| total | 153 |

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25.
<!-- noise end -->

## Memory, offsets and the fs/2 tone

Each output sample keeps a small part of the previous one while the output settles. The sfdr bench regresses each pair's output sample on its held value and on the previous output sample. A scanning converter that changes channel between samples carries that part of the previous channel into the next.

<!-- memory begin: written by doc/datasheet.py -->
| share of the previous sample (%) | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|
| pair A | 0.184 | 0.519 | 0.753 | -0.0248 | -0.0865 |
| pair B | 0.184 | 0.519 | 0.755 | -0.0246 | -0.0870 |

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25.
<!-- memory end -->

The image bench draws 20 fixed mismatch seeds at ss_cold and measures each pair's path gain, offset and sampling instant, then takes the image and the fs/2 tone from the model's spectrum with those parameters. No row judges the offsets. Their difference between the pairs appears as a tone at fs/2, which the path-gain trim that follows must remove together with the gain difference and the image of the skew.

<!-- seeds begin: written by doc/datasheet.py -->
| figure | unit | least | greatest | seed of the largest size |
|---|---|---|---|---|
| output offset, pair A | mV | -7.67 | 10.4 | 2 |
| output offset, pair B | mV | -7.10 | 7.58 | 13 |
| offset difference, B less A | mV | -10.8 | 7.54 | 2 |
| tone at fs/2 | dBc | -48.1 | -20.9 | 7 |
| image at fs/2 - fin | dBc | -81.0 | -48.1 | 15 |
| sampling skew, B less A | ps | -37.5 | 65.5 | 3 |
| path gain difference, A less B | % | -0.301 | 0.251 | 6 |

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25, 20 mismatch seeds at ss_cold.
<!-- seeds end -->

## Curves

<!-- curves begin: written by doc/datasheet.py -->
Output spectrum at tt and at ss_hot, the other corner with the lowest SFDR, 128 samples without a window, from the .ci/run of d918f3c on a clean clone, 2026-12-25:

![output spectrum](datasheet/spectrum.png)

SFDR against corner, transistors and model, from the .ci/run of d918f3c on a clean clone, 2026-12-25:

![SFDR against corner](datasheet/sfdr_corners.png)

Wake-up at tt with a 0.3 V differential DC input, EN 5 ns before a rising CLK edge, from the .ci/run of d918f3c on a clean clone, 2026-12-25:

![wake-up](datasheet/wake.png)

SFDR against input frequency from the model at each corner, 0.6 Vpp differential, 4096 samples at 40 MS/s, from the Model sweeps record of 6fc1026 (2026-12-25):

![SFDR against input frequency](datasheet/sfdr_frequency.png)

On-resistance of one tracking switch against its input level, 1 mV across it, from the on-resistance deck of the Model sweeps record of 6fc1026 (2026-12-25):

![on-resistance](datasheet/on_resistance.png)
<!-- curves end -->

## Testbenches

Each bench is a plain ngspice deck run by `signoff`, with a post script where it writes a record, or a command that writes and runs its own decks. The whole-circuit benches drive INP and INN through 200 ohm at 0.4 V common mode, load each output with 0.5 pF, feed 10 uA into IBIAS from a mirror on a supply of its own, start with EN low and use nothing from before READY. Every transient runs at `method=gear reltol=1e-4` unless a bench sets a tighter tolerance in its own control block.

| bench | circuit | figures |
|---|---|---|
| sfdr | whole circuit, 0.6 Vpp at 19.0625 MHz, 128 samples | sfdr_db, aperture_ns, gain, hd2_dbc, hd3_dbc, image_dbc, held_hd3_dbc, memory_pct (each pair's output sample regressed on its held value and the previous output sample) |
| feedthrough | whole circuit, CLK stopped low after READY so that pair A holds | feedthrough_db (the worse of held_db and out_db), held_db, out_db, path_gain |
| power | whole circuit with its blocks placed in the deck, each on a VDD branch of its own | power_mw, idd_ma, ibias_ua, core_ua, mux_ua, bias_ua, controller_ua, rest_ua |
| sleep, wake | whole circuit | idd_ua, settle_ns and ready_margin_ns (EN early and late in the clock period), clamp_mv and clamp_cm_v (largest differential output and mean common mode while CLAMP is high, from 150 ns after EN) |
| input_charge | whole circuit at reltol=1e-5, mid-scale, a 0.3 V differential step and back, then full scale at 19.0625 MHz | sampling_cap_ff, static_cap_ff, input_cap_ff, cm_kick_mid_fc, cm_kick_full_fc, dm_kick_full_fc, net_charge_fc, valid_ns |
| headroom | whole circuit, 0.3 V differential DC of each polarity | tail_vsd_v, held_cm_min_v, held_cm_max_v, margin_v |
| switch | core with the real mux and bias, both pairs, so that its record is the same 40 MS/s record as the sfdr bench | held_hd3_dbc, held_gain, lift_mv |
| ron | core with the bias cell, its clock held high so that pair A tracks, 1 mV across each switch | ron_ohm_025, ron_ohm_055, ron_ratio |
| mux (command) | first a clocked core with the bias and mux at full scale near Nyquist, which gives the held common mode of the pair being read 0.5 ns before each edge; then the mux and bias with ideal held inputs at that level and 30 mV either side, full scale and 1.1 times full scale | gain_a, gain_b, hd3_dbc and hd3_over_dbc (worst of the three levels), held_cm_v, vbp_error_mv, off_na |
| edge_driver | core with the bias cell, inputs at mid-scale, the mux's select and input loads; read at the switch gates | skew_ps, overlap_ps, gap_ns, gap_max_ns, delay_a_ns, delay_b_ns |
| noise | .noise of the tracking path and of the mux | output_uv, input_uv and each contribution, as an estimate |
| image (command) | core, mux and bias per mismatch seed at ss_cold | image_dbc, fs2_dbc, gain_mismatch_pct, skew_ps, offset_a_mv, offset_b_mv |
| body | core with the real mux and bias, clocked, full scale at 19.0625 MHz, the four floating bodies saved (a deck of its own, since the grounded-body fault leaves no body nets) | body_forward_v (largest forward bias of a body junction in hold), body_input_v, body_held_v |
| model (command) | block decks for on-resistance, feedthrough and each mux pair's transfer curve, and the whole circuit at 18.75 MHz for each pair's gain, sampling instant and offset; then the model over the sfdr bench's record and over 4096 points | sfdr_db, sfdr_4096_db, hd3_dbc, image_dbc and the model's parameters |
| logic (command, no corner) | a self-checking Verilator bench of wake_ctrl around the model, EN at 18 phases of CLK, and an Icarus reset test from unknown inputs | failures, unknowns, model_ready_margin_ns |
| flow (command, no corner) | wake_ctrl through the kit's stock OpenROAD flow for sky130hd, then OpenSTA at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate | route_violations, slack_slow_ns, slack_fast_ns |
| core (signoff/core.toml) | core alone, VBP from a diode at the bias cell's current density, 17.5 MHz read on the held nodes | skew_ps, delay_a_ps, delay_b_ps, gain_a, gain_b, offset_a_mv, offset_b_mv, offset_difference_mv |

## Layout

The drawn block is core, placed by one Magic script through Magic's own sky130 device generators, with its wires drawn by the script. Core holds the four switches, each in a p-well of its own over deep n-well, placed A P, A N, B N, B P so that pair B is the mirror image of pair A, the 16 hold capacitor units as one common-centroid array with a ring of 20 dummy units, a feedthrough cancellation capacitor beside each held node's riser below the input rails, the lift driver below the array and the edge driver above the phase lines, each with its pair B half the mirror image of its pair A half. In each gap between rows of the array the four plate tracks lie between two VSS shield lines, so that no held node runs beside a bottom plate. Each pair's lift trunk runs outside both of its plate trunks, so that every lift line crosses the two alike. Extracted, each held node couples less than 0.05 fF to the other pair's lift line, and the P and N nodes of a pair couple to their own lift line through 43.0 fF of wire within 0.01 fF of each other. The phase wires to both pairs are drawn alike, on the same layers and with the same lengths (28.7 um from each switch driver to its phase bus). The core is 116.8 um by 230.0 um.

![core layout](core_layout.png)

## Model

model/trackhold.sv is a real-number SystemVerilog model of the whole circuit, run under Verilator, with the same pins as the macro. Each switch node tracks its input through dV/dt = (Vin - V) / (Ron(Vin) C) while its phase is high, and freezes at its pair's own sampling instant. The held node adds the feedthrough times the input's change since that instant, and the lift. The mux applies each pair's own cubic transfer curve, path gain and offset, followed by the output pole. The bias settles after BIAS_EN, DRIVE_EN starts and stops the sampling, and CLAMP shorts the outputs at their common mode. The model bench measures the parameters at each corner: on-resistance, feedthrough and the mux transfer curves from block decks, and each pair's gain, sampling instant and offset from the whole circuit at 18.75 MHz, read from 400 ns, when READY has risen. It then runs the sfdr bench's 128-sample record and a 4096-point record through the model and measures both with the transistor benches' spectrum code. The output pole and the bias time constant are estimates.

## Logic

wake_ctrl is synthesisable SystemVerilog. It is checked by a self-checking Verilator bench around the model, which raises and lowers EN at 18 phases of CLK and checks every output against its expected count, DRIVE_EN changing only while CLK is low and READY never before the model's output has settled, and by an Icarus reset test that counts every unknown output from EN low onwards. It goes through the kit's stock OpenROAD flow for sky130hd, and OpenSTA times the routed block at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate. The rows logic_bench, logic_reset, flow_routing, flow_slack_slow and flow_slack_fast give the figures.

## Limitations

- At ss, 1.98 V, -40 C, inside the stated supply and temperature ranges, the edge driver's skew reaches -18.6 ps and the SFDR is 58.6 dB, under the specification's 60 dB (the crossings record, make crossings on 5f5c0b4, 2026-12-24, extracted core, at reltol=1e-4 and not repeated at reltol=1e-5, on an earlier circuit than that of the sign-off run). At the process corners sf and fs, outside the five sign-off corners, the edge driver's receiver moves the sampling skew to -109 ps to +47 ps and the SFDR falls to 43.6 dB to 58.9 dB (the same run). A receiver whose switching point does not follow the n/p skew is needed there.
- The non-overlap gap between the pairs' switch gates is larger than the 0.3 ns of the driver_gap_max row at every corner, and three recorded attempts did not reach it. No overlap was found at any corner.
- The mux, bias, output clamp and controller are not drawn. Their wire loads are estimates.
