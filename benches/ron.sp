on-resistance of pair A's switches, clock held high so that they track

.include fixture.spice

vsupply vdd 0 {vdd}

* 10 uA into the bias cell
xreference ibias bias_reference
vbias_en bias_en 0 pwl(0 0 5n 0 5.2n {vdd})
vbias_enb bias_enb 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xbias ibias vbp vbpt bias_en bias_enb vdd 0 bias
xwires vbp ron_sela ron_selab ron_selb ron_selbb wire_outp wire_outn 0 wire_estimates

* 1 mV across each switch of pair A, at 0.25 V and at 0.55 V
xron ron_inp ron_inn vdd vdd vdd ron_hap ron_han ron_hbp ron_hbn ron_sela ron_selab ron_selb ron_selbb vbp vdd 0
+ body_ap body_an body_bp body_bn core
xwells body_ap body_an body_bp body_bn vdd well_junctions
vlow_in ron_inp 0 0.2505
vlow_out ron_hap 0 0.2495
vhigh_in ron_inn 0 0.5505
vhigh_out ron_han 0 0.5495
rron_hbp ron_hbp 0 1g
rron_hbn ron_hbn 0 1g

.control
set num_threads=1
save i(vlow_out) i(vhigh_out)
tran 50p 101n 0 50p

meas tran low_current find i(vlow_out) at=100n
meas tran high_current find i(vhigh_out) at=100n
let ron_ohm_025 = 1e-3/low_current
let ron_ohm_055 = 1e-3/high_current
let ron_ratio = ron_ohm_055/ron_ohm_025
print ron_ohm_025 ron_ohm_055 ron_ratio
.endc
.end
