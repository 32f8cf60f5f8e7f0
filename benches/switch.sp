clocked switch pairs with lift and mux, held nodes read at the end of each hold

.include fixture.spice

vsupply vdd 0 {vdd}

* 10 uA into the bias cell
xreference ibias bias_reference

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

xcore inp inn clk drive_en bias_en hap han hbp hbn sela selab selb selbb vbp vdd 0
+ body_ap body_an body_bp body_bn core
xwells body_ap body_an body_bp body_bn vdd well_junctions
xbias ibias vbp vbpt bias_en bias_enb vdd 0 bias
xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd 0 mux

* wire estimates of the top level, and the output loads
xwires vbp sela selab selb selbb outp outn 0 wire_estimates
cload_p outp 0 0.5p
cload_n outn 0 0.5p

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
