* trackhold power: 40 MS/s with the 19.0625 MHz tone

.include fixture.spice
.include ../spice/trackhold.spice

vclock clk_source 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
venable en 0 pwl(0 0 19.9n 0 20.1n {vdd})
vsignal_p srcp 0 sin(0.4 0.15 19.0625meg)
vsignal_n srcn 0 sin(0.4 -0.15 19.0625meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vddpin) i(vibiaspin) v(ready)
* steps of at most 200 ps: 50 ps gave the same figures from twice the time points (design failures, Transient tolerance)
tran 50p 1.4u 0 200p
wrdata power.dat i(vddpin) i(vibiaspin) v(ready)
.endc
.end
