# Run from the project's root (`make layout` does both):
#   $PYTHON_EXE layout/dowref_core.py            writes build/gds/dowref_core.gds
#   $PYTHON_EXE layout/dowref_core.py --png F    also writes the PNG of the layout to F
import sys

sys.path.insert(0, "layout")
from prims import Drawing, db, png_arg  # noqa: E402

# sizes, as in analog/dowref_core.spice
NPN_N = 4                                     # npn13G2 a side in each of the 3x3 cells
PAIR = {"w": "18u", "l": "16u", "ng": 2}      # M1 (2 units), M2 (4 units)
MIRROR = {"w": "10u", "l": "8u", "ng": 1}     # one finger of M3, M4, M6, M5, M7 (20u/8u ng=2)
CPG_W, CPG_L = "36u", "36u"                   # C_PG, cap_cmim

d = Drawing("dowref_core")
L = d.L
box, place, pcell, via, label, contacts, mos_shape, mos_unit = (
    d.box, d.place, d.pcell, d.via, d.label, d.contacts, d.mos_shape, d.mos_unit)


# Q1 and Q2: 3x3 cells of n x n kit npn13G2, Q1 the middle cell and Q2 the eight
# around it, so both share one centroid; a ring of dummies; neighbours share substrate rings
npn = d.kit_cell("npn13G2")
NA = 3 * NPN_N + 2
PX, PY = 5.80, 6.21          # one 0.5 um Activ ring between neighbours
AX, AY = 10.0, 8.0           # centre of npn (0, 0)
ax = [AX + i * PX for i in range(NA)]
ay = [AY + j * PY for j in range(NA)]


def band(k):                 # 0, 1, 2: the 3x3 cell row or column of array index k
    return (k - 1) // NPN_N


for i in range(NA):
    for j in range(NA):
        x, y = ax[i], ay[j]
        place(npn, x, y)
        if i in (0, NA - 1) or j in (0, NA - 1):
            # dummy: C, B and E under one Metal1 plate, strapped to the VSS ring
            box("M1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
            box("M1", x - 0.2, y + 1.25, x + 0.2, y + 3.33)
            continue
        box("M1", x + 0.6, y - 1.26, x + 0.925, y + 1.25)     # B to C, beside the emitter
        box("M1", x - 0.35, y + 1.01, x + 0.35, y + 2.3)
        via("Metal1", "Metal3", x, y + 2.0)                   # C/B up to the row's Metal3
        via("Metal2", "Metal4", x, y)                         # E up to the row's Metal4
        if band(i) == 1 and band(j) == 1:
            via("Metal3", "Metal5", x, y + 2.0)               # Q1 up to its Metal5 columns

# contacts and Metal1 on every shared substrate ring line: VSS
rx = [AX - 2.9 + k * PX for k in range(NA + 1)]
ry = [AY - 2.88 + k * PY for k in range(NA + 1)]
for x in rx:
    box("M1", x - 0.15, ry[0] - 0.15, x + 0.15, ry[-1] + 0.15)
    for y1, y2 in zip(ry, ry[1:]):
        contacts(x - 0.08, y1 + 0.45, x + 0.08, y2 - 0.45)
for y in ry:
    box("M1", rx[0] - 0.15, y - 0.15, rx[-1] + 0.15, y + 0.15)
    for x1, x2 in zip(rx, rx[1:]):
        contacts(x1 + 0.45, y - 0.08, x2 - 0.45, y + 0.08)

# rows: C/B on Metal3 (Q1's middle segments cut out), E on Metal4 to the VE bus
xl_ve, xl_vb2, xr_vb2 = rx[0] - 5.0, rx[0] - 2.5, rx[-1] + 2.5
for j in range(1, NA - 1):
    y = ay[j]
    box("M4", xl_ve - 0.5, y - 0.4, ax[NA - 2] + 0.5, y + 0.4)
    cuts = [xl_vb2, xr_vb2]
    if band(j) == 1:
        cuts[1:1] = [ax[NPN_N] + 1.0, ax[NPN_N + 1] - 1.0, ax[2 * NPN_N] + 1.0, ax[2 * NPN_N + 1] - 1.0]
    for x1, x2 in zip(cuts[::2], cuts[1::2]):
        box("M3", x1, y + 1.6, x2, y + 2.4)
box("M4", xl_ve - 0.5, ay[1] - 0.4, xl_ve + 0.5, ay[NA - 2] + 0.4)
box("M3", xl_vb2 - 0.5, ay[1] + 1.6, xl_vb2 + 0.5, ay[NA - 2] + 2.4)
label("M4t", "VE", xl_ve, ay[1])

# M1/M2 pair: one column of units in one-dimensional common centroid
pair = pcell("nmos", **PAIR)
_, ns_, nw, nh = mos_shape(pair)
PAIR_ORDER = ["D", "M2", "M1", "M2", "M2", "M1", "M2", "D"]   # M1 at 2 and 5, M2 at 1, 3, 4, 6
CX, CY = xr_vb2 + 5.0, AY - 2.0
NP = nh + 2.0                                   # unit pitch
s_x, d_x = ns_[::2], ns_[1::2]                  # sources at the ends, drains between
xb_vb1, xb_d1, xb_vb2 = CX + d_x[0] - 8.0, CX + d_x[0] - 4.0, CX + d_x[0] + 6.0
tap_l, tap_r = CX - 2.5, CX + nw + 1.5
col_top = CY + (len(PAIR_ORDER) - 1) * NP + nh + 1.1
ptap_col = pcell("ptap1", w="1u", l="%gu" % round(col_top - CY + 0.5, 3))
place(ptap_col, tap_l, CY - 0.5)
place(ptap_col, tap_r, CY - 0.5)
nt_y = []
for k, unit in enumerate(PAIR_ORDER):
    y0 = CY + k * NP
    yg = mos_unit(pair, CX, y0)
    if unit == "D":
        # dummy: gate, source and drain on the substrate ties (VSS)
        box("M1", tap_l + 0.5, yg - 0.25, tap_r + 0.5, yg + 0.25)
        for sx in ns_:
            box("M1", CX + sx - 0.18, y0 + nh - 0.3, CX + sx + 0.18, yg)
        continue
    ys, yd = y0 + 0.3 * nh, y0 + 0.7 * nh
    nt_y.append(ys)
    for sx in s_x:
        via("Metal1", "Metal2", CX + sx, ys)
    box("M2", CX + s_x[0], ys - 0.3, CX + s_x[-1], ys + 0.3)
    if unit == "M1":
        for dx in d_x:
            via("Metal1", "Metal2", CX + dx, yd)
            box("M2", xb_d1, yd - 0.3, CX + dx, yd + 0.3)
        via("Metal2", "Metal3", xb_d1, yd)
        via("Metal1", "Metal3", xb_vb1, yg)
    else:
        for dx in d_x:                          # diode: drain to the gate bar
            box("M1", CX + dx - 0.18, y0 + nh - 0.3, CX + dx + 0.18, yg)
        via("Metal1", "Metal3", xb_vb2, yg)
# NT on Metal2 down both source edges, joined under the column
yj = CY - 2.5
for sx in (s_x[0], s_x[-1]):
    box("M2", CX + sx - 0.35, yj - 0.4, CX + sx + 0.35, max(nt_y) + 0.3)
box("M2", CX + s_x[0] - 0.35, yj - 0.4, CX + s_x[-1] + 0.35, yj + 0.4)
label("M2t", "NT", CX + nw / 2, yj)

# VSS: substrate tie under the array and the column, joined to the rings in Metal1
ybot = ry[0] - 3.5
ptap_bot = pcell("ptap1", w="%gu" % round(tap_r + 1.0 - (rx[0] - 0.5), 3), l="1u")
place(ptap_bot, rx[0] - 0.5, ybot)
box("M1", rx[0] - 0.15, ybot + 0.5, rx[-1] + 0.15, ry[0])
for x in (tap_l, tap_r):
    box("M1", x + 0.1, ybot + 0.5, x + 0.9, CY)
label("M1t", "VSS", rx[0] + 1.0, ybot + 0.5)

# channel: Metal4 tracks; PG on Metal3 above them
YC = max(ry[-1], col_top) + 2.0
T = {"VB1": YC + 1.0, "VB2": YC + 3.0, "D1": YC + 5.0, "NR": YC + 7.0}
YPG = YC + 9.5
taps = {net: [] for net in T}


def to_track(bot, tp, x, net):
    via(bot, tp, x, T[net])
    taps[net].append(x)


for i in range(NPN_N + 1, 2 * NPN_N + 1):       # Q1's Metal5 columns
    box("M5", ax[i] - 0.4, ay[NPN_N + 1] + 1.6, ax[i] + 0.4, T["VB1"])
    to_track("Metal4", "Metal5", ax[i], "VB1")
box("M3", xr_vb2 - 0.5, ay[1] + 1.6, xr_vb2 + 0.5, T["VB2"])
to_track("Metal3", "Metal4", xr_vb2, "VB2")
for xb, net in ((xb_vb1, "VB1"), (xb_d1, "D1"), (xb_vb2, "VB2")):
    box("M3", xb - 0.4, CY + NP, xb + 0.4, T[net])
    to_track("Metal3", "Metal4", xb, net)

# PMOS mirror: one row of single fingers turned a quarter, a well tie between them,
# dummies at the ends; the two fingers of each device mirrored about the row's centre,
# so every device shares one centroid, M3 beside M4 and M6 (D1 against VB2)
mirror = pcell("pmos", **MIRROR)
_, ps_, pw, ph = mos_shape(mirror)
HALF = [("M7", "NR"), ("M5", "VB1"), ("M4", "VB2"), ("M3", "D1"), ("M6", "VB2")]
ROW = [("D", None)] + HALF + HALF[::-1] + [("D", None)]
PP = ph + 3.6                                   # unit pitch: finger, gate bar, well tie
RX0, RY1 = rx[0] + 3.0, YPG + 2.5 + pw          # left edge of unit 0, top of the actives
ps_src, ps_drn = ps_[::2], ps_[1::2]
ntap_col = pcell("ntap1", w="1u", l="%gu" % round(pw + 3.5, 3))
for k in range(len(ROW) + 1):
    xt = RX0 + k * PP - 2.7
    place(ntap_col, xt, RY1 - pw - 1.0)
    via("Metal1", "Metal2", xt + 0.5, RY1 + 2.0)
xr_end = RX0 + len(ROW) * PP - 1.7
box("NWell", RX0 - 3.0, RY1 - pw - 1.3, xr_end + 0.3, RY1 + 2.8)
box("M2", RX0 - 3.0, RY1 + 1.5, xr_end + 0.3, RY1 + 3.0)                # VDD rail
label("M2t", "VDD", RX0, RY1 + 2.25)
pg_x = []
for k, (dev, net) in enumerate(ROW):
    gx = RX0 + k * PP
    t = db.DTrans(db.DTrans.R270, db.DVector(gx, RY1))    # (x, y) -> (gx + y, RY1 - x)
    mos_unit(mirror, 0, 0, t, below=True)                  # gate bar at gx - 0.7
    box("M2", gx + ph - 1.75, RY1 - ps_src[-1] - 0.35, gx + ph - 1.05, RY1 + 1.5)
    if dev == "D":
        # dummy: gate, source, drain and well on VDD
        box("M2", gx + ph - 1.75, RY1 - ps_[-1] - 0.35, gx + ph - 1.05, RY1 + 1.5)
        for sx in ps_:
            via("Metal1", "Metal2", sx, ph - 1.4, t)
        box("M1", gx - 0.95, RY1 - pw / 2, gx - 0.45, RY1 + 2.25)
        via("Metal1", "Metal2", gx - 0.7, RY1 + 2.25)
        continue
    for sx in ps_src:
        via("Metal1", "Metal2", sx, ph - 1.4, t)
    for dx in ps_drn:
        via("Metal1", "Metal2", dx, 1.4, t)
    pg_x.append(gx - 0.7)
    box("M1", gx - 0.95, YPG, gx - 0.45, RY1 - pw / 2)
    via("Metal1", "Metal3", gx - 0.7, YPG)
    ytop = RY1 - ps_drn[0] + 0.35
    box("M2", gx + 1.05, T[net], gx + 1.75, ytop)         # drain down to its track
    to_track("Metal2", "Metal4", gx + 1.4, net)

# C_PG beside the row: Metal5 bottom on D1, TopMetal1 top on PG
cpg = pcell("cmim", w=CPG_W, l=CPG_L)
mim = cpg.dbbox_per_layer(L["MIM"])
MX, MY = xr_end + 2.0, YPG + 3.0
place(cpg, MX, MY)
box("M5", MX + 1.0, T["D1"], MX + 3.0, MY)
to_track("Metal4", "Metal5", MX + 2.0, "D1")
xpg = MX + mim.width() - 3.0
box("TM1", xpg - 1.0, YPG - 1.0, xpg + 1.0, MY + 2.0)
via("Metal3", "TopMetal1", xpg, YPG)
box("M3", pg_x[0] - 0.4, YPG - 0.4, xpg, YPG + 0.4)
label("M3t", "PG", pg_x[0], YPG)

for net, y in T.items():
    box("M4", min(taps[net]) - 0.5, y - 0.5, max(taps[net]) + 0.5, y + 0.5)
    label("M4t", net, min(taps[net]), y)

d.write(png=png_arg())
