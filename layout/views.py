# The macro's views for a die (make views): LEF abstract, Verilog stub, xschem symbol, pin table
import argparse
import glob
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# LEF name and GDS layer of each metal, bottom up; labels on any purpose of these
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
BOUNDARY = [(189, 4), (189, 0)]
TECH_LEF = "$FLOW_HOME/platforms/ihp-sg13g2/lef/*tech*.lef"

# the macro's pins: LEF direction and use, domain; a leaf cell's others are INOUT SIGNAL
PINS = {
    "AVDD": ("INOUT", "POWER", "analog, 1.14 to 1.32 V"),
    "DVDD": ("INOUT", "POWER", "digital, 0 or 1.08 to 1.32 V"),
    "VSS": ("INOUT", "GROUND", "both"),
    "IOUT": ("OUTPUT", "ANALOG", "AVDD; sourced into about 0.55 V"),
    "ATEST": ("OUTPUT", "ANALOG", "AVDD; sourced into about 0.55 V"),
    "PD_D": ("INPUT", "SIGNAL", "DVDD; dowref_tmode's pd"),
    "TSEL_D": ("INPUT", "SIGNAL", "DVDD; dowref_tmode's tsel"),
    "FS_D": ("INPUT", "SIGNAL", "DVDD; dowref_tmode's fs"),
}
OTHER = ("INOUT", "SIGNAL", "-")


def kind(port):
    direction, use, domain = PINS.get(port, OTHER)
    return {"POWER": "supply", "GROUND": "ground"}.get(use, direction.lower()), domain


def fail(message):
    sys.exit(f"views.py: {message}")


def um(nm):
    return f"{nm / 1000:.3f}"


def subckt_ports(spice, cell):
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            if ports:
                return ports
    fail(f"{spice} has no .subckt {cell} with ports")


def spacings():
    # least spacing of each metal, from the kit's technology LEF, which must name them all
    paths = glob.glob(os.path.expandvars(TECH_LEF))
    if len(paths) != 1:
        fail(f"want one technology LEF at {TECH_LEF}, found {paths}")
    found = {}
    text = Path(paths[0]).read_text()
    for name, body in re.findall(r"(?ms)^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\b", text):
        value = (re.search(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M)
                 or re.search(r"SPACINGTABLE.*?WIDTH\s+0(?:\.0+)?\s+([\d.]+)", body, re.S))
        if re.search(r"TYPE\s+ROUTING", body) and value:
            found[name] = round(float(value.group(1)) * 1000)
    if missing := [m for m in METALS if m not in found]:
        fail(f"{paths[0]} has no routing layer with a spacing for {', '.join(missing)}")
    return found


def read_gds(gds, cell):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    if abs(layout.dbu - 0.001) > 1e-9:
        fail(f"{gds}: database unit {layout.dbu} um, want 0.001")
    top = layout.cell(cell) if cell else (layout.top_cells() + [None])[0]
    if top is None or (not cell and len(layout.top_cells()) != 1):
        fail(f"{gds}: no cell {cell}" if cell else f"{gds}: want one top cell, or --cell")

    def region(number, datatype):
        index = layout.find_layer(number, datatype)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    metal = {name: region(number, 0) for name, number in METALS.items()}
    boundary = next((r.bbox() for ld in BOUNDARY if not (r := region(*ld)).is_empty()), top.bbox())
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        names = [name for name, number in METALS.items() if number == info.layer]
        for shape in top.shapes(index).each(db.Shapes.STexts) if names else ():
            labels.append((shape.text_string, names[0], shape.text_pos))
    return top.name, boundary, metal, labels


def pin_shapes(ports, metal, labels):
    # {port: [(metal, the connected shape under a label, the label)]}; every port labelled,
    # every label a port
    pins = {port: [] for port in ports}
    strays = sorted({text for text, _, _ in labels if text not in pins})
    unlabelled = [port for port in ports if not any(text == port for text, _, _ in labels)]
    if strays or unlabelled:
        fail("; ".join(filter(None, [
            unlabelled and f"ports with no label in the GDS: {', '.join(unlabelled)}",
            strays and f"labels that name no port of the subckt: {', '.join(strays)}"])))
    for text, name, at in labels:
        under = metal[name].interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
        if under.is_empty():
            fail(f"the label {text} on {name} at ({um(at.x)}, {um(at.y)}) lies on no {name} shape")
        if not any(name == m and (under ^ r).is_empty() for m, r, _ in pins[text]):
            pins[text].append((name, under, at))
    return pins


def pieces(region):
    for polygon in region.each_merged():
        yield from polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)


def lef_shapes(region, indent):
    for piece in pieces(region):
        if piece.is_box():
            b = piece.bbox()
            yield f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"
        else:
            yield f"{indent}POLYGON {' '.join(f'{um(p.x)} {um(p.y)}' for p in piece.each_point())} ;"


def write_lef(path, cell, box, pins, metal, source):
    space = spacings()
    lines = [f"# generated by layout/views.py from {source}",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}", "  CLASS BLOCK ;", f"  FOREIGN {cell} ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;"]
    for port, shapes in pins.items():
        direction, use, _ = PINS.get(port, OTHER)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for name, region, _ in shapes:
            lines += ["    PORT", f"      LAYER {name} ;", *lef_shapes(region, "        "), "    END"]
        lines.append(f"  END {port}")
    # every layer with metal obstructed whole, less a spacing round its pins
    lines.append("  OBS")
    for name, drawn in metal.items():
        if drawn.is_empty():
            continue
        if not (outside := drawn - db.Region(box)).is_empty():
            fail(f"{name} at {outside.bbox()} nm lies outside the cell's box {box}")
        keep = db.Region()
        for shapes in pins.values():
            keep += sum((r for m, r, _ in shapes if m == name), db.Region())
        lines += [f"    LAYER {name} ;", *lef_shapes(db.Region(box) - keep.sized(space[name]), "      ")]
    lines += ["  END", f"END {cell}", "", "END LIBRARY"]
    path.write_text("\n".join(lines) + "\n")


def where(box, name, region, at):
    # the side that the piece under the label faces longest of those within 1 um of the
    # nearest (a bar along the bottom that starts near a corner is on the bottom), its centre
    piece = next(p.bbox() for p in pieces(region) if p.bbox().enlarged(1, 1).contains(at))
    gaps = {"left": piece.left - box.left, "right": box.right - piece.right,
            "bottom": piece.bottom - box.bottom, "top": box.top - piece.top}
    near = [s for s in gaps if gaps[s] <= min(gaps.values()) + 1000]
    side = max(near, key=lambda s: piece.height() if s in ("left", "right") else piece.width())
    side += f" ({um(gaps[side])} um in)" if gaps[side] > 0 else ""
    if any(polygon.holes() for polygon in region.each_merged()):
        side += ", a ring"
    centre = piece.center() - box.p1
    return f"{side} | {name} | {um(centre.x)}, {um(centre.y)}"


def write_pins(path, cell, box, pins, source):
    lines = [f"<!-- generated by layout/views.py from {source} -->", "",
             f"{cell}: {um(box.width())} x {um(box.height())} um; each pin's centre is that of "
             "its shape under the label, from the macro's lower-left corner.", "",
             "| pin | direction | domain | side | metal | centre x, y (um) |",
             "|---|---|---|---|---|---|"]
    for port, shapes in pins.items():
        for name, region, at in shapes:
            lines.append(f"| {port} | {' | '.join(kind(port))} | {where(box, name, region, at)} |")
    path.write_text("\n".join(lines) + "\n")


def write_stub(path, cell, ports, source):
    width = max(map(len, ports))
    body = [f"    {PINS.get(p, OTHER)[0].lower():<6} {p + (',' if i < len(ports) - 1 else ''):<{width + 1}}"
            f"  // {', '.join(kind(p))}" for i, p in enumerate(ports)]
    path.write_text("\n".join([
        f"// generated by layout/views.py from {source}: {cell}'s ports for a die's netlist, a black box",
        "(* blackbox *)", f"module {cell} (", *body, ");", "endmodule", ""]))


def write_symbol(path, cell, ports, spice):
    # inputs left, outputs right, supplies top, ground bottom; 20 apart on xschem's grid
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for port in ports:
        direction, use, _ = PINS.get(port, OTHER)
        side = {"POWER": "top", "GROUND": "bottom"}.get(use, "right" if direction == "OUTPUT" else "left")
        sides[side].append(port)
    half_h = 10 * max(len(sides["left"]), len(sides["right"]), 1) + 20
    half_w = max(100, 20 * max(len(sides["top"]), len(sides["bottom"])) + 40)
    shapes = [f"L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}", f"L 4 {half_w} {-half_h} {half_w} {half_h} {{}}",
              f"L 4 {half_w} {half_h} {-half_w} {half_h} {{}}", f"L 4 {-half_w} {half_h} {-half_w} {-half_h} {{}}"]
    pins = {}
    for side, names in sides.items():
        for i, port in enumerate(names):
            step = (2 * i - len(names) + 1) * (10 if side in ("left", "right") else 20)
            x, y, inner, text = {
                "left": (-half_w - 20, step, (-half_w, step), f"{-half_w + 5} {step - 5} 0 0"),
                "right": (half_w + 20, step, (half_w, step), f"{half_w - 5} {step - 5} 0 1"),
                "top": (step, -half_h - 20, (step, -half_h), f"{step + 5} {-half_h + 5} 1 0"),
                "bottom": (step, half_h + 20, (step, half_h), f"{step + 5} {half_h - 5} 3 0"),
            }[side]
            shapes.append(f"L 4 {x} {y} {inner[0]} {inner[1]} {{}}")
            shapes.append(f"T {{{port}}} {text} 0.2 0.2 {{}}")
            direction = {"INPUT": "in", "OUTPUT": "out"}.get(PINS.get(port, OTHER)[0], "inout")
            pins[port] = f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}"
    path.write_text("\n".join([
        f"v {{xschem version=3.4.7 file_version=1.2 generated by layout/views.py from {spice}", "}",
        "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"',
        f'spice_sym_def=".include {spice}"', "}", "V {}", "S {}", "E {}",
        *shapes, *(pins[p] for p in ports),
        f"T {{@symname}} {-half_w + 10} {-half_h + 5} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} {half_w - 10} {-half_h - 25} 0 1 0.2 0.2 {{}}", ""]))


def main():
    parser = argparse.ArgumentParser(usage="%(prog)s [--cell CELL] [--spice SPICE] [GDS] OUT",
                                     description="the macro's LEF, Verilog stub, xschem symbol and pin table; "
                                     "with no GDS, the stub and the symbol alone")
    parser.add_argument("paths", nargs="+", metavar="[GDS] OUT", help="the cell's GDS (optional), the output folder")
    parser.add_argument("--cell", help="the cell (default: the GDS's top cell)")
    parser.add_argument("--spice", help="its subckt (default: analog/CELL.spice)")
    args = parser.parse_args()
    if len(args.paths) > 2 or (len(args.paths) == 1 and not args.cell):
        parser.error("give GDS OUT, or --cell CELL OUT")
    *gds, out = args.paths
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if gds:
        cell, box, metal, labels = read_gds(gds[0], args.cell)
    else:
        cell = args.cell
    spice = args.spice or f"analog/{cell}.spice"
    ports = subckt_ports(spice, cell)
    written = [out / f"{cell}.v", out / f"{cell}.sym"]
    for old in written + [out / f"{cell}.lef", out / "pins.md"]:
        old.unlink(missing_ok=True)
    if gds:
        pins = pin_shapes(ports, metal, labels)
        written += [out / f"{cell}.lef", out / "pins.md"]
        write_lef(written[2], cell, box, pins, metal, f"{gds[0]} and {spice}")
        write_pins(written[3], cell, box, pins, f"{gds[0]} and {spice}")
    write_stub(written[0], cell, ports, spice)
    write_symbol(written[1], cell, ports, spice)
    print(f"views.py: {cell}, {len(ports)} ports: wrote {', '.join(map(str, written))}")


if __name__ == "__main__":
    main()
