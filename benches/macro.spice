* trackhold whole-circuit fixture: supply, bias reference, source and load impedances around xdut

.include fixture.spice

* supply, with the VDD pin current sensed
vsupply supply 0 {vdd}
vddpin supply vdd 0

xreference reference bias_reference
vibiaspin reference ibias 0

* 200 ohm per input side, 50 ohm clock source
rsource_p srcp inp 200
rsource_n srcn inn 200
rsource_clk clk_source clk 50

* 0.5 pF per output
cload_p outp 0 0.5p
cload_n outn 0 0.5p
