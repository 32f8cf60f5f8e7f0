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

T {receiver} 560 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=MPRH W=12 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -550 0 0 {name=lMPRH_g lab=bias_enb}
C {lab_pin.sym} 620 -520 0 1 {name=lMPRH_d lab=rcv_top}
C {lab_pin.sym} 620 -580 0 1 {name=lMPRH_s lab=VDD}
C {lab_pin.sym} 620 -550 0 1 {name=lMPRH_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MPR W=3.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=lMPR_g lab=CLK}
C {lab_pin.sym} 620 -370 0 1 {name=lMPR_d lab=clk_n}
C {lab_pin.sym} 620 -430 0 1 {name=lMPR_s lab=rcv_top}
C {lab_pin.sym} 620 -400 0 1 {name=lMPR_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MNR W=3 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=lMNR_g lab=CLK}
C {lab_pin.sym} 620 -280 0 1 {name=lMNR_d lab=clk_n}
C {lab_pin.sym} 620 -220 0 1 {name=lMNR_s lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=lMNR_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MNRO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -250 0 0 {name=lMNRO_g lab=bias_enb}
C {lab_pin.sym} 820 -280 0 1 {name=lMNRO_d lab=clk_n}
C {lab_pin.sym} 820 -220 0 1 {name=lMNRO_s lab=VSS}
C {lab_pin.sym} 820 -250 0 1 {name=lMNRO_b lab=VSS}
T {MPRH: wide so that its drop is small, opens the receiver in sleep
MPR, MNR: L 0.35, lvt pmos against nmos keeps the threshold
near mid-supply at every corner
MNRO: minimum, holds clk_n low in sleep} 560 -170 0 0 0.2 0.2 {}

T {split} 1060 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MPHI W=4.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=lMPHI_g lab=clk_n}
C {lab_pin.sym} 1120 -370 0 1 {name=lMPHI_d lab=clk_hi}
C {lab_pin.sym} 1120 -430 0 1 {name=lMPHI_s lab=VDD}
C {lab_pin.sym} 1120 -400 0 1 {name=lMPHI_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MNHI W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -250 0 0 {name=lMNHI_g lab=clk_n}
C {lab_pin.sym} 1120 -280 0 1 {name=lMNHI_d lab=clk_hi}
C {lab_pin.sym} 1120 -220 0 1 {name=lMNHI_s lab=VSS}
C {lab_pin.sym} 1120 -250 0 1 {name=lMNHI_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MNTG W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=lMNTG_g lab=VDD}
C {lab_pin.sym} 1120 70 0 1 {name=lMNTG_d lab=clk_lo}
C {lab_pin.sym} 1120 130 0 1 {name=lMNTG_s lab=clk_n}
C {lab_pin.sym} 1120 100 0 1 {name=lMNTG_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=MPTG W=0.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=lMPTG_g lab=VSS}
C {lab_pin.sym} 1120 280 0 1 {name=lMPTG_d lab=clk_lo}
C {lab_pin.sym} 1120 220 0 1 {name=lMPTG_s lab=clk_n}
C {lab_pin.sym} 1120 250 0 1 {name=lMPTG_b lab=VDD}
T {MPHI, MNHI: twice the first cut, against
the mismatch of the sampling skew
MNTG, MPTG: pass gate of the
non-inverting branch, sized on the
drawn driver for the same skew in
both paths over the corners} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -400 0 0 {name=MPXH W=3.36 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 -400 0 0 {name=lMPXH_g lab=clk_lo}
C {lab_pin.sym} 1370 -370 0 1 {name=lMPXH_d lab=clk_hi}
C {lab_pin.sym} 1370 -430 0 1 {name=lMPXH_s lab=VDD}
C {lab_pin.sym} 1370 -400 0 1 {name=lMPXH_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -250 0 0 {name=MNXH W=1.68 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 -250 0 0 {name=lMNXH_g lab=clk_lo}
C {lab_pin.sym} 1370 -280 0 1 {name=lMNXH_d lab=clk_hi}
C {lab_pin.sym} 1370 -220 0 1 {name=lMNXH_s lab=VSS}
C {lab_pin.sym} 1370 -250 0 1 {name=lMNXH_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 100 0 0 {name=MPXL W=3.36 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 100 0 0 {name=lMPXL_g lab=clk_hi}
C {lab_pin.sym} 1370 130 0 1 {name=lMPXL_d lab=clk_lo}
C {lab_pin.sym} 1370 70 0 1 {name=lMPXL_s lab=VDD}
C {lab_pin.sym} 1370 100 0 1 {name=lMPXL_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 250 0 0 {name=MNXL W=1.68 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 250 0 0 {name=lMNXL_g lab=clk_hi}
C {lab_pin.sym} 1370 220 0 1 {name=lMNXL_d lab=clk_lo}
C {lab_pin.sym} 1370 280 0 1 {name=lMNXL_s lab=VSS}
C {lab_pin.sym} 1370 250 0 1 {name=lMNXL_b lab=VSS}
T {MPXH, MNXH, MPXL, MNXL: long, line up the crossings
of clk_hi and clk_lo, strong enough that the skew
stays within 8 ps from cold to hot} 1310 -170 0 0 0.2 0.2 {}

T {equal delay in both paths} 1760 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPDH1 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=lMPDH1_g lab=clk_hi}
C {lab_pin.sym} 1820 -370 0 1 {name=lMPDH1_d lab=hi1}
C {lab_pin.sym} 1820 -430 0 1 {name=lMPDH1_s lab=VDD}
C {lab_pin.sym} 1820 -400 0 1 {name=lMPDH1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=MNDH1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 0 {name=lMNDH1_g lab=clk_hi}
C {lab_pin.sym} 1820 -280 0 1 {name=lMNDH1_d lab=hi1}
C {lab_pin.sym} 1820 -220 0 1 {name=lMNDH1_s lab=VSS}
C {lab_pin.sym} 1820 -250 0 1 {name=lMNDH1_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPDH2 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=lMPDH2_g lab=hi1}
C {lab_pin.sym} 2020 -370 0 1 {name=lMPDH2_d lab=hi2}
C {lab_pin.sym} 2020 -430 0 1 {name=lMPDH2_s lab=VDD}
C {lab_pin.sym} 2020 -400 0 1 {name=lMPDH2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MNDH2 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -250 0 0 {name=lMNDH2_g lab=hi1}
C {lab_pin.sym} 2020 -280 0 1 {name=lMNDH2_d lab=hi2}
C {lab_pin.sym} 2020 -220 0 1 {name=lMNDH2_s lab=VSS}
C {lab_pin.sym} 2020 -250 0 1 {name=lMNDH2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MPDH3 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -400 0 0 {name=lMPDH3_g lab=hi2}
C {lab_pin.sym} 2220 -370 0 1 {name=lMPDH3_d lab=hi3}
C {lab_pin.sym} 2220 -430 0 1 {name=lMPDH3_s lab=VDD}
C {lab_pin.sym} 2220 -400 0 1 {name=lMPDH3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=MNDH3 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -250 0 0 {name=lMNDH3_g lab=hi2}
C {lab_pin.sym} 2220 -280 0 1 {name=lMNDH3_d lab=hi3}
C {lab_pin.sym} 2220 -220 0 1 {name=lMNDH3_s lab=VSS}
C {lab_pin.sym} 2220 -250 0 1 {name=lMNDH3_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MPDH4 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=lMPDH4_g lab=hi3}
C {lab_pin.sym} 2420 -370 0 1 {name=lMPDH4_d lab=hi4}
C {lab_pin.sym} 2420 -430 0 1 {name=lMPDH4_s lab=VDD}
C {lab_pin.sym} 2420 -400 0 1 {name=lMPDH4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=MNDH4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 0 {name=lMNDH4_g lab=hi3}
C {lab_pin.sym} 2420 -280 0 1 {name=lMNDH4_d lab=hi4}
C {lab_pin.sym} 2420 -220 0 1 {name=lMNDH4_s lab=VSS}
C {lab_pin.sym} 2420 -250 0 1 {name=lMNDH4_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MPDH5 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -400 0 0 {name=lMPDH5_g lab=hi4}
C {lab_pin.sym} 2620 -370 0 1 {name=lMPDH5_d lab=hi5}
C {lab_pin.sym} 2620 -430 0 1 {name=lMPDH5_s lab=VDD}
C {lab_pin.sym} 2620 -400 0 1 {name=lMPDH5_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -250 0 0 {name=MNDH5 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -250 0 0 {name=lMNDH5_g lab=hi4}
C {lab_pin.sym} 2620 -280 0 1 {name=lMNDH5_d lab=hi5}
C {lab_pin.sym} 2620 -220 0 1 {name=lMNDH5_s lab=VSS}
C {lab_pin.sym} 2620 -250 0 1 {name=lMNDH5_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MPDH6 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -400 0 0 {name=lMPDH6_g lab=hi5}
C {lab_pin.sym} 2820 -370 0 1 {name=lMPDH6_d lab=hi6}
C {lab_pin.sym} 2820 -430 0 1 {name=lMPDH6_s lab=VDD}
C {lab_pin.sym} 2820 -400 0 1 {name=lMPDH6_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=MNDH6 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -250 0 0 {name=lMNDH6_g lab=hi5}
C {lab_pin.sym} 2820 -280 0 1 {name=lMNDH6_d lab=hi6}
C {lab_pin.sym} 2820 -220 0 1 {name=lMNDH6_s lab=VSS}
C {lab_pin.sym} 2820 -250 0 1 {name=lMNDH6_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MPDL1 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=lMPDL1_g lab=clk_lo}
C {lab_pin.sym} 1820 130 0 1 {name=lMPDL1_d lab=lo1}
C {lab_pin.sym} 1820 70 0 1 {name=lMPDL1_s lab=VDD}
C {lab_pin.sym} 1820 100 0 1 {name=lMPDL1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MNDL1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=lMNDL1_g lab=clk_lo}
C {lab_pin.sym} 1820 220 0 1 {name=lMNDL1_d lab=lo1}
C {lab_pin.sym} 1820 280 0 1 {name=lMNDL1_s lab=VSS}
C {lab_pin.sym} 1820 250 0 1 {name=lMNDL1_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MPDL2 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=lMPDL2_g lab=lo1}
C {lab_pin.sym} 2020 130 0 1 {name=lMPDL2_d lab=lo2}
C {lab_pin.sym} 2020 70 0 1 {name=lMPDL2_s lab=VDD}
C {lab_pin.sym} 2020 100 0 1 {name=lMPDL2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MNDL2 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 250 0 0 {name=lMNDL2_g lab=lo1}
C {lab_pin.sym} 2020 220 0 1 {name=lMNDL2_d lab=lo2}
C {lab_pin.sym} 2020 280 0 1 {name=lMNDL2_s lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=lMNDL2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MPDL3 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 100 0 0 {name=lMPDL3_g lab=lo2}
C {lab_pin.sym} 2220 130 0 1 {name=lMPDL3_d lab=lo3}
C {lab_pin.sym} 2220 70 0 1 {name=lMPDL3_s lab=VDD}
C {lab_pin.sym} 2220 100 0 1 {name=lMPDL3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=MNDL3 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 250 0 0 {name=lMNDL3_g lab=lo2}
C {lab_pin.sym} 2220 220 0 1 {name=lMNDL3_d lab=lo3}
C {lab_pin.sym} 2220 280 0 1 {name=lMNDL3_s lab=VSS}
C {lab_pin.sym} 2220 250 0 1 {name=lMNDL3_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MPDL4 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=lMPDL4_g lab=lo3}
C {lab_pin.sym} 2420 130 0 1 {name=lMPDL4_d lab=lo4}
C {lab_pin.sym} 2420 70 0 1 {name=lMPDL4_s lab=VDD}
C {lab_pin.sym} 2420 100 0 1 {name=lMPDL4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MNDL4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 250 0 0 {name=lMNDL4_g lab=lo3}
C {lab_pin.sym} 2420 220 0 1 {name=lMNDL4_d lab=lo4}
C {lab_pin.sym} 2420 280 0 1 {name=lMNDL4_s lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=lMNDL4_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MPDL5 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 100 0 0 {name=lMPDL5_g lab=lo4}
C {lab_pin.sym} 2620 130 0 1 {name=lMPDL5_d lab=lo5}
C {lab_pin.sym} 2620 70 0 1 {name=lMPDL5_s lab=VDD}
C {lab_pin.sym} 2620 100 0 1 {name=lMPDL5_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 250 0 0 {name=MNDL5 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 250 0 0 {name=lMNDL5_g lab=lo4}
C {lab_pin.sym} 2620 220 0 1 {name=lMNDL5_d lab=lo5}
C {lab_pin.sym} 2620 280 0 1 {name=lMNDL5_s lab=VSS}
C {lab_pin.sym} 2620 250 0 1 {name=lMNDL5_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=MPDL6 W=3.36 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=lMPDL6_g lab=lo5}
C {lab_pin.sym} 2820 130 0 1 {name=lMPDL6_d lab=lo6}
C {lab_pin.sym} 2820 70 0 1 {name=lMPDL6_s lab=VDD}
C {lab_pin.sym} 2820 100 0 1 {name=lMPDL6_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=MNDL6 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 250 0 0 {name=lMNDL6_g lab=lo5}
C {lab_pin.sym} 2820 220 0 1 {name=lMNDL6_d lab=lo6}
C {lab_pin.sym} 2820 280 0 1 {name=lMNDL6_s lab=VSS}
C {lab_pin.sym} 2820 250 0 1 {name=lMNDL6_b lab=VSS}
T {clk_hi row for pair A, clk_lo row for pair B, alike stage by stage
1.68/3.36 um, wide against mismatch; the chain sets the delay at ff_hot} 1760 -170 0 0 0.2 0.2 {}

T {phase gates} 3060 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -550 0 0 {name=MPGAA W=6 L=0.2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -550 0 0 {name=lMPGAA_g lab=hi6}
C {lab_pin.sym} 3120 -520 0 1 {name=lMPGAA_d lab=pha_n}
C {lab_pin.sym} 3120 -580 0 1 {name=lMPGAA_s lab=VDD}
C {lab_pin.sym} 3120 -550 0 1 {name=lMPGAA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -550 0 0 {name=MPGAB W=1.5 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -550 0 0 {name=lMPGAB_g lab=low_b}
C {lab_pin.sym} 3320 -520 0 1 {name=lMPGAB_d lab=pha_n}
C {lab_pin.sym} 3320 -580 0 1 {name=lMPGAB_s lab=VDD}
C {lab_pin.sym} 3320 -550 0 1 {name=lMPGAB_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -550 0 0 {name=MPGAC W=1.5 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 -550 0 0 {name=lMPGAC_g lab=DRIVE_EN}
C {lab_pin.sym} 3520 -520 0 1 {name=lMPGAC_d lab=pha_n}
C {lab_pin.sym} 3520 -580 0 1 {name=lMPGAC_s lab=VDD}
C {lab_pin.sym} 3520 -550 0 1 {name=lMPGAC_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -400 0 0 {name=MNGAA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -400 0 0 {name=lMNGAA_g lab=hi6}
C {lab_pin.sym} 3120 -430 0 1 {name=lMNGAA_d lab=pha_n}
C {lab_pin.sym} 3120 -370 0 1 {name=lMNGAA_s lab=nga1}
C {lab_pin.sym} 3120 -400 0 1 {name=lMNGAA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -300 0 0 {name=MNGAB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -300 0 0 {name=lMNGAB_g lab=low_b}
C {lab_pin.sym} 3120 -330 0 1 {name=lMNGAB_d lab=nga1}
C {lab_pin.sym} 3120 -270 0 1 {name=lMNGAB_s lab=nga2}
C {lab_pin.sym} 3120 -300 0 1 {name=lMNGAB_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -200 0 0 {name=MNGAC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -200 0 0 {name=lMNGAC_g lab=DRIVE_EN}
C {lab_pin.sym} 3120 -230 0 1 {name=lMNGAC_d lab=nga2}
C {lab_pin.sym} 3120 -170 0 1 {name=lMNGAC_s lab=VSS}
C {lab_pin.sym} 3120 -200 0 1 {name=lMNGAC_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 100 0 0 {name=MPGBA W=6 L=0.2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 100 0 0 {name=lMPGBA_g lab=lo6}
C {lab_pin.sym} 3120 130 0 1 {name=lMPGBA_d lab=phb_n}
C {lab_pin.sym} 3120 70 0 1 {name=lMPGBA_s lab=VDD}
C {lab_pin.sym} 3120 100 0 1 {name=lMPGBA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 100 0 0 {name=MPGBB W=1.5 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 100 0 0 {name=lMPGBB_g lab=low_a}
C {lab_pin.sym} 3320 130 0 1 {name=lMPGBB_d lab=phb_n}
C {lab_pin.sym} 3320 70 0 1 {name=lMPGBB_s lab=VDD}
C {lab_pin.sym} 3320 100 0 1 {name=lMPGBB_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=MPGBC W=1.5 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 100 0 0 {name=lMPGBC_g lab=DRIVE_EN}
C {lab_pin.sym} 3520 130 0 1 {name=lMPGBC_d lab=phb_n}
C {lab_pin.sym} 3520 70 0 1 {name=lMPGBC_s lab=VDD}
C {lab_pin.sym} 3520 100 0 1 {name=lMPGBC_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 250 0 0 {name=MNGBA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 250 0 0 {name=lMNGBA_g lab=lo6}
C {lab_pin.sym} 3120 220 0 1 {name=lMNGBA_d lab=phb_n}
C {lab_pin.sym} 3120 280 0 1 {name=lMNGBA_s lab=ngb1}
C {lab_pin.sym} 3120 250 0 1 {name=lMNGBA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 350 0 0 {name=MNGBB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 350 0 0 {name=lMNGBB_g lab=low_a}
C {lab_pin.sym} 3120 320 0 1 {name=lMNGBB_d lab=ngb1}
C {lab_pin.sym} 3120 380 0 1 {name=lMNGBB_s lab=ngb2}
C {lab_pin.sym} 3120 350 0 1 {name=lMNGBB_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 450 0 0 {name=MNGBC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 450 0 0 {name=lMNGBC_g lab=DRIVE_EN}
C {lab_pin.sym} 3120 420 0 1 {name=lMNGBC_d lab=ngb2}
C {lab_pin.sym} 3120 480 0 1 {name=lMNGBC_s lab=VSS}
C {lab_pin.sym} 3120 450 0 1 {name=lMNGBC_b lab=VSS}
T {three-high nmos stack; MPGAA and MPGBA, 6 um, make the
sampling edge, fast so that their mismatch adds little skew} 3060 540 0 0 0.2 0.2 {}

T {switch gate drivers} 3760 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -550 0 0 {name=MPPHA W=8 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 -550 0 0 {name=lMPPHA_g lab=pha_n}
C {lab_pin.sym} 3820 -520 0 1 {name=lMPPHA_d lab=PHA}
C {lab_pin.sym} 3820 -580 0 1 {name=lMPPHA_s lab=VDD}
C {lab_pin.sym} 3820 -550 0 1 {name=lMPPHA_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -400 0 0 {name=MNPHA W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 -400 0 0 {name=lMNPHA_g lab=pha_n}
C {lab_pin.sym} 3820 -430 0 1 {name=lMNPHA_d lab=PHA}
C {lab_pin.sym} 3820 -370 0 1 {name=lMNPHA_s lab=VSS}
C {lab_pin.sym} 3820 -400 0 1 {name=lMNPHA_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -550 0 0 {name=MPPHBB W=4.8 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -550 0 0 {name=lMPPHBB_g lab=pha_n}
C {lab_pin.sym} 4020 -520 0 1 {name=lMPPHBB_d lab=PHBB}
C {lab_pin.sym} 4020 -580 0 1 {name=lMPPHBB_s lab=VDD}
C {lab_pin.sym} 4020 -550 0 1 {name=lMPPHBB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -400 0 0 {name=MNPHBB W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -400 0 0 {name=lMNPHBB_g lab=pha_n}
C {lab_pin.sym} 4020 -430 0 1 {name=lMNPHBB_d lab=PHBB}
C {lab_pin.sym} 4020 -370 0 1 {name=lMNPHBB_s lab=VSS}
C {lab_pin.sym} 4020 -400 0 1 {name=lMNPHBB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 100 0 0 {name=MPPHB W=8 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 100 0 0 {name=lMPPHB_g lab=phb_n}
C {lab_pin.sym} 3820 130 0 1 {name=lMPPHB_d lab=PHB}
C {lab_pin.sym} 3820 70 0 1 {name=lMPPHB_s lab=VDD}
C {lab_pin.sym} 3820 100 0 1 {name=lMPPHB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 250 0 0 {name=MNPHB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 250 0 0 {name=lMNPHB_g lab=phb_n}
C {lab_pin.sym} 3820 220 0 1 {name=lMNPHB_d lab=PHB}
C {lab_pin.sym} 3820 280 0 1 {name=lMNPHB_s lab=VSS}
C {lab_pin.sym} 3820 250 0 1 {name=lMNPHB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 100 0 0 {name=MPPHAB W=4.8 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 100 0 0 {name=lMPPHAB_g lab=phb_n}
C {lab_pin.sym} 4020 130 0 1 {name=lMPPHAB_d lab=PHAB}
C {lab_pin.sym} 4020 70 0 1 {name=lMPPHAB_s lab=VDD}
C {lab_pin.sym} 4020 100 0 1 {name=lMPPHAB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 250 0 0 {name=MNPHAB W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 250 0 0 {name=lMNPHAB_g lab=phb_n}
C {lab_pin.sym} 4020 220 0 1 {name=lMNPHAB_d lab=PHAB}
C {lab_pin.sym} 4020 280 0 1 {name=lMNPHAB_s lab=VSS}
C {lab_pin.sym} 4020 250 0 1 {name=lMNPHAB_b lab=VSS}
T {MPPHA, MNPHA, MPPHB, MNPHB: 100 fF of switch gate
in about 100 ps
dummy drivers: 0.6 of the switch driver for 60 fF} 3760 -170 0 0 0.2 0.2 {}

T {non-overlap sense} 4360 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -550 0 0 {name=MPSA W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -550 0 0 {name=lMPSA_g lab=PHA}
C {lab_pin.sym} 4420 -520 0 1 {name=lMPSA_d lab=low_a}
C {lab_pin.sym} 4420 -580 0 1 {name=lMPSA_s lab=VDD}
C {lab_pin.sym} 4420 -550 0 1 {name=lMPSA_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -400 0 0 {name=MNSA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -400 0 0 {name=lMNSA_g lab=PHA}
C {lab_pin.sym} 4420 -430 0 1 {name=lMNSA_d lab=low_a}
C {lab_pin.sym} 4420 -370 0 1 {name=lMNSA_s lab=VSS}
C {lab_pin.sym} 4420 -400 0 1 {name=lMNSA_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 100 0 0 {name=MPSB W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 100 0 0 {name=lMPSB_g lab=PHB}
C {lab_pin.sym} 4420 130 0 1 {name=lMPSB_d lab=low_b}
C {lab_pin.sym} 4420 70 0 1 {name=lMPSB_s lab=VDD}
C {lab_pin.sym} 4420 100 0 1 {name=lMPSB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 250 0 0 {name=MNSB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 250 0 0 {name=lMNSB_g lab=PHB}
C {lab_pin.sym} 4420 220 0 1 {name=lMNSB_d lab=low_b}
C {lab_pin.sym} 4420 280 0 1 {name=lMNSB_s lab=VSS}
C {lab_pin.sym} 4420 250 0 1 {name=lMNSB_b lab=VSS}
T {nmos stronger than the pmos, senses a low gate
pmos rise sets most of the non-overlap} 4360 -170 0 0 0.2 0.2 {}

T {mux select} 4860 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -550 0 0 {name=MPHAA W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -550 0 0 {name=lMPHAA_g lab=low_b}
C {lab_pin.sym} 4920 -520 0 1 {name=lMPHAA_d lab=hold_a}
C {lab_pin.sym} 4920 -580 0 1 {name=lMPHAA_s lab=VDD}
C {lab_pin.sym} 4920 -550 0 1 {name=lMPHAA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -550 0 0 {name=MPHAB W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 -550 0 0 {name=lMPHAB_g lab=hi6}
C {lab_pin.sym} 5120 -520 0 1 {name=lMPHAB_d lab=hold_a}
C {lab_pin.sym} 5120 -580 0 1 {name=lMPHAB_s lab=VDD}
C {lab_pin.sym} 5120 -550 0 1 {name=lMPHAB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -400 0 0 {name=MNHAA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -400 0 0 {name=lMNHAA_g lab=low_b}
C {lab_pin.sym} 4920 -430 0 1 {name=lMNHAA_d lab=hold_a}
C {lab_pin.sym} 4920 -370 0 1 {name=lMNHAA_s lab=nha}
C {lab_pin.sym} 4920 -400 0 1 {name=lMNHAA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -300 0 0 {name=MNHAB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -300 0 0 {name=lMNHAB_g lab=hi6}
C {lab_pin.sym} 4920 -330 0 1 {name=lMNHAB_d lab=nha}
C {lab_pin.sym} 4920 -270 0 1 {name=lMNHAB_s lab=VSS}
C {lab_pin.sym} 4920 -300 0 1 {name=lMNHAB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -550 0 0 {name=MPSAA W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 -550 0 0 {name=lMPSAA_g lab=low_a}
C {lab_pin.sym} 5420 -520 0 1 {name=lMPSAA_d lab=SELAB}
C {lab_pin.sym} 5420 -580 0 1 {name=lMPSAA_s lab=VDD}
C {lab_pin.sym} 5420 -550 0 1 {name=lMPSAA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -550 0 0 {name=MPSAB W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 -550 0 0 {name=lMPSAB_g lab=hold_a}
C {lab_pin.sym} 5620 -520 0 1 {name=lMPSAB_d lab=SELAB}
C {lab_pin.sym} 5620 -580 0 1 {name=lMPSAB_s lab=VDD}
C {lab_pin.sym} 5620 -550 0 1 {name=lMPSAB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -400 0 0 {name=MNSAA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 -400 0 0 {name=lMNSAA_g lab=low_a}
C {lab_pin.sym} 5420 -430 0 1 {name=lMNSAA_d lab=SELAB}
C {lab_pin.sym} 5420 -370 0 1 {name=lMNSAA_s lab=nsa}
C {lab_pin.sym} 5420 -400 0 1 {name=lMNSAA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -300 0 0 {name=MNSAB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 -300 0 0 {name=lMNSAB_g lab=hold_a}
C {lab_pin.sym} 5420 -330 0 1 {name=lMNSAB_d lab=nsa}
C {lab_pin.sym} 5420 -270 0 1 {name=lMNSAB_s lab=VSS}
C {lab_pin.sym} 5420 -300 0 1 {name=lMNSAB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5900 -550 0 0 {name=MPSELA W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5880 -550 0 0 {name=lMPSELA_g lab=SELAB}
C {lab_pin.sym} 5920 -520 0 1 {name=lMPSELA_d lab=SELA}
C {lab_pin.sym} 5920 -580 0 1 {name=lMPSELA_s lab=VDD}
C {lab_pin.sym} 5920 -550 0 1 {name=lMPSELA_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5900 -400 0 0 {name=MNSELA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5880 -400 0 0 {name=lMNSELA_g lab=SELAB}
C {lab_pin.sym} 5920 -430 0 1 {name=lMNSELA_d lab=SELA}
C {lab_pin.sym} 5920 -370 0 1 {name=lMNSELA_s lab=VSS}
C {lab_pin.sym} 5920 -400 0 1 {name=lMNSELA_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4900 100 0 0 {name=MPHBA W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 100 0 0 {name=lMPHBA_g lab=low_a}
C {lab_pin.sym} 4920 130 0 1 {name=lMPHBA_d lab=hold_b}
C {lab_pin.sym} 4920 70 0 1 {name=lMPHBA_s lab=VDD}
C {lab_pin.sym} 4920 100 0 1 {name=lMPHBA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5100 100 0 0 {name=MPHBB W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 100 0 0 {name=lMPHBB_g lab=lo6}
C {lab_pin.sym} 5120 130 0 1 {name=lMPHBB_d lab=hold_b}
C {lab_pin.sym} 5120 70 0 1 {name=lMPHBB_s lab=VDD}
C {lab_pin.sym} 5120 100 0 1 {name=lMPHBB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4900 250 0 0 {name=MNHBA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 250 0 0 {name=lMNHBA_g lab=low_a}
C {lab_pin.sym} 4920 220 0 1 {name=lMNHBA_d lab=hold_b}
C {lab_pin.sym} 4920 280 0 1 {name=lMNHBA_s lab=nhb}
C {lab_pin.sym} 4920 250 0 1 {name=lMNHBA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 350 0 0 {name=MNHBB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 350 0 0 {name=lMNHBB_g lab=lo6}
C {lab_pin.sym} 4920 320 0 1 {name=lMNHBB_d lab=nhb}
C {lab_pin.sym} 4920 380 0 1 {name=lMNHBB_s lab=VSS}
C {lab_pin.sym} 4920 350 0 1 {name=lMNHBB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5400 100 0 0 {name=MPSBA W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 100 0 0 {name=lMPSBA_g lab=low_b}
C {lab_pin.sym} 5420 130 0 1 {name=lMPSBA_d lab=SELBB}
C {lab_pin.sym} 5420 70 0 1 {name=lMPSBA_s lab=VDD}
C {lab_pin.sym} 5420 100 0 1 {name=lMPSBA_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 100 0 0 {name=MPSBB W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 100 0 0 {name=lMPSBB_g lab=hold_b}
C {lab_pin.sym} 5620 130 0 1 {name=lMPSBB_d lab=SELBB}
C {lab_pin.sym} 5620 70 0 1 {name=lMPSBB_s lab=VDD}
C {lab_pin.sym} 5620 100 0 1 {name=lMPSBB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5400 250 0 0 {name=MNSBA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 250 0 0 {name=lMNSBA_g lab=low_b}
C {lab_pin.sym} 5420 220 0 1 {name=lMNSBA_d lab=SELBB}
C {lab_pin.sym} 5420 280 0 1 {name=lMNSBA_s lab=nsb}
C {lab_pin.sym} 5420 250 0 1 {name=lMNSBA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 350 0 0 {name=MNSBB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 350 0 0 {name=lMNSBB_g lab=hold_b}
C {lab_pin.sym} 5420 320 0 1 {name=lMNSBB_d lab=nsb}
C {lab_pin.sym} 5420 380 0 1 {name=lMNSBB_s lab=VSS}
C {lab_pin.sym} 5420 350 0 1 {name=lMNSBB_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5900 100 0 0 {name=MPSELB W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5880 100 0 0 {name=lMPSELB_g lab=SELBB}
C {lab_pin.sym} 5920 130 0 1 {name=lMPSELB_d lab=SELB}
C {lab_pin.sym} 5920 70 0 1 {name=lMPSELB_s lab=VDD}
C {lab_pin.sym} 5920 100 0 1 {name=lMPSELB_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5900 250 0 0 {name=MNSELB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5880 250 0 0 {name=lMNSELB_g lab=SELBB}
C {lab_pin.sym} 5920 220 0 1 {name=lMNSELB_d lab=SELB}
C {lab_pin.sym} 5920 280 0 1 {name=lMNSELB_s lab=VSS}
C {lab_pin.sym} 5920 250 0 1 {name=lMNSELB_b lab=VSS}
T {hold_a and hold_b: small select logic
SELAB, SELBB and the inverters: each drives a 30 fF select line} 4860 -170 0 0 0.2 0.2 {}
