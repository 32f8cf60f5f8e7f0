v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 -580 0 0 {name=p2 lab=VBP}
C {opin.sym} -400 -570 0 0 {name=p7 lab=VBPT}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=BIAS_EN}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=BIAS_ENB}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BIAS_EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {lvt, so that it conducts at 1.62 V with its source at 0.75 V} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=NBIAS}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
T {10 uA reference diode} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M3 W=80 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 680 300 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 720 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l12 lab=VSS}
T {160 uA mirror} 760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=NBIAS}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=BIAS_ENB}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {mirror off in sleep} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M5 W=256 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=VDD}
T {VBP diode, 160 uA} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=BIAS_EN}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=VDD}
T {VBP sleep pull-up} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l25 lab=VBP}
C {lab_pin.sym} 1400 330 0 1 {name=l26 lab=VDD}
T {VBP decoupling, 1 pF} 1440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M7 W=2.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l27 lab=VBPT}
C {lab_pin.sym} 2080 300 0 0 {name=l28 lab=NBIAS}
C {lab_pin.sym} 2120 330 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l30 lab=VSS}
T {trickle sink, 5 uA} 2160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M8 W=128 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=VBPT}
C {lab_pin.sym} 2080 0 0 0 {name=l32 lab=VBPT}
C {lab_pin.sym} 2120 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l34 lab=VDD}
T {VBPT diode, sixteenth density} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l35 lab=VBPT}
C {lab_pin.sym} 2780 0 0 0 {name=l36 lab=BIAS_EN}
C {lab_pin.sym} 2820 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l38 lab=VDD}
T {VBPT sleep pull-up} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l39 lab=VBPT}
C {lab_pin.sym} 2800 330 0 1 {name=l40 lab=VDD}
T {VBPT decoupling, 1 pF} 2840 280 0 0 0.2 0.2 {}
