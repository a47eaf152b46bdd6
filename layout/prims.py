# Drawing primitives shared by the cell scripts; no placement or routing.
import os
import sys

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[:0] = [PDK + "/libs.tech/klayout/python",
                PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import atexit  # noqa: E402
import shutil  # noqa: E402
import tempfile  # noqa: E402

import klayout.db as db  # noqa: E402

# the kit's PCell library writes and deletes fixed names in the temporary folder on import:
# two scripts at once (faults C1 and C2 built together) lost a file (doc/failures.md, F51)
tempfile.tempdir = tempfile.mkdtemp(prefix="prims-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "MIM": (36, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
    "TM1": (126, 0), "Vmim": (129, 0),
    "M1t": (8, 25), "M2t": (10, 25), "M3t": (30, 25), "M4t": (50, 25), "M5t": (67, 25),
    "TM1t": (126, 25)}
ID = db.DTrans()


class Drawing:
    def __init__(self, name):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.L = {n: self.ly.layer(*ld) for n, ld in LAYERS.items()}
        self._vias = {}
        self._fingers = {}
        self._kit = None

    def box(self, layer, x1, y1, x2, y2, t=ID, cell=None):
        (cell or self.top).shapes(self.L[layer]).insert(
            t * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y, t=ID, into=None):
        (into or self.top).insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(db.DVector(x, y))))

    def pcell(self, name, **p):
        # IHP's PCells one at a time; parameters are strings
        return self.ly.create_cell(name, "SG13_dev", p)

    def kit_cell(self, name):
        # a fixed cell of the kit's sg13g2_pr.gds, copied in
        if self._kit is None:
            self._kit = db.Layout()
            self._kit.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
        c = self.ly.create_cell(name)
        c.copy_tree(self._kit.cell(name))
        return c

    def via(self, bot, tp, x, y, t=ID, cols=2, rows=2):
        key = (bot, tp, cols, rows)
        if key not in self._vias:
            self._vias[key] = self.pcell("via_stack", b_layer=bot, t_layer=tp,
                                         vn_columns=cols, vn_rows=rows)
        self.place(self._vias[key], x, y, t)

    def label(self, layer, text, x, y):
        # a port on the text purpose, in the top cell
        self.top.shapes(self.L[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def contacts(self, x1, y1, x2, y2, t=ID, pitch=0.5):
        # one row or column of 0.16 um contacts along a strip's centre line
        n = int((max(x2 - x1, y2 - y1) - 0.16) // pitch) + 1
        for k in range(n):
            c = k * pitch + 0.08
            cx, cy = (x1 + c, (y1 + y2) / 2) if x2 - x1 > y2 - y1 else ((x1 + x2) / 2, y1 + c)
            self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08, t)

    def mos_shape(self, cell):
        # gate x ranges, S/D strip centres, active width and finger width of a MOS PCell
        ly = self.ly
        gates = sorted((p.bbox().left * ly.dbu, p.bbox().right * ly.dbu)
                       for p in db.Region(cell.begin_shapes_rec(self.L["GatPoly"])).merged().each())
        strips = sorted(p.bbox().center().x * ly.dbu
                        for p in db.Region(cell.begin_shapes_rec(self.L["M1"])).merged().each())
        act = cell.dbbox_per_layer(self.L["Activ"])
        return gates, strips, act.width(), act.height()

    def mos_unit(self, cell, x0, y0, t=ID, below=False):
        # widened S/D strips and a contacted poly bar joining the fingers above the active
        # (below: under it), in the device's own frame; returns the Metal1 bar's y centre.
        # Long gates only: at L 0.13u the strips leave 0.15 um of Metal1 between them
        gates, strips, w, h = self.mos_shape(cell)
        self.place(cell, x0, y0, t)
        for sx in strips:
            self.box("M1", x0 + sx - 0.18, y0, x0 + sx + 0.18, y0 + h, t)
        g1, g2 = x0 + gates[0][0], x0 + gates[-1][1]
        yb = y0 - 1.0 if below else y0 + h + 0.5
        for a, b in gates:
            self.box("GatPoly", x0 + a, y0 if below else y0 + h, x0 + b, yb + (0.6 if below else 0), t)
        self.box("GatPoly", g1, yb, g2, yb + 0.6, t)
        self.contacts(g1 + 0.3, yb + 0.22, g2 - 0.3, yb + 0.38, t)
        self.box("M1", g1 + 0.2, yb + 0.05, g2 - 0.2, yb + 0.55, t)
        return yb + 0.3

    def finger(self, kind, w, l, x, y, up):
        # one finger, its gate taken out to a contact 0.3 um beyond the active (above it if
        # up); returns the contact's x and y, the S/D strips' x, the active's width and height
        key = (kind, w, l)
        if key not in self._fingers:
            c = self.pcell(kind, w=w, l=l, ng="1")
            self._fingers[key] = (c, self.mos_shape(c))
        c, (gates, strips, width, h) = self._fingers[key]
        (g1, g2), = gates
        self.place(c, x, y)
        gy = y + h + 0.3 if up else y - 0.3
        self.box("GatPoly", x + g1, y + h / 2, x + g2, gy)
        self.via("GatPoly", "Metal1", x + (g1 + g2) / 2, gy, cols=1, rows=1)
        return x + (g1 + g2) / 2, gy, [x + sx for sx in strips], width, h

    def rail(self, net, y, width, tap=None):
        # a 1 um supply rail from x = 0, Metal1 and Metal2 joined every 3 um, over a tie
        # (ptap1 or ntap1) if given; labelled at its left end
        if tap:
            self.place(self.pcell(tap, w="%gu" % width, l="1u"), 0, y)
        self.box("M1", 0, y + 0.03, width, y + 0.97)
        self.box("M2", 0, y + 0.1, width, y + 0.9)
        for k in range(1, int(width // 3) + 1):
            self.via("Metal1", "Metal2", 3.0 * k - 1.5, y + 0.5, cols=2, rows=1)
        self.label("M2t", net, 0.5, y + 0.5)

    def write(self, gds=None, png=None):
        gds = gds or "build/gds/%s.gds" % self.name
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        opt = db.SaveLayoutOptions()
        opt.write_context_info = False
        self.ly.write(gds, opt)
        b = self.top.dbbox()
        print("%s: %.1f x %.1f um, %s" % (self.name, b.width(), b.height(), gds))
        if png:
            write_png(gds, png)


def write_png(gds, png):
    import klayout.lay as lay
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():                      # the kit cells' own text hidden
        lp = it.current()
        if lp.source_layer == 63:
            lp.visible = False
            view.set_layer_properties(it, lp)
        it.next()
    view.zoom_fit()
    view.save_image(png, 900, 700)


def png_arg():
    # `--png FILE` on a script's command line, or None
    return sys.argv[sys.argv.index("--png") + 1] if "--png" in sys.argv else None
