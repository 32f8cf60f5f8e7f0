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

RESULTS_TABLE

## Use

Two commands set the work up. The first runs the main job, the sfdr bench at the typical corner; the second runs the project's tests.

```
make sfdr
make test
```

The project needs `signoff`, the sign-off command installed on the design machines. `make signoff` runs it over the whole configuration, and only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failure is on the pending list in signoff/pending. The project also needs xschem, Yosys with read_slang, ngspice and the sky130A PDK under $PDK_ROOT, and Python 3 with numpy and pytest. `.ci/run` installs what is missing, builds the netlists from source, runs the tests and runs `signoff run` on each configuration in signoff/.

## Layout of the repository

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
