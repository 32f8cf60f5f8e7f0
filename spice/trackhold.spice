* trackhold top level

.subckt trackhold VDD VSS INP INN OUTP OUTN CLK EN READY IBIAS

xwake CLK EN BIAS_EN DRIVE_EN CLAMP READY VDD VSS wake_ctrl
xbias_inverter BIAS_EN VSS VSS VDD VDD BIAS_ENB sky130_fd_sc_hd__inv_2
xclamp_inverter CLAMP VSS VSS VDD VDD CLAMPB sky130_fd_sc_hd__inv_2

* the clamp switch's 400 um gate hangs on a driver of its own, so that it opens only after CLAMP has fallen
xclamp_driver CLAMPB VSS VSS VDD VDD CLAMPG sky130_fd_sc_hd__inv_8

xcore INP INN CLK DRIVE_EN BIAS_EN HAP HAN HBP HBN SELA SELAB SELB SELBB VBP VDD VSS
+ BODY_AP BODY_AN BODY_BP BODY_BN core
xwells BODY_AP BODY_AN BODY_BP BODY_BN VDD well_junctions
xbias IBIAS VBP VBPT BIAS_EN BIAS_ENB VDD VSS bias
xmux HAP HAN HBP HBN OUTP OUTN SELA SELAB SELB SELBB VBP VBPT VDD VSS mux
xclamp OUTP OUTN CLAMPG CLAMPB VDD VSS out_clamp

xwires VBP SELA SELAB SELB SELBB OUTP OUTN VSS wire_estimates

.ends trackhold

* the switches' well junctions to their deep n-well, which the extracted core gives only as a fixed capacitance
.subckt well_junctions BODY_AP BODY_AN BODY_BP BODY_BN DNW
xjunction_ap BODY_AP DNW well_junction
xjunction_an BODY_AN DNW well_junction
xjunction_bp BODY_BP DNW well_junction
xjunction_bn BODY_BN DNW well_junction
.ends well_junctions

.subckt wire_estimates VBP SELA SELAB SELB SELBB OUTP OUTN VSS

* VBP runs about 200 um to the four tail groups
cwire_vbp VBP VSS 30f

* select lines from the core to the mux, about 150 um
cwire_sela SELA VSS 20f
cwire_selab SELAB VSS 20f
cwire_selb SELB VSS 20f
cwire_selbb SELBB VSS 20f

* outputs to the macro pins
cwire_outp OUTP VSS 25f
cwire_outn OUTN VSS 25f

.ends wire_estimates
