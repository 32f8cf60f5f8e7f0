* trackhold wake-up: 0.3 V differential DC, EN early and late in the clock period

.include macro.spice

xdut vdd 0 inp inn outp outn clk en ready ibias trackhold

* EN 5 ns before a rising CLK edge, then 1 ns after one
.param enable_at=20n

vclock clk_source 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
venable en 0 pwl(0 0 {enable_at-0.1n} 0 {enable_at+0.1n} {vdd})
vsignal_p srcp 0 0.55
vsignal_n srcn 0 0.25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(clk) v(en) v(ready) v(xdut.clamp)
* steps of at most 500 ps: 50 ps and 200 ps gave the same figures from 2.7 and 1.3 times the time points (design
* failures, Transient tolerance)
tran 50p 1.5u 0 500p
wrdata wake_early.dat v(outp) v(outn) v(clk) v(en) v(ready) v(xdut.clamp)
alterparam enable_at=26n
reset
tran 50p 1.5u 0 500p
wrdata wake_late.dat v(outp) v(outn) v(clk) v(en) v(ready) v(xdut.clamp)
.endc
.end
