on-resistance of pair A's positive switch against input, clock held high so that it tracks

.include fixture.spice

vsupply vdd 0 {vdd}

* 10 uA into the bias cell
xreference ibias bias_reference
vbias_en bias_en 0 pwl(0 0 5n 0 5.2n {vdd})
vbias_enb bias_enb 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xbias ibias vbp vbpt bias_en bias_enb vdd 0 bias
xwires vbp ron_sela ron_selab ron_selb ron_selbb wire_outp wire_outn 0 wire_estimates

* 1 mV across the switch, its level stepped from 0.1 V to 0.7 V below
xron ron_inp ron_inn vdd vdd vdd ron_hap ron_han ron_hbp ron_hbn ron_sela ron_selab ron_selb ron_selbb vbp vdd 0
+ body_ap body_an body_bp body_bn core
xwells body_ap body_an body_bp body_bn vdd well_junctions
vlevel_in ron_inp 0 0.1005
vlevel_out ron_hap 0 0.0995
vneutral ron_inn 0 0.4
rron_han ron_han 0 1g
rron_hbp ron_hbp 0 1g
rron_hbn ron_hbn 0 1g

.control
set num_threads=1
save i(vlevel_out)
let level_mv = 100
while level_mv <= 700
  let level_in = level_mv/1000 + 0.0005
  let level_out = level_mv/1000 - 0.0005
  alter vlevel_in dc = $&level_in
  alter vlevel_out dc = $&level_out
  tran 50p 101n 0 50p
  meas tran level_current find i(vlevel_out) at=100n
  let ron_ohm = 1e-3/level_current
  echo "ron_ohm_$&level_mv = $&ron_ohm"
  let level_mv = level_mv + 100
end
.endc
.end
