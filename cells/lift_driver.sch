v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=PHAB}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=PHBB}
C {opin.sym} -400 -560 0 0 {name=p3 lab=LIFTA}
C {opin.sym} -400 -540 0 0 {name=p4 lab=LIFTB}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=VBP}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=VSS}
T {lift level replica} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=NREF}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {replica tail, 16 uA} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=NREF}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=NREF}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {reference diode} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -150 0 0 {name=R1 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -180 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 500 -120 0 1 {name=l10 lab=SREP}
C {lab_pin.sym} 480 -150 0 0 {name=l11 lab=VSS}
T {0.34 V tail drop} 540 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP2 W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l12 lab=GREP}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=GREP}
C {lab_pin.sym} 520 -30 0 1 {name=l14 lab=SREP}
C {lab_pin.sym} 520 0 0 1 {name=l15 lab=VDD}
T {replica input device, tenth size} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN2 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l16 lab=GREP}
C {lab_pin.sym} 480 200 0 0 {name=l17 lab=NREF}
C {lab_pin.sym} 520 230 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l19 lab=VSS}
T {replica sink, 16 uA} 560 180 0 0 0.2 0.2 {}
T {the lift is VDD less the tail drop, the replica's Vsg and a follower's Vgs, so it is near zero at ss, -40 C and highest at ff, 85 C, 1.98 V, where the lvt threshold is lowest} 0 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MA1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l20 lab=TRACKA}
C {lab_pin.sym} 1080 -300 0 0 {name=l21 lab=PHAB}
C {lab_pin.sym} 1120 -270 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l23 lab=VSS}
T {phase inverter} 1160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MA2 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l24 lab=TRACKA}
C {lab_pin.sym} 1380 -300 0 0 {name=l25 lab=PHAB}
C {lab_pin.sym} 1420 -330 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1420 -300 0 1 {name=l27 lab=VDD}
T {0.2 um against sleep leakage} 1460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -50 0 0 {name=MA3 W=8 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -20 0 1 {name=l28 lab=FEEDA}
C {lab_pin.sym} 1080 -50 0 0 {name=l29 lab=TRACKA}
C {lab_pin.sym} 1120 -80 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1120 -50 0 1 {name=l31 lab=VDD}
T {follower feed in hold} 1160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MA4 W=60 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l32 lab=FEEDA}
C {lab_pin.sym} 1080 200 0 0 {name=l33 lab=GREP}
C {lab_pin.sym} 1120 230 0 1 {name=l34 lab=LIFTA}
C {lab_pin.sym} 1120 200 0 1 {name=l35 lab=VSS}
T {follower, about 2 ns lift} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MA5 W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l36 lab=LIFTA}
C {lab_pin.sym} 1080 450 0 0 {name=l37 lab=NREF}
C {lab_pin.sym} 1120 480 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1120 450 0 1 {name=l39 lab=VSS}
T {follower bias, 2 uA} 1160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MA6 W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l40 lab=LIFTA}
C {lab_pin.sym} 1380 450 0 0 {name=l41 lab=TRACKA}
C {lab_pin.sym} 1420 480 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1420 450 0 1 {name=l43 lab=VSS}
T {40 um pull-down, so that the plates stay at VSS through the sampling instant} 1460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l44 lab=TRACKB}
C {lab_pin.sym} 1980 -300 0 0 {name=l45 lab=PHBB}
C {lab_pin.sym} 2020 -270 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2020 -300 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MB2 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 1 {name=l48 lab=TRACKB}
C {lab_pin.sym} 2280 -300 0 0 {name=l49 lab=PHBB}
C {lab_pin.sym} 2320 -330 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 2320 -300 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -50 0 0 {name=MB3 W=8 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -20 0 1 {name=l52 lab=FEEDB}
C {lab_pin.sym} 1980 -50 0 0 {name=l53 lab=TRACKB}
C {lab_pin.sym} 2020 -80 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2020 -50 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MB4 W=60 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l56 lab=FEEDB}
C {lab_pin.sym} 1980 200 0 0 {name=l57 lab=GREP}
C {lab_pin.sym} 2020 230 0 1 {name=l58 lab=LIFTB}
C {lab_pin.sym} 2020 200 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=MB5 W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l60 lab=LIFTB}
C {lab_pin.sym} 1980 450 0 0 {name=l61 lab=NREF}
C {lab_pin.sym} 2020 480 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2020 450 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 450 0 0 {name=MB6 W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 420 0 1 {name=l64 lab=LIFTB}
C {lab_pin.sym} 2280 450 0 0 {name=l65 lab=TRACKB}
C {lab_pin.sym} 2320 480 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2320 450 0 1 {name=l67 lab=VSS}
