* trackhold sleep: EN low, CLK held low

.include macro.spice

xdut vdd 0 inp inn outp outn clk en ready ibias trackhold

vclock clk_source 0 0
venable en 0 0
vsignal_p srcp 0 0.4
vsignal_n srcn 0 0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vddpin) i(vibiaspin)
tran 1n 2u 0 10n
wrdata sleep.dat i(vddpin) i(vibiaspin)
.endc
.end
