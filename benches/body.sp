floating bodies of the four switches in hold, clocked with the lift and the mux

.include fixture.spice

vsupply vdd 0 {vdd}

* 10 uA into the bias cell
xreference ibias bias_reference

* enables: bias first, then the driver while CLK is low so that the first phase is whole
vbias_en bias_en 0 pwl(0 0 5n 0 5.2n {vdd})
vbias_enb bias_enb 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
vdrive_en drive_en 0 pwl(0 0 60n 0 60.2n {vdd})

* full scale near Nyquist, so that the input moves most while each pair holds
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
save v(inp) v(inn) v(hap) v(han) v(hbp) v(hbn) v(xcore.pha) v(xcore.phb) v(body_ap) v(body_an) v(body_bp) v(body_bn)
tran 50p 1.2u 0 50p
wrdata body.dat v(inp) v(inn) v(hap) v(han) v(hbp) v(hbn) v(xcore.pha) v(xcore.phb) v(body_ap) v(body_an) v(body_bp) v(body_bn)
.endc
.end
