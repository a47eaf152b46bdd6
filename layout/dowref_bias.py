# Run from the project's root (`make layout` does it):
#   $PYTHON_EXE layout/dowref_bias.py            writes build/gds/dowref_bias.gds
#   $PYTHON_EXE layout/dowref_bias.py --png F    also writes the PNG of the layout to F
import sys

sys.path.insert(0, "layout")
from prims import Drawing, png_arg  # noqa: E402

# sizes, as in analog/dowref_bias.spice
MIRROR = {"w": "6u", "l": "24u", "ng": 1}     # one finger: XM9 four, XM10a and XM10b eight
PAIR = {"w": "18u", "l": "16u", "ng": 2}      # XM8a..d, the core's M2 unit
SW = {"w": "0.5u", "l": "0.13u", "ng": 1}     # XSP, XSF, XNBP, XNBF
SW2 = {"w": "1u", "l": "0.13u", "ng": 1}      # XV2P, XV2F
SE = {"w": "10u", "l": "0.13u", "ng": 2}      # XSE

d = Drawing("dowref_bias")
box, place, pcell, via, label, mos_shape, mos_unit = (
    d.box, d.place, d.pcell, d.via, d.label, d.mos_shape, d.mos_unit)

W = 95.0                                      # cell width
YN9 = 67.3                                    # n9 from the mirror to M8, over the top
YT = 68.3                                     # VDD rail
ptap = {}


def tie(x, y1, y2):
    # contacted substrate column, joined to the VSS rail
    key = round(y2 - y1, 3)
    if key not in ptap:
        ptap[key] = pcell("ptap1", w="1u", l="%gu" % key)
    place(ptap[key], x, y1)
    box("M1", x + 0.08, 0.5, x + 0.92, y1 + 1.0)


# VSS: substrate tie along the bottom edge, Metal1 and Metal2 rail
d.rail("VSS", 0, W, "ptap1")

# VDD: a rail along the top edge for the macro's ring; nothing here draws from it
d.rail("VDD", YT, W)

# M9:M10: two columns of 6u/24u fingers, the same order in both, rows from the bottom
# D B A B B A B D: A (XM9) and B (XM10) share the centroid in both directions; dummies at
# the ends. Sources outward on VSS, drains inward, joined row by row on Metal2 and taken to
# the n9 and NT buses (Metal3) over the middle substrate tie
COL = ["D", "B", "A", "B", "B", "A", "B", "D"]
mu = pcell("nmos", **MIRROR)
_, ms, mw, mh = mos_shape(mu)
XC = (3.0, 31.0)
Y0, NP = 3.0, 8.0
BUS = {"n9": 28.5, "NT": 29.5}
bus_y = {"n9": [], "NT": []}
ygs = []
for k, dev in enumerate(COL):
    y0 = Y0 + k * NP
    for c, xc in enumerate(XC):
        yg = mos_unit(mu, xc, y0)
        xd = xc + (ms[-1] if c == 0 else ms[0])
        if dev == "D":
            # dummy: gate, source and drain on VSS
            box("M1", xc + ms[0] - 0.18, yg - 0.25, xc + ms[-1] + 0.18, yg + 0.25)
            box("M1", xd - 0.18, y0 + mh - 0.3, xd + 0.18, yg)
        else:
            via("Metal1", "Metal2", xd, y0 + 3.0, cols=1, rows=2)
    ygs.append(yg)
    if dev != "D":
        net = "n9" if dev == "A" else "NT"
        box("M2", XC[0] + ms[-1], y0 + 2.81, XC[1] + ms[0], y0 + 3.19)
        via("Metal2", "Metal3", BUS[net], y0 + 3.0, cols=1, rows=1)
        bus_y[net].append(y0 + 3.0)
for x in (XC[0] + ms[0], XC[1] + ms[-1]):                # VSS
    box("M1", x - 0.18, 0.5, x + 0.18, ygs[-1] + 0.25)
for xc in XC:                                             # NB: the active rows' gate bars
    box("M1", xc + mw / 2 - 0.25, ygs[1] - 0.25, xc + mw / 2 + 0.25, ygs[6] + 0.25)
    via("Metal1", "Metal2", xc + mw / 2, ygs[1], cols=1, rows=1)
box("M3", BUS["n9"] - 0.18, min(bus_y["n9"]) - 0.2, BUS["n9"] + 0.18, YN9 + 0.2)
via("Metal2", "Metal3", BUS["n9"], YN9, cols=1, rows=1)
box("M3", BUS["NT"] - 0.18, 0, BUS["NT"] + 0.18, max(bus_y["NT"]) + 0.2)
label("M3t", "NT", BUS["NT"], 0.5)
top = Y0 + 7 * NP + mh + 1.5
for x in (0.5, 28.5, 56.5):
    tie(x, 1.0, top)

# M8: four units of the core's M2 in a column; sources (outer strips) on n9, drains
# (middle strip) to the NR bus, gate bars joined over the second finger down to VB2
XM, YM, MP = 59.0, 23.0, 11.0
XNR = XM + 34.8
pu = pcell("nmos", **PAIR)
pg, ps, pw, ph = mos_shape(pu)
for k in range(4):
    y0 = YM + k * MP
    yg8 = mos_unit(pu, XM, y0)
    yd = y0 + 0.7 * ph
    via("Metal1", "Metal2", XM + ps[1], yd, cols=1, rows=2)
    box("M2", XM + ps[1], yd - 0.19, XNR, yd + 0.19)
    via("Metal2", "Metal3", XNR, yd, cols=1, rows=1)
for x in (ps[0], ps[-1]):
    box("M1", XM + x - 0.18, YM, XM + x + 0.18, YN9 + 0.25)
    via("Metal1", "Metal2", XM + x, YN9, cols=1, rows=1)
box("M2", BUS["n9"], YN9 - 0.19, XM + ps[-1] + 0.2, YN9 + 0.19)
tie(XM + 34.3, 1.0, top)

# switches in a row under M8: sources on VSS fall to the rail, other terminals and the
# gate pads rise to Metal2 tracks; ports run to the right edge
TS = {net: 9.0 + 0.8 * k for k, net in enumerate(["PD", "FS", "PDB", "FSB", "nb1", "VE", "VB2", "NR"])}
TS["NB"] = ygs[1]                                 # the mirror's gate link
taps = {net: [] for net in TS}
YS = 2.5


def up(x, y, net):
    box("M1", x - 0.14, y, x + 0.14, TS[net] + 0.15)
    via("Metal1", "Metal2", x, TS[net], cols=1, rows=1)
    taps[net].append(x)


SWITCHES = [(SE, 60.0, ["VSS", "VE", "VSS"], "PDB"),        # XSE
            (SW, 62.5, ["nb1", "NR"], "PDB"),               # XSP
            (SW, 64.5, ["nb1", "NB"], "FSB"),               # XSF
            (SW, 66.5, ["VSS", "NB"], "PD"),                # XNBP
            (SW, 68.5, ["VSS", "NB"], "FS"),                # XNBF
            (SW2, 70.5, ["VSS", "VB2"], "PD"),              # XV2P
            (SW2, 72.5, ["VSS", "VB2"], "FS")]              # XV2F
cells = {}
for p, x, nets, gate in SWITCHES:
    key = tuple(sorted(p.items()))
    if key not in cells:
        cells[key] = pcell("nmos", **p)
    c = cells[key]
    gates, ss, sw, sh = mos_shape(c)
    place(c, x, YS)
    for sx, net in zip(ss, nets):
        if net == "VSS":
            box("M1", x + sx - 0.14, 0.5, x + sx + 0.14, YS + sh)
        else:
            up(x + sx, YS, net)
    yp, xp = YS + sh + 0.5, x + sw + 0.45             # gate pad beyond the last strip
    for a, b in gates:
        box("GatPoly", x + a, YS + sh, x + b, yp + 0.15)
    box("GatPoly", x + gates[0][0], yp - 0.15, xp + 0.15, yp + 0.15)
    via("GatPoly", "Metal1", xp, yp, cols=1, rows=1)
    up(xp, yp, gate)

# VB2 from the M8 gate bars; NR from the M8 drains, up to the top edge
xg = XM + (pg[1][0] + pg[1][1]) / 2
box("M1", xg - 0.25, TS["VB2"] - 0.2, xg + 0.25, yg8 + 0.25)
via("Metal1", "Metal2", xg, TS["VB2"], cols=1, rows=1)
taps["VB2"].append(xg)
box("M3", XNR - 0.18, TS["NR"] - 0.2, XNR + 0.18, YT + 1.0)
via("Metal2", "Metal3", XNR, TS["NR"], cols=1, rows=1)
taps["NR"].append(XNR)
label("M3t", "NR", XNR, YT + 0.5)

PORTS = ["PD", "FS", "PDB", "FSB", "VE", "VB2"]
taps["NB"].append(XC[0] + mw / 2)
for net, y in TS.items():
    x1, x2 = min(taps[net]) - 0.3, (W if net in PORTS else max(taps[net]) + 0.3)
    box("M2", x1, y - 0.18, x2, y + 0.18)
    if net in PORTS:
        label("M2t", net, W - 0.3, y)

d.write(png=png_arg())
