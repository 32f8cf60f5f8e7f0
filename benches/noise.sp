* trackhold noise estimate: .noise of the tracking path and of the mux, with the poly resistors added by hand
* ngspice has no periodic noise analysis, so every figure is an estimate from the tracking and the holding state

* every source scales with on, so that on=0 leaves the circuit dead for the resistance check
* held_cm is the input common mode, without the lift and the kick that the headroom bench shows
.param on=1 held_cm=0.4
.include fixture.spice
vsupply vdd 0 {vdd*on}

* tracking path: CLK high, so pair A tracks through 200 ohm per side onto its hold capacitors
vsignal_p srcp 0 dc {0.4*on} ac 1
vsignal_n srcn 0 dc {0.4*on}
rsource_p srcp inp 200
rsource_n srcn inn 200
vclock clk_source 0 {vdd*on}
rsource_clk clk_source clk 50
vdrive drive_en 0 {vdd*on}
xcore inp inn clk drive_en drive_en hap han hbp hbn sela selab selb selbb track_vbp vdd 0
+ body_ap body_an body_bp body_bn core
xwells body_ap body_an body_bp body_bn vdd well_junctions

* the mux that the held nodes drive, with its own bias
xtrack_reference track_ibias bias_reference scale={on}
xtrack_bias track_ibias track_vbp track_vbpt drive_en 0 vdd 0 bias
xtrack_mux hap han hbp hbn track_outp track_outn sela selab selb selbb track_vbp track_vbpt vdd 0 mux
ctrack_load_p track_outp 0 0.5p
ctrack_load_n track_outn 0 0.5p

* mux with pair A selected and its held inputs as sources
vheld_ap held_ap 0 dc {held_cm*on} ac 1
vheld_an held_an 0 dc {held_cm*on}
vheld_bp held_bp 0 dc {held_cm*on}
vheld_bn held_bn 0 dc {held_cm*on}
vselect_a select_a 0 {vdd*on}
vselect_b select_b 0 0
xreference ibias bias_reference scale={on}
xbias ibias vbp vbpt drive_en 0 vdd 0 bias
xmux held_ap held_an held_bp held_bn outp outn select_a select_b select_b select_a vbp vbpt vdd 0 mux
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* test currents across each group of poly resistors: ac for the transfer, dc only when the circuit is dead
* 4kT/R of each group is added by hand through its transfer. Where the models make res_high_po noisy in
* .noise, the post checks ngspice's share against the hand figure and counts it once.
iloads_p 0 outp dc {1u*(1-on)} ac 1
iloads_n 0 outn dc {1u*(1-on)} ac 1
idegeneration_a xmux.san xmux.sap dc {1u*(1-on)} ac 1
idegeneration_b xmux.sbn xmux.sbp dc {1u*(1-on)} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* path gains at the operating point
tf v(hap, han) vsignal_p
tf v(outp, outn) vheld_ap

* sampled noise of the tracking path
noise v(hap, han) vsignal_p dec 50 1k 100g
setplot previous
wrdata noise_track.dat onoise_spectrum

* mux output, with each device's share
noise v(outp, outn) vheld_ap dec 50 1k 100g 1
print all > noise_mux_devices.txt
setplot previous
wrdata noise_mux.dat onoise_spectrum

* transfer of each poly resistor group to the output, whose own noise is added by hand
noise v(outp, outn) iloads_p dec 50 1k 100g
setplot previous
wrdata noise_loads_p.dat onoise_spectrum inoise_spectrum
noise v(outp, outn) iloads_n dec 50 1k 100g
setplot previous
wrdata noise_loads_n.dat onoise_spectrum inoise_spectrum
noise v(outp, outn) idegeneration_a dec 50 1k 100g
setplot previous
wrdata noise_degeneration_a.dat onoise_spectrum inoise_spectrum
noise v(outp, outn) idegeneration_b dec 50 1k 100g
setplot previous
wrdata noise_degeneration_b.dat onoise_spectrum inoise_spectrum

* resistance of each group with every source off and 1 uA through it
alterparam on=0
reset
op
let r_loads_p = v(outp) / 1u
let r_loads_n = v(outn) / 1u
let r_degeneration_a = (v(xmux.sap) - v(xmux.san)) / 1u
let r_degeneration_b = (v(xmux.sbp) - v(xmux.sbn)) / 1u
let track_gain = tf1.transfer_function
let mux_gain = tf2.transfer_function
print track_gain mux_gain r_loads_p r_loads_n r_degeneration_a r_degeneration_b > noise_values.txt
.endc
.end
