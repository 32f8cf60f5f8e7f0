* trackhold top level

.subckt trackhold VDD VSS INP INN OUTP OUTN CLK EN READY IBIAS

xwake CLK EN BIAS_EN DRIVE_EN CLAMP READY VDD VSS wake_ctrl
xbias_inverter BIAS_EN VSS VSS VDD VDD BIAS_ENB sky130_fd_sc_hd__inv_2
xclamp_inverter CLAMP VSS VSS VDD VDD CLAMPB sky130_fd_sc_hd__inv_2

* the clamp switch's 400 um gate hangs on a driver of its own, so that it opens only after CLAMP has fallen
xclamp_driver CLAMPB VSS VSS VDD VDD CLAMPG sky130_fd_sc_hd__inv_8

xcore INP INN CLK DRIVE_EN BIAS_EN HAP HAN HBP HBN SELA SELAB SELB SELBB VBP VDD VSS core
xbias IBIAS VBP VBPT BIAS_EN BIAS_ENB VDD VSS bias
xmux HAP HAN HBP HBN OUTP OUTN SELA SELAB SELB SELBB VBP VBPT VDD VSS mux
xclamp OUTP OUTN CLAMPG CLAMPB VDD VSS out_clamp

* wire estimates: VBP runs about 200 um to the four tail groups
cwire_vbp VBP VSS 30f

* wire estimates: select lines from the core to the mux, about 150 um
cwire_sela SELA VSS 20f
cwire_selab SELAB VSS 20f
cwire_selb SELB VSS 20f
cwire_selbb SELBB VSS 20f

* wire estimates: outputs to the macro pins
cwire_outp OUTP VSS 25f
cwire_outn OUTN VSS 25f

.ends trackhold
