* trackhold bench fixture: supply, bias reference, source and load impedances

* supply, with the VDD pin current sensed
vsupply supply 0 {vdd}
vddpin supply vdd 0

* 10 uA into IBIAS from a pfet_01v8 mirror on a supply of its own
vbench_supply bench_supply 0 {vdd}
ireference mirror_gate 0 10u
xmirror_in mirror_gate mirror_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmirror_out mirror_drain mirror_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vibiaspin mirror_drain ibias 0

* 200 ohm per input side, 50 ohm clock source
rsource_p srcp inp 200
rsource_n srcn inn 200
rsource_clk clk_source clk 50

* 0.5 pF per output
cload_p outp 0 0.5p
cload_n outn 0 0.5p

xdut vdd 0 inp inn outp outn clk en ready ibias trackhold
