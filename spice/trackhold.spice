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

* each switch well's junction to its deep n-well, the kit's pw2dn card for the drawn well (89 um^2, 39 um of
* perimeter) without its series resistance, which stalls ngspice even in reverse bias; Magic extracts the junction as
* a fixed 13.5 fF, which the simulated extraction of core leaves out
.subckt well_junctions BODY_AP BODY_AN BODY_BP BODY_BN DNW
djunction_ap BODY_AP DNW pw_dnw_junction area=89 pj=39
djunction_an BODY_AN DNW pw_dnw_junction area=89 pj=39
djunction_bp BODY_BP DNW pw_dnw_junction area=89 pj=39
djunction_bn BODY_BN DNW pw_dnw_junction area=89 pj=39
.model pw_dnw_junction d level=3 tlevc=1 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12} bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17
+ xti=3.0 tref=30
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
