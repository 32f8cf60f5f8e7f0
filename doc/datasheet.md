# trackhold datasheet

trackhold is a differential dual-edge track-and-hold for the 10-bit SAR ADC of a SKY130 microcontroller, delivered as a hard macro. It samples at 40 MS/s from a 20 MHz clock, one sample on each clock edge, from 1.62 V to 1.98 V and -40 C to 85 C. Two pairs of dynamic body bias switches (nfet_01v8_lvt in deep n-well, each with a half-width dummy and a body transistor that ties the body to the input while tracking and floats it in hold) take turns onto cap_mim_m3_1 hold capacitors, and a 2:1 PMOS mux passes the pair that is holding to resistive loads. A matched edge driver makes both sampling edges, a bias mirror with power-down feeds the mux tails, and a wake-up controller sequences enable.

## Key figures

Every figure on this page comes from the `signoff run` of `.ci/run` on a clean clone of fd952ef on 2026-12-25, with the core extracted and the mux, bias, output clamp and controller from their schematics, unless it says model or names the sweeps record. The model figures come from the model bench of the same run.

| figure | value | conditions |
|---|---|---|
| sample rate | 40 MS/s | 20 MHz clock, both edges |
| SFDR | 73.2 dB typical, 67.3 dB worst corner | 0.6 Vpp differential at 19.0625 MHz, extracted core |
| image at fs/2 - fin before trim | -50.1 dBc worst of 20 mismatch seeds | 1.62 V, ss, -40 C |
| hold feedthrough | -63.2 dB worst corner | 19.0625 MHz |
| path gain | 0.36 to 0.40 | over the five corners |
| output noise | 153 uV rms at tt (0.41 mV input-referred), an estimate | see Noise |
| power | 1.72 mW | 1.8 V, 27 C, 40 MS/s |
| sleep current | 7 nA | EN low, CLK low, 1.98 V, ff, 85 C |
| wake-up | output settled 273.5 ns after EN, READY about 76 ns later | every corner |
| model agreement | 72.34 dB against 73.23 dB at tt, 0.89 dB apart | same 128-sample record |
| drawn core | 116.8 um x 230.0 um | switches, hold capacitors, lift driver and edge driver |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | differential input, 0.4 V common mode, 0.6 Vpp differential full scale, driven through up to 200 ohm per side |
| OUTP, OUTN | output | held differential output, 0.23 V to 0.36 V common mode over the corners, for a 0.5 pF load per side |
| CLK | input | 20 MHz, 50 % duty; a sample is taken on each edge |
| EN | input | high to run, low to sleep; clears the controller asynchronously |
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

Pair A tracks while CLK is high and samples on its falling edge; pair B tracks while CLK is low and samples on its rising edge. While one pair holds, the mux passes it to the output, so the output carries pair A's sample while CLK is low and pair B's while CLK is high. The converter should take each sample at the end of its half period; the figures here read it 0.5 ns before the next clock edge.

| parameter | value |
|---|---|
| aperture, effective sampling instant after the clock edge that opens the half period | 0.53 ns (ff_hot) to 1.05 ns (ss_cold) |
| sampling skew between the pairs, edge driver | -6.1 ps to +7.2 ps over the five corners |
| non-overlap gap between the pairs' switch gates | 0.57 ns to 1.52 ns, no overlap |
| output settled to 1 mV after EN, 0.3 V differential DC input | 273.5 ns |
| READY after EN | seventh rising CLK edge, 75.6 ns to 75.8 ns after the output has settled |

After EN rises, the controller powers the bias and the clock receiver at once, clamps OUTP to OUTN, starts the edge driver on a falling CLK edge once a two-flop synchroniser has let EN through, releases the clamp and raises READY on fixed counts of rising edges. EN low clears every output of the controller at once.

## Clock

Both clock edges sample, so any departure of CLK from 50 % duty moves pair B's sampling instant against pair A's one for one: 1 % of duty at 20 MHz is 500 ps of skew. A skew dt between the pairs puts an image at fs/2 - fin of about pi x fin x dt relative to the signal. For an image under -60 dBc at 19.0625 MHz with everything else ideal, dt must stay within 16.7 ps, a duty cycle of 50 % +/- 0.033 %, and the core's own skew and the pairs' gain difference use part of that. CLK must therefore come from a divide-by-two of a 40 MHz clock or through a duty-cycle corrector. The benches use an ideal 50 % clock with 200 ps edges.

## Results

Each row below is a row of the sign-off configuration at each of the five corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C) and ff_hot_1v62 (1.62 V, 85 C). "extracted core" means that the bench simulated the core as Magic extracts it (wire capacitance, no wire resistance) with the mux, bias, output clamp and controller from their schematics, the controller as the kit's standard-cell transistor netlists. The table and the curves are written by doc/datasheet.py (`make datasheet`) from the run that the line under the table names.

<!-- table begin: written by doc/datasheet.py -->
| row | unit | limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | from | status |
|---|---|---|---|---|---|---|---|---|---|
| aperture_typical | ns | -2.5 to 2.5 | 0.687 |  |  |  |  | extracted core | met |
| aperture | ns | -2.5 to 2.5 | 0.687 | 1.052 | 0.9876 | 0.5305 | 0.7729 | extracted core | met |
| sfdr_typical | dB | 64 min | 73.23 |  |  |  |  | extracted core | met |
| sfdr | dB | 60 min | 73.23 | 69.13 | 67.34 | 68.77 | 72.04 | extracted core | met |
| sfdr_stretch | dB | 66 min, stretch | 73.23 | 69.13 | 67.34 | 68.77 | 72.04 | extracted core | printed |
| feedthrough | dB | -45 max | -78.6 | -69.92 | -65.81 | -85.14 | -63.21 | extracted core | met |
| image | dBc | -50 max |  | -50.11 (worst of 20) |  |  |  | extracted core | met |
| power | mW | 1.8 max | 1.719 |  |  |  |  | extracted core | met |
| sleep_current | uA | 2 max |  |  |  | 0.007225 |  | extracted core | met |
| wake_settle | ns | 400 max | 273.5 | 273.5 | 273.5 | 273.5 | 273.5 | extracted core | met |
| wake_ready | ns | 0 min | 75.7 | 75.82 | 75.81 | 75.64 | 75.69 | extracted core | met |
| tail_headroom | V | 0.2 min |  | 0.3328 |  |  |  | extracted core | met |
| model_sfdr | dB | none, stretch | 72.34 |  |  |  |  | model | printed |
| noise | uV | none, stretch | 152.8 | 142.9 | 161.6 | 159.8 | 155.1 | extracted core | printed |
| logic_bench |  | 0 max | 0 |  |  |  |  | RTL | met |
| logic_reset |  | 0 max | 0 |  |  |  |  | RTL | met |
| flow_routing |  | 0 max | 0 |  |  |  |  | routed | met |
| flow_slack_slow | ns | 0 min | 0.3911 |  |  |  |  | routed | met |
| flow_slack_fast | ns | 0 min | 0.2039 |  |  |  |  | routed | met |
| wake_clamp | mV | 1 max | 0.5017 | 0.4332 | 0.6161 | 0.2763 | 0.3177 | extracted core | met |
| model_sfdr_4096 | dB | none, stretch | 72.34 | 69.04 | 67.39 | 69.3 | 75.33 | model | printed |
| model_sfdr_min | dB | 60 min | 72.34 | 69.04 | 67.38 | 69.3 | 75.33 | model | met |
| model_sfdr_typical | dB | 64 min | 72.34 |  |  |  |  | model | met |
| switch_held_hd3 | dBc | -74 max | -85.86 | -76.38 | -75.95 | -88.8 | -80.86 | extracted core | met |
| body_forward | V | 0.3 max | 0.1828 | 0.09842 | 0.1514 | 0.2585 | 0.207 | extracted core | met |
| mux_gain_a |  | 0.35 to 0.45 | 0.3793 | 0.3974 | 0.3796 | 0.3629 | 0.3565 | extracted core | met |
| mux_gain_b |  | 0.35 to 0.45 | 0.3793 | 0.3974 | 0.3796 | 0.3629 | 0.3565 | extracted core | met |
| mux_hd3 | dBc | -72 max | -74.85 | -74.68 | -73.14 | -74.44 | -74.02 | extracted core | met |
| mux_vbp_settling | mV | 1 max | 0.0469 | 0.0001 | 0.2518 | 0.096 | 0.2936 | extracted core | met |
| mux_idle_pair | nA | 70 max | 0.003594 | 1.29e-06 | 0.04946 | 0.3525 | 0.3106 | extracted core | met |
| driver_skew | ps | -8 to 8 | 2.621 | 4.615 | 7.231 | -6.125 | 0.8802 | extracted core | met |
| driver_overlap | ps | 0 max | 0 | 0 | 0 | 0 | 0 | extracted core | met |
| driver_gap | ns | 0.2 min | 0.8381 | 1.47 | 1.197 | 0.5721 | 0.8554 | extracted core | met |
| driver_gap_max | ns | 0.3 max | 0.8741 | 1.524 | 1.249 | 0.5967 | 0.8926 | extracted core | missed, out of reach after three attempts |
| driver_delay_a | ns | 0.45 min |  |  |  | 0.8044 |  | extracted core | met |
| driver_delay_b | ns | 0.45 min |  |  |  | 0.7983 |  | extracted core | met |
| switch_ron_ratio |  | 1.55 max |  |  | 1.541 |  |  | extracted core | met |

Figures from the `signoff run` of `.ci/run` on a clean clone of fd952ef on 2026-12-25 (curves of the spectra, SFDR against corner and wake-up from the same run; SFDR against input frequency and on-resistance from the sweeps record of 2026-12-25).
<!-- table end -->

## Noise

ngspice has no periodic noise analysis, so the noise is an estimate, not a measurement. It is .noise of the tracking path and of the mux with the poly resistors' 4kTR added by hand (the kit's resistor models are silent), plus the hold capacitors' kT/C. At tt the estimate is 153 uV rms at the differential output, 0.41 mV referred to the input through the path gain of 0.374, against the 0.3 mV of the noise budget.

| contribution at tt | output (uV rms) |
|---|---|
| mux tail sources | 125.1 |
| load resistors | 66.2 |
| degeneration resistors | 40.1 |
| hold capacitors, kT/C | 31.2 |
| mux input pairs | 24.5 |
| switches | 11.6 |
| total | 152.8 |

## Mismatch, the fs/2 tone and the trim

Over 20 fixed mismatch seeds at ss_cold the sampling skew between the pairs is -50.5 ps to +50.5 ps and their path gain difference -0.16 % to +0.30 %. The worst image at fs/2 - fin is -50.11 dBc (seed 19), 0.1 dB inside the specification's -50 dBc before trim. The two pairs' output offsets lie between -8.5 mV and +7.6 mV, and their difference, up to 10.5 mV, appears as a tone at fs/2 of -21.1 dBc at worst and -53.9 dBc at best. No row judges it. The path-gain trim that follows must cover the offset difference (about +/-11 mV at the output) as well as the gain difference (+/-0.3 %) and the image of about 50 ps of skew.

Each output sample keeps a small part of the previous one while the output settles: 0.15 % at tt, 0.42 % at ss_cold, 0.59 % at ss_hot, 0.04 % at ff_hot and -0.05 % at ff_hot_1v62, alike for both pairs. A scanning converter that changes channel between samples carries that part of the previous channel into the next.

## Curves

Output spectrum at tt and at the corner with the lowest SFDR, 128 samples without a window:

![output spectrum](datasheet/spectrum.png)

SFDR against corner:

![SFDR against corner](datasheet/sfdr_corners.png)

SFDR against input frequency, from the real-number model at each corner (the sweeps record):

![SFDR against input frequency](datasheet/sfdr_frequency.png)

On-resistance of one tracking switch against its input level, from the on-resistance deck of the sweeps record (extracted core):

![on-resistance](datasheet/on_resistance.png)

Wake-up at tt:

![wake-up](datasheet/wake.png)

The drawn core:

![core layout](core_layout.png)

## Model

model/trackhold.sv is a real-number SystemVerilog model of the whole circuit, run under Verilator, with the same pins as the macro. Each switch node tracks its input through dV/dt = (Vin - V) / (Ron(Vin) C) while its phase is high, and freezes at its pair's own sampling instant. The held node adds the feedthrough times the input's change since that instant, and the lift. The mux applies each pair's own cubic transfer curve, path gain and offset, followed by the output pole. The bias settles after BIAS_EN, DRIVE_EN starts and stops the sampling, and CLAMP shorts the outputs at their common mode. The model bench measures the parameters at each corner: on-resistance, feedthrough and the mux transfer curves from block decks, and each pair's gain, sampling instant and offset from the whole circuit at 18.75 MHz, read from 400 ns, when READY has risen. It then runs the sfdr bench's 128-sample record and a 4096-point record through the model and measures both with the transistor benches' spectrum code. In the run of the table the model gives 72.34 dB at tt against the extracted circuit's 73.23 dB, so model_error_db is 0.89 dB, within the 3 dB that the specification allows, and 67.4 dB to 75.3 dB over the five corners against 67.3 dB to 73.2 dB. The sweeps record gives its SFDR against input frequency and amplitude at 4096 points. The model leaves out the third harmonic that the mux's turn-on kick puts on the held node, so it reads high where that harmonic leads: 3.3 dB at ff_hot_1v62, where the output's third harmonic sets the SFDR. The output pole and the bias time constant are estimates.

## Logic

wake_ctrl is synthesisable SystemVerilog. It is checked by a self-checking Verilator bench around the model, which raises and lowers EN at 18 phases of CLK and checks every output against its expected count, DRIVE_EN changing only while CLK is low and READY never before the model's output has settled, and by an Icarus reset test that counts every unknown output from EN low onwards. It goes through the kit's stock OpenROAD flow for sky130hd, and OpenSTA times the routed block at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate. The rows logic_bench, logic_reset, flow_routing, flow_slack_slow and flow_slack_fast in the table give the figures.

## Limitations

- At the process corners sf and fs, outside the five sign-off corners, the edge driver's receiver moves the sampling skew to -109 ps to +47 ps and the SFDR falls to 43.6 dB to 58.9 dB (the crossings record). A receiver whose switching point does not follow the n/p skew is needed there.
- The non-overlap gap between the pairs' switch gates is 0.57 ns to 1.52 ns against the 0.3 ns largest gap of the driver_gap_max row, which three recorded attempts did not reach. No overlap was found at any corner.
- The mux, bias, output clamp and controller are not drawn. Their wire loads are estimates.
