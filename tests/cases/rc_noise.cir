r-c stand-ins for the noise estimate, whose answer is kT/C
* the noise test runs it as ngspice -b rc_noise.cir, which writes the files of the noise bench
.param on=1
.temp 27

* tracking path: 200 ohm onto 2 pF per side
vsignal_p srcp 0 dc {0.4*on} ac 1
vsignal_n srcn 0 dc {0.4*on}
rsource_p srcp hap 200
rsource_n srcn han 200
chold_p hap 0 2p
chold_n han 0 2p

* mux stand-in: gain 0.5 through 2 kohm onto 0.5 pF per side
.subckt mux hp hn outp outn
ep drive_p 0 hp hn 0.25
en drive_n 0 hn hp 0.25
rload_p drive_p outp 2k noisy=1
rload_n drive_n outn 2k noisy=1
.ends
vheld_ap held_ap 0 dc {0.4*on} ac 1
vheld_an held_an 0 dc {0.4*on}
xmux held_ap held_an outp outn mux
cload_p outp 0 0.5p
cload_n outn 0 0.5p
* the transfer is taken as output over input noise, so the output needs a little noise of its own
rbleed_p outp 0 1g
rbleed_n outn 0 1g
iloads_p 0 outp dc {1u*(1-on)} ac 1
iloads_n 0 outn dc {1u*(1-on)} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tf v(hap, han) vsignal_p
tf v(outp, outn) vheld_ap
noise v(hap, han) vsignal_p dec 50 1k 100g
setplot previous
wrdata noise_track.dat onoise_spectrum
noise v(outp, outn) vheld_ap dec 50 1k 100g 1
print all > noise_mux_devices.txt
setplot previous
wrdata noise_mux.dat onoise_spectrum
noise v(outp, outn) iloads_p dec 50 1k 100g
setplot previous
wrdata noise_loads_p.dat onoise_spectrum inoise_spectrum
noise v(outp, outn) iloads_n dec 50 1k 100g
setplot previous
wrdata noise_loads_n.dat onoise_spectrum inoise_spectrum
alterparam on=0
reset
op
let r_loads_p = v(outp) / 1u
let r_loads_n = v(outn) / 1u
let track_gain = tf1.transfer_function
let mux_gain = tf2.transfer_function
print track_gain mux_gain r_loads_p r_loads_n > noise_values.txt
.endc
.end
