import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.spice import FIXTURE, check_inputs, printed_values, run_deck
from measure.waveform import MeasureError, crossings, read_record, run, supply_voltage, value_at

HELD = ["v(hap)", "v(han)", "v(hbp)", "v(hbn)", "v(clk)"]
# the held common mode is read once the driver has run 140 ns, and the mux is driven there and 30 mV either side
START = 200e-9
READ = 0.5e-9
SHIFTS = {"low": -0.03, "mid": 0.0, "high": 0.03}
FIGURES = ["gain_a", "gain_b", "hd3_a", "hd3_b", "hd3_dbc", "hd3_over_dbc", "outcm_v", "vbp_error_mv", "off_na",
           "idd_ua"]

BENCH = """\
{title}
.include {header}
.include {netlist}
.include {fixture}

vdd vdd 0 {{vdd}}
vss vss 0 0

xreference reference bias_reference
vibias reference ibias 0
ven bias_en 0 {{vdd}}
venb bias_enb 0 0
xbias ibias vbp vbpt bias_en bias_enb vdd vss bias
"""

OPERATING = BENCH + """
* clocked core near Nyquist
vdrive_en drive_en 0 pwl(0 0 60n 0 60.2n {{vdd}})
vclock clk_source 0 pulse(0 {{vdd}} 24.9n 200p 200p 24.8n 50n)
rsource_clk clk_source clk 50
vsignal_p srcp 0 sin(0.4 0.15 19.0625meg)
vsignal_n srcn 0 sin(0.4 -0.15 19.0625meg)
rsource_p srcp inp 200
rsource_n srcn inn 200
xcore inp inn clk drive_en bias_en hap han hbp hbn sela selab selb selbb vbp vdd vss
+ body_ap body_an body_bp body_bn core
xwells body_ap body_an body_bp body_bn vdd well_junctions
xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd vss mux

* top-level wires and loads
xwires vbp sela selab selb selbb outp outn 0 wire_estimates
cload_p outp 0 0.5p
cload_n outn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(hap) v(han) v(hbp) v(hbn) v(clk)
tran 50p 420n 0 50p
wrdata {record} v(hap) v(han) v(hbp) v(hbn) v(clk)
.endc
.end
"""

HARMONICS = """\
let out = v(outp) - v(outn)
let sin1a = out * sin(2*pi*1e6*(time - 300n))
let cos1a = out * cos(2*pi*1e6*(time - 300n))
let sin3a = out * sin(6*pi*1e6*(time - 300n))
let cos3a = out * cos(6*pi*1e6*(time - 300n))
let sin1b = out * sin(2*pi*1e6*(time - 1400n))
let cos1b = out * cos(2*pi*1e6*(time - 1400n))
let sin3b = out * sin(6*pi*1e6*(time - 1400n))
let cos3b = out * cos(6*pi*1e6*(time - 1400n))
meas tran s1a{suffix} integ sin1a from=300n to=1300n
meas tran c1a{suffix} integ cos1a from=300n to=1300n
meas tran s3a{suffix} integ sin3a from=300n to=1300n
meas tran c3a{suffix} integ cos3a from=300n to=1300n
meas tran s1b{suffix} integ sin1b from=1400n to=2400n
meas tran c1b{suffix} integ cos1b from=1400n to=2400n
meas tran s3b{suffix} integ sin3b from=1400n to=2400n
meas tran c3b{suffix} integ cos3b from=1400n to=2400n
"""

MUX = BENCH + """
* held inputs
.param fin=1e6 amp=0.15 hcm={held_cm:.6f}
bhap hap 0 v = hcm + (time > 300n && time < 1300n ? amp*sin(2*pi*fin*(time - 300n)) : (time > 2400n ? amp : 0))
bhan han 0 v = hcm - (time > 300n && time < 1300n ? amp*sin(2*pi*fin*(time - 300n)) : (time > 2400n ? amp : 0))
bhbp hbp 0 v = hcm + (time > 1400n && time < 2400n ? amp*sin(2*pi*fin*(time - 1400n)) : (time > 2400n ? -amp : 0))
bhbn hbn 0 v = hcm - (time > 1400n && time < 2400n ? amp*sin(2*pi*fin*(time - 1400n)) : (time > 2400n ? -amp : 0))

* selects, toggling from 2500 ns
vsela sela 0 pwl(0 {{vdd}} 1350n {{vdd}} 1350.1n 0 2500n 0 2500.1n {{vdd}} 2525n {{vdd}} 2525.1n 0 2550n 0 r=2500n)
vselab selab 0 pwl(0 0 1350n 0 1350.1n {{vdd}} 2500n {{vdd}} 2500.1n 0 2525n 0 2525.1n {{vdd}} 2550n {{vdd}} r=2500n)
vselb selb 0 pwl(0 0 1350n 0 1350.1n {{vdd}} 2500n {{vdd}} 2500.1n 0 2525n 0 2525.1n {{vdd}} 2550n {{vdd}} r=2500n)
vselbb selbb 0 pwl(0 {{vdd}} 1350n {{vdd}} 1350.1n 0 2500n 0 2500.1n {{vdd}} 2525n {{vdd}} 2525.1n 0 2550n 0 r=2500n)

xmux hap han hbp hbn outp outn sela selab selb selbb vbp vbpt vdd vss mux
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) v(vbp) i(vdd) i(vibias)
+ @m.xmux.xma5.msky130_fd_pr__nfet_01v8[id] @m.xmux.xma6.msky130_fd_pr__nfet_01v8[id]
+ @m.xmux.xmb5.msky130_fd_pr__nfet_01v8[id] @m.xmux.xmb6.msky130_fd_pr__nfet_01v8[id]
tran 20p 2750n 0 0.5n

* harmonics of each path
""" + HARMONICS.format(suffix="") + """let cm = (v(outp) + v(outn))/2
meas tran cm_a avg cm from=300n to=1300n
meas tran cm_b avg cm from=1400n to=2400n
let gain_a = 2e6*sqrt(s1a^2 + c1a^2)/(2*0.15)
let gain_b = 2e6*sqrt(s1b^2 + c1b^2)/(2*0.15)
let hd3_a = 20*log10(sqrt(s3a^2 + c3a^2)/sqrt(s1a^2 + c1a^2))
let hd3_b = 20*log10(sqrt(s3b^2 + c3b^2)/sqrt(s1b^2 + c1b^2))
let hd3_dbc = max(hd3_a, hd3_b)
let outcm_v = (cm_a + cm_b)/2

* VBP settling and idle pair
meas tran vbp_static_a find v(vbp) at=1345n
meas tran vbp_static_b find v(vbp) at=2495n
meas tran vbp_a1 find v(vbp) at=2669.5n
meas tran vbp_b1 find v(vbp) at=2694.5n
meas tran vbp_a2 find v(vbp) at=2719.5n
meas tran vbp_b2 find v(vbp) at=2744.5n
let vbp_error_mv = 1e3*max(max(abs(vbp_a1 - vbp_static_a), abs(vbp_a2 - vbp_static_a)), max(abs(vbp_b1 - vbp_static_b), abs(vbp_b2 - vbp_static_b)))

meas tran offp_b1 find @m.xmux.xmb6.msky130_fd_pr__nfet_01v8[id] at=2674.5n
meas tran offn_b1 find @m.xmux.xmb5.msky130_fd_pr__nfet_01v8[id] at=2674.5n
meas tran offp_a1 find @m.xmux.xma6.msky130_fd_pr__nfet_01v8[id] at=2699.5n
meas tran offn_a1 find @m.xmux.xma5.msky130_fd_pr__nfet_01v8[id] at=2699.5n
meas tran offp_b2 find @m.xmux.xmb6.msky130_fd_pr__nfet_01v8[id] at=2724.5n
meas tran offn_b2 find @m.xmux.xmb5.msky130_fd_pr__nfet_01v8[id] at=2724.5n
meas tran offp_a2 find @m.xmux.xma6.msky130_fd_pr__nfet_01v8[id] at=2749.5n
meas tran offn_a2 find @m.xmux.xma5.msky130_fd_pr__nfet_01v8[id] at=2749.5n
let off_na = 1e9*max(max(max(abs(offp_b1), abs(offn_b1)), max(abs(offp_a1), abs(offn_a1))), max(max(abs(offp_b2), abs(offn_b2)), max(abs(offp_a2), abs(offn_a2))))

* supply and pin current
meas tran ivdd avg i(vdd) from=2650n to=2750n
meas tran ipin avg i(vibias) from=2650n to=2750n
let idd_ua = 1e6*(ipin - ivdd)
print gain_a gain_b hd3_a hd3_b hd3_dbc outcm_v vbp_error_mv off_na idd_ua

* 1.1 times full scale
alterparam amp=0.165
reset
tran 20p 2400n 0 0.5n
""" + HARMONICS.format(suffix="_over") + """let hd3_over_dbc = max(20*log10(sqrt(s3a_over^2 + c3a_over^2)/sqrt(s1a_over^2 + c1a_over^2)), 20*log10(sqrt(s3b_over^2 + c3b_over^2)/sqrt(s1b_over^2 + c1b_over^2)))
print hd3_over_dbc
.endc
.end
"""


def held_common_mode(path, vdd, start=START, read=READ):
    """Mean common mode of the pair being read, 0.5 ns before each edge from start on."""
    record = read_record(path, HELD)
    time = record.time
    level = vdd / 2
    edges = crossings(time, record["v(clk)"], level)
    reads = edges[edges - read >= start] - read
    if reads.size < 4:
        raise MeasureError(f"{reads.size} reads after {start * 1e9:.0f} ns, 4 needed")
    reading_b = value_at(time, record["v(clk)"], reads) > level
    if reading_b.all() or not reading_b.any():
        raise MeasureError("the reads do not alternate between the pairs")
    common_a = (value_at(time, record["v(hap)"], reads) + value_at(time, record["v(han)"], reads)) / 2
    common_b = (value_at(time, record["v(hbp)"], reads) + value_at(time, record["v(hbn)"], reads)) / 2
    return float(np.mean(np.where(reading_b, common_b, common_a)))


def combine(held_cm, runs):
    middle = runs["mid"]
    figures = {name: middle[name] for name in ("gain_a", "gain_b")}
    figures["hd3_dbc"] = max(values["hd3_dbc"] for values in runs.values())
    figures["hd3_over_dbc"] = max(values["hd3_over_dbc"] for values in runs.values())
    for name, values in runs.items():
        figures[f"hd3_{name}_dbc"] = values["hd3_dbc"]
    figures.update({name: middle[name] for name in ("outcm_v", "vbp_error_mv", "off_na", "idd_ua")})
    figures["held_cm_v"] = held_cm
    return figures


def measure(folder, header, netlist):
    check_inputs(header, netlist)
    folder = Path(folder)
    title = "* trackhold mux: held common mode of the clocked core"
    run_deck(folder, "operating", OPERATING.format(title=title, header=header, netlist=netlist, fixture=FIXTURE,
                                                   record="operating.dat"), record="operating.dat")
    held_cm = held_common_mode(str(folder / "operating.dat"), supply_voltage(None))

    runs = {}
    for name, shift in SHIFTS.items():
        title = f"* trackhold mux: ideal held inputs at {held_cm + shift:.4f} V"
        deck = MUX.format(title=title, header=header, netlist=netlist, fixture=FIXTURE, held_cm=held_cm + shift)
        runs[name] = printed_values(run_deck(folder, f"mux_{name}", deck), FIGURES)
    return combine(held_cm, runs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mux",
                                     description="mux gain and third harmonic at the held common mode "
                                                 "of the clocked core and 30 mV either side")
    parser.parse_args(argv)
    return run(parser.prog, lambda: measure(os.environ.get("SIGNOFF_DIR") or ".",
                                            os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")))


if __name__ == "__main__":
    sys.exit(main())
