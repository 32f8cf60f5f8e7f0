v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -640 -720 0 0 0.4 0.4 {}
C {ipin.sym} -600 -640 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -610 0 0 {name=p2 lab=DRIVE_EN}
C {opin.sym} -580 -580 0 0 {name=p3 lab=PHA}
C {opin.sym} -580 -550 0 0 {name=p4 lab=PHAB}
C {opin.sym} -580 -520 0 0 {name=p5 lab=PHB}
C {opin.sym} -580 -490 0 0 {name=p6 lab=PHBB}
C {opin.sym} -580 -460 0 0 {name=p7 lab=SELA}
C {opin.sym} -580 -430 0 0 {name=p8 lab=SELAB}
C {opin.sym} -580 -400 0 0 {name=p9 lab=SELB}
C {opin.sym} -580 -370 0 0 {name=p10 lab=SELBB}
C {ipin.sym} -600 -330 0 0 {name=p11 lab=BIAS_EN}
C {iopin.sym} -600 -290 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p13 lab=VSS}

T {sleep control} -340 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -550 0 0 {name=MPBE W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -550 0 0 {name=lMPBE_g lab=BIAS_EN}
C {lab_pin.sym} -280 -520 0 1 {name=lMPBE_d lab=bias_enb}
C {lab_pin.sym} -280 -580 0 1 {name=lMPBE_s lab=VDD}
C {lab_pin.sym} -280 -550 0 1 {name=lMPBE_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MNBE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -400 0 0 {name=lMNBE_g lab=BIAS_EN}
C {lab_pin.sym} -280 -430 0 1 {name=lMNBE_d lab=bias_enb}
C {lab_pin.sym} -280 -370 0 1 {name=lMNBE_s lab=VSS}
C {lab_pin.sym} -280 -400 0 1 {name=lMNBE_b lab=VSS}
T {minimum inverter, bias_enb
is high in sleep} -340 -320 0 0 0.2 0.2 {}

T {receiver} 60 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPRS W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=lMPRS_g lab=bias_enb}
C {lab_pin.sym} 20 -570 0 1 {name=lMPRS_d lab=r2_top}
C {lab_pin.sym} 20 -630 0 1 {name=lMPRS_s lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=lMPRS_b lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 100 -450 0 0 {name=R2 W=0.35 L=950 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -480 0 1 {name=lR2_p lab=r2_top}
C {lab_pin.sym} 100 -420 0 1 {name=lR2_m lab=rcv_in}
C {lab_pin.sym} 80 -450 0 0 {name=lR2_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -250 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -280 0 1 {name=lCC_top lab=rcv_in}
C {lab_pin.sym} 100 -220 0 1 {name=lCC_bot lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=MPRRH W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -600 0 0 {name=lMPRRH_g lab=bias_enb}
C {lab_pin.sym} 270 -570 0 1 {name=lMPRRH_d lab=rep_top}
C {lab_pin.sym} 270 -630 0 1 {name=lMPRRH_s lab=VDD}
C {lab_pin.sym} 270 -600 0 1 {name=lMPRRH_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -450 0 0 {name=MPRR W=2.25 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 -450 0 0 {name=lMPRR_g lab=vref}
C {lab_pin.sym} 270 -420 0 1 {name=lMPRR_d lab=vref}
C {lab_pin.sym} 270 -480 0 1 {name=lMPRR_s lab=rep_top}
C {lab_pin.sym} 270 -450 0 1 {name=lMPRR_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=MNRR W=0.75 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -300 0 0 {name=lMNRR_g lab=vref}
C {lab_pin.sym} 270 -330 0 1 {name=lMNRR_d lab=vref}
C {lab_pin.sym} 270 -270 0 1 {name=lMNRR_s lab=VSS}
C {lab_pin.sym} 270 -300 0 1 {name=lMNRR_b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 -450 0 0 {name=RB W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -480 0 1 {name=lRB_p lab=vref}
C {lab_pin.sym} 450 -420 0 1 {name=lRB_m lab=rcv_in}
C {lab_pin.sym} 430 -450 0 0 {name=lRB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 -600 0 0 {name=MPRH W=24 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 -600 0 0 {name=lMPRH_g lab=bias_enb}
C {lab_pin.sym} 670 -570 0 1 {name=lMPRH_d lab=rcv_top}
C {lab_pin.sym} 670 -630 0 1 {name=lMPRH_s lab=VDD}
C {lab_pin.sym} 670 -600 0 1 {name=lMPRH_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -450 0 0 {name=MPR W=9 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 630 -450 0 0 {name=lMPR_g lab=rcv_in}
C {lab_pin.sym} 670 -420 0 1 {name=lMPR_d lab=clk_n}
C {lab_pin.sym} 670 -480 0 1 {name=lMPR_s lab=rcv_top}
C {lab_pin.sym} 670 -450 0 1 {name=lMPR_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -300 0 0 {name=MNR W=3 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 -300 0 0 {name=lMNR_g lab=rcv_in}
C {lab_pin.sym} 670 -330 0 1 {name=lMNR_d lab=clk_n}
C {lab_pin.sym} 670 -270 0 1 {name=lMNR_s lab=VSS}
C {lab_pin.sym} 670 -300 0 1 {name=lMNR_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -300 0 0 {name=MNRO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 -300 0 0 {name=lMNRO_g lab=bias_enb}
C {lab_pin.sym} 870 -330 0 1 {name=lMNRO_d lab=clk_n}
C {lab_pin.sym} 870 -270 0 1 {name=lMNRO_s lab=VSS}
C {lab_pin.sym} 870 -300 0 1 {name=lMNRO_b lab=VSS}
T {CC: 12 um square, large against the receiver gates, so that rcv_in
follows about 0.9 of the CLK swing around the receiver threshold
MPRR, MNRR: quarter-size replica of MPR and MNR, sets vref at the threshold
RB: 80 um, with CC a 20 ns time constant, settled long before READY
R2: 950 um against RB, lifts rcv_in about 60 mV above vref
to cancel the slower rise of clk_n; MPRS opens it in sleep
MPR, MNR: L 0.35, lvt pmos three times the nmos keeps both edges
of clk_n alike from cold to hot
MPRH, MPRRH: wide headers, open the receiver and replica in sleep
MNRO: minimum, holds clk_n low in sleep} -40 -170 0 0 0.2 0.2 {}
T {The threshold is set by the clock's own average, not by a fixed level,
so the clock duty cycle must stay at 50 %.} -40 140 0 0 0.2 0.2 {}

T {split} 1060 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MPHI W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=lMPHI_g lab=clk_n}
C {lab_pin.sym} 1120 -370 0 1 {name=lMPHI_d lab=clk_hi}
C {lab_pin.sym} 1120 -430 0 1 {name=lMPHI_s lab=VDD}
C {lab_pin.sym} 1120 -400 0 1 {name=lMPHI_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MNHI W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -250 0 0 {name=lMNHI_g lab=clk_n}
C {lab_pin.sym} 1120 -280 0 1 {name=lMNHI_d lab=clk_hi}
C {lab_pin.sym} 1120 -220 0 1 {name=lMNHI_s lab=VSS}
C {lab_pin.sym} 1120 -250 0 1 {name=lMNHI_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MNTG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=lMNTG_g lab=VDD}
C {lab_pin.sym} 1120 70 0 1 {name=lMNTG_d lab=clk_lo}
C {lab_pin.sym} 1120 130 0 1 {name=lMNTG_s lab=clk_n}
C {lab_pin.sym} 1120 100 0 1 {name=lMNTG_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=MPTG W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=lMPTG_g lab=VSS}
C {lab_pin.sym} 1120 280 0 1 {name=lMPTG_d lab=clk_lo}
C {lab_pin.sym} 1120 220 0 1 {name=lMPTG_s lab=clk_n}
C {lab_pin.sym} 1120 250 0 1 {name=lMPTG_b lab=VDD}
T {MPHI, MNHI: sized against the pass gate,
set the mean skew together with R2
MNTG, MPTG: minimum pass gate, the
non-inverting branch} 1060 340 0 0 0.2 0.2 {}

T {equal delay in both paths} 1760 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPDH1 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=lMPDH1_g lab=clk_hi}
C {lab_pin.sym} 1820 -370 0 1 {name=lMPDH1_d lab=hi1}
C {lab_pin.sym} 1820 -430 0 1 {name=lMPDH1_s lab=VDD}
C {lab_pin.sym} 1820 -400 0 1 {name=lMPDH1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=MNDH1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 0 {name=lMNDH1_g lab=clk_hi}
C {lab_pin.sym} 1820 -280 0 1 {name=lMNDH1_d lab=hi1}
C {lab_pin.sym} 1820 -220 0 1 {name=lMNDH1_s lab=VSS}
C {lab_pin.sym} 1820 -250 0 1 {name=lMNDH1_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPDH2 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=lMPDH2_g lab=hi1}
C {lab_pin.sym} 2020 -370 0 1 {name=lMPDH2_d lab=hi2}
C {lab_pin.sym} 2020 -430 0 1 {name=lMPDH2_s lab=VDD}
C {lab_pin.sym} 2020 -400 0 1 {name=lMPDH2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MNDH2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -250 0 0 {name=lMNDH2_g lab=hi1}
C {lab_pin.sym} 2020 -280 0 1 {name=lMNDH2_d lab=hi2}
C {lab_pin.sym} 2020 -220 0 1 {name=lMNDH2_s lab=VSS}
C {lab_pin.sym} 2020 -250 0 1 {name=lMNDH2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MPDH3 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -400 0 0 {name=lMPDH3_g lab=hi2}
C {lab_pin.sym} 2220 -370 0 1 {name=lMPDH3_d lab=hi3}
C {lab_pin.sym} 2220 -430 0 1 {name=lMPDH3_s lab=VDD}
C {lab_pin.sym} 2220 -400 0 1 {name=lMPDH3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=MNDH3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -250 0 0 {name=lMNDH3_g lab=hi2}
C {lab_pin.sym} 2220 -280 0 1 {name=lMNDH3_d lab=hi3}
C {lab_pin.sym} 2220 -220 0 1 {name=lMNDH3_s lab=VSS}
C {lab_pin.sym} 2220 -250 0 1 {name=lMNDH3_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MPDH4 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=lMPDH4_g lab=hi3}
C {lab_pin.sym} 2420 -370 0 1 {name=lMPDH4_d lab=hi4}
C {lab_pin.sym} 2420 -430 0 1 {name=lMPDH4_s lab=VDD}
C {lab_pin.sym} 2420 -400 0 1 {name=lMPDH4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=MNDH4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 0 {name=lMNDH4_g lab=hi3}
C {lab_pin.sym} 2420 -280 0 1 {name=lMNDH4_d lab=hi4}
C {lab_pin.sym} 2420 -220 0 1 {name=lMNDH4_s lab=VSS}
C {lab_pin.sym} 2420 -250 0 1 {name=lMNDH4_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MPDH5 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -400 0 0 {name=lMPDH5_g lab=hi4}
C {lab_pin.sym} 2620 -370 0 1 {name=lMPDH5_d lab=hi5}
C {lab_pin.sym} 2620 -430 0 1 {name=lMPDH5_s lab=VDD}
C {lab_pin.sym} 2620 -400 0 1 {name=lMPDH5_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -250 0 0 {name=MNDH5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -250 0 0 {name=lMNDH5_g lab=hi4}
C {lab_pin.sym} 2620 -280 0 1 {name=lMNDH5_d lab=hi5}
C {lab_pin.sym} 2620 -220 0 1 {name=lMNDH5_s lab=VSS}
C {lab_pin.sym} 2620 -250 0 1 {name=lMNDH5_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MPDH6 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -400 0 0 {name=lMPDH6_g lab=hi5}
C {lab_pin.sym} 2820 -370 0 1 {name=lMPDH6_d lab=hi6}
C {lab_pin.sym} 2820 -430 0 1 {name=lMPDH6_s lab=VDD}
C {lab_pin.sym} 2820 -400 0 1 {name=lMPDH6_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=MNDH6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -250 0 0 {name=lMNDH6_g lab=hi5}
C {lab_pin.sym} 2820 -280 0 1 {name=lMNDH6_d lab=hi6}
C {lab_pin.sym} 2820 -220 0 1 {name=lMNDH6_s lab=VSS}
C {lab_pin.sym} 2820 -250 0 1 {name=lMNDH6_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MPDL1 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=lMPDL1_g lab=clk_lo}
C {lab_pin.sym} 1820 130 0 1 {name=lMPDL1_d lab=lo1}
C {lab_pin.sym} 1820 70 0 1 {name=lMPDL1_s lab=VDD}
C {lab_pin.sym} 1820 100 0 1 {name=lMPDL1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MNDL1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=lMNDL1_g lab=clk_lo}
C {lab_pin.sym} 1820 220 0 1 {name=lMNDL1_d lab=lo1}
C {lab_pin.sym} 1820 280 0 1 {name=lMNDL1_s lab=VSS}
C {lab_pin.sym} 1820 250 0 1 {name=lMNDL1_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MPDL2 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=lMPDL2_g lab=lo1}
C {lab_pin.sym} 2020 130 0 1 {name=lMPDL2_d lab=lo2}
C {lab_pin.sym} 2020 70 0 1 {name=lMPDL2_s lab=VDD}
C {lab_pin.sym} 2020 100 0 1 {name=lMPDL2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MNDL2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 250 0 0 {name=lMNDL2_g lab=lo1}
C {lab_pin.sym} 2020 220 0 1 {name=lMNDL2_d lab=lo2}
C {lab_pin.sym} 2020 280 0 1 {name=lMNDL2_s lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=lMNDL2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MPDL3 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 100 0 0 {name=lMPDL3_g lab=lo2}
C {lab_pin.sym} 2220 130 0 1 {name=lMPDL3_d lab=lo3}
C {lab_pin.sym} 2220 70 0 1 {name=lMPDL3_s lab=VDD}
C {lab_pin.sym} 2220 100 0 1 {name=lMPDL3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=MNDL3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 250 0 0 {name=lMNDL3_g lab=lo2}
C {lab_pin.sym} 2220 220 0 1 {name=lMNDL3_d lab=lo3}
C {lab_pin.sym} 2220 280 0 1 {name=lMNDL3_s lab=VSS}
C {lab_pin.sym} 2220 250 0 1 {name=lMNDL3_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MPDL4 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=lMPDL4_g lab=lo3}
C {lab_pin.sym} 2420 130 0 1 {name=lMPDL4_d lab=lo4}
C {lab_pin.sym} 2420 70 0 1 {name=lMPDL4_s lab=VDD}
C {lab_pin.sym} 2420 100 0 1 {name=lMPDL4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MNDL4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 250 0 0 {name=lMNDL4_g lab=lo3}
C {lab_pin.sym} 2420 220 0 1 {name=lMNDL4_d lab=lo4}
C {lab_pin.sym} 2420 280 0 1 {name=lMNDL4_s lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=lMNDL4_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MPDL5 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 100 0 0 {name=lMPDL5_g lab=lo4}
C {lab_pin.sym} 2620 130 0 1 {name=lMPDL5_d lab=lo5}
C {lab_pin.sym} 2620 70 0 1 {name=lMPDL5_s lab=VDD}
C {lab_pin.sym} 2620 100 0 1 {name=lMPDL5_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 250 0 0 {name=MNDL5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 250 0 0 {name=lMNDL5_g lab=lo4}
C {lab_pin.sym} 2620 220 0 1 {name=lMNDL5_d lab=lo5}
C {lab_pin.sym} 2620 280 0 1 {name=lMNDL5_s lab=VSS}
C {lab_pin.sym} 2620 250 0 1 {name=lMNDL5_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=MPDL6 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=lMPDL6_g lab=lo5}
C {lab_pin.sym} 2820 130 0 1 {name=lMPDL6_d lab=lo6}
C {lab_pin.sym} 2820 70 0 1 {name=lMPDL6_s lab=VDD}
C {lab_pin.sym} 2820 100 0 1 {name=lMPDL6_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=MNDL6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 250 0 0 {name=lMNDL6_g lab=lo5}
C {lab_pin.sym} 2820 220 0 1 {name=lMNDL6_d lab=lo6}
C {lab_pin.sym} 2820 280 0 1 {name=lMNDL6_s lab=VSS}
C {lab_pin.sym} 2820 250 0 1 {name=lMNDL6_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=MPDH7 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -400 0 0 {name=lMPDH7_g lab=hi6}
C {lab_pin.sym} 3020 -370 0 1 {name=lMPDH7_d lab=hi7}
C {lab_pin.sym} 3020 -430 0 1 {name=lMPDH7_s lab=VDD}
C {lab_pin.sym} 3020 -400 0 1 {name=lMPDH7_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -250 0 0 {name=MNDH7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -250 0 0 {name=lMNDH7_g lab=hi6}
C {lab_pin.sym} 3020 -280 0 1 {name=lMNDH7_d lab=hi7}
C {lab_pin.sym} 3020 -220 0 1 {name=lMNDH7_s lab=VSS}
C {lab_pin.sym} 3020 -250 0 1 {name=lMNDH7_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MPDL7 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 100 0 0 {name=lMPDL7_g lab=lo6}
C {lab_pin.sym} 3020 130 0 1 {name=lMPDL7_d lab=lo7}
C {lab_pin.sym} 3020 70 0 1 {name=lMPDL7_s lab=VDD}
C {lab_pin.sym} 3020 100 0 1 {name=lMPDL7_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=MNDL7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 250 0 0 {name=lMNDL7_g lab=lo6}
C {lab_pin.sym} 3020 220 0 1 {name=lMNDL7_d lab=lo7}
C {lab_pin.sym} 3020 280 0 1 {name=lMNDL7_s lab=VSS}
C {lab_pin.sym} 3020 250 0 1 {name=lMNDL7_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MPDH8 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -400 0 0 {name=lMPDH8_g lab=hi7}
C {lab_pin.sym} 3220 -370 0 1 {name=lMPDH8_d lab=hi8}
C {lab_pin.sym} 3220 -430 0 1 {name=lMPDH8_s lab=VDD}
C {lab_pin.sym} 3220 -400 0 1 {name=lMPDH8_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -250 0 0 {name=MNDH8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -250 0 0 {name=lMNDH8_g lab=hi7}
C {lab_pin.sym} 3220 -280 0 1 {name=lMNDH8_d lab=hi8}
C {lab_pin.sym} 3220 -220 0 1 {name=lMNDH8_s lab=VSS}
C {lab_pin.sym} 3220 -250 0 1 {name=lMNDH8_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=MPDL8 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 100 0 0 {name=lMPDL8_g lab=lo7}
C {lab_pin.sym} 3220 130 0 1 {name=lMPDL8_d lab=lo8}
C {lab_pin.sym} 3220 70 0 1 {name=lMPDL8_s lab=VDD}
C {lab_pin.sym} 3220 100 0 1 {name=lMPDL8_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 250 0 0 {name=MNDL8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 250 0 0 {name=lMNDL8_g lab=lo7}
C {lab_pin.sym} 3220 220 0 1 {name=lMNDL8_d lab=lo8}
C {lab_pin.sym} 3220 280 0 1 {name=lMNDL8_s lab=VSS}
C {lab_pin.sym} 3220 250 0 1 {name=lMNDL8_b lab=VSS}
T {clk_hi row for pair A, clk_lo row for pair B, alike stage by stage
eight stages of 0.84/1.68 um set the delay at ff_hot} 1760 -170 0 0 0.2 0.2 {}

T {phase gates} 3460 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -550 0 0 {name=MPGAA W=3 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 -550 0 0 {name=lMPGAA_g lab=hi8}
C {lab_pin.sym} 3520 -520 0 1 {name=lMPGAA_d lab=pha_n}
C {lab_pin.sym} 3520 -580 0 1 {name=lMPGAA_s lab=VDD}
C {lab_pin.sym} 3520 -550 0 1 {name=lMPGAA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -550 0 0 {name=MPGAB W=3 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 -550 0 0 {name=lMPGAB_g lab=low_b_d}
C {lab_pin.sym} 3720 -520 0 1 {name=lMPGAB_d lab=pha_n}
C {lab_pin.sym} 3720 -580 0 1 {name=lMPGAB_s lab=VDD}
C {lab_pin.sym} 3720 -550 0 1 {name=lMPGAB_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -550 0 0 {name=MPGAC W=3 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -550 0 0 {name=lMPGAC_g lab=DRIVE_EN}
C {lab_pin.sym} 3920 -520 0 1 {name=lMPGAC_d lab=pha_n}
C {lab_pin.sym} 3920 -580 0 1 {name=lMPGAC_s lab=VDD}
C {lab_pin.sym} 3920 -550 0 1 {name=lMPGAC_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -400 0 0 {name=MNGAA W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 -400 0 0 {name=lMNGAA_g lab=hi8}
C {lab_pin.sym} 3520 -430 0 1 {name=lMNGAA_d lab=pha_n}
C {lab_pin.sym} 3520 -370 0 1 {name=lMNGAA_s lab=nga1}
C {lab_pin.sym} 3520 -400 0 1 {name=lMNGAA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -300 0 0 {name=MNGAB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 -300 0 0 {name=lMNGAB_g lab=low_b_d}
C {lab_pin.sym} 3520 -330 0 1 {name=lMNGAB_d lab=nga1}
C {lab_pin.sym} 3520 -270 0 1 {name=lMNGAB_s lab=nga2}
C {lab_pin.sym} 3520 -300 0 1 {name=lMNGAB_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -200 0 0 {name=MNGAC W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 -200 0 0 {name=lMNGAC_g lab=DRIVE_EN}
C {lab_pin.sym} 3520 -230 0 1 {name=lMNGAC_d lab=nga2}
C {lab_pin.sym} 3520 -170 0 1 {name=lMNGAC_s lab=VSS}
C {lab_pin.sym} 3520 -200 0 1 {name=lMNGAC_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=MPGBA W=3 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 100 0 0 {name=lMPGBA_g lab=lo8}
C {lab_pin.sym} 3520 130 0 1 {name=lMPGBA_d lab=phb_n}
C {lab_pin.sym} 3520 70 0 1 {name=lMPGBA_s lab=VDD}
C {lab_pin.sym} 3520 100 0 1 {name=lMPGBA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=MPGBB W=3 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 100 0 0 {name=lMPGBB_g lab=low_a_d}
C {lab_pin.sym} 3720 130 0 1 {name=lMPGBB_d lab=phb_n}
C {lab_pin.sym} 3720 70 0 1 {name=lMPGBB_s lab=VDD}
C {lab_pin.sym} 3720 100 0 1 {name=lMPGBB_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=MPGBC W=3 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 100 0 0 {name=lMPGBC_g lab=DRIVE_EN}
C {lab_pin.sym} 3920 130 0 1 {name=lMPGBC_d lab=phb_n}
C {lab_pin.sym} 3920 70 0 1 {name=lMPGBC_s lab=VDD}
C {lab_pin.sym} 3920 100 0 1 {name=lMPGBC_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 250 0 0 {name=MNGBA W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 250 0 0 {name=lMNGBA_g lab=lo8}
C {lab_pin.sym} 3520 220 0 1 {name=lMNGBA_d lab=phb_n}
C {lab_pin.sym} 3520 280 0 1 {name=lMNGBA_s lab=ngb1}
C {lab_pin.sym} 3520 250 0 1 {name=lMNGBA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 350 0 0 {name=MNGBB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 350 0 0 {name=lMNGBB_g lab=low_a_d}
C {lab_pin.sym} 3520 320 0 1 {name=lMNGBB_d lab=ngb1}
C {lab_pin.sym} 3520 380 0 1 {name=lMNGBB_s lab=ngb2}
C {lab_pin.sym} 3520 350 0 1 {name=lMNGBB_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 450 0 0 {name=MNGBC W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 450 0 0 {name=lMNGBC_g lab=DRIVE_EN}
C {lab_pin.sym} 3520 420 0 1 {name=lMNGBC_d lab=ngb2}
C {lab_pin.sym} 3520 480 0 1 {name=lMNGBC_s lab=VSS}
C {lab_pin.sym} 3520 450 0 1 {name=lMNGBC_b lab=VSS}
T {three-high nmos stack of 4 um, wider than the 3 um pmos,
keeps the sense to phase path short; each gate drives
both phase inverters} 3460 540 0 0 0.2 0.2 {}

T {switch gate drivers} 4160 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -550 0 0 {name=MPPHA W=8 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -550 0 0 {name=lMPPHA_g lab=pha_n}
C {lab_pin.sym} 4220 -520 0 1 {name=lMPPHA_d lab=PHA}
C {lab_pin.sym} 4220 -580 0 1 {name=lMPPHA_s lab=VDD}
C {lab_pin.sym} 4220 -550 0 1 {name=lMPPHA_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -400 0 0 {name=MNPHA W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -400 0 0 {name=lMNPHA_g lab=pha_n}
C {lab_pin.sym} 4220 -430 0 1 {name=lMNPHA_d lab=PHA}
C {lab_pin.sym} 4220 -370 0 1 {name=lMNPHA_s lab=VSS}
C {lab_pin.sym} 4220 -400 0 1 {name=lMNPHA_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -550 0 0 {name=MPPHBB W=4.8 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -550 0 0 {name=lMPPHBB_g lab=pha_n}
C {lab_pin.sym} 4420 -520 0 1 {name=lMPPHBB_d lab=PHBB}
C {lab_pin.sym} 4420 -580 0 1 {name=lMPPHBB_s lab=VDD}
C {lab_pin.sym} 4420 -550 0 1 {name=lMPPHBB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -400 0 0 {name=MNPHBB W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -400 0 0 {name=lMNPHBB_g lab=pha_n}
C {lab_pin.sym} 4420 -430 0 1 {name=lMNPHBB_d lab=PHBB}
C {lab_pin.sym} 4420 -370 0 1 {name=lMNPHBB_s lab=VSS}
C {lab_pin.sym} 4420 -400 0 1 {name=lMNPHBB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 100 0 0 {name=MPPHB W=8 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 100 0 0 {name=lMPPHB_g lab=phb_n}
C {lab_pin.sym} 4220 130 0 1 {name=lMPPHB_d lab=PHB}
C {lab_pin.sym} 4220 70 0 1 {name=lMPPHB_s lab=VDD}
C {lab_pin.sym} 4220 100 0 1 {name=lMPPHB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 250 0 0 {name=MNPHB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 250 0 0 {name=lMNPHB_g lab=phb_n}
C {lab_pin.sym} 4220 220 0 1 {name=lMNPHB_d lab=PHB}
C {lab_pin.sym} 4220 280 0 1 {name=lMNPHB_s lab=VSS}
C {lab_pin.sym} 4220 250 0 1 {name=lMNPHB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 100 0 0 {name=MPPHAB W=4.8 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 100 0 0 {name=lMPPHAB_g lab=phb_n}
C {lab_pin.sym} 4420 130 0 1 {name=lMPPHAB_d lab=PHAB}
C {lab_pin.sym} 4420 70 0 1 {name=lMPPHAB_s lab=VDD}
C {lab_pin.sym} 4420 100 0 1 {name=lMPPHAB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 250 0 0 {name=MNPHAB W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 250 0 0 {name=lMNPHAB_g lab=phb_n}
C {lab_pin.sym} 4420 220 0 1 {name=lMNPHAB_d lab=PHAB}
C {lab_pin.sym} 4420 280 0 1 {name=lMNPHAB_s lab=VSS}
C {lab_pin.sym} 4420 250 0 1 {name=lMNPHAB_b lab=VSS}
T {MPPHA, MNPHA, MPPHB, MNPHB: 100 fF of switch gate
in about 100 ps
dummy drivers: 0.6 of the switch driver, for the dummies
and the lift driver (70 fF)} 4160 -170 0 0 0.2 0.2 {}

T {non-overlap sense} 4760 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -550 0 0 {name=MPSA W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 -550 0 0 {name=lMPSA_g lab=PHA}
C {lab_pin.sym} 4820 -520 0 1 {name=lMPSA_d lab=low_a}
C {lab_pin.sym} 4820 -580 0 1 {name=lMPSA_s lab=VDD}
C {lab_pin.sym} 4820 -550 0 1 {name=lMPSA_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -400 0 0 {name=MNSA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 -400 0 0 {name=lMNSA_g lab=PHA}
C {lab_pin.sym} 4820 -430 0 1 {name=lMNSA_d lab=low_a}
C {lab_pin.sym} 4820 -370 0 1 {name=lMNSA_s lab=sdeg_a}
C {lab_pin.sym} 4820 -400 0 1 {name=lMNSA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -300 0 0 {name=MNDA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 -300 0 0 {name=lMNDA_g lab=sdeg_a}
C {lab_pin.sym} 4820 -330 0 1 {name=lMNDA_d lab=sdeg_a}
C {lab_pin.sym} 4820 -270 0 1 {name=lMNDA_s lab=VSS}
C {lab_pin.sym} 4820 -300 0 1 {name=lMNDA_b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5000 -450 0 0 {name=RSA W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 -480 0 1 {name=lRSA_p lab=low_a}
C {lab_pin.sym} 5000 -420 0 1 {name=lRSA_m lab=low_a_d}
C {lab_pin.sym} 4980 -450 0 0 {name=lRSA_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 100 0 0 {name=MPSB W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 100 0 0 {name=lMPSB_g lab=PHB}
C {lab_pin.sym} 4820 130 0 1 {name=lMPSB_d lab=low_b}
C {lab_pin.sym} 4820 70 0 1 {name=lMPSB_s lab=VDD}
C {lab_pin.sym} 4820 100 0 1 {name=lMPSB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 250 0 0 {name=MNSB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 250 0 0 {name=lMNSB_g lab=PHB}
C {lab_pin.sym} 4820 220 0 1 {name=lMNSB_d lab=low_b}
C {lab_pin.sym} 4820 280 0 1 {name=lMNSB_s lab=sdeg_b}
C {lab_pin.sym} 4820 250 0 1 {name=lMNSB_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 350 0 0 {name=MNDB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 350 0 0 {name=lMNDB_g lab=sdeg_b}
C {lab_pin.sym} 4820 320 0 1 {name=lMNDB_d lab=sdeg_b}
C {lab_pin.sym} 4820 380 0 1 {name=lMNDB_s lab=VSS}
C {lab_pin.sym} 4820 350 0 1 {name=lMNDB_b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5000 200 0 0 {name=RSB W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 170 0 1 {name=lRSB_p lab=low_b}
C {lab_pin.sym} 5000 230 0 1 {name=lRSB_m lab=low_b_d}
C {lab_pin.sym} 4980 200 0 0 {name=lRSB_b lab=VSS}
T {MNSA over the diode MNDA trips near two nmos thresholds, so the sense
starts earlier at the slow corners, where the gate also falls slower
MPSA: 2 um, its rise starts the other phase
RSA: 10 um, about 9 kohm into the gate stack, a delay that spreads less
over the corners than a gate delay
MNDA: 1 um, a narrower diode moves the trip near VDD at ss, -40 C,
where the phases start to overlap} 4760 -230 0 0 0.2 0.2 {}
T {low_a and low_b rest at 0.43 V to 0.66 V, not at VSS, while their gate is high.
The nmos they drive are then near threshold, but each of their stacks is held
off by its clock or hold input in that phase.} 4760 540 0 0 0.2 0.2 {}

T {mux select} 5460 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -550 0 0 {name=MPHAA W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 -550 0 0 {name=lMPHAA_g lab=low_b}
C {lab_pin.sym} 5520 -520 0 1 {name=lMPHAA_d lab=hold_a}
C {lab_pin.sym} 5520 -580 0 1 {name=lMPHAA_s lab=VDD}
C {lab_pin.sym} 5520 -550 0 1 {name=lMPHAA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -550 0 0 {name=MPHAB W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 -550 0 0 {name=lMPHAB_g lab=hi8}
C {lab_pin.sym} 5720 -520 0 1 {name=lMPHAB_d lab=hold_a}
C {lab_pin.sym} 5720 -580 0 1 {name=lMPHAB_s lab=VDD}
C {lab_pin.sym} 5720 -550 0 1 {name=lMPHAB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -400 0 0 {name=MNHAA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 -400 0 0 {name=lMNHAA_g lab=low_b}
C {lab_pin.sym} 5520 -430 0 1 {name=lMNHAA_d lab=hold_a}
C {lab_pin.sym} 5520 -370 0 1 {name=lMNHAA_s lab=nha}
C {lab_pin.sym} 5520 -400 0 1 {name=lMNHAA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -300 0 0 {name=MNHAB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 -300 0 0 {name=lMNHAB_g lab=hi8}
C {lab_pin.sym} 5520 -330 0 1 {name=lMNHAB_d lab=nha}
C {lab_pin.sym} 5520 -270 0 1 {name=lMNHAB_s lab=VSS}
C {lab_pin.sym} 5520 -300 0 1 {name=lMNHAB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -550 0 0 {name=MPSAA W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 -550 0 0 {name=lMPSAA_g lab=low_a}
C {lab_pin.sym} 6020 -520 0 1 {name=lMPSAA_d lab=SELAB}
C {lab_pin.sym} 6020 -580 0 1 {name=lMPSAA_s lab=VDD}
C {lab_pin.sym} 6020 -550 0 1 {name=lMPSAA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -550 0 0 {name=MPSAB W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6180 -550 0 0 {name=lMPSAB_g lab=hold_a}
C {lab_pin.sym} 6220 -520 0 1 {name=lMPSAB_d lab=SELAB}
C {lab_pin.sym} 6220 -580 0 1 {name=lMPSAB_s lab=VDD}
C {lab_pin.sym} 6220 -550 0 1 {name=lMPSAB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -400 0 0 {name=MNSAA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 -400 0 0 {name=lMNSAA_g lab=low_a}
C {lab_pin.sym} 6020 -430 0 1 {name=lMNSAA_d lab=SELAB}
C {lab_pin.sym} 6020 -370 0 1 {name=lMNSAA_s lab=nsa}
C {lab_pin.sym} 6020 -400 0 1 {name=lMNSAA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -300 0 0 {name=MNSAB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 -300 0 0 {name=lMNSAB_g lab=hold_a}
C {lab_pin.sym} 6020 -330 0 1 {name=lMNSAB_d lab=nsa}
C {lab_pin.sym} 6020 -270 0 1 {name=lMNSAB_s lab=VSS}
C {lab_pin.sym} 6020 -300 0 1 {name=lMNSAB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -550 0 0 {name=MPSELA W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 -550 0 0 {name=lMPSELA_g lab=SELAB}
C {lab_pin.sym} 6520 -520 0 1 {name=lMPSELA_d lab=SELA}
C {lab_pin.sym} 6520 -580 0 1 {name=lMPSELA_s lab=VDD}
C {lab_pin.sym} 6520 -550 0 1 {name=lMPSELA_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -400 0 0 {name=MNSELA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 -400 0 0 {name=lMNSELA_g lab=SELAB}
C {lab_pin.sym} 6520 -430 0 1 {name=lMNSELA_d lab=SELA}
C {lab_pin.sym} 6520 -370 0 1 {name=lMNSELA_s lab=VSS}
C {lab_pin.sym} 6520 -400 0 1 {name=lMNSELA_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5500 100 0 0 {name=MPHBA W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 100 0 0 {name=lMPHBA_g lab=low_a}
C {lab_pin.sym} 5520 130 0 1 {name=lMPHBA_d lab=hold_b}
C {lab_pin.sym} 5520 70 0 1 {name=lMPHBA_s lab=VDD}
C {lab_pin.sym} 5520 100 0 1 {name=lMPHBA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5700 100 0 0 {name=MPHBB W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 100 0 0 {name=lMPHBB_g lab=lo8}
C {lab_pin.sym} 5720 130 0 1 {name=lMPHBB_d lab=hold_b}
C {lab_pin.sym} 5720 70 0 1 {name=lMPHBB_s lab=VDD}
C {lab_pin.sym} 5720 100 0 1 {name=lMPHBB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5500 250 0 0 {name=MNHBA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 250 0 0 {name=lMNHBA_g lab=low_a}
C {lab_pin.sym} 5520 220 0 1 {name=lMNHBA_d lab=hold_b}
C {lab_pin.sym} 5520 280 0 1 {name=lMNHBA_s lab=nhb}
C {lab_pin.sym} 5520 250 0 1 {name=lMNHBA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5500 350 0 0 {name=MNHBB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 350 0 0 {name=lMNHBB_g lab=lo8}
C {lab_pin.sym} 5520 320 0 1 {name=lMNHBB_d lab=nhb}
C {lab_pin.sym} 5520 380 0 1 {name=lMNHBB_s lab=VSS}
C {lab_pin.sym} 5520 350 0 1 {name=lMNHBB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6000 100 0 0 {name=MPSBA W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 100 0 0 {name=lMPSBA_g lab=low_b}
C {lab_pin.sym} 6020 130 0 1 {name=lMPSBA_d lab=SELBB}
C {lab_pin.sym} 6020 70 0 1 {name=lMPSBA_s lab=VDD}
C {lab_pin.sym} 6020 100 0 1 {name=lMPSBA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6200 100 0 0 {name=MPSBB W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6180 100 0 0 {name=lMPSBB_g lab=hold_b}
C {lab_pin.sym} 6220 130 0 1 {name=lMPSBB_d lab=SELBB}
C {lab_pin.sym} 6220 70 0 1 {name=lMPSBB_s lab=VDD}
C {lab_pin.sym} 6220 100 0 1 {name=lMPSBB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6000 250 0 0 {name=MNSBA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 250 0 0 {name=lMNSBA_g lab=low_b}
C {lab_pin.sym} 6020 220 0 1 {name=lMNSBA_d lab=SELBB}
C {lab_pin.sym} 6020 280 0 1 {name=lMNSBA_s lab=nsb}
C {lab_pin.sym} 6020 250 0 1 {name=lMNSBA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 350 0 0 {name=MNSBB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 350 0 0 {name=lMNSBB_g lab=hold_b}
C {lab_pin.sym} 6020 320 0 1 {name=lMNSBB_d lab=nsb}
C {lab_pin.sym} 6020 380 0 1 {name=lMNSBB_s lab=VSS}
C {lab_pin.sym} 6020 350 0 1 {name=lMNSBB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6500 100 0 0 {name=MPSELB W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 100 0 0 {name=lMPSELB_g lab=SELBB}
C {lab_pin.sym} 6520 130 0 1 {name=lMPSELB_d lab=SELB}
C {lab_pin.sym} 6520 70 0 1 {name=lMPSELB_s lab=VDD}
C {lab_pin.sym} 6520 100 0 1 {name=lMPSELB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6500 250 0 0 {name=MNSELB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 250 0 0 {name=lMNSELB_g lab=SELBB}
C {lab_pin.sym} 6520 220 0 1 {name=lMNSELB_d lab=SELB}
C {lab_pin.sym} 6520 280 0 1 {name=lMNSELB_s lab=VSS}
C {lab_pin.sym} 6520 250 0 1 {name=lMNSELB_b lab=VSS}
T {hold_a and hold_b: small select logic
SELAB, SELBB and the inverters: each drives a 30 fF select line} 5460 -170 0 0 0.2 0.2 {}
