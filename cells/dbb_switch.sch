v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch: 24 um keeps Ron under 100 ohm at 0.55 V input, ss, 85 C, 1.62 V} 60 -70 0 0 0.2 0.2 {}
T {dummy: half the switch, on the hold side, takes back its half of the channel charge} 360 -70 0 0 0.2 0.2 {}
T {body transistor: 1 um is enough to follow the input through the well capacitance} 660 -70 0 0 0.2 0.2 {}
T {p-well to deep n-well junction of this switch's own well, about 12 um by 12 um} 960 -70 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=PHI}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=PHIB}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=DNW}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VSS}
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
C {devices/diode.sym} 900 0 0 0 {name=D1
model=pw_dnw_junction
area=144
}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=BODY}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=DNW}
T {the kit's pw2dn junction card with its series resistance left out: at um^2 areas that card gives about 6e-12 ohm, which ngspice cannot solve} 960 100 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 960 140 0 0 {name=MODELS only_toplevel=false value=".model pw_dnw_junction d level=3 tlevc=1 area=1e12 cj=\{sw_pw_dnw_cj*1e-12\} mj=0.33982 pb=0.58758
+ cjsw=\{3.743e-010*1e-6*sw_func_pw_dnw_cj\} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik=\{2.08e-009/1e-12\} bv=\{16.38/(1+0.3*(sw_func_pw_dnw_cj-1))\} ibv=0.00106 eg=1.17 xti=3.0 tref=30"}
