on-resistance of pair A's positive switch against input, clock held high so that it tracks

vsupply vdd 0 {vdd}

* 10 uA into the bias cell from a pfet_01v8 mirror on a supply of its own
vbench_supply bench_supply 0 {vdd}
ireference mirror_gate 0 10u
xmirror_in mirror_gate mirror_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmirror_out ibias mirror_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vbias_en bias_en 0 pwl(0 0 5n 0 5.2n {vdd})
vbias_enb bias_enb 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xbias ibias vbp vbpt bias_en bias_enb vdd 0 bias
cwire_vbp vbp 0 30f

* 1 mV across the switch, its level stepped from 0.1 V to 0.7 V below
xron ron_inp ron_inn vdd vdd vdd ron_hap ron_han ron_hbp ron_hbn ron_sela ron_selab ron_selb ron_selbb vbp vdd 0 core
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
