* trackhold power: 40 MS/s with the 19.0625 MHz tone, with the supply current of each block

.include macro.spice

* the blocks of trackhold, each on a VDD branch of its own, because ngspice senses a current only at the top level
vcore_supply vdd vdd_core 0
vmux_supply vdd vdd_mux 0
vbias_supply vdd vdd_bias 0
vcontroller_supply vdd vdd_controller 0
vrest_supply vdd vdd_rest 0

xwake clk en bias_en drive_en clamp ready vdd_controller 0 wake_ctrl
xbias_inverter bias_en 0 0 vdd_controller vdd_controller bias_enb sky130_fd_sc_hd__inv_2
xclamp_inverter clamp 0 0 vdd_controller vdd_controller clampb sky130_fd_sc_hd__inv_2
xclamp_driver clampb 0 0 vdd_controller vdd_controller clampg sky130_fd_sc_hd__inv_8
xcore inp inn clk drive_en bias_en hap han hbp hbn sela selab selb selbb vbp vdd_core 0
+ body_ap body_an body_bp body_bn core
xwells body_ap body_an body_bp body_bn vdd_rest well_junctions
xbias ibias vbp vbpt bias_en bias_enb vdd_bias 0 bias
xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd_mux 0 mux
xclamp outp outn clampg clampb vdd_rest 0 out_clamp
xwires vbp sela selab selb selbb outp outn 0 wire_estimates

vclock clk_source 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
venable en 0 pwl(0 0 19.9n 0 20.1n {vdd})
vsignal_p srcp 0 sin(0.4 0.15 19.0625meg)
vsignal_n srcn 0 sin(0.4 -0.15 19.0625meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vddpin) i(vibiaspin) v(ready) i(vcore_supply) i(vmux_supply) i(vbias_supply) i(vcontroller_supply)
+ i(vrest_supply)
* steps of at most 200 ps: 50 ps gave the same figures from twice the time points (design failures, Transient tolerance)
tran 50p 1.4u 0 200p
wrdata power.dat i(vddpin) i(vibiaspin) v(ready) i(vcore_supply) i(vmux_supply) i(vbias_supply)
+ i(vcontroller_supply) i(vrest_supply)
.endc
.end
