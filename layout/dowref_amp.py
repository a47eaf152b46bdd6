# Run from the project's root (`make layout` does it):
#   $PYTHON_EXE layout/dowref_amp.py            writes build/gds/dowref_amp.gds
#   $PYTHON_EXE layout/dowref_amp.py --png F    also writes the PNG of the layout to F
import sys

sys.path.insert(0, "layout")
from prims import Drawing, db, png_arg  # noqa: E402

# sizes, as in analog/dowref_amp.spice
NUNIT = {"w": "4u", "l": "2u", "ng": 1}      # half of XMA, XMB, XTD, XMT (8u/2u)
LOAD = {"w": "1u", "l": "8u", "ng": 1}       # half of XLA, XLB (2u/8u)
TF = {"w": "2.5u", "l": "16u", "ng": 1}      # XTF
TS = {"w": "2u", "l": "0.13u", "ng": 1}      # XTS
PU = {"w": "1u", "l": "0.13u", "ng": 1}      # XPUP, XPUF

d = Drawing("dowref_amp")
box, place, pcell, via, label, mos_shape, mos_unit = (
    d.box, d.place, d.pcell, d.via, d.label, d.mos_shape, d.mos_unit)

W = 39.0                                     # cell width
YN = 3.0                                     # bottom of the NMOS actives
RY1 = 24.3                                   # top of the PMOS actives
# channel between the rows: Metal2 tracks, NMOS terminals rise to them on Metal1,
# PMOS terminals come down on Metal3
T = {net: 9.0 + 0.75 * k for k, net in enumerate(["ct", "tb", "na", "VB2", "D1", "PDB", "FSB", "PG"])}
T["cs"] = 2.0                                # under the NMOS row
taps = {net: [] for net in T}


def nmos_to(x, y, net):
    via("Metal1", "Metal2", x, T[net], cols=1, rows=1)
    box("M1", x - 0.14, min(y, T[net]) - 0.15, x + 0.14, max(y, T[net]) + 0.15)
    taps[net].append(x)


def pmos_to(x, y, net):
    via("Metal1", "Metal3", x, y, cols=1, rows=1)
    box("M2", x - 0.19, y - 0.21, x + 0.19, y + 0.21)          # M2.d: area
    box("M3", x - 0.15, T[net] - 0.1, x + 0.15, y + 0.1)
    via("Metal2", "Metal3", x, T[net], cols=1, rows=1)
    taps[net].append(x)


def poly_pad(x, y, xg, yg):
    # a 0.13 um gate finger taken out to a contact pad at (x, y)
    box("GatPoly", xg, min(y, yg), xg + 0.13, max(y, yg))
    box("GatPoly", min(x, xg), y - 0.15, max(x, xg + 0.13), y + 0.15)


# VSS: substrate tie along the bottom edge, Metal1 and Metal2 rail
d.rail("VSS", 0, W, "ptap1")

# NMOS row: pair and tail halves, mirrored about each group's centre, dummies at the ends
# and between the groups; drains and gates rise to the channel, sources fall to cs or VSS
NDEV = {"A": ("na", "D1", "cs"), "B": ("PG", "VB2", "cs"),     # XMA, XMB
        "T": ("tb", "tb", "VSS"), "M": ("ct", "tb", "VSS")}    # XTD (diode), XMT
NROW = ["D", "A", "B", "B", "A", "D", "T", "M", "M", "T", "D"]
nu = pcell("nmos", **NUNIT)
_, ns_, nw, nh = mos_shape(nu)
PX = 3.3
for k, dev in enumerate(NROW):
    x0 = 1.0 + k * PX
    yg = mos_unit(nu, x0, YN)
    sl, sr = x0 + ns_[0], x0 + ns_[-1]
    if dev == "D":
        # dummy: gate, source and drain on VSS
        box("M1", sl - 0.18, yg - 0.25, sr + 0.18, yg + 0.25)
        for sx in (sl, sr):
            box("M1", sx - 0.18, 0.5, sx + 0.18, yg)
        continue
    drn, gate, src = NDEV[dev]
    # left half: drain on the right strip; right half mirrored
    right_half = NROW[:k].count(dev) >= 1
    xd, xs = (sl, sr) if right_half else (sr, sl)
    box("M1", xd - 0.18, YN + nh - 0.3, xd + 0.18, yg)
    nmos_to(xd, yg, drn)
    if dev == "T":
        box("M1", min(xd, x0 + 1.0), yg - 0.25, max(xd, x0 + 1.7), yg + 0.25)
    else:
        nmos_to(x0 + nw / 2, yg, gate)
    if src == "VSS":
        box("M1", xs - 0.18, 0.5, xs + 0.18, YN + 0.3)
    else:
        nmos_to(xs, YN + 0.3, src)

# XTS: tail cut, beside the row; gate pad above its active
ts = pcell("nmos", **TS)
_, tss, _, th = mos_shape(ts)
XTS = 1.0 + len(NROW) * PX + 0.3
place(ts, XTS, YN)
box("M1", XTS + tss[-1] - 0.14, T["cs"], XTS + tss[-1] + 0.14, YN + th)
nmos_to(XTS + tss[-1], YN + 0.3, "cs")
box("M1", XTS + tss[0] - 0.14, YN, XTS + tss[0] + 0.14, YN + th)
nmos_to(XTS + tss[0], YN + th - 0.3, "ct")
poly_pad(XTS + 0.75, YN + th + 0.6, XTS + 0.34, YN + th)
via("GatPoly", "Metal1", XTS + 0.75, YN + th + 0.6, cols=1, rows=1)
nmos_to(XTS + 0.75, YN + th + 0.6, "PDB")

# VDD: well tie along the top edge, Metal1 and Metal2 rail; one n-well over the PMOS
YT = RY1 + 0.8
d.rail("VDD", YT, W, "ntap1")
box("NWell", 0, 15.0, W, YT + 1.3)

# load: single 1u/8u fingers turned a quarter (sources up), the halves of XLA and XLB
# interdigitated, dummies at the ends
lu = pcell("pmos", **LOAD)
ls_ = mos_shape(lu)[1]
LROW = ["D", "LA", "LB", "LB", "LA", "D"]
for k, dev in enumerate(LROW):
    gx = 2.0 + k * 2.4
    t = db.DTrans(db.DTrans.R270, db.DVector(gx, RY1))      # (x, y) -> (gx + y, RY1 - x)
    mos_unit(lu, 0, 0, t, below=True)                        # gate bar at gx - 0.7
    box("M1", gx + 0.2, RY1 - 0.2, gx + 0.8, YT + 0.5)       # source to VDD
    ydr = RY1 - ls_[-1]
    if dev == "D":
        box("M1", gx - 0.95, RY1 - 8.3, gx - 0.45, YT + 0.5)
        box("M1", gx - 0.95, ydr - 0.18, gx + 1.0, ydr + 0.18)
        box("M1", gx - 0.95, ydr - 0.18, gx - 0.45, RY1 - 8.0)
        continue
    pmos_to(gx - 0.7, RY1 - 7.9, "na")
    pmos_to(gx + 0.5, ydr, "na" if dev == "LA" else "PG")

# XTF: tail bias, gate bar under it
tf = pcell("pmos", **TF)
_, tfs, tfw, _ = mos_shape(tf)
XTF, YTF = 16.0, RY1 - 2.5
mos_unit(tf, XTF, YTF, below=True)
box("M1", XTF + tfs[0] - 0.18, YTF + 0.3, XTF + tfs[0] + 0.18, YT + 0.5)
box("M1", XTF + tfs[-1] - 0.18, YTF - 1.7, XTF + tfs[-1] + 0.18, YTF + 0.3)
pmos_to(XTF + tfs[-1], YTF - 1.5, "tb")
pmos_to(XTF + tfw / 2, YTF - 0.7, "PG")

# XPUP, XPUF: PG to VDD; gate pads beside their drains
pu = pcell("pmos", **PU)
_, pus, _, ph_ = mos_shape(pu)
YPU = RY1 - 1.0
for x, gate in ((34.0, "PDB"),                # XPUP
                (36.0, "FSB")):               # XPUF
    place(pu, x, YPU)
    box("M1", x + pus[0] - 0.14, YPU + 0.3, x + pus[0] + 0.14, YT + 0.5)
    box("M1", x + pus[-1] - 0.14, YPU - 1.4, x + pus[-1] + 0.14, YPU + ph_)
    pmos_to(x + pus[-1], YPU - 1.2, "PG")
    poly_pad(x - 0.1, YPU - 0.55, x + 0.34, YPU)
    via("GatPoly", "Metal1", x - 0.1, YPU - 0.55, cols=1, rows=1)
    box("M1", x - 0.27, YPU - 0.72, x + 0.07, YPU - 0.38)      # M1.d: area
    pmos_to(x - 0.1, YPU - 0.55, gate)

# the tracks; ports run the full width, labelled at the left edge
PORTS = ["D1", "VB2", "PG", "PDB", "FSB"]
for net, y in T.items():
    x1, x2 = (0, W) if net in PORTS else (min(taps[net]) - 0.3, max(taps[net]) + 0.3)
    box("M2", x1, y - 0.18, x2, y + 0.18)
    if net in PORTS:
        label("M2t", net, 0.3, y)

d.write(png=png_arg())
