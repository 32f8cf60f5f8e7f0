"""Types out cells/edge_driver.sch from the device list below."""

from pathlib import Path

P = dict(
    # reference dividers
    ru_l=154, rsw_p_w=4, cu=4,
    # bias and OTA
    rbias_l=300, nb_w=2, nb_l=1, pt_w=10, st_w=5,
    pair_w=1.2, pair_l=1, rl_l=51,
    s_w=2, s_l=0.25, sp_w=2.4, spo_w=4.8,
    # logic
    inx_n=0.42, inx_p=0.84,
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


def nlvt(*a):
    fet("nfet_01v8_lvt", *a)


def pfet(*a):
    fet("pfet_01v8", *a)


def res(name, p, m, w, l, why):
    dev.append(dict(kind="res_high_po", name=name, pins=dict(P=p, M=m, B="VSS"), W=w, L=l, why=why))


def cap(name, top, bot, w, l, why):
    dev.append(dict(kind="cap_mim_m3_1", name=name, pins=dict(c0=top, c1=bot), W=w, L=l, why=why))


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
inv("BE", "BIAS_EN", "bias_enb", 0.5, 1, ("minimum sleep control inverter", "minimum sleep control inverter"))

# mid-supply reference and clock attenuator
pfet("MPREF", "ref_top", "bias_enb", "VDD", P["rsw_p_w"], 0.15, "wide, its drop is negligible against 450 kohm")
pfet("MPCLK", "clk_top", "bias_enb", "VDD", P["rsw_p_w"], 0.15, "wide, its drop is negligible against 150 kohm")
chain = [("ref_top", "vref", 3), ("vref", "VSS", 5), ("clk_top", "clk_in", 1), ("clk_in", "VSS", 2), ("CLK", "clk_in", 2)]
for a_, b_, n in chain:
    nodes = [a_] + ["%s_%s_%d" % (a_.lower(), b_.lower(), k) for k in range(1, n)] + [b_]
    for k in range(n):
        name = "R%s%s%d" % (a_.upper().replace("_", "")[:4], b_.upper().replace("_", "")[:4], k + 1)
        res(name, nodes[k], nodes[k + 1], 0.35, P["ru_l"], "150 kohm unit, every ratio in whole units")
cap("CREF1", "vref", "VSS", P["cu"], P["cu"], "one unit, holds vref against the pair's kickback")
cap("CCLK", "CLK", "clk_in", P["cu"], P["cu"], "one unit across the clock resistors, compensates the divider")
for k in range(3):
    cap("CCLKB%d" % (k + 1), "clk_in", "VSS", P["cu"], P["cu"], "third of the 1:3 compensated ratio")

# bias
pfet("MPBIAS", "bias_top", "bias_enb", "VDD", 1, 0.15, "switch of a 4 uA path")
res("RBIAS", "bias_top", "nbias", 0.35, P["rbias_l"], "about 4 uA at tt")
nfet("MNBIAS", "nbias", "nbias", "VSS", P["nb_w"], P["nb_l"], "long diode for mirror accuracy")
nfet("MNBOFF", "nbias", "bias_enb", "VSS", 0.42, 0.15, "minimum, grounds the bias in sleep")

# linear preamplifier
nfet("MNPT", "pa_tail", "nbias", "VSS", P["pt_w"], P["nb_l"], "five times the diode, 20 uA tail")
nlvt("MNPA1", "pa1", "clk_in", "pa_tail", P["pair_w"], P["pair_l"], "low W/L keeps the pair near linear over the clk_in swing")
nlvt("MNPA2", "pa2", "vref", "pa_tail", P["pair_w"], P["pair_l"], "matched to MNPA1, body on the tail in its own p-well")
dev[-1]["pins"]["B"] = "pa_tail"
dev[-2]["pins"]["B"] = "pa_tail"
res("RPA1", "VDD", "pa1", 0.35, P["rl_l"], "50 kohm, 0.5 V drop leaves headroom at ss_cold")
res("RPA2", "VDD", "pa2", 0.35, P["rl_l"], "matched to RPA1")

# two identical comparators with swapped inputs
for k, (pos, neg) in ((1, ("pa2", "pa1")), (2, ("pa1", "pa2"))):
    d, o, t = "s%dd" % k, "o%d" % k, "s%dt" % k
    nfet("MNS%dT" % k, t, "nbias", "VSS", P["st_w"], P["nb_l"], "2.5 times the diode, 10 uA")
    nfet("MNS%dD" % k, d, pos, t, P["s_w"], P["s_l"], "short pair, its input is already amplified")
    nfet("MNS%dO" % k, o, neg, t, P["s_w"], P["s_l"], "matched to the diode side")
    pfet("MPS%dD" % k, d, d, "VDD", P["sp_w"], 0.15, "short mirror, its pole sets the receiver delay")
    pfet("MPS%dO" % k, o, d, "VDD", P["spo_w"], 0.15, "twice the diode for a faster output rise")
    pfet("MPOFF%dD" % k, d, "BIAS_EN", "VDD", 0.42, 0.15, "minimum sleep clamp, one on each side")
    pfet("MPOFF%dO" % k, o, "BIAS_EN", "VDD", 0.42, 0.15, "minimum sleep clamp, one on each side")

# decisions
light = ("minimum, light load on the comparator", "twice the nmos")
inv("X", "o2", "clk_hi", P["inx_n"], P["inx_p"], light)
inv("Y", "o1", "clk_lo", P["inx_n"], P["inx_p"], light)

# phase gates
stack = ("three-high stack, wider than the pmos", "drives both phase inverters")
nand3("GA", "clk_hi", "low_b", "DRIVE_EN", "pha_n", P["nand3_n"], P["nand3_p"], stack)
nand3("GB", "clk_lo", "low_a", "DRIVE_EN", "phb_n", P["nand3_n"], P["nand3_p"], stack)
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
nand2("HA", "low_b", "clk_hi", "hold_a", P["nand2_n"], P["nand2_p"], logic)
nand2("HB", "low_a", "clk_lo", "hold_b", P["nand2_n"], P["nand2_p"], logic)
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
    "res_high_po": dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
    "cap_mim_m3_1": dict(c0=(0, -30), c1=(0, 30)),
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
    if k.startswith("nfet") or k.startswith("pfet"):
        base = "nfet" if k.startswith("nfet") else "pfet"
        attrs = "name=%s W=%s L=%s nf=1 mult=1 %s model=%s spiceprefix=X" % (
            d["name"], fmt(d["W"]), fmt(d["L"]), TEMPL, k)
        xy = PINXY[base]
    elif k == "res_high_po":
        attrs = "name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1" % (d["name"], fmt(d["W"]), fmt(d["L"]))
        xy = PINXY[k]
    else:
        attrs = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X" % (d["name"], fmt(d["W"]), fmt(d["L"]))
        xy = PINXY[k]
    out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}" % (k, x, y, attrs))
    for pin, (dx, dy) in xy.items():
        lab += 1
        flip = 1 if dx >= 0 else 0
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x + dx, y + dy, flip, lab, d["pins"][pin]))
    if d["why"]:
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (d["why"], x + 40, y + 40))

Path(__file__).with_name("edge_driver.sch").write_text("\n".join(out) + "\n")
