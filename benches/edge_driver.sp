edge driver bench, at the switch gates inside core

.include fixture.spice

.control
set num_threads=1
.endc

* supply and enables
VVDD vdd 0 {vdd}
VBIAS bias_en 0 PWL(0 0 1n 0 1.2n {vdd})
VDRIVE drive_en 0 PWL(0 0 10n 0 10.2n {vdd})

* clock, 200 ps edges through 50 ohm
VCLK clk_src 0 PULSE(0 {vdd} 24.9n 200p 200p 24.8n 50n)
RCLK clk_src clk 50

* core with its switches, held at mid input, and the mux's select and input loads
VINP inp_src 0 0.4
VINN inn_src 0 0.4
RINP inp_src inp 200
RINN inn_src inn 200
XREFERENCE ibias bias_reference
VBIASB bias_enb 0 PWL(0 {vdd} 1n {vdd} 1.2n 0)
XBIAS ibias vbp vbpt bias_en bias_enb vdd 0 bias
XDUT inp inn clk drive_en bias_en hap han hbp hbn sela selab selb selbb vbp vdd 0
+ body_ap body_an body_bp body_bn core
XWELLS body_ap body_an body_bp body_bn vdd well_junctions
CHAP hap 0 100f
CHAN han 0 100f
CHBP hbp 0 100f
CHBN hbn 0 100f
CSELA sela 0 30f
CSELAB selab 0 30f
CSELB selb 0 30f
CSELBB selbb 0 30f

.save v(clk) v(xdut.pha) v(xdut.phb) v(xdut.phab) v(xdut.phbb)
.tran 1p 342n 0 10p

* pair a samples at the falling edges at 200, 250 and 300 ns
.meas tran da1 trig v(clk) val={vdd/2} fall=1 td=197n targ v(xdut.pha) val={vdd/2} fall=1 td=197n
.meas tran da2 trig v(clk) val={vdd/2} fall=1 td=247n targ v(xdut.pha) val={vdd/2} fall=1 td=247n
.meas tran da3 trig v(clk) val={vdd/2} fall=1 td=297n targ v(xdut.pha) val={vdd/2} fall=1 td=297n

* pair b samples at the rising edges at 225, 275 and 325 ns
.meas tran db1 trig v(clk) val={vdd/2} rise=1 td=222n targ v(xdut.phb) val={vdd/2} fall=1 td=222n
.meas tran db2 trig v(clk) val={vdd/2} rise=1 td=272n targ v(xdut.phb) val={vdd/2} fall=1 td=272n
.meas tran db3 trig v(clk) val={vdd/2} rise=1 td=322n targ v(xdut.phb) val={vdd/2} fall=1 td=322n

* gate crossings after the falling edges
.meas tran fa3_1 when v(xdut.pha)=0.3 fall=1 td=197n
.meas tran fa6_1 when v(xdut.pha)=0.6 fall=1 td=197n
.meas tran rb3_1 when v(xdut.phb)=0.3 rise=1 td=197n
.meas tran rb6_1 when v(xdut.phb)=0.6 rise=1 td=197n
.meas tran rab3_1 when v(xdut.phab)=0.3 rise=1 td=197n
.meas tran fa3_2 when v(xdut.pha)=0.3 fall=1 td=247n
.meas tran fa6_2 when v(xdut.pha)=0.6 fall=1 td=247n
.meas tran rb3_2 when v(xdut.phb)=0.3 rise=1 td=247n
.meas tran rb6_2 when v(xdut.phb)=0.6 rise=1 td=247n
.meas tran rab3_2 when v(xdut.phab)=0.3 rise=1 td=247n
.meas tran fa3_3 when v(xdut.pha)=0.3 fall=1 td=297n
.meas tran fa6_3 when v(xdut.pha)=0.6 fall=1 td=297n
.meas tran rb3_3 when v(xdut.phb)=0.3 rise=1 td=297n
.meas tran rb6_3 when v(xdut.phb)=0.6 rise=1 td=297n
.meas tran rab3_3 when v(xdut.phab)=0.3 rise=1 td=297n

* gate crossings after the rising edges
.meas tran fb3_1 when v(xdut.phb)=0.3 fall=1 td=222n
.meas tran fb6_1 when v(xdut.phb)=0.6 fall=1 td=222n
.meas tran ra3_1 when v(xdut.pha)=0.3 rise=1 td=222n
.meas tran ra6_1 when v(xdut.pha)=0.6 rise=1 td=222n
.meas tran rbb3_1 when v(xdut.phbb)=0.3 rise=1 td=222n
.meas tran fb3_2 when v(xdut.phb)=0.3 fall=1 td=272n
.meas tran fb6_2 when v(xdut.phb)=0.6 fall=1 td=272n
.meas tran ra3_2 when v(xdut.pha)=0.3 rise=1 td=272n
.meas tran ra6_2 when v(xdut.pha)=0.6 rise=1 td=272n
.meas tran rbb3_2 when v(xdut.phbb)=0.3 rise=1 td=272n
.meas tran fb3_3 when v(xdut.phb)=0.3 fall=1 td=322n
.meas tran fb6_3 when v(xdut.phb)=0.6 fall=1 td=322n
.meas tran ra3_3 when v(xdut.pha)=0.3 rise=1 td=322n
.meas tran ra6_3 when v(xdut.pha)=0.6 rise=1 td=322n
.meas tran rbb3_3 when v(xdut.phbb)=0.3 rise=1 td=322n

* overlap: the closing gate still above one level while the opening gate has passed the other
.meas tran ova_1 param='max(fa3_1-rb6_1, fa6_1-rb3_1)'
.meas tran ova_2 param='max(fa3_2-rb6_2, fa6_2-rb3_2)'
.meas tran ova_3 param='max(fa3_3-rb6_3, fa6_3-rb3_3)'
.meas tran ovb_1 param='max(fb3_1-ra6_1, fb6_1-ra3_1)'
.meas tran ovb_2 param='max(fb3_2-ra6_2, fb6_2-ra3_2)'
.meas tran ovb_3 param='max(fb3_3-ra6_3, fb6_3-ra3_3)'

* gap from the closing gate at 0.3 V to the first and the last opening gate at 0.3 V
.meas tran gpa_1 param='min(rb3_1-fa3_1, rab3_1-fa3_1)'
.meas tran gpa_2 param='min(rb3_2-fa3_2, rab3_2-fa3_2)'
.meas tran gpa_3 param='min(rb3_3-fa3_3, rab3_3-fa3_3)'
.meas tran gpb_1 param='min(ra3_1-fb3_1, rbb3_1-fb3_1)'
.meas tran gpb_2 param='min(ra3_2-fb3_2, rbb3_2-fb3_2)'
.meas tran gpb_3 param='min(ra3_3-fb3_3, rbb3_3-fb3_3)'
.meas tran gxa_1 param='max(rb3_1-fa3_1, rab3_1-fa3_1)'
.meas tran gxa_2 param='max(rb3_2-fa3_2, rab3_2-fa3_2)'
.meas tran gxa_3 param='max(rb3_3-fa3_3, rab3_3-fa3_3)'
.meas tran gxb_1 param='max(ra3_1-fb3_1, rbb3_1-fb3_1)'
.meas tran gxb_2 param='max(ra3_2-fb3_2, rbb3_2-fb3_2)'
.meas tran gxb_3 param='max(ra3_3-fb3_3, rbb3_3-fb3_3)'

* figures
.meas tran delay_a_ns param='(da1+da2+da3)/3*1e9'
.meas tran delay_b_ns param='(db1+db2+db3)/3*1e9'
.meas tran skew_ps param='(delay_b_ns-delay_a_ns)*1e3'
.meas tran overlap_ps param='max(0, max(max(max(ova_1, ova_2), max(ova_3, ovb_1)), max(ovb_2, ovb_3)))*1e12'
.meas tran gap_ns param='min(min(min(gpa_1, gpa_2), min(gpa_3, gpb_1)), min(gpb_2, gpb_3))*1e9'
.meas tran gap_max_ns param='max(max(max(gxa_1, gxa_2), max(gxa_3, gxb_1)), max(gxb_2, gxb_3))*1e9'

.end
