Design failures
===============

Each entry gives the failure met while designing, its cause and its fix.

Well junction stalls the transient
   Superseded in part by Well junction in every bench, which carries the junction outside the drawn core in a cell of its own. The first switch schematic used the kit's diode_pw2nd_05v5 for the well junction and also carried the deep n-well to substrate junction (diode_ps2dn). Each transient stopped with a time step too small, and a lone junction on a floating node failed its operating point. The kit's junction cards divide a series resistance of 900e-12 by the area, so at areas in um^2 they put about 6e-12 ohm in series, which ngspice cannot solve. pw2nd is also the n-diffusion junction, not the well junction. The switch now carries the p-well to deep n-well junction as the kit's pw2dn card with that series resistance left out, typed into the schematic as the model pw_dnw_junction. The deep n-well to substrate junction sits between VDD and VSS, carries no signal, and was left out.

Switch on-resistance at the slow corner
   A 16 um switch measured 131 ohm at 0.55 V input, ss, 85 C, 1.62 V, against the 100 ohm budget, because the lvt device's mobility at that corner is lower than the hand estimate. The switch was widened to 24 um (87 ohm) and its dummy to 12 um.

Bias current at ss, -40 C
   The first bias gave 7 uA instead of 10 uA at ss, -40 C, 1.62 V, because the nfet_01v8 switch in series with the IBIAS diode had 0.89 V of gate drive against a 0.93 V threshold. The switch is now an nfet_01v8_lvt.

VBP headroom at ss, -40 C
   VBP sat too high at ss, -40 C, and the tails gave 92 uA, because the PMOS diode and the NMOS mirror below it needed more than 1.62 V. The PMOS diode and the tails were widened, and so were the NMOS mirror and its diode.

Mux third harmonic
   Superseded by Mux third harmonic under the held common mode at ss, 85 C, where the lifted held common mode and shorter loads meet the -72 dBc row at every corner. The mux bench gave -61.9 dBc of third harmonic at tt and -52.0 dBc at ff_hot against a -72 dBc budget. The input device whose gate is at 0.25 V drives the higher output, about 0.47 V, so it runs about 0.1 V from triode at the hot corners, where the lvt threshold drops to 0.34 V, and its output conductance at L 0.35 um is large (gds/gm about 0.08). Three attempts were recorded. A PMOS cascode on the drains was worse (-41 to -60 dBc), because its source sits at 0.6 V to 0.7 V and pushes the input device into triode. Wider input devices (W 150 and 200 um), an output common mode of 0.34 V to 0.36 V, and half the current with twice the resistors each moved the figure by 1.5 dB or less. With the drains held deep in saturation the same pair still gives only -72.3 dBc at tt, so the budget was out of reach for this topology with a 0.4 V output common mode.

Edge driver skew
   The inverter receiver of this entry stands, and its schematic skew figures were superseded by Edge driver on its drawn wires and, at sf and fs, by Edge driver skew at sf and fs. The first receivers decided each clock edge against a VDD/2 reference, and the skew between the two sampling edges came out at -44 ps (tt), -134 ps (ss, -40 C), -71 ps (ss, 85 C) and +2 ps (ff, 85 C) against an 8 ps budget. A single-ended clock against a static reference moves the pair's common mode with CLK: on a rising edge the clock transistor turns on through its gate, on a falling edge the reference transistor takes over only as the tail node discharges, and slow internal nodes turn that difference into tens of ps. At ss, -40 C a pair at a 0.81 V common mode also has almost no tail headroom. Six such receivers were tried: a symmetric OTA, the same behind an R-C compensated attenuator, a linear preamplifier with two comparators, a linear low-pass in front of the preamplifier, and two AC-coupled variants. None held 8 ps at every corner.

   The receiver is now a CMOS inverter, whose switching point stays within 12 mV to 36 mV of mid-supply at the four corners with an nfet_01v8 and a pfet_01v8_lvt of equal length (0.35 um). Its output is split into the two falling edges by an inverter and a pass gate of matched delay, and a weak cross-coupled pair lines up their crossings, which cut the spread of skew over the corners from about 29 ps to about 5 ps. The skew on the schematic was -4.4 ps (tt), -2.0 ps (ss, -40 C), +2.9 ps (ss, 85 C) and -3.4 ps (ff, 85 C). A receiver pair of length 0.5 um added -20 ps to -40 ps at ss, -40 C from its unequal rise and fall, and a first latch at 0.15 um held the receiver output at 0.6 V so that no edge came through.

Edge driver sleep leakage
   With the inverter receiver the sleep current at ff, 85 C, 1.98 V rose to 2.19 uA against 2 uA. An off pfet_01v8 of 0.15 um leaks about 50 nA/um there, and 0.13 nA/um at 0.2 um. Every pfet_01v8 of the driver but the two small ones of the split is now 0.2 um long, and the macro draws 6 nA in sleep. The skew held, and the delay at ff, 85 C rose from 0.46 ns to 0.56 ns.

Edge driver non-overlap gap
   Superseded by Edge driver non-overlap gap on the drawn driver. On the schematic the gap from one switch gate falling below 0.3 V to the other rising was 0.26 ns (ff, 85 C) to 0.61 ns (ss, -40 C) against a 0.2 ns to 0.3 ns window, with no overlap at any corner (see Edge driver non-overlap window).

Mux turn-on kicks the held node
   In the first whole-circuit run at tt the output had -47.9 dBc of third harmonic, against -62 dBc from the mux alone. The held node at the read instant already carried -51.3 dBc and 15 % more signal than it had 1.5 ns after the sampling edge. When a pair's tails turn on after its sample is taken, the channel of each input device forms and its source moves by a signal-dependent step, and both couple through the gate into the floating hold node. Halving the input devices to 50 um gave -68 dBc on the held node and -56 dBc at the output. Doubling the hold capacitors as well gave -71.5 dBc on the held node, but 2.2 pF breaks the 0.4 ns track time constant with the 200 ohm source, so the hold capacitors stay at 1.1 pF. The degeneration resistors were shortened from 110 um to 105 um to bring the path gain back inside 0.5 to 0.6 at ff, 85 C.

Feedthrough post mistook the kick for a missed track
   The feedthrough post first compared the held node 2 ns after the hold with the input at the hold, and failed every corner with about 46 mV, which is the kick of the pair that takes over, not a missed track. It now compares both 1 ns before the hold, while pair A still tracks, and starts its window 20 ns after the hold, once the kick has settled.

SFDR rows
   Superseded by SFDR on the extracted core and Transient tolerance, where the drawn circuit meets both rows at reltol=1e-4. The specification's SFDR rows (64 dB at tt, 60 dB at every corner) were missed after three recorded attempts on the schematic. First whole circuit: 47.9 dB at tt, set by -47.9 dBc of third harmonic, with -52.5 dBc of image from the sampling skew. Mux input devices halved to 50 um: 50.8 dB at tt and 41.5 dB at ss, -40 C, now set by the image of -134 ps of skew. Inverter receiver in the edge driver: 56.8 dB at tt, 62.5 dB at ss, -40 C, 48.5 dB at ss, 85 C and 47.5 dB at ff, 85 C, with the image at -62.5 dBc or below. What was left was the third harmonic of the mux at the hot corners (see Mux third harmonic) and of the kick on the held node.

Held common mode at the hot corners
   With both common modes at 0.4 V the mux input device that carries the most current ran out of saturation margin at the hot corners, and the first whole circuit gave 44.3 dB of SFDR at ff, 85 C, 1.62 V. A sweep of the held common mode on the mux alone (1.1 times full scale, 200 uA tails) showed a window at every corner, bounded below by the input device's margin and above by the tail leaving saturation: 0.36 V to 0.46 V at ss, -40 C, 0.53 V to 0.65 V at ss, 85 C, 0.54 V and up at tt, 0.72 V to 0.88 V at ff, 85 C, 1.62 V and 0.72 V and up at ff, 85 C, 1.98 V. The best point of each lies where the selected tail has about 0.31 V of source-drain voltage at the input peak. A lift of 60 mV to 120 mV is too small at the fast corners, and no fixed lift fits both ss, -40 C and ff, 85 C. The lift driver now derives its level from a replica of the tail drop and of one input device at its peak current density, so that the held common mode puts every tail near that point.

Lift level floor at ss, -40 C
   The first replica subtracted the input common mode and the peak with a second resistor and buffered the result with a follower whose Vgs a matched diode cancelled. Its output could not go below the sink's saturation voltage, and at ss, -40 C, where the lift should be zero, it gave 110 mV and put the held common mode at 0.51 V, past the tail's limit (61.9 dB of SFDR, set by the third harmonic). The follower's gate now sits on the replica's gate node and its own Vgs takes the place of the second resistor. The nfet threshold is highest where the lift must vanish, so the lift is 18 mV at ss, -40 C and 0.18 V to 0.70 V elsewhere.

Lift pull-down and the image
   With a 4 um pull-down on the bottom plates the whole circuit at tt gave an image of -63.5 dBc, from 0.13 % of path gain difference between the pairs. The held common mode dipped by 40 mV through the bottom plates while the switch was still turning off, and the dip differed between the rising and the falling clock edge. A 40 um pull-down keeps the bottom plates at VSS through the sampling instant, and the image at tt is below -77 dBc.

Tail gate charge on VBP
   Tails of 320 um switched between VBP and VDD dump about 2.9 pC into VBP at every select edge, more than the 160 uA diode can take back in a half period, and VBP was still 5.4 mV off at ss, 85 C. The idle tail's gate now goes to VBPT, a level set by a second diode at a sixteenth of the current density, where the idle tail keeps about 12 uA. The gate swings by about 0.25 V instead of about 1 V, VBP settles to 0.3 mV or better, and the trickle that keeps the idle pair's sources near their operating point comes from the tail itself.

Sleep figure below the command's unit check
   After the redesign the macro sleeps at 0.5 nA, and the sign-off command took 0.0005 uA for a current printed in the wrong unit and did not judge the row. The sleep bench now declares idd_ua as printed in uA.

Output capacitors and the noise budget
   Superseded in its reason by Transient tolerance, where at reltol=1e-4 the 2.6 pF outputs no longer raise the image but keep several percent of the previous sample. The noise estimate at tt is 0.39 mV at the input with 1.2 pF at each output, against the 0.3 mV of the noise budget. The mux tails give most of it (0.13 mV of 0.16 mV at the output), and their gm cannot fall without taking the headroom that ss, -40 C needs. With 2.6 pF per output the estimate came to 0.30 mV, but the output time constant grew to about 6.5 ns, the sample was 2 % short of settled at the read, and because the select edge comes at a different delay after a rising and a falling clock edge the shortfall differed between the pairs: the image at tt rose from -77.5 dBc to -61.2 dBc. The outputs keep 1.2 pF, and the noise budget is missed.

Switch width and the held node
   Superseded by Transient tolerance, where at reltol=1e-4 both the 24 um and the 28 um switch meet the row, and the switch bench now runs at reltol=1e-5. With a 24 um switch the held node's third harmonic in the switch bench was -73.8 dBc at ff, 85 C, 1.62 V against -74 dBc. A 32 um switch gave -76.2 dBc there but -69.4 dBc at ss, -40 C, where the heavier gate load slows the sampling edge and the switch opens at an instant that depends on the input. A 28 um switch gave -74.4 dBc at ff, 85 C, 1.62 V, but -65.4 dBc at ss, -40 C and a held image of -62.3 dBc at tt, so the figure did not follow the width smoothly. The switch stayed at 24 um, and the row stayed on the pending list at -73.8 dBc after these two attempts.

Edge driver skew at sf and fs
   Superseded in its reason by Transient tolerance, where at reltol=1e-4 the AC-coupled receiver below is no worse in the whole circuit, and it stays out for the reasons given there. With the inverter receiver the sampling skew in the driver bench reached -30 ps at sf, 1.62 V, -40 C and at sf, 1.98 V, -40 C, -12 ps at ss, 1.98 V, -40 C and +12 ps at fs, 1.62 V, 85 C, against the 8 ps budget, because the inverter's threshold moves by -200 mV to +70 mV at sf and fs and its pmos-driven edge is slower than its nmos-driven one by an amount that changes with temperature. A receiver AC-coupled through a 12 um MIM capacitor onto the threshold of a quarter-size replica, with a pmos three times the nmos and no keeper, held the skew to -6.7 ps to +7.2 ps over the five corners and 18 crossings in the driver bench. In the whole circuit, though, it gave 7 ps to 12 ps of skew and 0.13 % of path gain difference between the pairs, and the SFDR fell to 62.4 dB at tt (image -62.4 dBc) and to 62.7 dB at ss, 85 C, and the held node's third harmonic at ss, -40 C rose from -76 dBc to -67 dBc. Its non-overlap gap was 0.1 ns shorter, which starts the lift sooner after the switch gate falls. That receiver was taken back, and the skew at sf and fs stays as the crossings record shows.

Edge driver non-overlap window
   Superseded by Edge driver non-overlap gap on the drawn driver. Gate delays spread by about 2.3 between ff, 85 C and ss, -40 C, and a 0.2 ns to 0.3 ns window allows only 1.5. Three attempts are recorded in the driver_gap_max row: a faster sense and gate stack (0.14 ns to 0.34 ns), a sense nmos over a diode-connected nfet (0.21 ns to 0.39 ns, and a 0.42 um diode made the phases overlap by 0.13 ns at ss, -40 C), and the diode sense with a 10 um poly resistor into the gate stack (0.21 ns to 0.37 ns). The third came with the AC-coupled receiver (see Edge driver skew at sf and fs) and was taken back with it, which left the schematic gap at 0.27 ns to 0.61 ns, with no overlap at any corner.

Random sampling skew
   Superseded by Random skew on the drawn driver and Random skew by stage, which give the figures of the drawn driver. Twenty mismatch seeds of the edge driver bench at ss, -40 C give a sampling skew of -31 ps to +32 ps, a sigma of about 17 ps against the 10 ps budget, and the image bench's worst seed was -50.55 dBc against the -50 dBc row. The edge driver's schematic, redrawn by hand with the same devices in another order, draws other mismatch values for the same seeds, and the worst seed became -50.89 dBc, with a skew sigma of 21 ps in the whole sampled path. Four times the width in the 12 delay-chain inverters did not help (sigma 21.6 ps) and moved the nominal skew by 60 ps, so the spread comes from elsewhere in the two paths. The row was met on the schematic, with less than 1 dB to spare.

First cut of the drawn core
   The local interconnect around the well ring's n-taps overlapped each contact by 0.07 um where the rule asks 0.08 um, 32 DRC errors in core; it is now as wide as the tap diffusion. The lift lines' extension into the lift driver's region first stopped short of the array's trunks, and LVS found two orphan nets of two bottom plates each. Magic extracts the p-well to deep n-well junction as 12.6 fF of wire capacitance per switch, not as a diode, and the drawn p-well is 89 um^2 against the 144 um^2 typed into the switch schematic, so LVS of the drawn switch runs against its netlist without that diode. Well junction in every bench settles it: the junction is simulated outside core and the extraction leaves the fixed capacitance out.

   Drawing the lift driver, a metal3 riser of a pfet and one of the nfet beside it overlapped in the routing channel and shorted TRACKA to FEEDA; DRC stayed clean because the shapes merged, and only the match found it, so MA6 and MB6 moved 0.7 um inward. R1 was first missing, leaving SREP open, because a generated cell saved under a folder path was renamed and its placement failed with a single line in Magic's log; the cell is now saved from inside the build folder under its own name. The generator puts no first-metal contacts on a transistor's guard ring unless viagt and viagb are set, so every transistor now sets them, and the pfet wells are tied to VDD in metal.

Offset difference between the mux pairs
   In the image bench's 20 mismatch seeds at ss, -40 C the offset difference between the two mux pairs gives an fs/2 tone of up to -20.8 dBc, about 27 mV at the input. The tails run in weak inversion there, so a threshold mismatch of a few tenths of a mV changes each split tail's current by more than 1 %, and that current difference across the degeneration adds to the lvt pairs' own offset. No row judges it, and the offset trim that is to come with the path-gain trim must cover it.

Edge driver on its drawn wires
   Extracted, the edge driver's gates carry 9 fF to 23 fF of wire each, two to three times their gate load, and its delay grew from 0.69 ns to 1.5 ns at tt. The pass gate of the non-inverting branch is weaker than the inverter beside it, so the extra load slowed clk_lo more than clk_hi, and the sampling skew became +44 ps at tt and +100 ps at ss, -40 C. The pass gate was resized on the extracted netlist, where its width moves the skew by about -250 ps/um at tt and -600 ps/um at ss, -40 C, so the same sizing sets both the mean skew over the corners and, through the threshold mismatch of a 0.15 um device near mid-rail, much of the random skew.

Random skew on the drawn driver
   Superseded by Random skew by stage, where the row is met by 0.1 dB. On the drawn driver the image bench's 20 seeds at ss, -40 C gave a skew sigma of 42 ps and a worst image of -47.0 dBc. Timing each stage over the seeds showed the largest share in the phase gate, whose 1.5 um pull-up took 590 ps to lift pha_n into the two output stages, and the rest in the splitter and the delay chain. A 6 um pull-up on the sampling edge, twice the width in the splitter inverter and in the chain, and keepers four times as wide (which also took the cold-to-hot spread of the mean skew back inside 8 ps with a retrimmed pass gate) brought the driver bench's sigma to 28 ps and the image bench's to 26 ps, with a worst seed of -48.1 dBc, and the row was still missed.

Lift removal at the other pair's sampling instant
   Superseded in its figures by Transient tolerance, where the change was tried again at reltol=1e-4 and stays taken back. With the faster phase gate the other pair's dummy gate and lift pull-down fall with the sampling switch, and at tt the held common mode of the closing pair dips by 36 mV while it closes, so that the held third harmonic at tt is -64.9 dBc. Feeding the dummy drivers from the sense of the opposite switch, so that a pair's dummy and lift fall only once the other pair's switch is off, took the held third harmonic at tt to -68.8 dBc, but the path gain difference between the pairs moved with it and the SFDR became 62.5 dB at tt, 59.4 dB at ff, 85 C and 55.3 dB at ff, 85 C, 1.62 V, against 65.0, 53.2 and 60.3 dB before, at the default tolerance. That change was taken back.

Path gain difference in the whole circuit
   On the extracted core the sfdr bench at ngspice's default tolerance (reltol=1e-3) showed a difference in path gain between the pairs of 0.1 % to 0.4 % (0.34 % and an image of -55.3 dBc at ff, 85 C, 1.62 V), which the core with the mux and bias alone did not show (0.05 %). It followed the wake-up controller, a buffer in its clock line and the cancellation capacitors' size with no trend, and no coupling was found. The cause was the simulator: the error of the default tolerance lands where the floating held nodes close, and it moves with anything that changes the time points. The same extracted deck at tt gives 0.01 % and an image of -73.8 dBc at reltol=1e-4 and at reltol=1e-5 alike. Every transient now runs at method=gear reltol=1e-4 (see Transient tolerance).

SFDR on the extracted core
   The 67.1 dB at tt that closes this entry was superseded by Lift line beside the other pair's held nodes, whose fix removed the fs/2 tone, and by Transient tolerance. Three attempts were recorded on the sfdr row at the default tolerance: the pass gate trimmed on the drawn driver (58.2 dB at ff, 85 C), the driver widened against mismatch (53.2 dB at ff, 85 C, kept) and the dummy drivers fed from the opposite sense (55.3 dB at ff, 85 C, 1.62 V, taken back). Each time the image from a gain difference between the pairs set the figure, and that gain difference was the tolerance's error (see Path gain difference in the whole circuit). These attempts do not count against the circuit. At reltol=1e-4 the same circuit gives 67.1 dB at tt (`signoff sim` of the sfdr bench, 2026-12-24), set by the fs/2 tone of the lift-line coupling (see Lift line beside the other pair's held nodes), not by the image (-72.8 dBc).

Feedthrough of the drawn switch
   The cost to the SFDR in the last paragraph was superseded by Transient tolerance, where at reltol=1e-4 the image no longer depends on the cancellation capacitors, and their 2.3 um size by Floating body in hold. Extracted, the held node followed the input at -38.6 dB to -39.4 dB in hold, against -52.6 dB to -54.5 dB on the schematic. Magic finds 4.2 fF between the input and hold sides of each switch cell, where the six fingers' first-metal source and drain columns and the metal2 straps run side by side, against 0.9 pF of hold capacitance. A scratch small-signal deck (not committed) of the extracted core with pair A holding (clock low) gave -38.7 dB at tt on 2026-12-24; without those wire capacitances it gave -42.3 dB, and with each floating body held by 10 pF it gave -43.5 dB, so about half of the coupling runs through the floating body: its junctions to the input and to the held node in series, with only the p-well's 13 fF to the deep n-well to shunt it (the schematic's well diode had been larger). Both together left -50.7 dB.

   Fix: a MIM capacitor from each held node to the opposite input, as large as the off switch's whole input-to-hold coupling, so that it cancels differentially. It is drawn beside each held node's riser below the input rails, pair B the mirror image of pair A. In the small-signal deck 2.45 um square cancelled best before it was drawn, -52 dB or better at the five corners with held levels from 0.25 V to 0.55 V; drawn, its wires add their own coupling and 2.3 um square is best, -55.5 dB to -71 dB over the five corners at a held level of 0.4 V. The feedthrough bench on the extracted core now gives -54.7 dB (ss, -40 C) to -68.4 dB (tt) in the `.ci/run` of a clean clone of 5df62fc. A cross-coupled copy of the switch, held off, would track the junction part over process better, but costs four more wells.

   The capacitors cost the SFDR at tt. In ngspice reruns of the sfdr bench's `signoff sim` deck of 5df62fc, with the capacitors' size edited in the extracted netlist, the image at tt at fs/2 - fin was -64.9 dBc without them and -61.5, -64.3, -59.0, -59.1 and -59.0 dBc with squares of 1.9, 2.0, 2.15, 2.3 and 2.6 um, from a path gain difference between the pairs of 0.11 % to 0.22 %; the skew grew with the size from 0 to -5 ps but stays far too small to matter. At ff, 85 C the image was -54.3, -53.7 and -53.7 dBc without them and at 2.0 and 2.15 um. The gain difference did not follow the size smoothly, so the size stayed at the one that cancels the feedthrough best, and sfdr_typical (59.4 dB at tt) joined sfdr on the pending list. In the image bench's 20 seeds at ss, -40 C (`signoff sim` of the same circuit, and the `.ci/run` of 5df62fc) the worst image was -50.05 dBc with a skew sigma of 21 ps (26 ps before); the extracted netlist numbers its devices anew, so each seed draws other mismatch values, and part of that change may come from the draw alone.

Lift line beside the other pair's held nodes
   Extracted, the plate tracks of the hold capacitor array ran in the gaps between rows beside the bottom plates of the rows above and below. In the two middle rows the left half belongs to pair B, so pair A's tracks passed pair B's plates on their way to the left trunks, and pair B's passed pair A's. Each held node coupled to the other pair's lift line (HAP 1.37 fF, HAN 1.68 fF, HBP 1.75 fF, HBN 2.25 fF), and the N plate trunk ran over its own lift trunk, so that the N node saw 0.41 fF (pair A) and 0.17 fF (pair B) more of its own lift line than the P node. A pair's lift falls at the other pair's sampling instant, so the holding pair's nodes stepped apart, and the two pairs by different amounts. The difference showed as an fs/2 tone of -60.3 dBc in the sfdr bench at ff, 85 C.

   Fix: each gap holds a metal3 VSS shield line on either side of its four tracks, 1.35 um from the capacitor top plates as the MIM spacing rule asks, so the row pitch grew from 16.5 um to 17.6 um inside the same outline. The shields join outside the plate trunks and reach VSS in the gap above the first tracks. Each lift trunk moved from under the N plate trunk to 46.4 um from the centre line, outside both plate trunks of its pair, so that every lift line crosses the P and N trunks alike. Extracted, each held node now couples 29 aF to 41 aF to the other pair's lift line, and the P and N nodes of a pair see 43.0 fF of their own lift line within 5 aF. The common-centroid plan and the mirror image are unchanged.

   The core bench (`signoff sim signoff/core.toml core --corner CORNER -j 2`, 2026-12-24) printed these held differential offsets, before on 639de7b and after on 1ecd030:

   =============  ================  ================  ================  ================
   corner         A, before (mV)    B, before (mV)    A, after (mV)     B, after (mV)
   =============  ================  ================  ================  ================
   tt             0.301             0.443             0.415             0.427
   ss_cold        0.011             0.010             0.009             0.008
   ff_hot_1v62    0.412             0.582             0.572             0.575
   =============  ================  ================  ================  ================

   The difference fell from 0.142 mV to 0.012 mV at tt and from 0.170 mV to 0.003 mV at ff, 85 C, 1.62 V. The sfdr bench at ff, 85 C on 1ecd030 (`signoff sim signoff/trackhold.toml sfdr --corner ff_hot -j 1`, 2026-12-24) gave an SFDR of 69.4 dB, set by the image at -69.4 dBc, with the fs/2 bin of the output at -104.5 dBc. The feedthrough bench on 1ecd030 gave -54.5 dB at ss, -40 C and -64.0 dB at ff, 85 C. These figures converge with the tolerance (see Transient tolerance).

Random skew by stage
   The drawn driver's random skew was split stage by stage with a copy of the edge_driver deck that measures the mid-supply crossing of every node on both sampling paths (`signoff sim` with 20 seeds at ss, -40 C, on 2026-12-24). The sampling skew had a sigma of 26.5 ps over those seeds. The split carried 20.7 ps of it (69 % of the variance), the receiver 5.5 ps (15 %), and each of the six chain stages, the phase gate and the output stage 2.3 ps to 4.6 ps, about 9 ps together. A 10 mV threshold shift of one device in the extracted netlist at the same corner moved the skew by -6.4 ps (MNHI), -5.3 ps (MPR), +4.9 ps (MNTG), -4.6 ps (the first chain pfet of pair A) and +4.5 ps (MPHI), and by 2.6 ps or less for each keeper and for MNR and MPTG. Weighted by the kit's threshold mismatch for each device's area, the 0.55/0.15 um pass gate nmos and the lvt receiver pfet carry the most, and then the split inverter and the first chain stage.

   The split inverter and the pass gate at twice the length and the same strength, with a receiver twice as wide, brought the sigma in the same decks to 12.8 ps, with 6.8 ps left in the split. The long pass gate, though, loses strength at low supply and high temperature faster than the inverter beside it, and the mean skew became +18 ps to +55 ps over the five corners. Retrimming the pass gate nmos and the receiver nmos, and then widening the keepers, gave at best -10 ps to +21 ps (sigma 14.5 ps), with ff_hot and ff_hot_1v62 always about 30 ps apart, against the 8 ps of the driver_skew row. These three attempts were run on the extracted netlist with the sizes edited, and are recorded for the image row. None was drawn, and the driver is unchanged. The image bench on the present core (`signoff sim` with 20 seeds at ss, -40 C, on 2026-12-24) gives a skew sigma of 24.2 ps (-40.6 ps to +41.7 ps), a gain difference sigma of 0.13 % and a worst image of -51.4 dBc at seed 6, so the row is met by 1.4 dB. In the `.ci/run` of cde03c4 (2026-12-25), with the body capacitors and the 32 um mux loads, the same 20 seeds give -50.5 ps to +50.5 ps of skew and a worst image of -50.11 dBc at seed 19, 0.1 dB inside the row. A pass gate that keeps the split inverter's supply dependence at the longer length is still needed. With the split matched, the chain and the gates still leave about 9 ps.

Output clamp against the running mux
   While CLAMP was high the wake bench's differential output carried 9.8 mV to 11.2 mV at ss, -40 C and 8.4 mV to 8.6 mV at ff, 85 C with 0.3 V differential at the input, 7 % to 9 % of the settled output. The edge driver's select lines follow the clock as soon as EN powers the bias and the receiver, so the mux passes the held nodes to the loads for the whole wake-up, and the 4 um clamp of about 370 ohm sat across loads of about 1.9 kohm. Against the steady differential current of about 33 uA a clamp of 30 ohm would be enough, but each select edge drives a current pulse of up to about 150 uA across the outputs for a fraction of a nanosecond. In scratch reruns of the wake deck (first 500 ns, EN early) an nfet_01v8 clamp of 100 um, about 14 ohm, left 2.2 mV at ss, -40 C and ss, 85 C on those pulses, and one of 300 um left 0.73 mV and 0.87 mV.

   Fix: the clamp switch is a 400 um nfet_01v8_lvt, about 4 ohm, and its gate has a kit inverter (inv_8) of its own behind the CLAMPB inverter, so that it opens only after CLAMP has fallen. The mux keeps running, so the outputs sit at the common mode that they keep in operation, and at release only the differential has to develop. Taking both mux pairs off the loads while clamped was not chosen: the loads would pull both outputs to VSS, and the converter would see a common-mode step of 0.4 V at release, while the select lines would need gates in their path that the sampling edges do not have now.

   The wake bench now prints clamp_mv, the largest absolute differential output from 150 ns after EN until CLAMP falls through half the supply, and clamp_cm_v, the mean output common mode over the same window, each the worse of the two runs (for the common mode, the one farther from 0.4 V). The window opens at the VBP settling budget of 150 ns, and the scratch reruns showed VBP within 1 mV of its final level about 100 ns after EN at ss, -40 C and 125 ns after EN at ss, 85 C. Over that window the common mode follows the running mux, with its dip after each select edge, and it agrees with the mean of the running output after READY within 5 mV at ff, 85 C, ff, 85 C, 1.62 V and ss, -40 C. The row wake_clamp holds clamp_mv to 1 mV at every corner.

   The figures below come from `signoff sim signoff/trackhold.toml BENCH --corner CORNER -j 1` on 2026-12-24.

   ============  ============  ===========  ============  ===============
   corner        clamp_mv      clamp_cm_v   settle_ns     ready_margin_ns
   ============  ============  ===========  ============  ===============
   tt            0.497         0.334        273.5         75.7
   ss_cold       0.443         0.394        273.5         75.8
   ss_hot        0.623         0.377        298.5         50.8
   ff_hot        0.278         0.277        273.5         75.6
   ff_hot_1v62   0.314         0.246        273.5         75.7
   ============  ============  ===========  ============  ===============

   At ss, 85 C the output now settles one sample later than in the `.ci/run` of 5df62fc (298.5 ns against 273.5 ns, READY still 50.8 ns after it): in the late run the first sample after release lies 1.07 mV from the final value. The cause was not isolated. The same ss, 85 C deck at reltol=1e-5 (first 500 ns, EN early) gave 0.603 mV against 0.622 mV, 0.3 dB apart.

   The larger clamp loads each output with its drain junctions and gate overlap. The sfdr bench at tt gave 67.3 dB (image -73.6 dBc, HD3 -82.0 dBc, gain 0.412), and the same `signoff sim` deck with the 4 um clamp put back, run in ngspice, gave 67.7 dB (image -73.8 dBc, HD3 -84.1 dBc, gain 0.415), so the clamp costs 0.4 dB of SFDR and 0.8 % of gain at tt. At ff, 85 C the same pair of decks, with the tt deck's corner lines changed to the ff models, low resistors and capacitors, 1.98 V and 85 C, gave 60.4 dB with the new clamp and 60.3 dB with the old one (gain 0.396 and 0.397), so the cost does not reach the corner where the sfdr row has the least margin. The power bench at tt gave 1.718 mW and the sleep bench at ff, 85 C 0.0072 uA.

Transient tolerance
   Superseded in part by Converged whole-circuit figures, which moved the sfdr bench, the model's whole-circuit deck and the image deck to reltol=1e-5. Every other transient runs at method=gear reltol=1e-4, set once in [spice] of signoff/trackhold.toml, signoff/core.toml, crossings/crossings.toml and layout/draw.toml. The command benches (image, mux) take it from the header that signoff writes for them, which was read in the header.spice of an image run. The reason is given under Path gain difference in the whole circuit.

   Convergence was checked through `signoff sim` with scratch copies of the configurations at the tighter tolerance, on the circuit of 4fc64c8 (2026-12-24). The sfdr bench gave 73.95 dB at tt at reltol=1e-4 and 74.23 dB at reltol=1e-5, and 69.39 dB and 68.40 dB at ff, 85 C, where the image sets it, so every bench stays at reltol=1e-4. The core bench at ff, 85 C, 1.62 V gave a skew of 1.6 ps, 1.0 ps and 0.6 ps at reltol=1e-4, 1e-5 and 1e-6.

   A run folder's deck rerun by ngspice alone must have the .spiceinit that signoff gives its runs (ngbehavior=hsa among others). Reruns by ngspice at reltol=1e-5 of the 1ecd030 decks of Lift line beside the other pair's held nodes, made without it, gave an SFDR of 72.8 dB at ff, 85 C, set by the third harmonic, with the image at -79.3 dBc and the fs/2 bin at -94.4 dBc. The core decks gave offset differences of 0.002 mV at tt and 0.004 mV at ff, 85 C, 1.62 V, and a skew of 2.8 ps at tt and 8.0 ps at ff, 85 C, 1.62 V (8.4 ps at reltol=1e-5 on 639de7b). With the file the same core deck gives 1.04 ps, in line with the `signoff sim` runs above.

   The switch bench is the exception. On the extracted core of 3c9ab5a at ss, -40 C its held third harmonic at reltol=1e-4 moved between -70.8 dBc and -74.5 dBc as the body capacitors (none, 3.0 um, 3.6 um, 3.8 um, 4.4 um square), the cancellation capacitors (2.7 um to 3.5 um) and the mux loads were changed in edited copies of the run's netlist, with no trend, and its second harmonic lay between -86 dBc and -105 dBc. The same deck at reltol=1e-5 gave -76.39 dBc as drawn, -76.46 dBc with the 32 um mux loads (see Mux third harmonic under the held common mode at ss, 85 C) and -76.40 dBc with 3.6 um body capacitors, and a second harmonic of -117 dBc to -125 dBc (each rerun by ngspice in a copy of the `signoff sim` run folder with its .spiceinit, 2026-12-24). The switch bench therefore sets reltol=1e-5 in its own control block; it runs in about twice the time. With it, `signoff sim signoff/trackhold.toml switch --corner CORNER -j 1` on 3c9ab5a with the 32 um mux loads gave a held third harmonic of -85.8 dBc (tt), -76.5 dBc (ss, -40 C), -75.9 dBc (ss, 85 C), -88.0 dBc (ff, 85 C) and -80.7 dBc (ff, 85 C, 1.62 V), 2026-12-24.

   Steps of at most 50 ps set most of the time points of the whole-circuit benches (90 thousand in the sfdr bench at tt, 72 thousand of them from that cap), and `.ci/run` took 38 minutes against the 30 it aims at. `signoff sim signoff/trackhold.toml BENCH --corner CORNER -j 1` on scratch copies of 8b0feac with steps of at most 200 ps (2026-12-25), against the same at 50 ps or the `.ci/run` of 69ef97a, gave:

   - sfdr: 73.23 dB at tt against 73.00 dB (43 thousand time points, 375 s against 559 s side by side), and 67.35 dB at ss, 85 C against 67.7 dB (336 s against 555 s); at 100 ps, 74.32 dB at tt.
   - sfdr at reltol=1e-5 at tt: 76.62 dB at 200 ps and 76.61 dB at 50 ps, the image at -76.6 dBc and the third harmonic at -77.2 dBc and -77.3 dBc in both. The step makes no difference once the tolerance is tight, while reltol=1e-4 reads the image at tt 3.4 dB to 3.6 dB high at either step; the sfdr rows are judged on that pessimistic figure.
   - feedthrough at tt: -78.60 dB, the same; power at tt: 1.719 mW against 1.72 mW; wake at tt and at ss, 85 C: settle and READY margin the same, clamp 0.501 mV and 0.616 mV against 0.502 mV and 0.61 mV, and at 500 ps 0.502 mV and 0.616 mV again from 14 thousand time points a run against 18 thousand at 200 ps and 37 thousand at 50 ps; switch bench at ss, -40 C (reltol=1e-5): held third harmonic -76.38 dBc against -76.5 dBc, with 78 thousand time points against 121 thousand.

   The sfdr, feedthrough, power and switch benches and the model's whole-circuit deck therefore step at 200 ps at most, and the wake bench, whose input is DC, at 500 ps. The body bench, whose figure is a peak, the headroom bench and the short decks keep 50 ps.

   The decisions taken on whole-circuit figures at the default tolerance were tried again at reltol=1e-4 on 2026-12-24. Each ran through `signoff sim` on a scratch clone of 639de7b with the one change, or as noted.

   - The AC-coupled receiver (the edge driver of f1a6751, schematic only, since it was never drawn) against the inverter receiver, both with `--schematic`: 72.0 dB against 69.2 dB at tt and 69.5 dB against 73.3 dB at ss, 85 C, image-limited each time. The 62.4 dB and 62.7 dB that took it back were the tolerance's. It is no worse in the whole circuit now, but it stays out: the drawn driver meets driver_skew at the five corners, the random-skew work was done on the drawn driver, and drawing the receiver anew was not attempted. Its advantage, the skew at sf and fs, is weighed against the crossings record of the drawn core. The driver_gap_max attempts that came with it do not return.
   - The dummy drivers fed from the opposite sense (the edge driver and layout change of c43f838 on the extracted core): SFDR 67.2 dB at tt (67.1 dB without) and 60.0 dB at ff, 85 C; switch bench held third harmonic -80.0 dBc at tt and -76.6 dBc at ss, -40 C, against -84.5 dBc and -75.2 dBc without. The row it was meant to mend, switch_held_hd3, is met without it at both corners, so it stays taken back.
   - 2.6 pF output capacitors (35.7 um square MIM) with the extracted core: SFDR 66.7 dB at tt (image -72.1 dBc) and 67.5 dB at ss, -40 C, so the image no longer objects. The output, though, keeps 2.4 % of the previous sample at tt and 4.9 % at ss, -40 C (memory_pct, against 0.20 % at tt with 1.2 pF), and the gain falls from 0.413 to 0.392 at tt. The noise estimate at tt is 0.301 mV at the input against 0.391 mV with 1.2 pF. The outputs keep 1.2 pF, since a memory of several percent carries a scanning converter's last channel into the next sample, and the noise row is a stretch row.
   - A 28 um switch against the 24 um one, switch bench with `--schematic` (the 28 um switch was never drawn): held third harmonic -78.3 dBc against -77.6 dBc at ss, -40 C, -82.0 dBc against -83.4 dBc at ff, 85 C, 1.62 V and -82.1 dBc against -82.9 dBc at tt. The -65.4 dBc at ss, -40 C that held it back was the tolerance's. Both meet the row, and the drawn 24 um switch stays.
   - The cancellation capacitor's size: the sfdr deck of 639de7b at tt, rerun by ngspice with that run's .spiceinit and the four capacitors edited in the extracted netlist, gave 66.7 dB with none, 67.8 dB at 2.0 um and 67.1 dB at 2.3 um (the run itself), with the image between -72.8 dBc and -73.2 dBc each time; a run at 2.6 um was started but its figure was lost with the machine and it was not run again. The image no longer depends on the size, and the size stayed at 2.3 um, which cancelled the feedthrough best, until the floating body's capacitors took it to 3.1 um (see Floating body in hold). Without the capacitors the memory fit gives -1.7 % against 0.19 % with them: the held nodes then follow the live input more, which the fit cannot tell apart from a memory.

Edge driver non-overlap gap on the drawn driver
   Extracted, the gap from one switch gate falling below 0.3 V to the other rising above it is 0.571 ns (ff, 85 C) to 1.52 ns (ss, -40 C), and the largest gap 0.596 ns to 1.523 ns, against 0.2 ns to 0.3 ns (`signoff sim signoff/trackhold.toml edge_driver --corner CORNER -j 1` on d5d34fa, 2026-12-24). Most of it is the 0.84 um sense pmos lifting the sense node through the phase gate's stack, the hold and select gates and their wires. Three attempts were recorded for the driver_gap_max row, each run by ngspice on the bench's signoff decks with an edited copy of the extracted netlist, at the five corners on 2026-12-24, and none was drawn. A faster sense and stack (3 um and 4 um) gave 0.243 ns to 0.562 ns, and 6 um and 6 um gave 0.166 ns to 0.373 ns with a smallest gap of 0.156 ns at ff, 85 C. The same with a diode-connected nfet under each sense nmos gave 0.210 ns to 0.402 ns with a 3 um diode, while a 1 um diode made the phases overlap by 65.8 ps at ss, -40 C. The diode sense with a 6 um stack and output pull-ups half as wide again met the largest gap at every corner (0.161 ns to 0.2997 ns) but left the smallest at 0.150 ns at ff, 85 C, 0.191 ns at ss, -40 C and 0.197 ns at tt. The diode's threshold moves mostly with temperature, while the stack and output stage after the sense still take twice as long at ss, 85 C as at ff, 85 C, so every run spread the gap by 1.9 to 2.3 over the corners against the 1.5 the window allows. Skew, overlap (except the 1 um diode) and the delay at ff, 85 C met their rows in every run. The driver is unchanged and the row stays on the pending list.

Floating body in hold
   The body bench printed a forward bias of 0.409 V at ff, 85 C (`signoff sim signoff/trackhold.toml body --corner ff_hot`, 2026-12-24, on 565aac0) between a floating switch body and its input in hold, against 0.3 V. The input falls by up to about 0.3 V within a hold at full scale near Nyquist, while the body, floating, sits near the sampled value and is pushed up by the lift through the hold-side junctions of the switch and its dummy, so the body ends up above a falling input.

   Fix: a 4.4 um square MIM capacitor from each body to its own input, drawn in the switch cell, so that the body follows the input in hold while it still floats. The body carries more of the input to the held side then, and the cancellation capacitors grew from 2.3 um to 3.1 um square to match. Both sizes were chosen in edited extracted netlists (attempts 1 and 2). On the extracted core of 0afb52d (2026-12-24, `signoff sim` of each bench) the body bench gives 0.098 V (ss, -40 C) to 0.259 V (ff, 85 C), the feedthrough bench -63.2 dB (ff, 85 C, 1.62 V) to -85.4 dB (ff, 85 C), the on-resistance ratio at ss, 85 C is 1.541, and the core bench at tt a skew of 2.8 ps and an offset difference of -0.009 mV. The held third harmonic at ss, -40 C, already on the pending list, moved from -72.4 dBc to -70.8 dBc in the switch bench; it is -75.9 dBc at ss, 85 C and -79.4 dBc at ff, 85 C, 1.62 V. The same ss, -40 C deck rerun by ngspice by hand gave -74.0 dBc, and with the body capacitors removed -75.0 dBc (attempt 4). The spread was the tolerance's, and at reltol=1e-5 the body capacitors' size makes no difference (see Transient tolerance).

Mux third harmonic under the held common mode at ss, 85 C
   With the held inputs 30 mV below the held common mode that the clocked core gives at ss, 85 C (0.559 V), the mux bench gave -70.1 dBc against the -72 dBc row (`signoff sim signoff/trackhold.toml mux --corner ss_hot -j 1` on 3c9ab5a, 2026-12-24). The device whose gate is lowest drives the higher output and runs near triode: its margin is about its threshold less the output common mode (0.458 V) over the held common mode, less (1 + gain) times 0.15 V. Edited copies of that run's netlist, rerun by ngspice in the run folder with its .spiceinit, gave -70.1 dBc with twice as wide drain switches, -69.0 dBc with input devices twice as wide, -72.4 dBc with degeneration 15 % longer (gain 0.369, output common mode unchanged), -71.9 dBc with 5 % shorter loads and -73.6 dBc with 10 % shorter loads (gain 0.373, output common mode 0.414 V). The 10 % shorter loads left a gain of 0.351 at ff, 85 C, 1.62 V, 0.3 % inside mux_gain_a, and shortening the degeneration with them to lift the gain cost 0.9 dB to 1.5 dB per 5 %.

   Fix: loads of L 32 um in place of 35 um (1.83 kohm at the typical corner). `signoff sim signoff/trackhold.toml mux --corner CORNER -j 1` on 3c9ab5a with that change gave a worst third harmonic of -74.8 dBc (tt), -74.7 dBc (ss, -40 C), -73.1 dBc (ss, 85 C), -74.4 dBc (ff, 85 C) and -74.0 dBc (ff, 85 C, 1.62 V), path gains of 0.356 (ff, 85 C, 1.62 V) to 0.397 (ss, -40 C), and an output common mode of 0.310 V (ff, 85 C, 1.62 V) to 0.419 V (ss, 85 C), 2026-12-24. The output common mode now lies 0.31 V to 0.42 V over the corners, around the 0.4 V of the specification's description at the slow corners and below it at the fast ones, and the noise referred to the input rises with 1/gain.

Model path figures from the blocks alone
   The model takes each pair's path gain, sampling instant and offset from a deck of its own. With the core, mux and bias alone, driven like the image bench's deck, the pairs at tt differed in path gain by 0.069 % at 17.5 MHz (8 and 16 samples of each pair, reads from 100 ns and from 300 ns alike), 0.064 % at 18.75 MHz and 0.071 % at 19.0625 MHz (64 samples of each pair), and the output of that deck gave an image of -68.2 dBc in its own 128-sample spectrum. The model given those figures printed 68.3 dB, against the 73.0 dB of the sfdr bench, whose record gives a gain difference of 0.027 % to 0.030 % and a skew of 2.7 ps to 2.9 ps when each pair is fitted over its last 40 or 60 samples. The output clamp added to the block deck changed nothing (0.069 %). The whole circuit (spice/trackhold.spice with the sfdr bench's sources and loads) gave 0.035 % at 17.5 MHz, 0.029 % at 18.75 MHz and 0.018 % at 19.375 MHz, with a skew of 1.1 ps to 2.2 ps, each a scratch run by ngspice through measure.model's functions on the extracted core at tt (2026-12-25). The difference between the block deck and the whole circuit comes from the wake-up controller on CLK. The same block deck at 18.75 MHz with wake_ctrl added, on CLK and an EN of its own and driving nothing, gave 0.024 % (0.070 % without it, and 0.049 % with a 14 fF capacitor on CLK in its place; scratch runs by ngspice of measure.image's deck on the extracted core of the `.ci/run` of 69ef97a at tt, 2026-12-25). The eight flops' clock inputs load CLK behind its 50 ohm source. That deck took 105 s against 42 s without the controller, about what the whole circuit costs for the same reads, so the whole circuit stays. Differences at this level moved with the time points in earlier work (see Path gain difference in the whole circuit), so they are not trusted to better than a few hundredths of a percent.

   The model bench therefore measures the paths on the whole circuit at 18.75 MHz, where one alias cycle fits 16 samples of a pair, and takes on-resistance, feedthrough and the mux transfer curve from block decks. With it the model gives 73.9 dB at tt (`signoff sim signoff/trackhold.toml model -j 2`, 2026-12-25). Since then the reads start at 400 ns, when READY has risen at every corner, in place of 500 ns, and the deck steps at 200 ps at most, as the sfdr bench does (see Transient tolerance): the model gives 72.3 dB at tt against the sfdr bench's 73.2 dB at the same step, and the bench took 147 s in place of about 250 s (`signoff sim signoff/trackhold.toml model --corner tt -j 1` on a scratch copy of 8b0feac with the change, 2026-12-25). Reads of 8 samples of each pair at 17.5 MHz from 400 ns, a shorter deck, gave 76.7 dB, 3.7 dB from the sfdr bench, and were not taken. The image bench keeps the block deck for its 20 mismatch seeds, whose skews of up to 50 ps set its figure, so a block-level gain difference of 0.07 % moves its worst image by well under 0.1 dB.

Converged whole-circuit figures
   On the circuit of cd9e196 the sfdr deck gave 73.2 dB at tt at reltol=1e-4 and 76.6 dB at reltol=1e-5, so the sfdr rows and the model's agreement were judged on figures that the next tolerance moved by more than 1 dB. The sfdr bench, the model's whole-circuit deck and the image deck now set reltol=1e-5 in their own control blocks. Each figure below is from `signoff sim signoff/trackhold.toml BENCH --corner CORNER` on scratch clones of b3c0117 (extracted core with the well junctions), with the bench's tolerance edited and nothing else, 2026-12-25.

   ============  ==============  ==============  ==============
   sfdr (dB)     reltol=1e-4     reltol=1e-5     reltol=1e-6
   ============  ==============  ==============  ==============
   tt            74.08           76.54           76.78
   ss_cold       69.60           71.79
   ss_hot        67.34           67.52
   ff_hot        68.65           68.41
   ff_hot_1v62   72.02           72.90
   ============  ==============  ==============  ==============

   The image sets the SFDR at four corners and the output's third harmonic at ff_hot_1v62 (-72.02 dBc and -72.90 dBc). reltol=1e-6 moves tt by 0.24 dB, so reltol=1e-5 is converged there. At tt the other whole-circuit benches moved by less than a tenth of their margin: feedthrough -75.81 dB and -75.82 dB, power 1.7189 mW and 1.7192 mW, wake settle 273.5 ns and READY margin 75.70 ns at both, clamp 0.506 mV and 0.510 mV, tail headroom 0.4158 V and 0.4159 V, each at reltol=1e-4 and 1e-5. They stay at reltol=1e-4.

   The image bench's three worst of its 20 seeds at ss_cold gave -51.97 dBc and -52.25 dBc (seed 16), -53.28 dBc and -52.70 dBc (seed 15) and -54.35 dBc and -53.85 dBc (seed 12) at reltol=1e-4 and 1e-5 (`signoff sim signoff/trackhold.toml image --corner ss_cold --samples 20` on c266b99 and on a scratch clone of it with the deck's tolerance line removed). The new netlist draws each seed's mismatch anew, and the worst seed of cd9e196 (seed 19, -49.9997 dBc at reltol=1e-5) is no longer the worst.

Body bench's hold window
   The body bench judged each floating body from one clock edge to the next. The hold lasts from the fall of the switch gate, about 0.8 ns after the edge, to its rise after the next edge, the driver delay and the non-overlap gap, and that last part holds the lift's release and the dummy's turn-off, where the held node drops by the lift while the body is held by its capacitors. The bench now saves the switch gates (PHA, PHB) and judges each body from its gate's fall through mid-supply to its next rise. On the circuit of cd9e196 the figure moved from 0.2585 V to 0.2626 V at ff_hot and from 0.098 V to 0.1363 V at ss_cold, where the part toward the held node (0.1363 V) now sets it (`signoff sim signoff/trackhold.toml body --corner CORNER`, 2026-12-25). With the well junctions in place it is 0.2689 V at ff_hot and 0.1402 V at ss_cold against 0.3 V.

Well junction in every bench
   Magic extracts each switch's p-well to deep n-well junction as a fixed 13.5 fF to VDD, while the kit's pw2dn card gives 48.6 fF at 0 V and 33.3 fF at 1.4 V for the drawn well of 89 um^2 and 39 um of perimeter. The body's capacitance to AC ground sets how much of the input the floating body carries to the held node in hold. Scratch reruns of the body, feedthrough and switch decks of cd9e196 at ff_hot and ss_cold, with the four extracted capacitances replaced by the pw2dn card without its series resistance, gave:

   ================================  ======================  ======================
   figure                            ff_hot, without, with   ss_cold, without, with
   ================================  ======================  ======================
   body_forward (V), max 0.3         0.2626, 0.2689          0.1363, 0.1402
   feedthrough (dB), max -45         -85.14, -57.72          -69.92, -51.43
   switch_held_hd3 (dBc), max -74    -88.80, -87.54          -76.38, -76.24
   ================================  ======================  ======================

   The feedthrough row lost 68 % of its margin at ff_hot and 74 % at ss_cold, so every bench now carries the junction. The kit's own pw2dn card stalls ngspice with a time step too small even in reverse bias, and signoff takes only kit devices, resistors and capacitors in a project's own extraction, so the junction cannot sit inside the extracted core. Core therefore has four ports, BODY_AP to BODY_BN, on the body capacitors' bottom-plate risers, and the top level carries the card without its series resistance from each body to VDD as a parasitic, well_junctions, beside its wire estimates, which every deck that instantiates core places too. A leaf cell of its own was tried first, but signoff/core.toml then judged core_skew and core_offset_difference on a cell with no layout and failed them. The simulated extraction of core is Magic's with the four well capacitances left out (layout/well_caps.py), so nothing counts twice. LVS and DRC of core are unchanged.

   The cancellation capacitors had been sized on the extracted 13.5 fF. With the junction their best size fell from 3.1 um to 2.95 um square. Reruns of the junction's feedthrough decks with the four capacitors edited in the netlist gave, in dB:

   =====  ========  ========  ========  ========  ============
   um     tt        ss_cold   ss_hot    ff_hot    ff_hot_1v62
   =====  ========  ========  ========  ========  ============
   2.5    -47.20    -48.32    -48.54              -45.61
   2.8    -57.33    -61.59    -60.76              -52.57
   2.9    -70.29    -68.49    -65.81    -61.26    -57.58
   2.95   -71.80    -60.53    -59.79    -69.45    -62.01
   3.0    -61.80    -56.40    -55.94    -73.90    -71.54
   3.1    -54.21    -51.43    -51.18    -57.72    -61.51
   =====  ========  ========  ========  ========  ============

   The slow corners null near 2.87 um and the fast ones near 3.03 um, so 2.95 um, drawn, leaves the worst corner at about -60 dB. The drawn capacitor's own wires move the figures by a few dB (-75.8 dB at tt on b3c0117 against -71.8 dB in the rerun).

Model's own distortion
   The model took each pair's gain, instant and offset from the whole circuit and these set the image, so its agreement at image-limited corners held by construction. Where the third harmonic sets the SFDR (ff_hot_1v62) it read 75.33 dB against the transistors' 72.04 dB, since it left out the held node's third harmonic from tracking, the mux's turn-on kick and the lift. The model bench now runs the switch bench's deck at the corner and fits the held differential voltage against the input at each pair's sampling instant as gain (x + c x^3 + q x^2 dx/dt / omega). Almost all of the held node's third harmonic is in quadrature: q lies 11 dB (ff_hot) to 40 dB (tt) above c, so the held node behaves as a sampling instant that moves with the square of the input. An in-phase term alone of the same size would add to the mux curve's in-phase cube in amplitude and read the third harmonic 2.6 dB high at ff_hot_1v62. The model carries both terms (held_cube_per_v2 and held_lag_s_per_v2), and its own tracking distortion with both at zero is -115 dBc to -142 dBc, which is subtracted. With them the model gives, against the sfdr bench at reltol=1e-5 of Converged whole-circuit figures (`signoff sim signoff/trackhold.toml model --corner CORNER` on the working tree of c266b99, 2026-12-25):

   ============  ===========  ============  ==========
   corner        model (dB)   sfdr (dB)     difference
   ============  ===========  ============  ==========
   tt            77.23        76.54         0.69
   ss_cold       71.95        71.79         0.16
   ss_hot        67.73        67.52         0.21
   ff_hot        67.99        68.41         -0.42
   ff_hot_1v62   75.17        72.90         2.27
   ============  ===========  ============  ==========

   At ff_hot_1v62 the held term moved the model by only 0.16 dB. A copy of the switch deck that also saved the outputs, at ff_hot_1v62, gave the running mux an in-phase cube of -0.0081 against -0.0067 from its DC transfer curve and the held node together, so most of the remaining 2.27 dB is the mux's own third-order term in operation, which the DC curve does not see.

Sign-off time with converged figures
   The `.ci/run` of 435f911 on a clean clone, the first with the sfdr bench, the model's path deck and the image deck at reltol=1e-5, took 32.9 minutes against the 30 that CI aims at: signoff/trackhold.toml's rows 1413 s and its planted faults 454 s, on 8 cores. The runs are CPU-bound (about 190 minutes of single-thread runs), and the mux fault reran the whole model bench at tt, about 8.5 minutes on its own. The switch bench's deck ran twice a corner, once as the switch bench and once inside the model bench for the held node's terms. The switch_held_hd3 row now takes its figure from the model bench's run of the same deck, which saves about 17 minutes of runs. The `.ci/run` of 64f38f7 with that change took 36.3 minutes, because the mux fault, moved to the image row, reran the 20 mismatch seeds (536 s), and the image row failed in that run without the fault (see Image seeds drawn anew), so the fault could catch nothing. The mux fault now fails a row of its own, image_systematic: the image bench at ss_cold without mismatch, -70.85 dBc against the -66 dBc that the budgets of systematic skew and gain difference allow (`signoff sim signoff/trackhold.toml image --corner ss_cold --samples 0` on 50cf3f2's tree, 2026-12-25), one short run that still takes its spectrum from the model. Runs start in the order of the benches in signoff/trackhold.toml (checked with two timed command benches in a scratch configuration), and the model bench, which started after 14 to 18 minutes and ran alone at the end, now comes second.

   Two savings were tried and not taken. Running the sfdr deck to 380 ns at reltol=1e-4 and resuming at reltol=1e-5 (`stop when`, `option`, `resume`) gave 73.54 dB at tt and 67.20 dB at ss_hot, the figures of reltol=1e-4, so ngspice keeps the tolerance it started with. Steps of at most 1 ns in the wake bench gave the same figures from 9 % fewer time points.

Image seeds drawn anew
   The image row's 20 seeds draw their mismatch from the device order of the netlist, so every change of the netlist draws them anew. With the well junctions as a leaf cell of their own, the worst seed read -52.25 dBc (`signoff sim` on c266b99 and the `.ci/run` of 435f911). With the junctions in the top level, the same circuit gave -48.13 dBc at seed 3, with 65.5 ps of skew and a skew sigma of 33 ps over the 20 seeds (`.ci/run` of 64f38f7, reltol=1e-5). The row stands on the pending list with that figure until the second edge driver, sized for a random skew sigma of 10 ps at ss_cold, gives it its margin.

Second edge driver taken back
   A second edge driver was built and drawn: CLK coupled through a 9 um cap_mim_m3_1 capacitor onto a receiver inverter that a replica of one of its fingers holds at its threshold through 18 um of res_xhigh_po, the split directly behind it without keepers, and chain stages 3 to 6 longer. On its extracted core the edge_driver bench gave -6.42 ps to +5.81 ps of skew over the five corners and at sf, 1.62 V, -40 C, fs, 1.62 V, -40 C and ss, 1.98 V, -40 C, signoff/core.toml passed with core_skew within -4.89 ps to +0.61 ps, and on the schematic its random skew sigma over the 20 seeds at ss_cold was 5.72 ps (`signoff sim`, 2026-12-25, the edge_driver bench at reltol=1e-4, whose convergence was not checked on this driver). Its clean-clone `.ci/run` of 5c97278 (2026-12-25, 40.7 minutes, with a niced `make crossings` beside it that was stopped unfinished) failed, while sfdr (68.4 dB to 79.0 dB), the image row (-52.1 dBc at worst, seed 9), power (1.73 mW) and the crossings configuration were met. The feedthrough bench stops CLK low after eight periods, and with no clock the coupled input drifts back to the receiver's threshold, so the driver no longer holds its state, and feedthrough read -1.6 dB at ff_hot and missed at four of the five corners. The model bench's held gains came out negative at ff_hot and ff_hot_1v62 (-0.86 and -0.20), so the model rows gave no value there, and model_error_db read 8.2 dB at tt (model 87.2 dB against 79.0 dB). On the extracted core the image bench's skew sigma over the 20 seeds was 16.4 ps against 10 ps. The receiver's input also swings beyond the rails (up to about 2.5 V across the receiver's gates at 1.98 V), its skew with 1 ns clock edges reaches +29 ps on the schematic, and after EN its input is still 49 mV from the threshold at ss_cold when the driver starts. The first edge driver stands. The second is kept in the history of main (dee3dae to 27f26cd, taken back by the three commits after them) and stays open with these findings: a receiver that keeps a defined state with the clock stopped, for example with a symmetric hysteresis that delays both edges alike, is needed before it can return.

