v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {400 um lvt, about 4 ohm, because the running mux drives up to about 150 uA across the outputs at each select edge} 60 -70 0 0 0.2 0.2 {}
T {p side of the gate} 360 -70 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=CLAMP}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=CLAMPB}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=400
L=0.15
nf=80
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLAMP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CLAMPB}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
