# Run from the project's root (`make layout` does it):
#   $PYTHON_EXE layout/dowref_ctl.py            writes build/gds/dowref_ctl.gds
#   $PYTHON_EXE layout/dowref_ctl.py --png F    also writes the PNG of the layout to F
import sys

sys.path.insert(0, "layout")
from prims import Drawing, png_arg  # noqa: E402

d = Drawing("dowref_ctl")
box, place, pcell, via, label = d.box, d.place, d.pcell, d.via, d.label

# sizes, as in analog/dowref_ctl.spice: (PCell, w, l, left S/D, gate, right S/D)
SENSE_N = [("nmosHV", "0.3u", "8u", "VSS", "DVDD", "S"),       # XSN
           ("nmosHV", "0.3u", "0.45u", "en", "S", "VSS")]      # XEN
SENSE_P = [("pmosHV", "0.3u", "2u", "AVDD", "DVDD", "S"),      # XSK
           ("pmosHV", "2u", "0.4u", "S", "DVDD", "sp"),        # XSP
           ("pmosHV", "0.3u", "0.4u", "sp", "en", "AVDD"),     # XSF
           ("pmosHV", "0.3u", "0.4u", "AVDD", "S", "en")]      # XEP
XDP = ("pmos", "0.15u", "0.3u", None, "IN", "ib")              # its source on the DVDD well tie
BIT_N = [("nmos", "0.15u", "0.13u", "ib", "IN", "VSS"),        # XDN
         ("nmos", "0.3u", "0.13u", "VSS", "IN", "a"),          # XN1
         ("nmos", "0.3u", "0.13u", "q", "ib", "VSS"),          # XN2
         ("nmos", "0.3u", "0.13u", "VSS", "a", "OUT"),         # XNA
         ("nmos", "0.3u", "0.13u", "OUT", "S", "VSS"),         # XNS
         ("nmos", "0.3u", "0.13u", "VSS", "OUT", "OUTB")]      # XON
BIT_P = [("pmos", "0.15u", "1u", "a", "q", "AVDD"),            # XP1
         ("pmos", "0.15u", "1u", "AVDD", "a", "q"),            # XP2
         ("pmos", "0.6u", "0.3u", "AVDD", "S", "m"),           # XGS
         ("pmos", "0.6u", "0.3u", "m", "a", "OUT"),            # XGA
         ("pmos", "0.3u", "0.3u", "AVDD", "OUT", "OUTB")]      # XOP
BITS = [("PD_D", "PD", "PDB"), ("TSEL_D", "TEN", "TENB"), ("FS_D", "FS", "FSB")]

# rows from the bottom: VSS rail, NMOS drain tracks (b), NMOS with one DVDD well a bit,
# gate tracks (g), PMOS in one AVDD well, PMOS drain tracks (a), AVDD rail. Metal2 tracks,
# each level a net per bit; Metal3 columns join a net's levels and take the pins to the edges.
Y_N, Y_P = 4.4, 10.0                                           # active bottoms
LEVELS = {"b": ["OUT", "a", "q", "ib", "OUTB"],
          "g": ["IN", "ib", "DVDD", "S", "a", "OUT", "q"],
          "a": ["a", "q", "OUT", "OUTB"]}
SENSE_LEVEL = {"b": {"S": "OUT", "en": "a"}, "g": {"en": "q"}, "a": {"S": "a", "en": "q"}}
GLOBAL = ("S", "DVDD")                                         # gate tracks across the cell
Y_JP = Y_P + 2.4                                               # PMOS jumpers (sp, m)
Y_TOP = Y_P + 5.2                                              # AVDD well tie
taps = {}


def level(region, seg, net):
    if seg == "sense":
        net = SENSE_LEVEL[region].get(net, net)
    k = LEVELS[region].index(net)
    return {"b": Y_N - 0.6 - 0.6 * k, "g": Y_N + 1.2 + 0.6 * k, "a": Y_P + 2.9 + 0.6 * k}[region]


def has_level(region, seg, net):
    return net in LEVELS[region] or (seg == "sense" and net in SENSE_LEVEL[region])


def track(region, seg, net, x):
    if region == "g" and net in GLOBAL:
        seg = "all"
    via("Metal1", "Metal2", x, level(region, seg, net), cols=1, rows=1)
    taps.setdefault((region, seg, net), []).append(x)


def fet(dev, x, y, up, seg, jp):
    # one finger: Metal1 from its gate contact to the gate track; S/D strips the other
    # way, to a rail or a drain track
    kind, w, l, left, gate, right = dev
    gx, gy, strips, width, h = d.finger(kind, w, l, x, y, up)
    s = 1 if up else -1
    yt = level("g", seg, gate)
    box("M1", gx - 0.13, gy, gx + 0.13, yt + 0.1 * s)
    track("g", seg, gate, gx)
    region, rail = ("b", 0.5) if up else ("a", Y_TOP + 0.5)
    for sx, net in zip(strips, (left, right)):
        if net is None:
            continue
        if net in ("VSS", "AVDD"):
            end = rail
        elif has_level(region, seg, net):
            end = level(region, seg, net)
            track(region, seg, net, sx)
        else:                                                  # jumpered to the next device
            end = Y_JP
            jp.setdefault(net, []).append(sx)
        box("M1", sx - 0.08, min(end, y + h / 2), sx + 0.08, max(end, y + h / 2))
    return x + width


def row(devs, x, y, up, seg, gap):
    jp, x0 = {}, x
    for dev in devs:
        x = fet(dev, x, y, up, seg, jp) + gap
    for xa, xb in jp.values():
        box("M1", xa - 0.08, Y_JP - 0.13, xb + 0.08, Y_JP + 0.13)
    if not up:                                                 # one pSD over the PMOS row
        h = max(float(w[:-1]) for _, w, *_ in devs)
        box("pSD", x0 - 0.18, y - 0.4, x - gap + 0.18, y + h + 0.4)
    return x - gap


def column(seg, net, x, ends=()):
    # Metal3 from a net's lowest level to its highest (or to a cell edge), a via on each
    ys = list(ends)
    for region in "bga":
        key = (region, "all" if region == "g" and net in GLOBAL else seg, net)
        if has_level(region, seg, net):
            taps.setdefault(key, []).append(x)
            y = level(region, key[1], net)
            via("Metal2", "Metal3", x, y, cols=1, rows=1)
            ys.append(y)
    box("M3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)


# DVDD sense, thick oxide: the NMOS pair and the PMOS four each under one ThickGateOx
x_sn = row(SENSE_N, 1.0, Y_N, True, "sense", 0.6)
x_sp = row(SENSE_P, 1.0, Y_P, False, "sense", 0.6)
box("ThickGateOx", 1.0 - 0.27, Y_N - 0.52, x_sn + 0.27, Y_N + 0.82)
box("ThickGateOx", 1.0 - 0.62, Y_P - 0.62, x_sp + 0.62, Y_P + 2.62)
column("sense", "S", x_sn - 1.6)
column("sense", "en", x_sn - 0.9)

# the three bits, drawn alike; each DVDD inverter's PMOS in a well of its own on DVDD,
# its tie beside it
PITCH = 11.5
ntap = pcell("ntap1", w="1u", l="1u")
for k, (pin_in, pin_out, pin_outb) in enumerate(BITS):
    ox = x_sn + 1.5 + k * PITCH
    place(ntap, ox, Y_N - 0.35)
    box("NWell", ox - 0.3, Y_N - 0.6, ox + 2.9, Y_N + 0.9)
    xp = ox + 1.5
    fet(XDP, xp, Y_N, True, k, {})
    box("M1", ox + 0.5, Y_N, xp + 0.23, Y_N + 0.3)                # source to the well tie
    box("M1", ox + 0.37, Y_N, ox + 0.63, level("g", k, "DVDD") + 0.1)
    track("g", k, "DVDD", ox + 0.5)
    row(BIT_N, xp + 1.85, Y_N, True, k, 0.45)
    row(BIT_P, ox + 0.7, Y_P, False, k, 0.45)
    for j, net in enumerate(["IN", "ib", "a", "q", "OUT", "OUTB"]):
        xc = ox + 4.4 + 0.7 * j
        column(k, net, xc, ends={"IN": [0.0], "OUT": [Y_TOP + 1.0], "OUTB": [Y_TOP + 1.0]}.get(net, []))
        pin = {"IN": (pin_in, 0.2), "OUT": (pin_out, Y_TOP + 0.8), "OUTB": (pin_outb, Y_TOP + 0.8)}
        if net in pin:
            label("M3t", pin[net][0], xc, pin[net][1])
W = ox + PITCH - 0.5                                           # cell width

for (region, seg, net), xs in taps.items():
    y = level(region, seg, net)
    x1 = 0.3 if net == "DVDD" else min(xs)
    box("M2", x1 - 0.15, y - 0.15, max(max(xs), x1 + 0.5) + 0.15, y + 0.15)

# rails: substrate tie along the bottom (VSS), the AVDD well and its tie along the top
place(pcell("ptap1", w="%gu" % round(W, 3), l="1u"), 0, 0)
place(pcell("ntap1", w="%gu" % round(W - 1.0, 3), l="1u"), 0.5, Y_TOP)
box("NWell", 0.2, Y_P - 0.7, W - 0.2, Y_TOP + 1.24)
label("M1t", "VSS", 0.5, 0.5)
label("M1t", "AVDD", 1.0, Y_TOP + 0.5)
label("M2t", "DVDD", 0.3, level("g", "all", "DVDD"))

d.write(png=png_arg())
