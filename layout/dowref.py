import klayout.db as db

from prims import Drawing, png_arg

# the macro 404 x 274 um: AVDD ring outside, VSS ring inside it, both 4 um wide;
# horizontal sides on Metal4, vertical sides on Metal5
W, H = 404.0, 274.0
AVDD_RING, VSS_RING = 0.0, 6.0

# lower-left corners of the cells (each cell's own origin)
CORE = (11.0, 40.0)
START = (157.0, 46.0)    # in the core's empty lower right, beside its buses
AMP = (157.0, 80.0)
BIAS = (12.0, 190.0)     # above the core
OUT = (235.0, 41.0)      # right of the supply spines; no route enters it
CTL = (60.0, 14.0)       # in the channel under the core

# Metal2 tracks of the channel under the core and the output block
TRACK = {"pd": 31.5, "pdb": 32.5, "fs": 33.5, "fsb": 34.5, "ten": 35.5, "tenb": 36.5,
         "ks": 37.5, "pg": 38.5}
# Metal3 columns left of the start-up and the amplifier
COL = {"pg": 147.0, "vb1": 147.9, "vb2": 148.8, "d1": 149.7, "pdb": 150.6, "fsb": 151.5,
       "pd": 152.4, "fs": 153.3, "ks": 154.2}
# Metal5 columns from the bias block's right edge down over the core
M5COL = {"nr": 109.0, "vb2": 110.6, "ve": 112.2, "pd": 113.8, "pdb": 115.4, "fs": 117.0,
         "fsb": 118.6, "nt": 139.71}
VSS_SPINE, AVDD_SPINE = 225.0, 230.0   # Metal3, 3 um wide, between the core and the output

d = Drawing("dowref")
LAYER = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5"}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def cell(name, at):
    # a drawn cell copied in from its GDS, its pin labels dropped: the macro's nets are
    # named by the macro's own pins
    src = db.Layout()
    src.read("build/gds/%s.gds" % name)
    c = d.ly.create_cell(name)
    c.copy_tree(src.top_cell())
    for li in d.ly.layer_indexes():
        if d.ly.get_info(li).datatype == 25:
            c.shapes(li).clear()
    d.place(c, *at)


def stack(bot, top, x, y, n=1):
    # a via stack of n x n, with 0.45 um pads on the layers between (Mn.d, 0.144 um2)
    d.via(bot, top, x, y, cols=n, rows=n)
    if n == 1:
        for name in ORDER[ORDER.index(bot) + 1:ORDER.index(top)]:
            d.box(LAYER[name], x - 0.225, y - 0.225, x + 0.225, y + 0.225)


def hline(layer, y, x1, x2, w):
    d.box(layer, x1, y - w / 2, x2, y + w / 2)


def vline(layer, x, y1, y2, w):
    d.box(layer, x - w / 2, y1, x + w / 2, y2)


for name, at in (("dowref_core", CORE), ("dowref_start", START), ("dowref_amp", AMP),
                 ("dowref_bias", BIAS), ("dowref_out", OUT), ("dowref_ctl", CTL)):
    cell(name, at)

# rings, joined at the corners
for o in (AVDD_RING, VSS_RING):
    d.box("M4", o, o, W - o, o + 4)
    d.box("M4", o, H - o - 4, W - o, H - o)
    d.box("M5", o, o, o + 4, H - o)
    d.box("M5", W - o - 4, o, W - o, H - o)
    for x in (o + 2, W - o - 2):
        for y in (o + 2, H - o - 2):
            stack("Metal4", "Metal5", x, y, 3)

# supply spines between the core and the output block, from ring to ring
vline("M3", VSS_SPINE, VSS_RING, H - VSS_RING, 3)
vline("M3", AVDD_SPINE, AVDD_RING, H - AVDD_RING, 3)
for y in (VSS_RING + 2, H - VSS_RING - 2):
    stack("Metal3", "Metal4", VSS_SPINE, y, 3)
for y in (AVDD_RING + 2, H - AVDD_RING - 2):
    stack("Metal3", "Metal4", AVDD_SPINE, y, 3)

# straps into the cells
cx, cy = CORE
for x in (22.0, 132.0):                         # core: substrate tie along its bottom
    d.box("M1", x - 2, VSS_RING + 2, x + 2, cy + 2.8)
    stack("Metal1", "Metal4", x, VSS_RING + 2, 2)
hline("M2", cy + 118.0, 1.0, cx + 7.6, 1.2)     # core: the mirror's source bar, left end
stack("Metal2", "Metal5", 2.0, cy + 118.0, 2)

ax, ay = AMP                                    # amplifier: rails to the spines
hline("M2", ay + 0.5, ax + 38.0, VSS_SPINE + 1.5, 0.8)
stack("Metal2", "Metal3", VSS_SPINE, ay + 0.5, 2)
hline("M2", ay + 25.6, ax + 38.0, AVDD_SPINE + 1.5, 0.8)
stack("Metal2", "Metal3", AVDD_SPINE, ay + 25.6, 2)

sx, sy = START                                  # start-up: its tie strips, out below and above
for ys, yv, spine in ((0.5, -1.3, VSS_SPINE), (16.0, 17.8, AVDD_SPINE)):
    d.box("M1", sx + 24, sy + min(ys, yv) - 0.4, sx + 28, sy + max(ys, yv) + 0.4)
    stack("Metal1", "Metal2", sx + 26, sy + yv, 2)
    hline("M2", sy + yv, sx + 25, spine + 1.5, 0.8)
    stack("Metal2", "Metal3", spine, sy + yv, 2)

bx, by = BIAS                                   # bias: rails to the left rings
hline("M2", by + 0.5, VSS_RING + 1.0, bx + 1.0, 0.8)
stack("Metal2", "Metal5", VSS_RING + 2, by + 0.5, 2)
hline("M2", by + 68.8, AVDD_RING + 1.0, bx + 1.0, 0.8)
stack("Metal2", "Metal5", AVDD_RING + 2, by + 68.8, 2)

ox, oy = OUT                                    # output: rails to the spines and the right rings
hline("M2", oy + 0.75, VSS_SPINE - 1.5, ox + 1.0, 1.5)
stack("Metal2", "Metal3", VSS_SPINE, oy + 0.75, 2)
hline("M2", oy + 0.75, ox + 155.0, W - VSS_RING - 1.0, 1.5)
stack("Metal2", "Metal5", W - VSS_RING - 2, oy + 0.75, 2)
hline("M2", oy + 204.0, AVDD_SPINE - 1.5, ox + 1.0, 1.5)
stack("Metal2", "Metal3", AVDD_SPINE, oy + 204.0, 2)
hline("M2", oy + 204.0, ox + 155.0, W - AVDD_RING - 1.0, 1.5)
stack("Metal2", "Metal5", W - AVDD_RING - 2, oy + 204.0, 2)

tx, ty = CTL                                    # controller's shifters: tie strips
d.box("M1", tx + 2, VSS_RING + 1.5, tx + 8, ty + 0.5)
stack("Metal1", "Metal4", tx + 5, VSS_RING + 2, 2)
d.box("M1", tx + 1, ty + 15.9, tx + 5, ty + 17.4)
stack("Metal1", "Metal2", tx + 3, ty + 17.0, 2)
hline("M2", ty + 17.0, AVDD_RING + 1.0, tx + 4.0, 0.8)
stack("Metal2", "Metal5", AVDD_RING + 2, ty + 17.0, 2)

# the channel: each net's Metal2 track and its Metal3 drops
taps = {net: [] for net in TRACK}


def drop(net, x, y_from, w=0.3):
    # a Metal3 column from a pin at y_from to the net's track
    y = TRACK[net]
    vline("M3", x, min(y, y_from) - 0.15, max(y, y_from) + 0.15, w)
    stack("Metal2", "Metal3", x, y)
    taps[net].append(x)


for net, lx in (("pd", 20.11), ("pdb", 20.81), ("ten", 31.61), ("tenb", 32.31),
                ("fs", 43.11), ("fsb", 43.81)):
    drop(net, tx + lx, ty + 16.2)
for net, lx in (("fsb", 14.84), ("pg", 51.6), ("pd", 67.83), ("ten", 78.28),
                ("pdb", 96.25), ("fs", 110.12), ("ks", 111.78), ("tenb", 124.32)):
    drop(net, ox + lx, oy + 1.0, 0.6)

# the start-up's and the amplifier's left pins into the Metal3 columns
pins = {"vb1": [sy + 1.6], "pg": [sy + 2.3, ay + 14.25], "fsb": [sy + 4.8, ay + 13.5],
        "pdb": [sy + 6.2, ay + 12.75], "ks": [sy + 6.9], "fs": [sy + 7.6], "pd": [sy + 8.3],
        "vb2": [ay + 11.25], "d1": [ay + 12.0]}
for net, ys in pins.items():
    x = COL[net]
    for y in ys:
        hline("M2", y, x - 0.2, sx + 0.5, 0.3 if y < ay else 0.36)
        stack("Metal2", "Metal3", x, y)
    if net in TRACK:
        drop(net, x, max(ys), 0.4)
# up to the core's buses: VB1 and VB2 by Metal4 stubs, D1 from below, PG joins its Metal3 bar
vline("M3", COL["vb1"], sy + 1.4, cy + 96.3, 0.4)
hline("M4", cy + 96.1, cx + 134.0, COL["vb1"] + 0.25, 1.0)
stack("Metal3", "Metal4", COL["vb1"], cy + 96.1)
vline("M3", COL["vb2"], ay + 11.0, cy + 98.3, 0.4)
hline("M4", cy + 98.1, cx + 120.5, COL["vb2"] + 0.25, 1.0)
stack("Metal3", "Metal4", COL["vb2"], cy + 98.1)
vline("M3", COL["d1"], ay + 11.8, cy + 100.3, 0.4)
stack("Metal3", "Metal4", COL["d1"], cy + 100.1)
vline("M3", COL["pg"], ay + 14.0, cy + 105.0, 0.4)

# the bias block's right pins into Metal5 columns, down over the core
bias_pins = {"pd": 9.0, "fs": 9.8, "pdb": 10.6, "fsb": 11.4, "ve": 13.0, "vb2": 13.8}
for net, ly in bias_pins.items():
    x, y = M5COL[net], by + ly
    hline("M2", y, bx + 94.5, x + 0.2, 0.36)
    stack("Metal2", "Metal5", x, y)
    if net in TRACK:
        vline("M5", x, TRACK[net] - 0.25, y + 0.25, 0.5)
        stack("Metal2", "Metal5", x, TRACK[net])
        taps[net].append(x)
# VB2 onto the core's bus; VE along the top bar of the core's Metal4 comb
vline("M5", M5COL["vb2"], cy + 98.1 - 0.25, by + 14.05, 0.5)
stack("Metal4", "Metal5", M5COL["vb2"], cy + 98.1)
vline("M5", M5COL["ve"], cy + 82.52 - 0.25, by + 13.25, 0.5)
hline("M5", cy + 82.52, cx + 75.0 - 0.25, M5COL["ve"] + 0.25, 0.5)
stack("Metal4", "Metal5", cx + 75.0, cy + 82.52)
# NR leaves the bias block at its top, onto the core's NR bus
vline("M3", bx + 93.8, by + 68.0, by + 71.25, 0.36)
stack("Metal3", "Metal5", bx + 93.8, by + 71.0)
hline("M5", by + 71.0, bx + 93.55, M5COL["nr"] + 0.25, 0.5)
vline("M5", M5COL["nr"], cy + 102.1 - 0.25, by + 71.25, 0.5)
stack("Metal4", "Metal5", M5COL["nr"], cy + 102.1)
# NT leaves at its bottom, along Metal4 over the gap, down onto the core's NT frame
nt_y = by - 3.0
vline("M3", bx + 29.5, nt_y - 0.25, by + 0.5, 0.36)
stack("Metal3", "Metal4", bx + 29.5, nt_y)
hline("M4", nt_y, bx + 29.25, M5COL["nt"] + 0.25, 0.5)
stack("Metal4", "Metal5", M5COL["nt"], nt_y)
vline("M5", M5COL["nt"], cy + 40.0 - 0.25, nt_y + 0.25, 0.5)
stack("Metal2", "Metal5", M5COL["nt"], cy + 40.0)

for net, xs in taps.items():
    hline("M2", TRACK[net], min(xs) - 0.3, max(xs) + 0.3, 0.4)

# pins, all on Metal3 at the bottom edge
pins_at = {"PD_D": tx + 17.31, "TSEL_D": tx + 28.81, "FS_D": tx + 40.31}
for name, x in pins_at.items():
    vline("M3", x, 0.0, ty + 1.0, 0.3)
    d.label("M3t", name, x, 0.5)
for name, lx in (("IOUT", 106.01), ("ATEST", 115.16)):
    vline("M3", ox + lx, 0.0, oy + 1.0, 0.6)
    d.label("M3t", name, ox + lx, 0.5)
vline("M3", tx - 3.0, 0.0, ty + 7.1, 1.0)               # DVDD, into the shifters' left edge
hline("M2", ty + 6.8, tx - 3.5, tx + 0.5, 0.3)
stack("Metal2", "Metal3", tx - 3.0, ty + 6.8)
d.label("M3t", "DVDD", tx - 3.0, 0.5)
d.box("M3", 20.0, 0.0, 24.0, AVDD_RING + 4)             # AVDD, off its ring
stack("Metal3", "Metal4", 22.0, AVDD_RING + 2, 3)
d.label("M3t", "AVDD", 22.0, 0.5)
d.box("M3", 27.0, 0.0, 31.0, VSS_RING + 4)              # VSS, across the AVDD ring
stack("Metal3", "Metal4", 29.0, VSS_RING + 2, 3)
d.label("M3t", "VSS", 29.0, 0.5)

d.write(png=png_arg())
