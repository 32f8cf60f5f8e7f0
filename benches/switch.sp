clocked switch pairs with lift and mux, held nodes read at the end of each hold

vsupply vdd 0 {vdd}

* 10 uA into the bias cell from a pfet_01v8 mirror on a supply of its own
vbench_supply bench_supply 0 {vdd}
ireference mirror_gate 0 10u
xmirror_in mirror_gate mirror_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmirror_out ibias mirror_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* enables: bias first, then the driver while CLK is low so that the first phase is whole
vbias_en bias_en 0 pwl(0 0 5n 0 5.2n {vdd})
vbias_enb bias_enb 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
vdrive_en drive_en 0 pwl(0 0 60n 0 60.2n {vdd})

* clock and input through their source resistances
vclock clk_source 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
rsource_clk clk_source clk 50
vsignal_p srcp 0 sin(0.4 0.15 19.0625meg)
vsignal_n srcn 0 sin(0.4 -0.15 19.0625meg)
rsource_p srcp inp 200
rsource_n srcn inn 200

xcore inp inn clk drive_en bias_en hap han hbp hbn sela selab selb selbb vbp vdd 0 core
xbias ibias vbp vbpt bias_en bias_enb vdd 0 bias
xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd 0 mux

* wire estimates as in the top level, and the output loads
cwire_vbp vbp 0 30f
cwire_sela sela 0 20f
cwire_selab selab 0 20f
cwire_selb selb 0 20f
cwire_selbb selbb 0 20f
cload_p outp 0 0.525p
cload_n outn 0 0.525p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* reltol=1e-5 here alone: at reltol=1e-4 the held third harmonic at ss_cold wanders between
* -70.8 dBc and -74.5 dBc with sizes that do not move it at reltol=1e-5 (-76.4 dBc each time),
* and the second harmonic sits at -88 dBc against -122 dBc (design failures, Transient tolerance)
option reltol=1e-5
save v(hap) v(han) v(hbp) v(hbn) v(srcp) v(srcn) v(clk)
* steps of at most 200 ps: 50 ps gave the same held third harmonic from 1.5 times the time points (design failures,
* Transient tolerance)
tran 50p 3.602u 0 200p

wrdata switch.dat v(hap) v(han) v(hbp) v(hbn) v(srcp) v(srcn) v(clk)
.endc
.end
