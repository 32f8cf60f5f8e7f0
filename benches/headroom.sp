* trackhold mux headroom: 0.3 V differential DC of each polarity on the whole circuit

.include macro.spice

xdut vdd 0 inp inn outp outn clk en ready ibias trackhold

vclock clk_source 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
venable en 0 pwl(0 0 19.9n 0 20.1n {vdd})

* polarity turns over in the middle of a half period, after 4 samples of each pair
vsignal_p srcp 0 pwl(0 0.55 612.4n 0.55 612.6n 0.25)
vsignal_n srcn 0 pwl(0 0.25 612.4n 0.25 612.6n 0.55)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(srcp) v(srcn) v(clk) v(ready) v(xdut.hap) v(xdut.han) v(xdut.hbp) v(xdut.hbn)
+ v(xdut.xmux.sap) v(xdut.xmux.san) v(xdut.xmux.sbp) v(xdut.xmux.sbn)
+ v(xdut.xmux.dap) v(xdut.xmux.dan) v(xdut.xmux.dbp) v(xdut.xmux.dbn)
+ @m.xdut.xmux.xma3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmux.xma4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmux.xmb3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmux.xmb4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 50p 860n 0 50p

let vdsat_ap = @m.xdut.xmux.xma3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vdsat_an = @m.xdut.xmux.xma4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vdsat_bp = @m.xdut.xmux.xmb3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vdsat_bn = @m.xdut.xmux.xmb4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata headroom.dat v(vdd) v(srcp) v(srcn) v(clk) v(ready) v(xdut.hap) v(xdut.han) v(xdut.hbp) v(xdut.hbn)
+ v(xdut.xmux.sap) v(xdut.xmux.san) v(xdut.xmux.sbp) v(xdut.xmux.sbn)
+ v(xdut.xmux.dap) v(xdut.xmux.dan) v(xdut.xmux.dbp) v(xdut.xmux.dbn)
+ vdsat_ap vdsat_an vdsat_bp vdsat_bn
.endc
.end
