* trackhold input charge: mid-scale, 0.3 V differential and full scale at 19.0625 MHz

.include macro.spice

xdut vdd 0 inp inn outp outn clk en ready ibias trackhold

vclock clk_source 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
venable en 0 pwl(0 0 19.9n 0 20.1n {vdd})

* mid-scale, then 0.3 V differential from 612.5 ns and back at 912.5 ns, each step in the middle of pair B's track,
* then full scale from the sine in series, which starts at 1 us
vsignal_p srcp sine_p pwl(0 0.4 612.4n 0.4 612.6n 0.55 912.4n 0.55 912.6n 0.4)
vsignal_n srcn sine_n pwl(0 0.4 612.4n 0.4 612.6n 0.25 912.4n 0.25 912.6n 0.4)
vsine_p sine_p 0 sin(0 0.15 19.0625meg 1u)
vsine_n sine_n 0 sin(0 -0.15 19.0625meg 1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* reltol=1e-5 here alone: at reltol=1e-4 the static capacitance at tt reads 120 fF against 149 fF at 1e-5
* and 154 fF at 1e-6, and the net charge of a DC half period -0.50 fC against -0.05 fC and -0.01 fC
option reltol=1e-5
save i(vsignal_p) i(vsignal_n) v(srcp) v(srcn) v(clk) v(ready) v(outp) v(outn)
+ v(xdut.xcore.pha) v(xdut.xcore.phb) v(xdut.sela) v(xdut.selb)
tran 50p 1.252u 0 200p
wrdata input_charge.dat i(vsignal_p) i(vsignal_n) v(srcp) v(srcn) v(clk) v(ready) v(outp) v(outn)
+ v(xdut.xcore.pha) v(xdut.xcore.phb) v(xdut.sela) v(xdut.selb)
.endc
.end
