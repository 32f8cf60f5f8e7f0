mux tail headroom at the input extremes

vdd vdd 0 {vdd}
vss vss 0 0

* bias reference
vbench bench 0 {vdd}
iref mirror 0 10u
xref1 mirror mirror bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 ibias mirror bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven bias_en 0 {vdd}
venb bias_enb 0 0
xbias ibias vbp vbpt bias_en bias_enb vdd vss bias

* held inputs
* Four static points of 200 ns each: A selected with each polarity, then B.
vhap hap 0 pwl(0 0.55 200n 0.55 200.1n 0.25)
vhan han 0 pwl(0 0.25 200n 0.25 200.1n 0.55)
vhbp hbp 0 pwl(0 0.55 600n 0.55 600.1n 0.25)
vhbn hbn 0 pwl(0 0.25 600n 0.25 600.1n 0.55)
vsela sela 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
vselab selab 0 pwl(0 0 400n 0 400.1n {vdd})
vselb selb 0 pwl(0 0 400n 0 400.1n {vdd})
vselbb selbb 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)

xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd vss mux
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(vdd) v(xmux.sap) v(xmux.san) v(xmux.sbp) v(xmux.sbn)
tran 1n 800n 0 1n

* source-drain voltage of each conducting tail at the end of each point
let vsd_ap = v(vdd) - v(xmux.sap)
let vsd_an = v(vdd) - v(xmux.san)
let vsd_bp = v(vdd) - v(xmux.sbp)
let vsd_bn = v(vdd) - v(xmux.sbn)
meas tran ap1 find vsd_ap at=195n
meas tran an1 find vsd_an at=195n
meas tran ap2 find vsd_ap at=395n
meas tran an2 find vsd_an at=395n
meas tran bp1 find vsd_bp at=595n
meas tran bn1 find vsd_bn at=595n
meas tran bp2 find vsd_bp at=795n
meas tran bn2 find vsd_bn at=795n
let tail_vsd_v = min(min(min(ap1, an1), min(ap2, an2)), min(min(bp1, bn1), min(bp2, bn2)))
print tail_vsd_v
.endc
.end
