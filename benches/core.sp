core alone: sampling instant and gain of each pair from its held nodes

.include fixture.spice

* supply, and VBP from a diode at the bias cell's current density in place of the bias cell
vsupply vdd 0 {vdd}
ivbp vbp 0 16u
xvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=25.6 nf=1 ad=7.42 as=7.42 pd=51.78 ps=51.78 nrd=0.0113 nrs=0.0113 sa=0 sb=0 sd=0

* clock, driver enabled while CLK is low so that the first phase is whole
vclock clk_source 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
rsource_clk clk_source clk 50
vdrive_en drive_en 0 pwl(0 0 10n 0 10.2n {vdd})

* 17.5 MHz, which each pair's eight samples at 20 MS/s see as exactly one cycle
vsignal_p srcp 0 sin(0.4 0.15 17.5meg)
vsignal_n srcn 0 sin(0.4 -0.15 17.5meg)
rsource_p srcp inp 200
rsource_n srcn inn 200

xcore inp inn clk drive_en vdd hap han hbp hbn sela selab selb selbb vbp vdd 0
+ body_ap body_an body_bp body_bn core
xwells body_ap body_an body_bp body_bn vdd well_junctions

* mux inputs and select lines
cload_ap hap 0 50f
cload_an han 0 50f
cload_bp hbp 0 50f
cload_bn hbn 0 50f
cload_sela sela 0 30f
cload_selab selab 0 30f
cload_selb selb 0 30f
cload_selbb selbb 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(hap) v(han) v(hbp) v(hbn) v(srcp) v(srcn) v(clk)
tran 20p 550n 0 20p
wrdata core.dat v(hap) v(han) v(hbp) v(hbn) v(srcp) v(srcn) v(clk)
.endc
.end
