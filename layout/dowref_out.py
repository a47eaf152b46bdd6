# Run from the project's root (`make layout` does both):
#   $PYTHON_EXE layout/dowref_out.py            writes build/gds/dowref_out.gds
#   $PYTHON_EXE layout/dowref_out.py --png F    also writes the PNG of the layout to F
import sys

sys.path.insert(0, "layout")
from prims import Drawing, db, png_arg  # noqa: E402

d = Drawing("dowref_out")
L = d.L
for name, ld in (("V1", (19, 0)), ("V2", (29, 0)), ("V3", (49, 0)), ("V4", (66, 0))):
    L[name] = d.ly.layer(*ld)
box, place, pcell, label, contacts, mos_shape = d.box, d.place, d.pcell, d.label, d.contacts, d.mos_shape


def m(kind, w, l, ng, dr, g, s):
    # one device as drawn: strips alternate source and drain, one gate net a finger
    return dict(kind=kind, w=w, l=l, ng=ng, strips=[dr if i % 2 else s for i in range(ng + 1)], gates=[g] * ng)


# the copies XMCO (O) and XMCT (T) and the PO diode XPO (P): units of two 10u/4u fingers
# about a drain, each row mirrored about its centre and the middle rows with O and T
# swapped, so all three share one centroid; a dummy finger at each end of every row
ROW_A = "OTOPTOTPTOTPOTO"
COPY_NETS = {"O": ("XO", "PF"), "T": ("XT", "PF"), "P": ("po", "po")}
FINGER = {"O": 10, "T": 10, "P": 10}            # um, one finger of each


def copies(pattern):
    dummy = dict(m("pmosHV", 10, 4, 1, "VDD", "VDD", "VDD"), gap=0.3)
    return [dummy] + [dict(m("pmosHV", 2 * FINGER[u], 4, 2, COPY_NETS[u][0], COPY_NETS[u][1], "VDD"), gap=0.3)
                      for u in pattern] + [dummy]


ROW_B = ROW_A.translate(str.maketrans("OT", "TO"))
# XC1 (p1), XC2a and XC2b (PF): one 10u/10u finger each, source and drain on AVDD
XC = dict(kind="pmosHV", w=30, l=10, ng=3, strips=["VDD"] * 4, gates=["p1", "PF", "PF"])

N, P, NH, PH = "nmos", "pmos", "nmosHV", "pmosHV"
# rows from the bottom, each of segments (well, tap net, devices): NWell segments on the
# left, whose taps reach the AVDD spine, substrate ones on the right toward the VSS spine.
# XND and XNC drawn as two 12u/96u fingers each, one a row
ROWS = [
    [("N", "VSS", [m(N, 12, 96, 1, "nd", "nd", "VSS"),                      # XND
                   m(N, 12, 48, 1, "pp", "nng", "VSS")])],                   # XNP
    [("N", "VSS", [m(N, 12, 96, 1, "pk", "nd", "VSS"),                      # XNC
                   m(N, 2, 8, 1, "NG", "NG", "VSS"),                         # XMNB
                   m(N, 2, 8, 1, "VB", "NG", "VSS"),                         # XMNS
                   m(N, 2, 8, 1, "VBT", "NG", "VSS"),                        # XMNT
                   m(N, 1, 0.5, 1, "KT", "TENB", "kd"),                      # XMDN
                   m(N, 3, 1, 1, "kd", "kd", "ke"),                          # XMDD
                   m(N, 1, 1, 1, "ke", "PDB", "VSS")])],                     # XMDE
    [("N", "VSS", [m(N, 12, 96, 1, "pk", "nd", "VSS"),                      # XNC
                   m(N, 0.3, 0.13, 1, "tm", "PD", "VSS"),                    # XTRP
                   m(N, 0.3, 0.13, 1, "tm", "FS", "VSS"),                    # XTRF
                   m(N, 0.3, 0.13, 1, "tm", "KS", "VSS"),                    # XTRK
                   m(N, 0.3, 0.13, 1, "tm", "rd", "VSS"),                    # XTRD
                   m(N, 0.3, 0.13, 1, "tm2", "PD", "VSS"),                   # XTRP2
                   m(N, 0.3, 0.13, 1, "tm2", "FS", "VSS"),                   # XTRF2
                   m(N, 0.3, 0.13, 1, "tm2", "KS", "VSS"),                   # XTRK2
                   m(N, 0.3, 0.13, 1, "tm2", "rd", "VSS"),                   # XTRD2
                   m(N, 0.5, 0.13, 1, "ya", "tm2", "VSS"),                   # XIAN
                   m(N, 0.15, 2, 1, "yd", "tm", "VSS"),                      # XICN
                   m(N, 0.3, 0.13, 1, "nng", "bye", "VSS"),                  # XNGD
                   m(N, 0.5, 0.13, 1, "nng", "bya", "nd"),                   # XS2
                   m(N, 0.3, 0.13, 1, "ppd", "bye", "VSS"),                  # XPPD
                   m(N, 1, 0.13, 1, "ppd", "PDB", "pp"),                     # XNPD
                   m(N, 2, 0.13, 1, "po", "PDB", "pk")])],                   # XNPS
    [("N", "VSS", [m(N, 12, 96, 1, "nd", "nd", "VSS")])],                    # XND
    # the filter's sections and their bypass on both sides of one segment gap, so that p1
    # and PF stay short and over the AVDD well
    [("P", "VDD", [m(P, 0.5, 0.13, 1, "ppg", "byab", "po"),                 # XS1P
                   m(P, 0.5, 0.13, 1, "ppg", "bya", "VDD"),                  # XPGU
                   m(P, 1, 0.13, 1, "ppd", "byab", "po"),                    # XB3P
                   m(P, 0.5, 0.5, 1, "po", "PDB", "VDD"),                    # XPOU
                   m(P, 0.5, 0.5, 1, "po", "FSB", "VDD"),                    # XPOF
                   m(P, 0.5, 0.5, 1, "VCP", "PDB", "VDD"),                   # XMPU
                   m(P, 0.5, 0.5, 1, "VBG", "PDB", "VDD"),                   # XMPT
                   m(P, 0.5, 0.13, 1, "vq", "byg", "VCP"),                   # XB4P
                   m(P, 0.5, 0.13, 1, "vr", "byg", "VBG"),                   # XB5P
                   m(P, 0.5, 1, 1, "vq", "PD", "VB"),                        # XMSP
                   m(P, 0.5, 1, 1, "vr", "PD", "VBT"),                       # XMSQ
                   m(P, 1, 0.13, 1, "yd", "tm", "VDD"),                      # XICP
                   m(P, 0.15, 2, 1, "ya", "tm2", "VDD"),                     # XIAP
                   m(PH, 0.6, 0.45, 1, "byab", "ya", "VDD"),                 # XIBP
                   m(PH, 0.6, 0.45, 1, "bya", "byab", "VDD"),                # XIEP
                   m(PH, 0.6, 0.45, 1, "bye", "bya", "VDD"),                 # XIGP
                   m(PH, 0.6, 0.45, 1, "byg", "yd", "VDD"),                  # XIDP
                   m(PH, 0.6, 0.45, 1, "byd", "byg", "VDD"),                 # XIFP
                   m(P, 0.5, 0.13, 1, "PF", "byd", "PF"),                    # XD2P
                   m(P, 1, 0.13, 1, "p1", "byg", "PF"),                      # XB2P
                   m(P, 0.15, 0.5, 1, "p1", "VSS", "PF"),                    # XR2P
                   m(P, 1, 0.13, 1, "po", "byg", "p1"),                      # XB1P
                   m(P, 0.15, 2, 1, "po", "VSS", "p1")]),                    # XR1P
     ("N", "VSS", [m(N, 0.15, 2, 1, "po", "VDD", "p1"),                     # XR1
                   m(N, 1, 0.13, 1, "po", "byd", "p1"),                      # XB1N
                   m(N, 0.15, 0.5, 1, "p1", "VDD", "PF"),                    # XR2
                   m(N, 1, 0.13, 1, "p1", "byd", "PF"),                      # XB2N
                   m(N, 0.5, 0.13, 1, "PF", "byg", "PF"),                    # XD2N
                   m(N, 0.5, 0.13, 1, "ppg", "bya", "po"),                   # XS1N
                   m(N, 1, 0.13, 1, "ppd", "bya", "po"),                     # XB3N
                   m(N, 0.5, 0.13, 1, "vq", "byd", "VCP"),                   # XB4N
                   m(N, 0.5, 0.13, 1, "vr", "byd", "VBG"),                   # XB5N
                   m(N, 0.15, 8, 1, "vq", "VDD", "VCP"),                     # XRV
                   m(N, 0.15, 8, 1, "vr", "VDD", "VBG"),                     # XRT
                   m(NH, 0.3, 0.45, 1, "byab", "ya", "VSS"),                 # XIBN
                   m(NH, 0.3, 0.45, 1, "bya", "byab", "VSS"),                # XIEN
                   m(NH, 0.3, 0.45, 1, "bye", "bya", "VSS"),                 # XIGN
                   m(NH, 0.3, 0.45, 1, "byg", "yd", "VSS"),                  # XIDN
                   m(NH, 0.3, 0.45, 1, "byd", "byg", "VSS"),                 # XIFN
                   m(NH, 0.3, 4, 1, "rd", "VDD", "VSS")])],                  # XDL
    [("P", "VDD", [m(P, 10, 8, 1, "nd", "PG", "VDD"),                       # XMH
                   m(P, 20, 8, 2, "YB", "PG", "VDD"),                        # XMBT
                   m(P, 1.8, 4, 1, "VB", "VB", "YB"),                        # XMBR
                   m(P, 2.5, 8, 1, "NG", "PG", "VDD"),                       # XMBF
                   m(P, 1.8, 4, 1, "VBT", "VBT", "YT"),                      # XMBS
                   m(P, 20, 8, 2, "YT", "PG", "VDD"),                        # XMBU
                   m(P, 0.5, 16, 1, "tm", "PG", "VDD"),                      # XTI
                   m(P, 0.5, 16, 1, "tm2", "PG", "VDD"),                     # XTI2
                   m(P, 24, 0.35, 3, "IOUT", "VCP", "XO"),                   # XMKO
                   m(P, 24, 0.35, 3, "KT", "VBG", "XT"),                     # XMKT
                   m(P, 60, 0.13, 6, "ATEST", "TENB", "KT")]),               # XMSW: ATEST inner
     # the dip sensor's pair in a well of its own, on hd
     ("P", "hd", [m(P, 0.3, 1, 1, "hd", "hd", "VDD"),                        # XDH
                  m(P, 0.3, 2, 1, "rd", "VDD", "hd")])],                     # XDS
    [("P", "VDD", [m(PH, 240, 4, 24, "ppd", "ppg", "VDD"), XC])],           # XPP; XC1, XC2a, XC2b
    [("P", "VDD", copies(ROW_A))],
    [("P", "VDD", copies(ROW_B))],
    [("P", "VDD", copies(ROW_B))],
    [("P", "VDD", copies(ROW_A))],
]
PORTS = ["PG", "IOUT", "ATEST", "TEN", "TENB", "PD", "PDB", "FS", "FSB", "KS"]

X0, RAIL_H, TAP_GAP, GAP, SEG_GAP, PITCH = 3.0, 1.5, 0.95, 1.0, 4.5, 0.5
wires = []           # (layer, x1, y1, x2, y2, net): the routing, for the net check at the end
tracks = {}          # net: [(y, xmin, xmax)]
_cells = {}


def wire(layer, x1, y1, x2, y2, net):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    box(layer, x1, y1, x2, y2)
    wires.append((layer, x1, y1, x2, y2, net))


def cut(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def mos(dev):
    key = (dev["kind"], dev["w"], dev["l"], dev["ng"])
    if key not in _cells:
        c = pcell(dev["kind"], w="%gu" % dev["w"], l="%gu" % dev["l"], ng=dev["ng"])
        _cells[key] = (c, mos_shape(c))
    return _cells[key]


def footprint(dev):
    # active width, and the side gate pad of a short gate beyond the last strip
    _, (gates, strips, wa, h) = mos(dev)
    return max(wa, strips[-1] + 0.8) if dev["l"] < 1 else wa


def draw_row(y, segs):
    ya = y + 1.0 + TAP_GAP
    stubs = []                                   # (x, y from, net)
    x = X0
    hmax = 0.0
    spans, segments = [], []
    for well, tap, devs in segs:
        x1 = x
        hv_run = []
        for k, dev in enumerate(devs):
            cell, (gates, strips, wa, h) = mos(dev)
            hv = dev["kind"].endswith("HV")
            if k and hv != devs[k - 1]["kind"].endswith("HV"):
                x += 1.5                         # thin and thick oxide apart
            place(cell, x, ya)
            hmax = max(hmax, h)
            yb = ya + h + 0.35                   # gate bar
            yv = ya + (h - 0.25 if h >= 0.6 else h / 2)
            for sx, net in zip(strips, dev["strips"]):
                sx += x
                box("M1", sx - 0.145, ya - max(0.0, 0.35 - h), sx + 0.145, ya + h)
                if net == tap:
                    box("M1", sx - 0.145, y + 0.5, sx + 0.145, ya)
                if net != tap or tap not in ("VDD", "VSS"):
                    cut("V1", sx, yv)
                    stubs.append((sx, yv, net))
            gi = 0
            while gi < dev["ng"]:
                gj = gi
                while gj + 1 < dev["ng"] and dev["gates"][gj + 1] == dev["gates"][gi]:
                    gj += 1
                gl, gr = x + gates[gi][0], x + gates[gj][1]
                for a, b in gates[gi:gj + 1]:
                    box("GatPoly", x + a, ya + h, x + b, yb + 0.4)
                if dev["l"] < 1:
                    assert gi == 0 and gj == dev["ng"] - 1
                    xg = x + strips[-1] + 0.6
                    box("GatPoly", gl, yb, xg + 0.2, yb + 0.4)
                    box("Cont", xg - 0.08, yb + 0.12, xg + 0.08, yb + 0.28)
                    box("M1", xg - 0.16, yb + 0.04, xg + 0.16, yb + 0.36)
                else:
                    box("GatPoly", gl, yb, gr, yb + 0.4)
                    contacts(gl + 0.15, yb + 0.12, gr - 0.15, yb + 0.28)
                    box("M1", gl + 0.05, yb + 0.05, gr - 0.05, yb + 0.35)
                    a, b = gates[(gi + gj) // 2]
                    xg = x + (a + b) / 2
                cut("V1", xg, yb + 0.2)
                stubs.append((xg, yb + 0.2, dev["gates"][gi]))
                gi = gj + 1
            if hv:
                hv_run.append((x, x + footprint(dev), h))
            x += footprint(dev) + dev.get("gap", GAP)
        x2 = x - dev.get("gap", GAP)
        if hv_run:
            box("ThickGateOx", hv_run[0][0] - 0.62, ya - 0.62, hv_run[-1][1] + 0.62,
                ya + max(h for _, _, h in hv_run) + 0.62)
        # tap rail under the segment, its Metal1 joined to the strips on the tap net
        tcell = pcell("ntap1" if well == "P" else "ptap1", w="%gu" % round(x2 - x1 + 1.0, 3), l="1u")
        place(tcell, x1 - 0.5, y)
        box("M1", x1 - 0.5, y + 0.2, x2 + 0.5, y + 0.8)
        spans.append((tap, x1 - 0.5, x2 + 0.5, y + 0.5))
        segments.append((well, tap, x1 - 1.0, x2 + 1.0))
        x = x2 + SEG_GAP
    # the channel: one Metal3 track a net, in the order the nets come
    order = []
    for _, _, net in stubs:
        if net not in order:
            order.append(net)
    # PF, p1 and XO first, each with an AVDD track above it as a shield: XO beside XT took
    # 72 fF, and KT's swing at each load of route kicked IOUT 1.6 % (doc/failures.md, F53)
    shielded = [net for net in ("PF", "p1", "XO") if net in order]
    if shielded:
        order = [n for net in shielded for n in (net, "VDD")] + [n for n in order if n not in shielded + ["VDD"]]
    y_ch = ya + hmax + 0.75 + 0.45
    ty = {net: y_ch + order.index(net) * PITCH for net in order}
    for sx, sy, net in stubs:
        wire("M2", sx - 0.13, sy - 0.145, sx + 0.13, ty[net] + 0.145, net)
        cut("V2", sx, ty[net])
    for k, net in enumerate(order):
        xs = [sx for sx, _, n in stubs if n == net] or [sx for sx, _, n in stubs if n == order[k - 1]]
        tracks.setdefault(net, []).append([y_ch + k * PITCH, min(xs), max(xs)])
    return dict(y=y, y_well=ya + hmax + 0.9, y_ch=y_ch, y_end=y_ch + len(order) * PITCH, spans=spans,
                segments=segments, x_end=x - SEG_GAP)


y = RAIL_H + 0.8
rows = []
for segs in ROWS:
    rows.append(draw_row(y, segs))
    y = rows[-1]["y_end"] + 0.3
rails = [s for r in rows for s in r["spans"]]
width = max(r["x_end"] for r in rows)

# NWell: each PMOS segment's, and under the channels below AVDD wells, so that the tracks
# there (PF's, p1's) face AVDD rather than the substrate; hd's well alone, 2.5 um clear
for r, up in zip(rows, rows[1:] + [None]):
    wells = [(x1, x2) for w, tap, x1, x2 in up["segments"] if tap == "VDD"] if up else []
    top = up["y"] - 0.4 if up else r["y_end"] + 0.3 + RAIL_H
    for well, tap, x1, x2 in r["segments"]:
        if well == "P":
            box("NWell", x1, r["y"] - 0.5, x2, r["y_well"])
        if tap == "hd":
            continue
        for u1, u2 in wells if up else [(x1, x2)]:
            if min(x2, u2) > max(x1, u1):
                box("NWell", max(x1, u1), r["y_ch"] - 0.45 if well == "N" else r["y_well"] - 0.1,
                    min(x2, u2), top)
y_top = y                                       # the AVDD rail's lower edge
X_L, X_R = 0.0, width + 2.5                     # the Metal3 spines: AVDD left, VSS right
W, H = X_R + 1.0, y_top + RAIL_H


def stack(x, y, lo, hi):
    # vias from Metal lo to Metal hi, with pads on the metals between
    for k in range(lo, hi):
        cut("V%d" % k, x, y)
        if k > lo:
            box("M%d" % k, x - 0.13, y - 0.3, x + 0.13, y + 0.3)


# rails and spines
for net, y1 in (("VSS", 0.0), ("VDD", y_top)):
    box("M1", 0, y1, W, y1 + RAIL_H)
    wire("M2", 0, y1, W, y1 + RAIL_H, net)
    for k in range(int(W // 2)):
        cut("V1", 1.0 + 2 * k, y1 + RAIL_H / 2)
wire("M3", X_L, 0, X_L + 1.0, H, "VDD")
wire("M3", X_R, 0, X_R + 1.0, H, "VSS")
for k in range(3):
    cut("V2", X_L + 0.5, y_top + 0.3 + 0.45 * k)
    cut("V2", X_R + 0.5, 0.3 + 0.45 * k)
for tap, x1, x2, yc in rails:
    if tap == "VDD":
        box("M1", X_L + 0.2, yc - 0.3, x1, yc + 0.3)
        stack(X_L + 0.5, yc, 1, 3)
    elif tap == "VSS":
        box("M1", x2, yc - 0.3, X_R + 0.8, yc + 0.3)
        stack(X_R + 0.5, yc, 1, 3)
for t in tracks.get("VDD", []):
    t[1] = X_L + 0.3
for t in tracks.get("VSS", []):
    t[2] = X_R + 0.7

# MIM capacitors: each top plate leaves on a TopMetal1 strip to a via stack down to its
# net's Metal4 column (x below); the bottom plates lie on one Metal5 plate a supply, 8 um
# beyond the top plates: AVDD under XM2, XCV and XCVT, whose top plates PF, VCP and VBG
# must see AVDD only, VSS under XCT, XCT2, XCH, XCYA and XCYB
MIM_TABS = dict(PF=84.0, VCP=105.0, VBG=108.0, tm=50.0, tm2=95.0, hd=120.0, ya=136.0, bya=144.0)
tabs = []                                        # (net, x, y)


def area(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(d.ly.dbu))


def mim(w, l, x, y, top, tx, below=True):
    place(pcell("cmim", w="%gu" % w, l="%gu" % l), x, y)
    if tx is not None:
        sg, ye = (-1, y) if below else (1, y + l)
        box("TM1", tx - 1.0, ye - sg * 2.0, tx + 1.0, ye + sg * 4.6)
        d.via("Metal4", "TopMetal1", tx, ye + sg * 3.8, cols=1, rows=1)
        tabs.append((top, tx, ye + sg * 3.8))
    return (x - 8.0, y - 8.0, x + w + 8.0, y + l + 8.0)


def plate(boxes, x_spine):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region += area(max(x1, 0.0), max(y1, 0.0), min(x2, W), min(y2, H))
    region.merge()
    for _, tx, ty in tabs:                       # a hole round each top plate's via stack
        if region.interacting(area(tx, ty, tx + 0.01, ty + 0.01)).count():
            region -= area(tx - 1.2, ty - 1.2, tx + 1.2, ty + 1.2)
    d.top.shapes(L["M5"]).insert(region)
    b = region.bbox().to_dtype(d.ly.dbu)
    yv = b.bottom + 1.0
    while yv < b.top - 1.0:                      # down to the spine wherever the plate is over it
        if (area(x_spine - 0.5, yv - 0.5, x_spine + 0.5, yv + 0.5) - region).is_empty():
            cut("V3", x_spine, yv)
            cut("V4", x_spine, yv)
            box("M4", x_spine - 0.13, yv - 0.3, x_spine + 0.13, yv + 0.3)
        yv += 4.0


# XM2, 90x90 um in the schematic, as two 45x90 um halves in parallel (one MIM may not
# pass 5625 um2, MIM.g), their top plates bridged
YM = y_top - 91.0
top_plates = [mim(45, 90, 3.0, YM, "PF", None), mim(45, 90, 50.5, YM, "PF", MIM_TABS["PF"]),
              mim(40, 40, 99.0, y_top - 41.0, "VCP", MIM_TABS["VCP"]),
              mim(40, 40, 99.0, y_top - 89.0, "VBG", MIM_TABS["VBG"])]
box("TM1", 46.0, YM + 40.0, 52.5, YM + 50.0)
plate(top_plates + [(0.0, YM - 8.0, W, H)], X_L + 0.5)
plate([mim(57, 57, 3.0, 3.0, "tm", MIM_TABS["tm"], below=False),
              mim(45, 45, 63.0, 3.0, "tm2", MIM_TABS["tm2"], below=False),
              mim(20, 20, 111.0, 3.0, "hd", MIM_TABS["hd"], below=False),
              mim(4, 4, 134.0, 3.0, "ya", MIM_TABS["ya"], below=False),
              mim(4, 4, 142.0, 3.0, "bya", MIM_TABS["bya"], below=False),
              (0.0, 0.0, W, 3.0)], X_R + 0.5)

# Metal4: one column a net across its rows, through its MIM tab and to its port
cols = []                                        # (x, y1, y2, net)


def column(x, y1, y2, net):
    for cx, c1, c2, cn in cols:
        if cn != net and abs(cx - x) < 0.8 and y1 < c2 + 0.6 and y2 > c1 - 0.6:
            raise SystemExit("column of %s at %.2f meets %s's" % (net, x, cn))
    cols.append((x, y1, y2, net))
    wire("M4", x - 0.13, y1 - 0.145, x + 0.13, y2 + 0.145, net)


def free_x(x, y1, y2):
    for k in range(400):
        cx = round(x + (k + 1) // 2 * 0.8 * (-1) ** k, 2)
        if 2.0 < cx < X_R - 1.5 and all(abs(cx - c[0]) >= 0.8 or y1 > c[2] + 0.6 or y2 < c[1] - 0.6 for c in cols):
            return cx
    raise SystemExit("no column")


# pins on the bottom edge: from the top, TENB, PD, PDB, FS and FSB crossed the copies' rows
# and coupled into XO and PF (doc/failures.md, F53)
port_y = RAIL_H + 0.35
for net in sorted(tracks, key=lambda n: (n not in [t[0] for t in tabs], -len(tracks[n]))):
    if net in ("VDD", "VSS"):
        continue
    ts = tracks[net]
    ys = [t[0] for t in ts] + [yt for n, _, yt in tabs if n == net] + [port_y] * (net in PORTS)
    if len(ys) < 2:
        continue
    xs = [x for n, x, _ in tabs if n == net]
    assert len(set(xs)) <= 1, net
    x = xs[0] if xs else free_x(sum(t[1] + t[2] for t in ts) / 2 / len(ts), min(ys), max(ys))
    column(x, min(ys), max(ys), net)
    for t in ts:
        t[1], t[2] = min(t[1], x), max(t[2], x)
        cut("V3", x, t[0])
    if net in PORTS:
        cut("V3", x, port_y)
        box("M3", x - 0.3, 0, x + 0.3, port_y + 0.3)
        label("M3t", net, x, 0.4)
for net in PORTS:
    if net not in tracks:                        # TEN: no device in this block takes it
        x = free_x(W / 2, 0, port_y)
        cols.append((x, 0, port_y, net))
        box("M3", x - 0.3, 0, x + 0.3, port_y + 0.3)
        label("M3t", net, x, 0.4)
label("M2t", "VDD", 2.0, y_top + RAIL_H / 2)
label("M2t", "VSS", 2.0, RAIL_H / 2)

for net, ts in tracks.items():
    for ty, x1, x2 in ts:
        if x2 - x1 < 0.6:
            x1 = round((x1 + x2) / 2, 2) - 0.3
            x2 = x1 + 0.6
        wire("M3", x1 - 0.2, ty - 0.11, x2 + 0.2, ty + 0.11, net)

# the net check: no two wires of different nets closer than 0.21 um on one metal
for lay in ("M2", "M3", "M4"):
    ws = sorted((w for w in wires if w[0] == lay), key=lambda w: w[1])
    for i, a in enumerate(ws):
        for b in ws[i + 1:]:
            if b[1] >= a[3] + 0.21:
                break
            if a[5] != b[5] and b[2] < a[4] + 0.21 and b[4] > a[2] - 0.21:
                raise SystemExit("%s: %s and %s meet near (%.2f, %.2f)" % (lay, a[5], b[5], b[1], b[2]))

d.write(png=png_arg())
