v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=HAP}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=HAN}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=HBP}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=HBN}
C {opin.sym} -400 -520 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -500 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=SELA}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=SELAB}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=SELB}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=SELBB}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=VBP}
C {ipin.sym} -400 -390 0 0 {name=p14 lab=VBPT}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA1 W=320 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=SAP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TAILA}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {200 uA tail, 1.25 times the VBP diode, saturated down to 0.2 V at ss, -40 C} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MA2 W=320 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=SAN}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=TAILA}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MA3 W=50 L=0.35 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=DAP}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=HAP}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=SAP}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VDD}
T {17.5 um2 of gate, small to limit the kick into the floating hold node at turn-on} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MA4 W=50 L=0.35 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l13 lab=DAN}
C {lab_pin.sym} 680 300 0 0 {name=l14 lab=HAN}
C {lab_pin.sym} 720 270 0 1 {name=l15 lab=SAN}
C {lab_pin.sym} 720 300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 250 150 0 0 {name=RA1 W=2.85 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 120 0 1 {name=l17 lab=SAP}
C {lab_pin.sym} 250 180 0 1 {name=l18 lab=SAN}
C {lab_pin.sym} 230 150 0 0 {name=l19 lab=VSS}
T {degeneration, 1700 um2 for matching} 290 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 370 150 0 0 {name=RA2 W=2.85 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 370 120 0 1 {name=l20 lab=SAP}
C {lab_pin.sym} 370 180 0 1 {name=l21 lab=SAN}
C {lab_pin.sym} 350 150 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 490 150 0 0 {name=RA3 W=2.85 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 490 120 0 1 {name=l23 lab=SAP}
C {lab_pin.sym} 490 180 0 1 {name=l24 lab=SAN}
C {lab_pin.sym} 470 150 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MA5 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=DAP}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=SELA}
C {lab_pin.sym} 20 630 0 1 {name=l28 lab=OUTN}
C {lab_pin.sym} 20 600 0 1 {name=l29 lab=VSS}
T {drain switch to the load} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MA6 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l30 lab=DAN}
C {lab_pin.sym} 680 600 0 0 {name=l31 lab=SELA}
C {lab_pin.sym} 720 630 0 1 {name=l32 lab=OUTP}
C {lab_pin.sym} 720 600 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MA7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l34 lab=TAILA}
C {lab_pin.sym} -20 -400 0 0 {name=l35 lab=SELAB}
C {lab_pin.sym} 20 -430 0 1 {name=l36 lab=VBP}
C {lab_pin.sym} 20 -400 0 1 {name=l37 lab=VDD}
T {tail gate to VBP} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -400 0 0 {name=MA8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -430 0 1 {name=l38 lab=TAILA}
C {lab_pin.sym} 330 -400 0 0 {name=l39 lab=SELA}
C {lab_pin.sym} 370 -370 0 1 {name=l40 lab=VBP}
C {lab_pin.sym} 370 -400 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MA9 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l42 lab=TAILA}
C {lab_pin.sym} 680 -400 0 0 {name=l43 lab=SELA}
C {lab_pin.sym} 720 -430 0 1 {name=l44 lab=VBPT}
C {lab_pin.sym} 720 -400 0 1 {name=l45 lab=VDD}
T {idle tail gate to VBPT, so that the tail keeps about 12 uA and its gate swings only about 0.25 V} 760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MB1 W=320 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l46 lab=SBP}
C {lab_pin.sym} 1380 0 0 0 {name=l47 lab=TAILB}
C {lab_pin.sym} 1420 -30 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MB2 W=320 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l50 lab=SBN}
C {lab_pin.sym} 2080 0 0 0 {name=l51 lab=TAILB}
C {lab_pin.sym} 2120 -30 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=MB3 W=50 L=0.35 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l54 lab=DBP}
C {lab_pin.sym} 1380 300 0 0 {name=l55 lab=HBP}
C {lab_pin.sym} 1420 270 0 1 {name=l56 lab=SBP}
C {lab_pin.sym} 1420 300 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MB4 W=50 L=0.35 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l58 lab=DBN}
C {lab_pin.sym} 2080 300 0 0 {name=l59 lab=HBN}
C {lab_pin.sym} 2120 270 0 1 {name=l60 lab=SBN}
C {lab_pin.sym} 2120 300 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1650 150 0 0 {name=RB1 W=2.85 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 120 0 1 {name=l62 lab=SBP}
C {lab_pin.sym} 1650 180 0 1 {name=l63 lab=SBN}
C {lab_pin.sym} 1630 150 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1770 150 0 0 {name=RB2 W=2.85 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1770 120 0 1 {name=l65 lab=SBP}
C {lab_pin.sym} 1770 180 0 1 {name=l66 lab=SBN}
C {lab_pin.sym} 1750 150 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1890 150 0 0 {name=RB3 W=2.85 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1890 120 0 1 {name=l68 lab=SBP}
C {lab_pin.sym} 1890 180 0 1 {name=l69 lab=SBN}
C {lab_pin.sym} 1870 150 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MB5 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l71 lab=DBP}
C {lab_pin.sym} 1380 600 0 0 {name=l72 lab=SELB}
C {lab_pin.sym} 1420 630 0 1 {name=l73 lab=OUTN}
C {lab_pin.sym} 1420 600 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MB6 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l75 lab=DBN}
C {lab_pin.sym} 2080 600 0 0 {name=l76 lab=SELB}
C {lab_pin.sym} 2120 630 0 1 {name=l77 lab=OUTP}
C {lab_pin.sym} 2120 600 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MB7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l79 lab=TAILB}
C {lab_pin.sym} 1380 -400 0 0 {name=l80 lab=SELBB}
C {lab_pin.sym} 1420 -430 0 1 {name=l81 lab=VBP}
C {lab_pin.sym} 1420 -400 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -400 0 0 {name=MB8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -430 0 1 {name=l83 lab=TAILB}
C {lab_pin.sym} 1730 -400 0 0 {name=l84 lab=SELB}
C {lab_pin.sym} 1770 -370 0 1 {name=l85 lab=VBP}
C {lab_pin.sym} 1770 -400 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MB9 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l87 lab=TAILB}
C {lab_pin.sym} 2080 -400 0 0 {name=l88 lab=SELB}
C {lab_pin.sym} 2120 -430 0 1 {name=l89 lab=VBPT}
C {lab_pin.sym} 2120 -400 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=R1 W=5.73 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l91 lab=OUTP}
C {lab_pin.sym} 3000 30 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2980 0 0 0 {name=l93 lab=VSS}
T {load, 1.83 kohm} 3040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 300 0 0 {name=R2 W=5.73 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 270 0 1 {name=l94 lab=OUTN}
C {lab_pin.sym} 3000 330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2980 300 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MA12 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l105 lab=DAP}
C {lab_pin.sym} -20 800 0 0 {name=l106 lab=SELAB}
C {lab_pin.sym} 20 830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l108 lab=VSS}
T {idle trickle to VSS} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MA13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l109 lab=DAN}
C {lab_pin.sym} 680 800 0 0 {name=l110 lab=SELAB}
C {lab_pin.sym} 720 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MB12 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l121 lab=DBP}
C {lab_pin.sym} 1380 800 0 0 {name=l122 lab=SELBB}
C {lab_pin.sym} 1420 830 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MB13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l125 lab=DBN}
C {lab_pin.sym} 2080 800 0 0 {name=l126 lab=SELBB}
C {lab_pin.sym} 2120 830 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 1 {name=l129 lab=OUTP}
C {lab_pin.sym} 3300 30 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 300 0 0 {name=C2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 270 0 1 {name=l131 lab=OUTN}
C {lab_pin.sym} 3300 330 0 1 {name=l132 lab=VSS}
T {1.2 pF per output, no more so that the output settles by the read} 3340 -20 0 0 0.2 0.2 {}
