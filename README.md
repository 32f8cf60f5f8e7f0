# trackhold

trackhold is a hard-macro differential dual-edge track-and-hold for the 10-bit SAR ADC of a SKY130 microcontroller. It samples at 40 MS/s from a 20 MHz clock, one sample on each clock edge, and runs from 1.62 V to 1.98 V between -40 C and 85 C. Two pairs of dynamic body bias switches take turns: pair A tracks while CLK is high and samples on its falling edge, pair B tracks while CLK is low and samples on its rising edge. Each switch is an nfet_01v8_lvt in a p-well of its own over deep n-well, with a half-width dummy and a body transistor that ties the body to the input while tracking and lets it float in hold. The samples sit on cap_mim_m3_1 hold capacitors, and a 2:1 PMOS mux passes the pair that is holding to the output. A matched edge driver makes both sampling edges, a bias mirror with power-down makes the mux tail bias, and a SystemVerilog wake-up controller sequences enable.

```
            +------------------------------ core -----------------------------+
 INP --+--->| dbb_switch A+ --+-- hold_caps --+                                |
 INN --|--->| dbb_switch A- --+               |                                |
       +--->| dbb_switch B+ --+               +--> HAP HAN HBP HBN ------------+--> mux ---> OUTP
       +--->| dbb_switch B- --+                                                |     ^  ^    OUTN
 CLK ------>| edge_driver ---> PHA PHAB PHB PHBB, SELA SELAB SELB SELBB --------+-----+  |
            +-----------------------------------------------------------------+        |
 IBIAS ---> bias (power-down) ---> VBP ----------------------------------------------------+
 EN -----> wake_ctrl ---> BIAS_EN, DRIVE_EN, CLAMP ---> out_clamp (OUTP to OUTN)
                     \--> READY
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | differential input, 0.4 V common mode, 0.6 Vpp differential full scale |
| OUTP, OUTN | output | held differential output, about 0.4 V common mode, for a 0.5 pF load per side |
| CLK | input | 20 MHz, 50 % duty; a sample is taken on each edge |
| EN | input | high to run, low to sleep; clears the controller asynchronously |
| READY | output | high from the seventh rising CLK edge after EN |
| IBIAS | input | 10 uA sourced into the pin |

## Results

The figures below come from `signoff run signoff/trackhold.toml`, run by `.ci/run` on a clean clone of main on 2026-12-23, and are read from its spec/values.csv. Every figure is from the schematic: leaf cells as netlisted from xschem, with the kit's junction areas and the estimated wire loads of the upper levels, and the wake-up controller as the kit's standard-cell transistor netlists. Nothing is extracted yet, and there is no model yet. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| aperture_typical, aperture (ns) | -2.5 to 2.5 | 0.39 | 0.64 | 0.57 | 0.28 | met |
| sfdr_typical (dB) | 64 min, tt | 56.8 | | | | missed |
| sfdr (dB) | 60 min | 56.8 | 62.5 | 48.5 | 47.5 | missed |
| sfdr_stretch (dB) | 66 min, stretch | 56.8 | 62.5 | 48.5 | 47.5 | missed, gates nothing |
| feedthrough (dB) | -45 max | -52.3 | -52.5 | -52.0 | -52.5 | met |
| power (mW) | 1.8 max, tt | 0.93 | | | | met |
| sleep_current (uA) | 2 max, ff_hot | | | | 0.006 | met |
| wake_settle (ns) | 400 max | 273.5 | 273.5 | 273.5 | 273.5 | met |
| wake_ready (ns) | 0 min | 75.7 | 75.8 | 75.8 | 75.6 | met |
| tail_headroom (V) | 0.2 min, ss_cold | | 0.323 | | | met |
| image, model_sfdr, noise, logic, flow | | | | | | not built yet |

In the sfdr runs the third harmonic is -56.8 dBc at tt, -62.5 dBc at ss_cold, -48.5 dBc at ss_hot and -47.5 dBc at ff_hot, and the image at fs/2 - fin is -73.3, -65.7, -80.0 and -62.5 dBc. The mux alone gives -61.5 dBc of third harmonic at tt and -52.5 dBc at ff_hot, and the edge driver's sampling skew is within 4.4 ps at the four corners. Every row that is missed is in signoff/pending with its figure and reason, and doc/failures.rst keeps the attempts.

## Use

Two commands set the work up. The first runs the main job, the sfdr bench at the typical corner; the second runs the project's tests.

```
make sfdr
make test
```

The project needs `signoff`, the sign-off command installed on the design machines. `make signoff` runs it over the whole configuration, and only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failure is on the pending list in signoff/pending. The project also needs xschem, Yosys with read_slang, ngspice and the sky130A PDK under $PDK_ROOT, and Python 3 with numpy and pytest. `.ci/run` installs what is missing, builds the netlists from source, runs the tests and runs `signoff run` on each configuration in signoff/. On the 8-core design machine the whole of `.ci/run` took 301 s on 2026-12-23, of which the sign-off run took 294 s; the sfdr bench, the longest, takes about 3.5 minutes a corner.

## Layout

Nothing is drawn yet. The drawn block will be core: the four switches with their dummies and body transistors, the common-centroid hold capacitors and the edge driver, in one Magic script, so that the phase wires to both pairs are drawn alike. Once drawn, core is listed in the sign-off configuration as the drawn block in place of its leaf cells, and the sfdr, feedthrough and image benches take its extracted netlist and fail without it, because a skew of 30 ps between the phase wires would give an image near -55 dBc that no schematic bench sees. The mux, bias, clamp and controller stay schematic with estimated wire loads.

## Repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics |
| spice/ | hand-written upper levels, core and trackhold |
| rtl/ | wake_ctrl in SystemVerilog, its synthesis script and the netlister that writes it as kit cells |
| benches/ | ngspice benches |
| measure/ | the measurements that the benches' post scripts run |
| tests/ | tests of the measurements |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | design review and design failures |
