mux and bias with ideal held inputs at the lifted common mode

vdd vdd 0 {vdd}
vss vss 0 0

* bias reference
vbench bench 0 {vdd}
iref mirror 0 10u
xref1 mirror mirror bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 reference mirror bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias reference ibias 0
ven bias_en 0 {vdd}
venb bias_enb 0 0
xbias ibias vbp vbpt bias_en bias_enb vdd vss bias

* held common mode: the input common mode plus the lift that the lift driver gives at this corner,
* times 0.93, the share of the lift that reaches the held node in the whole circuit at tt (0.35 V of 0.37 V)
* A core with its clock held low holds pair A, so its lift driver lifts LIFTA.
vclock clock 0 0
vlift_input lift_input 0 0.4
xlift lift_input lift_input clock vdd vdd lift_ap lift_an lift_bp lift_bn lift_sela lift_selab lift_selb lift_selbb vbp vdd vss core
rlift_ap lift_ap 0 1g
rlift_an lift_an 0 1g
bheld_cm hcm 0 v = 0.4 + 0.93*v(xlift.lifta)

* held inputs
* A carries a 1 MHz full-scale sine from 300 ns to 1300 ns, B from 1400 ns to 2400 ns.
* Both then hold 0.3 V differential of opposite sign while the selects toggle.
.param fin=1e6 amp=0.15
bhap hap 0 v = v(hcm) + (time > 300n && time < 1300n ? amp*sin(2*pi*fin*(time - 300n)) : (time > 2400n ? amp : 0))
bhan han 0 v = v(hcm) - (time > 300n && time < 1300n ? amp*sin(2*pi*fin*(time - 300n)) : (time > 2400n ? amp : 0))
bhbp hbp 0 v = v(hcm) + (time > 1400n && time < 2400n ? amp*sin(2*pi*fin*(time - 1400n)) : (time > 2400n ? -amp : 0))
bhbn hbn 0 v = v(hcm) - (time > 1400n && time < 2400n ? amp*sin(2*pi*fin*(time - 1400n)) : (time > 2400n ? -amp : 0))

* selects
* A is selected to 1350 ns and B from then on. From 2500 ns the selects
* toggle at 20 MHz, with A selected in the low clock half.
vsela sela 0 pwl(0 {vdd} 1350n {vdd} 1350.1n 0 2500n 0 2500.1n {vdd} 2525n {vdd} 2525.1n 0 2550n 0 r=2500n)
vselab selab 0 pwl(0 0 1350n 0 1350.1n {vdd} 2500n {vdd} 2500.1n 0 2525n 0 2525.1n {vdd} 2550n {vdd} r=2500n)
vselb selb 0 pwl(0 0 1350n 0 1350.1n {vdd} 2500n {vdd} 2500.1n 0 2525n 0 2525.1n {vdd} 2550n {vdd} r=2500n)
vselbb selbb 0 pwl(0 {vdd} 1350n {vdd} 1350.1n 0 2500n 0 2500.1n {vdd} 2525n {vdd} 2525.1n 0 2550n 0 r=2500n)

xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd vss mux
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) v(vbp) v(hcm) i(vdd) i(vibias)
+ @m.xmux.xma5.msky130_fd_pr__nfet_01v8[id] @m.xmux.xma6.msky130_fd_pr__nfet_01v8[id]
+ @m.xmux.xmb5.msky130_fd_pr__nfet_01v8[id] @m.xmux.xmb6.msky130_fd_pr__nfet_01v8[id]
tran 20p 2750n 0 0.5n

* harmonics of each path over one input period
let out = v(outp) - v(outn)
let sin1a = out * sin(2*pi*1e6*(time - 300n))
let cos1a = out * cos(2*pi*1e6*(time - 300n))
let sin3a = out * sin(6*pi*1e6*(time - 300n))
let cos3a = out * cos(6*pi*1e6*(time - 300n))
let sin1b = out * sin(2*pi*1e6*(time - 1400n))
let cos1b = out * cos(2*pi*1e6*(time - 1400n))
let sin3b = out * sin(6*pi*1e6*(time - 1400n))
let cos3b = out * cos(6*pi*1e6*(time - 1400n))
let cm = (v(outp) + v(outn))/2
meas tran s1a integ sin1a from=300n to=1300n
meas tran c1a integ cos1a from=300n to=1300n
meas tran s3a integ sin3a from=300n to=1300n
meas tran c3a integ cos3a from=300n to=1300n
meas tran s1b integ sin1b from=1400n to=2400n
meas tran c1b integ cos1b from=1400n to=2400n
meas tran s3b integ sin3b from=1400n to=2400n
meas tran c3b integ cos3b from=1400n to=2400n
meas tran cm_a avg cm from=300n to=1300n
meas tran cm_b avg cm from=1400n to=2400n

let h1a = 2e6*sqrt(s1a^2 + c1a^2)
let h1b = 2e6*sqrt(s1b^2 + c1b^2)
let gain_a = h1a/(2*0.15)
let gain_b = h1b/(2*0.15)
let hd3_a = 20*log10(sqrt(s3a^2 + c3a^2)/sqrt(s1a^2 + c1a^2))
let hd3_b = 20*log10(sqrt(s3b^2 + c3b^2)/sqrt(s1b^2 + c1b^2))
let hd3_dbc = max(hd3_a, hd3_b)
let outcm_v = (cm_a + cm_b)/2
meas tran held_cm_v avg v(hcm) from=300n to=1300n

* bias settling and the idle pair, 5.5 ns and 0.5 ns before the last four select edges
meas tran vbp_static_a find v(vbp) at=1345n
meas tran vbp_static_b find v(vbp) at=2495n
meas tran vbp_a1 find v(vbp) at=2669.5n
meas tran vbp_b1 find v(vbp) at=2694.5n
meas tran vbp_a2 find v(vbp) at=2719.5n
meas tran vbp_b2 find v(vbp) at=2744.5n
let vbp_error_mv = 1e3*max(max(abs(vbp_a1 - vbp_static_a), abs(vbp_a2 - vbp_static_a)), max(abs(vbp_b1 - vbp_static_b), abs(vbp_b2 - vbp_static_b)))

meas tran offp_b1 find @m.xmux.xmb6.msky130_fd_pr__nfet_01v8[id] at=2674.5n
meas tran offn_b1 find @m.xmux.xmb5.msky130_fd_pr__nfet_01v8[id] at=2674.5n
meas tran offp_a1 find @m.xmux.xma6.msky130_fd_pr__nfet_01v8[id] at=2699.5n
meas tran offn_a1 find @m.xmux.xma5.msky130_fd_pr__nfet_01v8[id] at=2699.5n
meas tran offp_b2 find @m.xmux.xmb6.msky130_fd_pr__nfet_01v8[id] at=2724.5n
meas tran offn_b2 find @m.xmux.xmb5.msky130_fd_pr__nfet_01v8[id] at=2724.5n
meas tran offp_a2 find @m.xmux.xma6.msky130_fd_pr__nfet_01v8[id] at=2749.5n
meas tran offn_a2 find @m.xmux.xma5.msky130_fd_pr__nfet_01v8[id] at=2749.5n
let off_na = 1e9*max(max(max(abs(offp_b1), abs(offn_b1)), max(abs(offp_a1), abs(offn_a1))), max(max(abs(offp_b2), abs(offn_b2)), max(abs(offp_a2), abs(offn_a2))))

* supply and reference pin current over the last two select periods
meas tran ivdd avg i(vdd) from=2650n to=2750n
meas tran ipin avg i(vibias) from=2650n to=2750n
let idd_ua = 1e6*(ipin - ivdd)

print gain_a gain_b hd3_a hd3_b hd3_dbc outcm_v held_cm_v vbp_error_mv off_na idd_ua

* the same at 1.1 times full scale
alterparam amp=0.165
reset
tran 20p 2400n 0 0.5n
let out = v(outp) - v(outn)
let sin1a = out * sin(2*pi*1e6*(time - 300n))
let cos1a = out * cos(2*pi*1e6*(time - 300n))
let sin3a = out * sin(6*pi*1e6*(time - 300n))
let cos3a = out * cos(6*pi*1e6*(time - 300n))
let sin1b = out * sin(2*pi*1e6*(time - 1400n))
let cos1b = out * cos(2*pi*1e6*(time - 1400n))
let sin3b = out * sin(6*pi*1e6*(time - 1400n))
let cos3b = out * cos(6*pi*1e6*(time - 1400n))
meas tran s1a_over integ sin1a from=300n to=1300n
meas tran c1a_over integ cos1a from=300n to=1300n
meas tran s3a_over integ sin3a from=300n to=1300n
meas tran c3a_over integ cos3a from=300n to=1300n
meas tran s1b_over integ sin1b from=1400n to=2400n
meas tran c1b_over integ cos1b from=1400n to=2400n
meas tran s3b_over integ sin3b from=1400n to=2400n
meas tran c3b_over integ cos3b from=1400n to=2400n
let hd3_over_dbc = max(20*log10(sqrt(s3a_over^2 + c3a_over^2)/sqrt(s1a_over^2 + c1a_over^2)), 20*log10(sqrt(s3b_over^2 + c3b_over^2)/sqrt(s1b_over^2 + c1b_over^2)))
print hd3_over_dbc
.endc
.end
