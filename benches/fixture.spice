* trackhold bench fixture

.include ../spice/trackhold.spice

* 10 uA into IBIAS from a pfet_01v8 mirror on a supply of its own; scale 0 turns it off
.subckt bias_reference IBIAS scale=1
vbench_supply bench_supply 0 {vdd*scale}
ireference gate 0 {10u*scale}
xmirror_in gate gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmirror_out IBIAS gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends bias_reference
