# Run from the project's root (`make layout` does it):
#   $PYTHON_EXE layout/dowref_start.py            writes build/gds/dowref_start.gds
#   $PYTHON_EXE layout/dowref_start.py --png F    also writes the PNG of the layout to F
import sys

sys.path.insert(0, "layout")
from prims import Drawing, png_arg  # noqa: E402

d = Drawing("dowref_start")
box, place, pcell, via, label = d.box, d.place, d.pcell, d.via, d.label

# sizes, as in analog/dowref_start.spice: (name, PCell, w, l, left S/D, gate, right S/D)
NMOS = [("XV1F", "nmos", "1u", "0.13u", "VB1", "FS", "VSS"),
        ("XV1P", "nmos", "1u", "0.13u", "VB1", "PD", "VSS"),
        ("XNN3", "nmos", "0.3u", "0.13u", "ks", "FS", "VSS"),
        ("XNN2", "nmos", "0.3u", "0.13u", "ks", "PD", "VSS"),
        ("XNN1", "nmos", "0.3u", "0.13u", "ks", "s", "VSS"),
        ("XSPD", "nmos", "0.3u", "0.13u", "s", "PD", "VSS"),
        ("XMLa", "nmosHV", "0.3u", "10u", "s", "PDB", "VSS"),     # thick-oxide sink
        ("XMK2", "nmos", "0.5u", "1.5u", "VSS", "ks", "k1"),
        ("XMK1", "nmos", "0.5u", "1.5u", "k1", "ks", "PG")]
PMOS = [("XMS", "pmos", "2.5u", "8u", "VDD", "PG", "s"),
        ("XNP3", "pmos", "1u", "0.13u", "VDD", "FS", "n2"),
        ("XNP2", "pmos", "1u", "0.13u", "n2", "PD", "n1"),
        ("XNP1", "pmos", "1u", "0.13u", "n1", "s", "ks")]
CS_W, CS_L = "13u", "13u"                                     # XCS, cap_cmim

# rows from the bottom: VSS rail, NMOS drain tracks, NMOS, gate tracks, PMOS, PMOS drain
# tracks, VDD rail. Metal2 tracks; Metal3 columns at the left join a net's tracks.
Y_N, Y_P = 4.3, 11.0                                           # active bottoms
TRK = {"n": {"VB1": 1.6, "PG": 2.3, "s": 3.0, "ks": 3.7},
       "g": {"PDB": 6.2, "ks": 6.9, "FS": 7.6, "PD": 8.3, "s": 9.0, "PG": 9.7},
       "p": {"s": 14.1, "ks": 14.8}}
Y_NTAP = 15.5
JOIN = {"s": 0.9, "ks": 1.6, "PG": 2.3}                        # Metal3 columns
X0, GAP = 3.2, 1.0                                              # first active, active spacing
taps = {(r, n): [] for r in TRK for n in TRK[r]}
sd = {}                                                        # S/D strip x of the jumpered nets


def track(region, net, x):
    via("Metal1", "Metal2", x, TRK[region][net], cols=1, rows=1)
    taps[(region, net)].append(x)


def fet(kind, w, l, x, y, left, gate, right, up):
    # one finger: Metal1 from its gate contact to the gate track; S/D strips the other
    # way, to a rail or a drain track
    gx, gy, strips, width, h = d.finger(kind, w, l, x, y, up)
    s = 1 if up else -1
    yt = TRK["g"][gate]
    box("M1", gx - 0.13, gy, gx + 0.13, yt + 0.1 * s)
    track("g", gate, gx)
    region, rail = ("n", 0.5) if up else ("p", Y_NTAP + 0.5)
    for sx, net in zip(strips, (left, right)):
        if net in ("VSS", "VDD"):
            end = rail
        elif net in TRK[region]:
            end = TRK[region][net]
            track(region, net, sx)
        else:                                                  # jumpered beside the active
            end = y - 0.4 if up else y + h + 0.4
            sd.setdefault(net, []).append(sx)
        box("M1", sx - 0.08, min(end, y + h / 2), sx + 0.08, max(end, y + h / 2))
    return x + width


x = X0
for _, kind, w, l, left, gate, right in NMOS:
    x = fet(kind, w, l, x, Y_N, left, gate, right, True) + GAP + (0.3 if kind == "nmosHV" else 0)
x_nmos = x - GAP
x = X0
for _, kind, w, l, left, gate, right in PMOS:
    x = fet(kind, w, l, x, Y_P, left, gate, right, False) + GAP
x_pmos = x - GAP

for net, (xa, xb) in sd.items():                               # k1, n1, n2: adjacent strips
    ya = Y_N - 0.4 if net == "k1" else Y_P + 1.4
    box("M1", xa - 0.08, ya - 0.13, xb + 0.08, ya + 0.13)

# C_S over the NMOS row's right end, beside the PMOS row: Metal5 bottom plate down to the
# VSS rail, TopMetal1 top plate on s
cs = pcell("cmim", w=CS_W, l=CS_L)
W = x_nmos + 0.6                                               # cell width
CX, CY = W - 0.3 - cs.dbbox().right, 1.8
place(cs, CX, CY)
box("M5", CX, 0.2, CX + 4.0, CY)
via("Metal1", "Metal5", CX + 2.0, 0.5, cols=6, rows=2)
xs = CX - 1.6
box("TM1", xs - 1.0, TRK["p"]["s"] - 1.0, CX + 2.0, TRK["p"]["s"] + 1.0)
via("Metal2", "TopMetal1", xs, TRK["p"]["s"])
taps[("p", "s")].append(xs)

# rails: substrate tie along the bottom (VSS), well tie along the top (VDD)
place(pcell("ptap1", w="%gu" % round(W, 3), l="1u"), 0, 0)
place(pcell("ntap1", w="%gu" % round(x_pmos - 0.5, 3), l="1u"), 0.5, Y_NTAP)
box("NWell", 0.26, Y_P - 0.7, x_pmos + 0.5, Y_NTAP + 1.24)
box("M1", 0.5, Y_NTAP + 0.03, W, Y_NTAP + 0.97)                # VDD rail continued above C_S
label("M1t", "VSS", 0.5, 0.5)
label("M1t", "VDD", 1.0, Y_NTAP + 0.5)

# tracks from the left edge (pins) or from their net's join column
PINS = {("n", "VB1"): "VB1", ("n", "PG"): "PG", ("g", "PDB"): "PDB", ("g", "FS"): "FS",
        ("g", "PD"): "PD", ("g", "ks"): "KS"}
for (region, net), xs_ in taps.items():
    if not xs_:
        continue
    x1 = 0.3 if (region, net) in PINS else JOIN[net]
    box("M2", x1 - 0.15, TRK[region][net] - 0.15, max(xs_) + 0.15, TRK[region][net] + 0.15)
    if net in JOIN:
        via("Metal2", "Metal3", JOIN[net], TRK[region][net], cols=1, rows=1)
for net, xj in JOIN.items():
    ys = [TRK[r][net] for r in TRK if (r, net) in taps and taps[(r, net)]]
    box("M3", xj - 0.15, min(ys) - 0.15, xj + 0.15, max(ys) + 0.15)
# FSB is a port of the block that nothing inside uses: a labelled stub
box("M2", 0.15, Y_N + 0.35, 1.8, Y_N + 0.65)
label("M2t", "FSB", 0.4, Y_N + 0.5)
for (region, net), pin in PINS.items():
    label("M2t", pin, 0.4, TRK[region][net])

d.write(png=png_arg())
