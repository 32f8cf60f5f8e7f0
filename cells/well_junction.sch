v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p-well to deep n-well junction of one switch's drawn well, 89 um^2 and 39 um of perimeter} 0 -170 0 0 0.2 0.2 {}
T {Magic extracts this junction as a fixed 13.5 fF to VDD, about a third of the junction at its working reverse bias, so the extracted core leaves that capacitance out and this cell takes its place} 0 -140 0 0 0.2 0.2 {}
T {the kit's pw2dn card without its series resistance, which stalls ngspice even in reverse bias} 0 -110 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=BODY}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=DNW}
C {devices/diode.sym} 0 0 0 0 {name=D1
model=pw_dnw_junction
area=89
pj=39
format="@name @pinlist @model area=@area pj=@pj"
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=BODY}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=DNW}
C {devices/code_shown.sym} 200 0 0 0 {name=MODEL only_toplevel=false value=".model pw_dnw_junction d level=3 tlevc=1 area=1e12 cj=\\\{sw_pw_dnw_cj*1e-12\\\} mj=0.33982 pb=0.58758
+ cjsw=\\\{3.743e-010*1e-6*sw_func_pw_dnw_cj\\\} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik=\\\{2.08e-009/1e-12\\\} bv=\\\{16.38/(1+0.3*(sw_func_pw_dnw_cj-1))\\\} ibv=0.00106 eg=1.17 xti=3.0 tref=30"}
