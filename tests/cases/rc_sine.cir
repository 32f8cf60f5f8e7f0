rc low pass driven by a sine, for the waveform reader
* the waveform test runs it as ngspice -b rc_sine.cir, which writes rc_sine.txt
vsrc in 0 sin(0.9 0.3 19.0625e6)
rload in out 1k
cload out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.5n 200n
wrdata rc_sine.txt v(in) v(out) i(vsrc)
.endc
.end
