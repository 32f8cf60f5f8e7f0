v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=HAP}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=HAN}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=HBP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=HBN}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=LIFTA}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=LIFTB}
T {four 10.5 um units per held node, about 0.9 pF, so that the array can be drawn common centroid} 0 -200 0 0 0.2 0.2 {}
T {bottom plates on lift lines} 0 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=HAP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=LIFTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=HAP}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=LIFTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=HAP}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=LIFTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=HAP}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=LIFTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C5 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=HAN}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=LIFTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C6 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l11 lab=HAN}
C {lab_pin.sym} 1000 30 0 1 {name=l12 lab=LIFTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C7 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=HAN}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=LIFTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C8 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l15 lab=HAN}
C {lab_pin.sym} 1400 30 0 1 {name=l16 lab=LIFTA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C9 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=HBP}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=LIFTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C10 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l19 lab=HBP}
C {lab_pin.sym} 1800 30 0 1 {name=l20 lab=LIFTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C11 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l21 lab=HBP}
C {lab_pin.sym} 2000 30 0 1 {name=l22 lab=LIFTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C12 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 1 {name=l23 lab=HBP}
C {lab_pin.sym} 2200 30 0 1 {name=l24 lab=LIFTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C13 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l25 lab=HBN}
C {lab_pin.sym} 2400 30 0 1 {name=l26 lab=LIFTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C14 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l27 lab=HBN}
C {lab_pin.sym} 2600 30 0 1 {name=l28 lab=LIFTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C15 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l29 lab=HBN}
C {lab_pin.sym} 2800 30 0 1 {name=l30 lab=LIFTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C16 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l31 lab=HBN}
C {lab_pin.sym} 3000 30 0 1 {name=l32 lab=LIFTB}
