"""Writes analog/dowref_wires.spice: the wiring between the cells, from the macro's extraction.

    python3 analog/wires.py EXTRACTED_DIR OUT

EXTRACTED_DIR holds signoff's extractions of the macro (dowref.spice) and of the six cells.
A net between cells gets the macro's capacitance on it less what the cells' own extractions
put on the ports that it joins: a part to AVDD of 1 fF or more stays on AVDD, the rest goes
to VSS.
"""
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"avdd": "AVDD", "vdd": "AVDD", "vss": "VSS"}


def caps(path):
    """{net: {other net: farads}} of an extracted netlist, and its .subckt's ports."""
    found, ports = defaultdict(lambda: defaultdict(float)), []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
        elif words and words[0][0] in "Cc" and len(words) >= 4:
            a, b, value = words[1], words[2], float(words[3])
            found[a.lower()][b.lower()] += value
            found[b.lower()][a.lower()] += value
    if not ports:
        raise SystemExit(f"wires: {path} has no .subckt line")
    return found, ports


def side(net):
    return SUPPLIES.get(net, "")


def main(folder, out):
    macro, _ = caps(folder / "dowref.spice")
    body = (ROOT / "analog/dowref_cells.spice").read_text()
    joined = defaultdict(list)          # net of the top: [(cell, its port)]
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        cell = words[-1]
        _, ports = caps(folder / f"{cell}.spice")
        if len(ports) != len(words) - 2:
            raise SystemExit(f"wires: {words[0]} has {len(words) - 2} nodes, {cell} {len(ports)} ports")
        for net, port in zip(words[1:-1], ports):
            joined[net].append((cell, port))
    leaf = {cell: caps(folder / f"{cell}.spice")[0] for cell in {c for pairs in joined.values() for c, _ in pairs}}

    lines = []
    for net, pairs in joined.items():
        if len(pairs) < 2 or side(net.lower()) or net != net.lower():
            continue                     # one cell's own, a supply, or a pin of the macro
        if net not in macro:
            raise SystemExit(f"wires: the macro's extraction has no net {net}")
        to_avdd = sum(v for other, v in macro[net].items() if side(other) == "AVDD")
        whole = sum(macro[net].values())
        for cell, port in pairs:
            own = leaf[cell][port.lower()]
            to_avdd -= sum(v for other, v in own.items() if side(other) == "AVDD")
            whole -= sum(own.values())
        if to_avdd < 1e-15:
            to_avdd = 0.0
        if whole - to_avdd < 0:
            raise SystemExit(f"wires: {net} has less capacitance in the macro than in its cells")
        lines.append(f"Cw_{net:<5} {net:<5} VSS  {(whole - to_avdd) * 1e15:.1f}f")
        if to_avdd:
            lines.append(f"Cwa_{net:<4} {net:<5} AVDD {to_avdd * 1e15:.1f}f")
    head = ["* Written by analog/wires.py from signoff's extraction of the macro (layout/dowref.py)",
            "* less the six cells' own; do not edit. Wiring capacitance on the nets between the cells,",
            "* included inside dowref_est and by the decks that wire the cells by hand."]
    Path(out).write_text("\n".join(head + lines) + "\n")
    print(f"wires: {len(lines)} capacitors on {sum(1 for l in lines if l.startswith('Cw_'))} nets, {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(Path(sys.argv[1]), sys.argv[2])
