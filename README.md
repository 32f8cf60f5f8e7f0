# trackhold

trackhold is a hard-macro differential track-and-hold for the 10-bit SAR ADC of a SKY130 microcontroller. It samples at 40 MS/s on both edges of a 20 MHz clock, from 1.62 V to 1.98 V and -40 C to 85 C. Two pairs of dynamic body bias switches take turns onto MIM hold capacitors, and a 2:1 PMOS mux passes the pair that is holding to the output. The [datasheet](doc/datasheet.md) gives the pins, the timing, the clock's duty-cycle tolerance, every figure at every corner and the curves.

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

The rows of the specification, each over its corners or at its worst mismatch seed. "extracted" means the core as Magic extracts it with the other blocks from their schematics, and "model" the real-number model with its parameters measured on that circuit.

<!-- results begin: written by doc/datasheet.py -->
| row | limit | result | from | status |
|---|---|---|---|---|
| aperture_typical | -2.5 to 2.5 ns | 0.683 ns (tt) | extracted | met |
| aperture | -2.5 to 2.5 ns | 0.530 to 1.05 ns over 5 corners | extracted | met |
| sfdr_typical | 64 dB min | 76.5 dB (tt) | extracted | met |
| sfdr | 60 dB min | 67.5 to 76.5 dB over 5 corners | extracted | met |
| sfdr_stretch | 66 dB min, stretch | 67.5 to 76.5 dB over 5 corners | extracted | printed |
| feedthrough | -45 dB max | -75.8 to -60.5 dB over 5 corners | extracted | met |
| image | -50 dBc max | -48.1 dBc (worst of 20 seeds, ss_cold) | extracted, through the model | missed |
| power | 1.8 mW max | 1.72 mW (tt) | extracted | met |
| sleep_current | 2 uA max | 0.00722 uA (ff_hot) | extracted | met |
| wake_settle | 400 ns max | 274 ns over 5 corners | extracted | met |
| wake_ready | 0 ns min | 75.6 to 75.8 ns over 5 corners | extracted | met |
| tail_headroom | 0.2 V min | 0.332 V (ss_cold) | extracted | met |
| model_sfdr | none, stretch | 77.2 dB (tt) | model | printed |
| noise | none, stretch | 143 to 162 uV over 5 corners | extracted | printed |
| logic_bench | 0 max | 0 | RTL | met |
| logic_reset | 0 max | 0 | RTL | met |
| flow_routing | 0 max | 0 | routed | met |
| flow_slack_slow | 0 ns min | 0.391 ns | routed | met |
| flow_slack_fast | 0 ns min | 0.204 ns | routed | met |
| model_error_db | 3 dB max | 0.683 dB (tt) | model against extracted | met |

The run ended with SIGNOFF OPEN.

Written by doc/datasheet.py from the .ci/run of d918f3c on a clean clone, 2026-12-25.
<!-- results end -->

## Use

The project needs `signoff`, xschem, Yosys with read_slang, ngspice, Magic, the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, pytest and pytest-xdist. The datasheet's curves also need matplotlib. The leaf cells are xschem schematics in cells/, the upper levels hand-written SPICE in spice/, the controller SystemVerilog in rtl/, the drawn core a Magic script in layout/, the benches in benches/ with their measurements in measure/, and the sign-off configurations in signoff/.

| command | what it does |
|---|---|
| `make test` | the tests, eight at a time |
| `make sfdr` | the sfdr bench at tt |
| `make signoff` | `signoff run signoff/trackhold.toml` |
| `make layout`, `make layout-png`, `make layout-check` | builds the drawn core into build/layout, draws its picture, matches each drawn cell on its own |
| `make crossings` | the main benches at sf, fs and the supply and temperature crossings that the five corners leave out, too long for CI |
| `make sweeps` | the model's sweeps and the on-resistance deck |
| `make datasheet RUN="..."` | the generated tables of this file and of the datasheet, and its curves, from build/signoff/trackhold, the Model sweeps record and the crossings record, with RUN naming the run of build/signoff/trackhold |

Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending. signoff/core.toml judges the drawn core alone with DRC, LVS, core_skew and core_offset_difference. `.ci/run` installs what is missing, builds the netlists from source, runs the tests and runs `signoff run` on each configuration in signoff/, side by side, each into its own log under build/ci. On a clean clone of bb3aaa6, whose circuit is that of d918f3c, it took 22.5 minutes on the 8-core design machine (d918f3c itself: 21.8 minutes), within the 30 minutes that CI aims at.

Four planted faults are patches that signoff applies to a copy of the project, and each must fail its row:

| patch in tests/faults | change | row it fails |
|---|---|---|
| switch_body_to_vss | switches without their deep n-well, every body on VSS | switch_ron_ratio |
| mux_degeneration_width | pair B's middle degeneration resistor 2.58 um wide instead of 2.85 um | image_systematic (its spectrum from the model) |
| drive_en_rising_edge | DRIVE_EN released on a rising CLK edge | logic_bench |
| phase_wire_detour | pair A's PHA line with a 720 um metal5 serpentine | core_skew, signoff/core.toml |
