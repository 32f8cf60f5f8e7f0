"""Types out cells/edge_driver.sch from the device list below."""

import sys
from pathlib import Path

P = dict(
    # receiver
    rn_w=3, rp_w=3.6, rcv_l=0.35, rh_w=12,
    # split
    hi_n=1.1, hi_p=2.2, tg_n=0.42, tg_p=0.84, xc_n=0.42, xc_p=0.84, xc_l=0.35,
    dl_n=0.84, dl_p=1.68, dl_pairs=3,
    # logic
    nand3_n=2, nand3_p=1.5,
    drv_n=4, drv_p=8, dum_n=2.4, dum_p=4.8,
    sen_n=1, sen_p=0.84, sen_pl=0.15,
    nand2_n=1, nand2_p=1,
    seln_n=2, seln_p=2, seli_n=1, seli_p=2,
)

PORTS = [("CLK", "ipin"), ("DRIVE_EN", "ipin"), ("PHA", "opin"), ("PHAB", "opin"),
         ("PHB", "opin"), ("PHBB", "opin"), ("SELA", "opin"), ("SELAB", "opin"),
         ("SELB", "opin"), ("SELBB", "opin"), ("BIAS_EN", "ipin"), ("VDD", "iopin"),
         ("VSS", "iopin")]

dev = []


def fet(kind, name, d, g, s, w, l, why):
    dev.append(dict(kind=kind, name=name, pins=dict(D=d, G=g, S=s,
                    B="VSS" if kind.startswith("n") else "VDD"), W=w, L=l, why=why))


def nfet(*a):
    fet("nfet_01v8", *a)


# pfet_01v8 leaks about 50 nA/um at 0.15 um and 0.13 nA/um at 0.2 um (ff, 85 C, off), which the
# sleep current can't afford, so pfet_01v8 is 0.2 um long but in the split, whose two small pmos
# set the balance of the two edges
PMOS_LENGTH = 0.2
SPLIT = ("MPHI", "MPTG")


def pfet(name, d, g, s, w, l, why):
    fet("pfet_01v8", name, d, g, s, w, l if name in SPLIT else max(l, PMOS_LENGTH), why)


def plvt(*a):
    fet("pfet_01v8_lvt", *a)


def inv(name, a, y, wn, wp, why, l=0.15):
    nfet("MN" + name, y, a, "VSS", wn, l, why[0])
    pfet("MP" + name, y, a, "VDD", wp, l, why[1])


def nand2(name, a, b, y, wn, wp, why):
    nfet("MN" + name + "A", y, a, "n" + name.lower(), wn, 0.15, why[0])
    nfet("MN" + name + "B", "n" + name.lower(), b, "VSS", wn, 0.15, why[0])
    pfet("MP" + name + "A", y, a, "VDD", wp, 0.15, why[1])
    pfet("MP" + name + "B", y, b, "VDD", wp, 0.15, why[1])


def nand3(name, a, b, c, y, wn, wp, why):
    n1, n2 = "n" + name.lower() + "1", "n" + name.lower() + "2"
    nfet("MN" + name + "A", y, a, n1, wn, 0.15, why[0])
    nfet("MN" + name + "B", n1, b, n2, wn, 0.15, why[0])
    nfet("MN" + name + "C", n2, c, "VSS", wn, 0.15, why[0])
    for x in (a, b, c):
        pfet("MP" + name + x.upper().replace("_", ""), y, x, "VDD", wp, 0.15, why[1])


# sleep control
inv("BE", "BIAS_EN", "bias_enb", 0.42, 0.84, ("minimum sleep control inverter", "minimum sleep control inverter"))

# receiver
pfet("MPRH", "rcv_top", "bias_enb", "VDD", P["rh_w"], 0.15, "wide so that its drop is small, opens the receiver in sleep")
plvt("MPR", "clk_n", "CLK", "rcv_top", P["rp_w"], P["rcv_l"],
     "L 0.35 lvt against the nmos keeps the threshold within 40 mV of mid-supply at every corner")
nfet("MNR", "clk_n", "CLK", "VSS", P["rn_w"], P["rcv_l"], "same L as the pmos, drives the light split alone")
nfet("MNRO", "clk_n", "bias_enb", "VSS", 0.42, 0.15, "minimum, holds the receiver output low in sleep")

# split into matched falling edges
inv("HI", "clk_n", "clk_hi", P["hi_n"], P["hi_p"],
    ("sized against the pass gate, sets the mean skew", "twice the nmos"))
nfet("MNTG", "clk_lo", "VDD", "clk_n", P["tg_n"], 0.15, "minimum pass gate, the non-inverting branch")
pfet("MPTG", "clk_lo", "VSS", "clk_n", P["tg_p"], 0.15, "twice the nmos")
keep = ("weak, lines up the crossings of clk_hi and clk_lo", "weak, lines up the crossings of clk_hi and clk_lo")
inv("XH", "clk_lo", "clk_hi", P["xc_n"], P["xc_p"], keep, P["xc_l"])
inv("XL", "clk_hi", "clk_lo", P["xc_n"], P["xc_p"], keep, P["xc_l"])

# equal delay in both paths
hi, lo = "clk_hi", "clk_lo"
chain = ("same chain in both paths, sets the delay at ff_hot", "twice the nmos")
for k in range(2 * P["dl_pairs"]):
    inv("DH%d" % (k + 1), hi, "hi%d" % (k + 1), P["dl_n"], P["dl_p"], chain)
    inv("DL%d" % (k + 1), lo, "lo%d" % (k + 1), P["dl_n"], P["dl_p"], chain)
    hi, lo = "hi%d" % (k + 1), "lo%d" % (k + 1)

# phase gates
stack = ("three-high stack, wider than the pmos", "drives both phase inverters")
nand3("GA", hi, "low_b", "DRIVE_EN", "pha_n", P["nand3_n"], P["nand3_p"], stack)
nand3("GB", lo, "low_a", "DRIVE_EN", "phb_n", P["nand3_n"], P["nand3_p"], stack)
switch = ("drives 100 fF of switch gate in about 100 ps", "twice the nmos")
dummy = ("0.6 of the switch driver for 60 fF", "twice the nmos")
inv("PHA", "pha_n", "PHA", P["drv_n"], P["drv_p"], switch)
inv("PHB", "phb_n", "PHB", P["drv_n"], P["drv_p"], switch)
inv("PHBB", "pha_n", "PHBB", P["dum_n"], P["dum_p"], dummy)
inv("PHAB", "phb_n", "PHAB", P["dum_n"], P["dum_p"], dummy)

# non-overlap sense
nfet("MNSA", "low_a", "PHA", "VSS", P["sen_n"], 0.15, "stronger than the pmos, senses a low gate")
pfet("MPSA", "low_a", "PHA", "VDD", P["sen_p"], P["sen_pl"], "its rise sets most of the non-overlap")
nfet("MNSB", "low_b", "PHB", "VSS", P["sen_n"], 0.15, "stronger than the pmos, senses a low gate")
pfet("MPSB", "low_b", "PHB", "VDD", P["sen_p"], P["sen_pl"], "its rise sets most of the non-overlap")

# mux select
logic = ("small select logic", "small select logic")
line = ("drives a 30 fF select line", "drives a 30 fF select line")
nand2("HA", "low_b", hi, "hold_a", P["nand2_n"], P["nand2_p"], logic)
nand2("HB", "low_a", lo, "hold_b", P["nand2_n"], P["nand2_p"], logic)
nand2("SA", "low_a", "hold_a", "SELAB", P["seln_n"], P["seln_p"], line)
nand2("SB", "low_b", "hold_b", "SELBB", P["seln_n"], P["seln_p"], line)
inv("SELA", "SELAB", "SELA", P["seli_n"], P["seli_p"], line)
inv("SELB", "SELBB", "SELB", P["seli_n"], P["seli_p"], line)


def fmt(v):
    return ("%g" % v)


TEMPL = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
         'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
         'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PINXY = {
    "nfet": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    "pfet": dict(D=(20, 30), G=(-20, 0), S=(20, -30), B=(20, 0)),
}

out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
       "T {generated by cells/edge_driver_sch.py} -200 -480 0 0 0.2 0.2 {}"]
for i, (name, sym) in enumerate(PORTS):
    out.append("C {%s.sym} -200 %d 0 0 {name=p%d lab=%s}" % (sym, -400 + 20 * i, i + 1, name))

lab = 0
cols = 8
for i, d in enumerate(dev):
    x, y = 200 + 260 * (i % cols), 100 + 200 * (i // cols)
    k = d["kind"]
    base = "nfet" if k.startswith("nfet") else "pfet"
    attrs = "name=%s W=%s L=%s nf=1 mult=1 %s model=%s spiceprefix=X" % (
        d["name"], fmt(d["W"]), fmt(d["L"]), TEMPL, k)
    xy = PINXY[base]
    out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}" % (k, x, y, attrs))
    for pin, (dx, dy) in xy.items():
        lab += 1
        flip = 1 if dx >= 0 else 0
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x + dx, y + dy, flip, lab, d["pins"][pin]))
    if d["why"]:
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (d["why"], x + 40, y + 40))

target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("edge_driver.sch")
target.write_text("\n".join(out) + "\n")
