edge driver stage timing: each node of both sampling paths at its own mid-swing, one edge of each kind

.include fixture.spice

.control
set num_threads=1
.endc

* supply and enables
VVDD vdd 0 {vdd}
VBIAS bias_en 0 PWL(0 0 1n 0 1.2n {vdd})
VDRIVE drive_en 0 PWL(0 0 10n 0 10.2n {vdd})

* clock through 50 ohm, 50 % duty at mid-swing, first rise centred at 25 ns; 200 ps edges unless
* a run sets clk_edge (--at clk_edge=1n)
.param clk_edge=200p
VCLK clk_src 0 PULSE(0 {vdd} {25n-clk_edge/2} {clk_edge} {clk_edge} {25n-clk_edge} 50n)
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

.save v(clk) v(xdut.pha) v(xdut.phb) v(xdut.xdriver.clk_hi) v(xdut.xdriver.clk_lo) v(xdut.xdriver.clk_n) v(xdut.xdriver.hi1) v(xdut.xdriver.hi2) v(xdut.xdriver.hi3) v(xdut.xdriver.hi4) v(xdut.xdriver.hi5) v(xdut.xdriver.hi6) v(xdut.xdriver.lo1) v(xdut.xdriver.lo2) v(xdut.xdriver.lo3) v(xdut.xdriver.lo4) v(xdut.xdriver.lo5) v(xdut.xdriver.lo6) v(xdut.xdriver.pha_n) v(xdut.xdriver.phb_n) v(xdut.xdriver.rcv_in) v(xdut.xdriver.vref)
.tran 1p 290n 0 10p

* pair A: crossing time of each node after the CLK edge near 250 ns
.meas tran ta_clk when v(clk)={vdd/2} fall=1 td=247n
.meas tran ta_coupling when v(xdut.xdriver.rcv_in)=v(xdut.xdriver.vref) fall=1 td=247n
.meas tran ta_receiver when v(xdut.xdriver.clk_n)={vdd/2} rise=1 td=247n
.meas tran ta_split when v(xdut.xdriver.clk_hi)={vdd/2} fall=1 td=247n
.meas tran ta_chain1 when v(xdut.xdriver.hi1)={vdd/2} rise=1 td=247n
.meas tran ta_chain2 when v(xdut.xdriver.hi2)={vdd/2} fall=1 td=247n
.meas tran ta_chain3 when v(xdut.xdriver.hi3)={vdd/2} rise=1 td=247n
.meas tran ta_chain4 when v(xdut.xdriver.hi4)={vdd/2} fall=1 td=247n
.meas tran ta_chain5 when v(xdut.xdriver.hi5)={vdd/2} rise=1 td=247n
.meas tran ta_chain6 when v(xdut.xdriver.hi6)={vdd/2} fall=1 td=247n
.meas tran ta_gate when v(xdut.xdriver.pha_n)={vdd/2} rise=1 td=247n
.meas tran ta_output when v(xdut.pha)={vdd/2} fall=1 td=247n

* pair B: crossing time of each node after the CLK edge near 275 ns
.meas tran tb_clk when v(clk)={vdd/2} rise=1 td=272n
.meas tran tb_coupling when v(xdut.xdriver.rcv_in)=v(xdut.xdriver.vref) rise=1 td=272n
.meas tran tb_receiver when v(xdut.xdriver.clk_n)={vdd/2} fall=1 td=272n
.meas tran tb_split when v(xdut.xdriver.clk_lo)={vdd/2} fall=1 td=272n
.meas tran tb_chain1 when v(xdut.xdriver.lo1)={vdd/2} rise=1 td=272n
.meas tran tb_chain2 when v(xdut.xdriver.lo2)={vdd/2} fall=1 td=272n
.meas tran tb_chain3 when v(xdut.xdriver.lo3)={vdd/2} rise=1 td=272n
.meas tran tb_chain4 when v(xdut.xdriver.lo4)={vdd/2} fall=1 td=272n
.meas tran tb_chain5 when v(xdut.xdriver.lo5)={vdd/2} rise=1 td=272n
.meas tran tb_chain6 when v(xdut.xdriver.lo6)={vdd/2} fall=1 td=272n
.meas tran tb_gate when v(xdut.xdriver.phb_n)={vdd/2} rise=1 td=272n
.meas tran tb_output when v(xdut.phb)={vdd/2} fall=1 td=272n

* each stage's delay on pair B's path less that on pair A's, in ps; they add up to the skew
.meas tran stage_coupling_ps param='((tb_coupling-tb_clk)-(ta_coupling-ta_clk))*1e12'
.meas tran stage_receiver_ps param='((tb_receiver-tb_coupling)-(ta_receiver-ta_coupling))*1e12'
.meas tran stage_split_ps param='((tb_split-tb_receiver)-(ta_split-ta_receiver))*1e12'
.meas tran stage_chain1_ps param='((tb_chain1-tb_split)-(ta_chain1-ta_split))*1e12'
.meas tran stage_chain2_ps param='((tb_chain2-tb_chain1)-(ta_chain2-ta_chain1))*1e12'
.meas tran stage_chain3_ps param='((tb_chain3-tb_chain2)-(ta_chain3-ta_chain2))*1e12'
.meas tran stage_chain4_ps param='((tb_chain4-tb_chain3)-(ta_chain4-ta_chain3))*1e12'
.meas tran stage_chain5_ps param='((tb_chain5-tb_chain4)-(ta_chain5-ta_chain4))*1e12'
.meas tran stage_chain6_ps param='((tb_chain6-tb_chain5)-(ta_chain6-ta_chain5))*1e12'
.meas tran stage_gate_ps param='((tb_gate-tb_chain6)-(ta_gate-ta_chain6))*1e12'
.meas tran stage_output_ps param='((tb_output-tb_gate)-(ta_output-ta_gate))*1e12'
.meas tran skew_ps param='((tb_output-tb_clk)-(ta_output-ta_clk))*1e12'

.end
