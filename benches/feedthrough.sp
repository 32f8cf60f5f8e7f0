* trackhold hold feedthrough: pair A holds while the tone runs on

.include macro.spice

xdut vdd 0 inp inn outp outn clk en ready ibias trackhold

* 28 whole periods: READY, then 20 samples of pair A for the path gain; CLK stays low from 1400 ns
vclock clk_source 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n 28)
venable en 0 pwl(0 0 19.9n 0 20.1n {vdd})
vsignal_p srcp 0 sin(0.4 0.15 19.0625meg)
vsignal_n srcn 0 sin(0.4 -0.15 19.0625meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.hap) v(xdut.han) v(outp) v(outn) v(inp) v(inn) v(clk) v(ready)
* steps of at most 200 ps: 50 ps gave the same figures from twice the time points (design failures, Transient tolerance)
tran 50p 2.27u 0 200p
wrdata feedthrough.dat v(xdut.hap) v(xdut.han) v(outp) v(outn) v(inp) v(inn) v(clk) v(ready)
.endc
.end
