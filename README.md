# trackhold

trackhold is a hard-macro differential dual-edge track-and-hold for the 10-bit SAR ADC of a SKY130 microcontroller. It samples at 40 MS/s from a 20 MHz clock, one sample on each clock edge, and runs from 1.62 V to 1.98 V between -40 C and 85 C. Two pairs of dynamic body bias switches take turns: pair A tracks while CLK is high and samples on its falling edge, pair B tracks while CLK is low and samples on its rising edge. Each switch is an nfet_01v8_lvt in a p-well of its own over deep n-well, with a half-width dummy and a body transistor that ties the body to the input while tracking and lets it float in hold. The samples sit on cap_mim_m3_1 hold capacitors, and a 2:1 PMOS mux with a path gain of about 0.36 to 0.40 passes the pair that is holding to the output. A matched edge driver makes both sampling edges, a bias mirror with power-down makes the mux tail bias, and a SystemVerilog wake-up controller sequences enable. The datasheet, doc/datasheet.md, gives its pins, timing, every figure at every corner and its main curves.

After each sampling instant a lift driver raises the bottom plates of the pair's hold capacitors, and so the held common mode, to the point where the selected mux tail keeps about 0.3 V of source-drain voltage at the input peak. The level comes from a replica of the tail drop and of one mux input device, so the lift is near zero at slow, cold corners, where the tail needs the room, and grows to about 0.7 V at fast, hot corners, where the low lvt threshold leaves the input devices short of saturation. The idle mux pair keeps a trickle of about 12 uA through its tail and sends it to VSS, so that its sources and channels stay near their operating point and the held node is kicked little when the pair is selected.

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

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of fd952ef on 2026-12-25, with every transient at `method=gear reltol=1e-4`, the switch bench at reltol=1e-5, and the whole-circuit and switch benches in steps of at most 200 ps (the wake bench, with its DC input, 500 ps). Core is extracted: every bench that uses it simulates its netlist as Magic extracts it (wire capacitance, no wire resistance). The mux, bias, output clamp and wake-up controller are schematic, the controller as the kit's standard-cell transistor netlists. The sign-off command labels the trackhold rows "schematic" in its values.csv because those blocks have no layout, and `signoff sim` names them, and not core, as the schematic cells of each run. The model rows come from the real-number model with its parameters from block decks and the whole circuit at each corner, the logic rows from the RTL and the flow rows from the routed controller. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C) and ff_hot_1v62 (1.62 V, 85 C).

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | from | status |
|---|---|---|---|---|---|---|---|---|
| aperture_typical, aperture (ns) | -2.5 to 2.5 | 0.69 | 1.05 | 0.99 | 0.53 | 0.77 | extracted | met |
| sfdr_typical (dB) | 64 min, tt | 73.2 | | | | | extracted | met |
| sfdr (dB) | 60 min | 73.2 | 69.1 | 67.3 | 68.8 | 72.0 | extracted | met |
| sfdr_stretch (dB) | 66, stretch | 73.2 | 69.1 | 67.3 | 68.8 | 72.0 | extracted | met |
| feedthrough (dB) | -45 max | -78.6 | -69.9 | -65.8 | -85.1 | -63.2 | extracted | met |
| image (dBc) | -50 max, ss_cold, worst of 20 seeds | | -50.11 | | | | extracted, through the model | met |
| power (mW) | 1.8 max, tt | 1.72 | | | | | extracted | met |
| sleep_current (uA) | 2 max, ff_hot | | | | 0.007 | | extracted | met |
| wake_settle (ns) | 400 max | 273.5 | 273.5 | 273.5 | 273.5 | 273.5 | extracted | met |
| wake_ready (ns) | 0 min | 75.7 | 75.8 | 75.8 | 75.6 | 75.7 | extracted | met |
| wake_clamp (mV) | 1 max | 0.50 | 0.43 | 0.62 | 0.28 | 0.32 | extracted | met |
| tail_headroom (V) | 0.2 min, ss_cold | | 0.333 | | | | extracted | met |
| model_sfdr (dB) | stretch, tt | 72.34 | | | | | model | printed |
| model_error_db (dB) | 3 max | 0.89 | | | | | model against extracted | met |
| model_sfdr_typical (dB) | 64 min, tt | 72.34 | | | | | model | met |
| model_sfdr_min (dB) | 60 min | 72.34 | 69.04 | 67.38 | 69.30 | 75.33 | model | met |
| model_sfdr_4096 (dB) | stretch | 72.34 | 69.04 | 67.39 | 69.30 | 75.33 | model | printed |
| logic_bench (failures) | 0 max | 0 | | | | | RTL, Verilator | met |
| logic_reset (unknowns) | 0 max | 0 | | | | | RTL, Icarus | met |
| flow_routing (violations) | 0 max | 0 | | | | | routed | met |
| flow_slack_slow, flow_slack_fast (ns) | 0 min | 0.391 (ss_n40C_1v60), 0.204 (ff_n40C_1v95) | | | | | routed | met |
| mux_hd3 (dBc) | -72 max | -74.9 | -74.7 | -73.1 | -74.4 | -74.0 | extracted | met |
| mux_gain_a, mux_gain_b | 0.35 to 0.45 | 0.379 | 0.397 | 0.380 | 0.363 | 0.357 | extracted | met |
| switch_held_hd3 (dBc) | -74 max | -85.9 | -76.4 | -75.9 | -88.8 | -80.9 | extracted | met |
| switch_ron_ratio | 1.55 max, ss_hot | | | 1.541 | | | extracted | met |
| body_forward (V) | 0.3 max | 0.183 | 0.098 | 0.151 | 0.259 | 0.207 | extracted | met |
| driver_skew (ps) | -8 to 8 | 2.6 | 4.6 | 7.2 | -6.1 | 0.9 | extracted | met |
| driver_gap_max (ns) | 0.3 max | 0.87 | 1.52 | 1.25 | 0.60 | 0.89 | extracted | missed, three attempts recorded |
| core_skew (ps), signoff/core.toml | -8 to 8 | 2.8 | 4.3 | | | 1.5 | extracted | met |
| core_offset_difference (mV), signoff/core.toml | -0.1 to 0.1 | -0.009 | -0.004 | | | 0.003 | extracted | met |
| noise, output (uV), estimate | stretch | 153 | 143 | 162 | 160 | 155 | extracted | printed |

signoff/trackhold.toml ends SIGNOFF OPEN: every row is met but driver_gap_max, which is recorded as out of reach with three attempts (doc/attempts/driver_gap_max-1.rst to -3.rst), and the four planted faults each fail their row. signoff/core.toml, the drawn core alone, ends SIGNOFF PASS: DRC, LVS, core_skew, core_offset_difference and its planted fault. `signoff run signoff/trackhold.toml --release`, run once on the same clone after it (17.1 minutes), ends with "SIGNOFF OPEN trackhold (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt". The one row in its way is driver_gap_max, 0.60 ns to 1.52 ns against 0.3 ns: the gate stack after the non-overlap sense takes about twice as long at ss_hot as at ff_hot, and a 0.2 ns to 0.3 ns window allows 1.5, so the row is recorded as out of reach and stands on the pending list.

The image at fs/2 - fin sets the SFDR at every corner but ff_hot_1v62, where the third harmonic of the output (-72.0 dBc) does. The held nodes' third harmonic is -73.3 dBc at ss_cold and -75.0 dBc at ss_hot and lower elsewhere. At tt the same sfdr deck at reltol=1e-5 gives 76.6 dB, with the image at -76.6 dBc, so the rows are judged on a figure about 3.5 dB pessimistic there (design failures, Transient tolerance). The other rows of the edge driver (overlap, smallest gap, delay at ff_hot) and of the mux (VBP settling, idle pair) are met at every corner they name. The model follows the extracted circuit within 0.9 dB at four corners and reads 3.3 dB high at ff_hot_1v62. It leaves out the held node's third harmonic from the mux's turn-on kick, and the output's third harmonic sets the SFDR there.

The path gain from the input to the output is 0.36 (ff_hot_1v62) to 0.40 (ss_cold). The output common mode of the running circuit is 0.23 V (ff_hot_1v62) to 0.36 V (ss_cold), the wake bench's mean over the clamped window, which agrees with the running output after READY within 5 mV; with ideal held inputs the mux bench gives 0.31 V to 0.42 V. Each output sample keeps part of the one before it as the output settles: memory_pct is 0.15 % at tt, 0.42 % at ss_cold, 0.59 % at ss_hot, 0.04 % at ff_hot and -0.05 % at ff_hot_1v62, the same for both pairs within 0.002 %. A scanning converter that changes channel between samples carries that fraction of the previous channel into the next.

Over the 20 mismatch seeds at ss_cold the image bench gives a sampling skew of -50.5 ps to +50.5 ps and a path gain difference of -0.16 % to +0.30 %, and takes the image and the fs/2 tone from the model's spectrum with each seed's gains, offsets and instants. The worst image is -50.11 dBc (seed 19, 50.5 ps of skew), so the image row is met by 0.1 dB. Three sizings of the edge driver's split for matching (doc/attempts/image-skew-1.rst to -3.rst) halved the skew's sigma but moved its mean out of the driver_skew row, so the drawn driver is unchanged and the 2 dB of margin sought is not reached. The same seeds give each pair's output offset from -8.5 mV to +7.6 mV, with a difference between the pairs of up to 10.5 mV (seed 20), an fs/2 tone of -21.1 dBc at worst (from -53.9 dBc at best). No row judges the offsets, and the path-gain trim that follows must cover offset as well as gain: about +/-11 mV of offset difference at the output, +/-0.3 % of gain and the image of about 50 ps of skew.

`make crossings` (doc/crossings.rst) ran the sfdr, switch, mux and edge_driver benches on the extracted core at the 18 crossings that the five corners leave out. The SFDR is below 60 dB at 10 of them, down to 43.6 dB at sf, 1.62 V, -40 C, each time from the edge driver's skew (-109 ps to +47 ps at sf and fs), and the mux bench misses its own third-harmonic row at five of them. `make sweeps` (doc/sweeps.rst, run on 9da95a1) gives the model's SFDR against input frequency and amplitude at 4096 points: 67.3 dB to 74.7 dB near 19 MHz and 75.7 dB to 86.9 dB near 1 MHz. These misses and the noise estimate are on the pending list.

The noise figures are estimates from .noise of the tracking path and of the mux with the poly resistors' 4kTR added by hand, plus the hold capacitors' kT/C, because ngspice has no periodic noise analysis. Referred to the input through the path gain the estimate is 0.41 mV rms at tt, against the 0.3 mV of the noise budget, with the mux tails the largest part. doc/failures.rst keeps the design failures and the attempts.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | differential input, 0.4 V common mode, 0.6 Vpp differential full scale |
| OUTP, OUTN | output | held differential output, 0.23 V to 0.36 V common mode over the corners, for a 0.5 pF load per side |
| CLK | input | 20 MHz, 50 % duty; a sample is taken on each edge |
| EN | input | high to run, low to sleep; clears the controller asynchronously |
| READY | output | high from the seventh rising CLK edge after EN |
| IBIAS | input | 10 uA sourced into the pin |

## Clock

Both clock edges sample, so any departure of CLK from 50 % duty moves pair B's sampling instant against pair A's one for one: 1 % of duty at 20 MHz is 500 ps of skew. A skew dt between the pairs puts an image at fs/2 - fin of about pi x fin x dt relative to the signal. For an image under -60 dBc at 19.0625 MHz with everything else ideal, dt must stay within 16.7 ps, a duty cycle of 50 % +/- 0.033 %; the core's own skew (core_skew, within 8 ps) and the pairs' gain difference use part of that, so the clock's share is smaller still. No pin or pad clock holds that: CLK must come from a divide-by-two of a 40 MHz clock or through a duty-cycle corrector, and a clock whose duty cycle drifts shows up as the image, which the path-gain trim that follows does not remove. The benches use an ideal 50 % clock with 200 ps edges.

## Benches

Each bench is a plain ngspice deck in benches/ run by `signoff`, with a post script in measure/ where it writes a record. The whole-circuit benches drive INP and INN through 200 ohm at 0.4 V common mode, load each output with 0.5 pF, feed 10 uA into IBIAS from a mirror on a supply of its own, start with EN low and use nothing from before READY.

| bench | circuit | figures |
|---|---|---|
| sfdr | whole circuit, 0.6 Vpp at 19.0625 MHz, 128 samples | sfdr_db, aperture_ns, gain, hd2_dbc, hd3_dbc, image_dbc, held_hd3_dbc, memory_pct (each pair's output sample regressed on its held value and the previous output sample) |
| feedthrough | whole circuit, CLK stopped low after READY so that pair A holds | feedthrough_db (the worse of held_db and out_db), held_db, out_db, path_gain |
| power, sleep, wake | whole circuit | power_mw, idd_ua, settle_ns and ready_margin_ns (EN early and late in the clock period), clamp_mv and clamp_cm_v (largest differential output and mean common mode while CLAMP is high, from 150 ns after EN) |
| headroom | whole circuit, 0.3 V differential DC of each polarity | tail_vsd_v, held_cm_min_v, held_cm_max_v, margin_v |
| switch | core with the real mux and bias, both pairs, so that its record is the same 40 MS/s record as the sfdr bench | held_hd3_dbc, held_gain, lift_mv |
| ron | core with the bias cell, its clock held high so that pair A tracks, 1 mV across each switch | ron_ohm_025, ron_ohm_055, ron_ratio |
| mux (command) | first a clocked core with the bias and mux at full scale near Nyquist, which gives the held common mode of the pair being read 0.5 ns before each edge; then the mux and bias with ideal held inputs at that level and 30 mV either side, full scale and 1.1 times full scale | gain_a, gain_b, hd3_dbc and hd3_over_dbc (worst of the three levels), held_cm_v, vbp_error_mv, off_na |
| edge_driver | core with the bias cell, inputs at mid-scale, the mux's select and input loads; read at the switch gates | skew_ps, overlap_ps, gap_ns, gap_max_ns, delay_a_ns, delay_b_ns |
| noise | .noise of the tracking path and of the mux | output_uv, input_uv and each contribution, as an estimate |
| image (command) | core, mux and bias per mismatch seed at ss_cold | image_dbc, fs2_dbc, gain_mismatch_pct, skew_ps |
| body | core with the real mux and bias, clocked, full scale at 19.0625 MHz, the four floating bodies saved (a deck of its own, since the grounded-body fault leaves no body nets) | body_forward_v (largest forward bias of a body junction in hold), body_input_v, body_held_v |
| model (command) | block decks for on-resistance, feedthrough and each mux pair's transfer curve, and the whole circuit at 18.75 MHz for each pair's gain, sampling instant and offset; then the model over the sfdr bench's record and over 4096 points | sfdr_db, sfdr_4096_db, hd3_dbc, image_dbc and the model's parameters |
| logic (command, no corner) | a self-checking Verilator bench of wake_ctrl around the model, EN at 18 phases of CLK, and an Icarus reset test from unknown inputs (doc/logic.rst) | failures, unknowns, model_ready_margin_ns |
| flow (command, no corner) | wake_ctrl through the kit's stock OpenROAD flow for sky130hd (flow/run.sh), then OpenSTA at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate | route_violations, slack_slow_ns, slack_fast_ns |
| core (signoff/core.toml) | core alone, VBP from a diode at the bias cell's current density, 17.5 MHz read on the held nodes | skew_ps, delay_a_ps, delay_b_ps, gain_a, gain_b, offset_a_mv, offset_b_mv, offset_difference_mv |

Four planted faults are patches that signoff applies to a copy of the project, each failing its row in the run above. tests/faults/switch_body_to_vss.patch draws the switches without their deep n-well and netlists every body on VSS, the plain switch that this design replaces, and fails the on-resistance ratio of the ron bench (1.71 against 1.55 at ss_hot). tests/faults/mux_degeneration_width.patch draws pair B's middle degeneration resistor 2.58 um wide instead of 2.85 um, and fails model_sfdr_typical (38.0 dB against 64 dB at tt; model_sfdr_min, which the same figure at every corner judges, fell to 37.9 dB to 38.3 dB in the `.ci/run` of d0484b0, when the fault named that row). tests/faults/drive_en_rising_edge.patch releases DRIVE_EN on a rising CLK edge, and fails logic_bench with 261 failures. tests/faults/phase_wire_detour.patch draws pair A's PHA line with a 720 um metal5 serpentine, and fails core_skew in signoff/core.toml.

## Use

Two commands set the work up. The first runs the main job, the sfdr bench at the typical corner; the second runs the project's tests.

```
make sfdr
make test
```

The project needs `signoff`, the sign-off command installed on the design machines. `make signoff` runs it over the whole configuration, and only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failure is on the pending list in signoff/pending. The project also needs xschem, Yosys with read_slang, ngspice, Magic and the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, pytest and pytest-xdist (`make test` runs the tests eight at a time, since the model and logic tests each compile with Verilator). `.ci/run` installs what is missing, builds the netlists from source, runs the tests and runs `signoff run` on each configuration in signoff/. `make crossings` runs the sfdr, switch, ron, mux and edge_driver benches at sf and fs and at the crossings of supply and temperature that the five corners leave out (crossings/crossings.toml, `JOBS` runs at a time, two unless set); it is too long for CI, and doc/crossings.rst records what it printed. `make sweeps` runs the model's sweeps and the on-resistance deck (sweeps/sweeps.toml), and doc/sweeps.rst records what it printed. `make datasheet RUN=...` draws the datasheet's curves and writes its results table from the last `signoff run` and the sweeps. On the 8-core design machine the whole of `.ci/run` on a clean clone of fd952ef took 18.7 minutes (1124 s) on 2026-12-25, within the 30 minutes that CI aims at: the tests 1.0 minute, the trackhold benches 15.4 minutes with signoff/core.toml running beside them, and the planted faults 2.2 minutes. The two configurations run side by side, each into its own log under build/ci, which `.ci/run` prints when each ends.

## Layout

The drawn block is core, in one Magic script, layout/core.tcl, which places the kit's devices through Magic's own sky130 generators and draws its wires. `make layout` builds it into build/layout and `make layout-png` draws the picture below; `make layout-check` matches each drawn cell on its own through `signoff extract` with the scratch configuration layout/draw.toml. Core holds the four switches, each in a p-well of its own over deep n-well, placed A P, A N, B N, B P so that pair B is the mirror image of pair A, the 16 hold capacitor units as one common-centroid array with a ring of 20 dummy units, a feedthrough cancellation capacitor beside each held node's riser below the input rails, the lift driver below the array and the edge driver above the phase lines, each with its pair B half the mirror image of its pair A half. In each gap between rows of the array the four plate tracks lie between two VSS shield lines, so that no held node runs beside a bottom plate, and each pair's lift trunk runs outside both of its plate trunks, so that every lift line crosses the two alike. Extracted, each held node couples less than 0.05 fF to the other pair's lift line, and the P and N nodes of a pair couple to their own lift line through 43.0 fF of wire within 0.01 fF of each other. The phase wires to both pairs are drawn alike, on the same layers and with the same lengths (28.7 um from each switch driver to its phase bus). It is 116.8 um by 230.0 um.

Core is listed with its layout in signoff/trackhold.toml, so every bench that uses it simulates its netlist as Magic extracts it, with wire capacitance, and fails without it. signoff/core.toml judges it alone: Magic's and KLayout's DRC, LVS against build/netlists/core.spice (spice/core.spice with its leaf cells), and the rows core_skew and core_offset_difference (each pair's held differential offset with 0 V mean differential input, pair B less pair A, within 0.1 mV) from the short core bench at tt, ss_cold and ff_hot_1v62. The switch's p-well to deep n-well junction is not typed into the schematic. Magic extracts it as about 13 fF of capacitance from each well to its deep n-well, and the simulations take it from there.

![core as drawn](doc/core_layout.png)

## Repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics |
| spice/ | hand-written upper levels, core and trackhold |
| rtl/ | wake_ctrl in SystemVerilog, its synthesis script and the netlister that writes it as kit cells |
| benches/ | ngspice benches |
| measure/ | the measurements that the benches' post scripts run |
| tests/ | tests of the measurements, their cases and the planted faults |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | the datasheet and the script that draws it, design review, design failures, the crossings and sweeps records, the logic benches and the layout picture |
| layout/ | the Magic script of the drawn core and its scratch match configuration |
| crossings/ | the configuration and runner of `make crossings` |
| model/ | the real-number model of the whole circuit and its Verilator bench |
| logic/ | the Verilator logic bench and the Icarus reset test of wake_ctrl |
| flow/ | the OpenROAD flow script of wake_ctrl, its configuration, constraints and timing script |
| sweeps/ | the configuration and runner of `make sweeps` |
