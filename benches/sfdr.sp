* trackhold sfdr: 0.6 Vpp differential at 19.0625 MHz, 40 MS/s

.include macro.spice

xdut vdd 0 inp inn outp outn clk en ready ibias trackhold

vclock clk_source 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
venable en 0 pwl(0 0 19.9n 0 20.1n {vdd})
vsignal_p srcp 0 sin(0.4 0.15 19.0625meg)
vsignal_n srcn 0 sin(0.4 -0.15 19.0625meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* reltol=1e-5 here alone: at reltol=1e-4 the held nodes' closing error moves the image by several dB with no
* fixed sign (design failures, Transient tolerance)
option reltol=1e-5
save v(outp) v(outn) v(srcp) v(srcn) v(clk) v(ready) v(xdut.hap) v(xdut.han) v(xdut.hbp) v(xdut.hbn)
* steps of at most 200 ps
tran 50p 3.602u 0 200p
wrdata sfdr.dat v(outp) v(outn) v(srcp) v(srcn) v(clk) v(ready) v(xdut.hap) v(xdut.han) v(xdut.hbp) v(xdut.hbn)
.endc
.end
