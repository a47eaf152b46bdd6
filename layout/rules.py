import json
import os
import sys

import klayout.db as db

JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# name, drawn layer, json prefix
WIDE_RULES = [("M1", (8, 0), "M1")] + [
    (f"M{n}", ld, "Mn") for n, ld in zip(range(2, 6), [(10, 0), (30, 0), (50, 0), (67, 0)])]
SHOW = 3


def error(msg):
    print(f"rules: ERROR: {msg}")
    sys.exit(2)


def rule_values():
    if os.environ.get("RULES_JSON"):
        path = os.environ["RULES_JSON"]
    elif os.environ.get("PDK_ROOT"):
        path = os.path.join(os.environ["PDK_ROOT"], JSON)
    else:
        error("PDK_ROOT is not set")
    try:
        with open(path) as f:
            rules = json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        error(f"cannot read drc_rules from {path}: {e!r}")

    def value(key):
        try:
            return float(rules[key])
        except (KeyError, TypeError, ValueError):
            error(f"rule value {key} missing or not a number in {path}")
    return value


def load(gds, top):
    if not os.path.isfile(gds):
        error(f"{gds}: no such file")
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        error(f"{gds}: cannot read ({e})")
    if top:
        cell = ly.cell(top)
    else:
        tops = ly.top_cells()
        cell = tops[0] if len(tops) == 1 else None
    if cell is None:
        error(f"{gds}: no top cell {top}" if top else f"{gds}: not one top cell; name it")
    if cell.bbox().empty():
        error(f"{gds}: cell {cell.name} is empty")
    return ly, cell


def lu_b(layer, chip, reach):
    activ, psd, nwell, digisub = layer(1, 0), layer(14, 0), layer(31, 0), layer(60, 0)
    # as the kit deck derives pwell, nactiv, nact_fet and ptap
    pwell = db.Region(chip) - layer(46, 21) - nwell - (digisub - digisub.sized(-1))
    nact = (activ - (psd + layer(7, 21))) & pwell
    ptap = activ & psd & pwell
    ties = ptap.interacting(layer(6, 0) & layer(8, 0) & ptap)
    # inscribed 256-gon: the reach falls short of the radius by under 2 nm in 20 um
    disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 256)
    # piece by piece: on a tie grid with holes, Region.minkowski_sum takes minutes
    reach = db.Region([p.minkowski_sum(disc, False) for p in ties.decompose_convex_to_region().each()])
    far = nact - reach
    return [p.bbox() for p in far.each()]


def wide_space(metal, wide_from, width, run, space):
    wide = wide_from.sized(-width // 2).sized(width // 2)
    bad = []
    # projection edge pairs are clipped to where the edges face each other
    for ep in metal.space_check(space, False, db.Region.Projection).interacting(wide).each():
        for e in (ep.first, ep.second):
            if any(part.length() > run for part in (db.Edges([e]) & wide).each()):
                bad.append(ep.bbox())
                break
    return bad


def main(argv):
    if len(argv) not in (2, 3):
        error("usage: rules.py GDS [TOPCELL]")
    value = rule_values()
    ly, cell = load(argv[1], argv[2] if len(argv) == 3 else None)

    def d(um):
        return round(um / ly.dbu)

    def layer(l, t):
        i = ly.find_layer(l, t)
        return db.Region() if i is None else db.Region(cell.begin_shapes_rec(i))

    results = [("LU.b", f"N+ in PWell beyond {value('LU_b')} um of a contacted tie",
                lu_b(layer, cell.bbox(), d(value("LU_b"))))]
    checks = [(f"{name}.{x}", layer(*ld), layer(*ld), f"{key}_{x}") for name, ld, key in WIDE_RULES for x in "ef"]
    tm2 = layer(134, 0)
    checks.append(("TM2.bR", tm2, tm2 - layer(27, 0), "TM2_bR"))
    for rule, metal, wide_from, key in checks:
        w, run, s = value(key + "_w"), value(key + "_cr"), value(key)
        results.append((rule, f"space < {s} um beside a line wider than {w} um over a run > {run} um",
                        wide_space(metal, wide_from, d(w), d(run), d(s))))

    for rule, text, bad in results:
        places = " ".join(f"({b.left * ly.dbu:.3f},{b.bottom * ly.dbu:.3f};{b.right * ly.dbu:.3f},"
                          f"{b.top * ly.dbu:.3f})" for b in bad[:SHOW])
        print(f"{rule}: {len(bad)} ({text}){' at ' + places if bad else ''}")
    ok = not any(bad for _, _, bad in results)
    print(f"rules: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
