v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch: 24 um keeps Ron under 100 ohm at 0.55 V input, ss, 85 C, 1.62 V} 60 -70 0 0 0.2 0.2 {}
T {dummy: half the switch, on the hold side, takes back its half of the channel charge} 360 -70 0 0 0.2 0.2 {}
T {body transistor: 1 um is enough to follow the input through the well capacitance} 660 -70 0 0 0.2 0.2 {}
T {body capacitor: 4.4 um square (about 39 fF) holds the floating body to its input, so that the lift no longer pushes it forward of a falling input in hold} 60 -110 0 0 0.2 0.2 {}
T {BODY is a port for the well's junction to DNW, which is simulated outside the drawn core (well_junctions in the top level)} 960 -70 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=PHI}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=PHIB}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=DNW}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=BODY}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=24
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=BODY}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
W=12
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PHIB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=BODY}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=IN}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PHI}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=BODY}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=BODY}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=IN}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=BODY}
