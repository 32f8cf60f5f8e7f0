Design failures
===============

Each entry gives the failure met while designing, its cause and its fix.

Well junction stalls the transient
   The first switch schematic used the kit's diode_pw2nd_05v5 for the well junction and also carried the deep n-well to substrate junction (diode_ps2dn). Each transient stopped with a time step too small, and a lone junction on a floating node failed its operating point. The kit's junction cards divide a series resistance of 900e-12 by the area, so at areas in um^2 they put about 6e-12 ohm in series, which ngspice cannot solve. pw2nd is also the n-diffusion junction, not the well junction. The switch now carries the p-well to deep n-well junction as the kit's pw2dn card with that series resistance left out, typed into the schematic as the model pw_dnw_junction. The deep n-well to substrate junction sits between VDD and VSS, carries no signal, and was left out.

Switch on-resistance at the slow corner
   A 16 um switch measured 131 ohm at 0.55 V input, ss, 85 C, 1.62 V, against the 100 ohm budget, because the lvt device's mobility at that corner is lower than the hand estimate. The switch was widened to 24 um (87 ohm) and its dummy to 12 um.
