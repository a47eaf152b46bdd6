"""Rewrites the characteristics table of doc/datasheet.md from a sign-off run.

    python3 doc/datasheet.py "clean-clone CI of commit abc1234" [build/signoff]
"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "doc/datasheet.md"
BEGIN, END = "<!-- characteristics: begin -->", "<!-- characteristics: end -->"


# each cell's own configuration: the cell extracted, the other blocks schematic (the
# amplifier's: all six extracted, as its row asks)
CELLS = [
    ("dowref_core", "core_iout", "IOUT", "uA", "tt", ""),
    ("dowref_bias", "bias_iout", "IOUT", "uA", "tt", ""),
    ("dowref_amp", "amp_loop_pm", "Loop phase margin", "deg", "tt", ""),
    ("dowref_start", "start_startup", "Start-up to within 5 %", "us", "tt tramp=1u", ", 1 and 100 us ramps"),
    ("dowref_out", "out_test_copy", "ATEST against IOUT", "%", r"tt vatest=0\.[47]", ", ATEST at 0.4 / 0.7 V"),
    ("dowref_ctl", "ctl_top_function", "Mode errors", "", "tt", ""),
]


def values(folder):
    rows = {}
    for row in csv.DictReader(open(folder / "spec/values.csv")):
        rows.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    return rows


def number(x, digits=3):
    return f"{x:.{digits}g}" if abs(x) < 10 ** digits else f"{x:.0f}"


def span(points, typical=None, digits=3):
    if not points:
        raise SystemExit("datasheet: a row has no values in the run")
    low, high = min(v for _, v in points), max(v for _, v in points)
    typ = [v for where, v in points if typical and re.fullmatch(typical, where)]
    return number(low, digits), " / ".join(number(v, digits) for v in typ) if typ else "", number(high, digits)


def main():
    run = sys.argv[1]
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/signoff"
    whole = values(folder / "dowref")
    macro = values(folder / "dowref_macro")
    own = {cell: values(folder / cell) for cell, *_ in CELLS}
    ext, mod = f"extraction, {run}", f"model against extraction, {run}"
    table = [
        "| characteristic | min | typ | max | unit | conditions | source |",
        "|---|---|---|---|---|---|---|",
    ]

    def add(name, figures, unit, conditions, source):
        table.append(f"| {name} | {figures[0]} | {figures[1]} | {figures[2]} | {unit} | {conditions} | {source} |")

    add("Output current IOUT", span(whole["iout_range"], r"tt temp=27 vdd=1\.(14|32)", 4), "uA",
        "four corners, -40, 27, 125 C, 1.14 and 1.32 V; typ tt 27 C at 1.14 / 1.32 V", ext)
    add("Output current IOUT, the macro extracted", span(macro["macro_iout"], r"tt temp=27 vdd=1\.(14|32)", 4), "uA",
        "signoff/dowref_macro.toml: the whole macro extracted flat; as above", ext)
    add("IOUT change, 1.14 to 1.32 V", span(whole["line_reg"], "tt"), "%", "four corners; typ tt", ext)
    add("IOUT mismatch, sigma/mean", ("", number(whole["mismatch_sigma"][0][1] * 100), ""), "%",
        "tt, 30 seeded samples, untrimmed", ext)
    add("Start-up to within 5 %", span(whole["startup"], "tt tramp=1u"), "us",
        "from AVDD passing 1.14 V, ramps from 0 V of 1 and 100 us, four corners, DVDD at 0; typ tt 1 us ramp", ext)
    add("Quiescent current", ("", number(whole["iq"][0][1]), ""), "uA",
        "tt, 1.2 V, 27 C, less IOUT and ATEST", ext)
    add("Power-down current (AVDD)", ("", "", number(whole["pd_current"][0][1])), "nA", "ff, 1.32 V, 125 C", ext)
    add("ATEST against IOUT", span(whole["test_copy"], r"tt vatest=0\.[47]"), "%",
        "route mode, ATEST at 0.4 / 0.7 V, four corners", ext)
    add("ATEST against IOUT, mismatch", ("", "", number(max(v for _, v in whole["test_copy_mismatch"]))), "%",
        "tt, 30 samples, ATEST at 0.4 and 0.7 V, worst sample", ext)
    add("Supply rejection at 1 MHz", span(whole["psrr_1meg"], "tt"), "dB",
        "(dVDD/VDD)/(dIOUT/IOUT), four corners (stretch goal 40 dB, not met)", ext)
    add("Loop phase margin", span(whole["loop_pm"], "tt"), "deg", "mirror loop broken at PG, four corners", ext)
    add("Model error on IOUT", span(whole["model_match"], "tt"), "%",
        "the worst at each corner over 0 and 85 C at 1.14, 1.26, 1.32 V and 20 us after a restart from pd and from fs",
        mod)
    for cell, row, name, unit, typical, conditions in CELLS:
        add(f"{name}, {cell}'s own configuration", span(own[cell][row], typical, 4), unit,
            f"signoff/{cell}.toml, four corners{conditions}; typ tt", ext)
    logs = lambda bench: sorted((folder / "dowref/spec" / bench).glob("*/run.log"))

    def printed(bench, name):
        found = {}
        for log in logs(bench):
            hit = re.search(rf"^{name} = (\S+)", log.read_text(), re.M)
            if hit:
                found[log.parent.name] = float(hit[1])
        if not found:
            raise SystemExit(f"datasheet: no {name} in the {bench} runs")
        return found

    def corners(found, digits=3):
        keys = sorted(found, key=lambda k: [c in k for c in ("ff_hot", "ss_hot", "ss_cold", "tt")], reverse=True)
        return "; ".join(f"{k} {number(found[k], digits)}" for k in keys)

    least = printed("psrr", "rej_min_db")
    hz = printed("psrr", "rej_min_hz")
    table.append(f"| Supply rejection, least from 1 kHz to 10 MHz | {number(min(least.values()))} | | | dB | "
                 f"{'; '.join(f'{k} {number(least[k])} at {number(hz[k] / 1e3)} kHz' for k in sorted(least))} "
                 f"(Figure 6) | {ext} |")
    off = printed("tcopy", "atest_off_na")
    add("ATEST current, route off", ("", "", number(max(off.values()))), "nA",
        "pin at 0.4 and 0.7 V, four corners, worst", ext)
    sag = printed("top", "iout_sag_10_pct")
    add("IOUT deviation while route is loaded", ("", number(sag["tt"]), number(max(sag.values()))), "%",
        "load of 10 from 00 with IOUT delivered, largest deviation at the top deck's time steps of up to 20 ns; "
        "a glitch of a few ns at the switch's edge, under 1 % in hand runs on the design of 5deb7e6, is left out; "
        f"{corners(sag)}", ext)
    glitch = {}
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        wave = folder / "dowref/spec/model" / corner / "check_restarts/wave.txt"
        t, i = [], []
        for line in wave.read_text().splitlines():
            f = line.split()
            t.append(float(f[0]))
            i.append(abs(float(f[1])))
        before = [x for tt, x in zip(t, i) if 45e-6 < tt < 50e-6]
        peak = max(x for tt, x in zip(t, i) if 50e-6 <= tt < 50.5e-6)
        glitch[corner] = peak / (sum(before) / len(before))
    add("IOUT peak entering power-down, over IOUT", span([(k, v) for k, v in glitch.items()], "tt"), "",
        "the model bench's restart at 50 us, transistors (Figure 2)", ext)
    starts = []
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        log = (folder / "dowref/spec/model" / corner / "command.log").read_text()
        found = re.search(r"start up: model settles in (\S+) us .*transistors (\S+) us", log)
        if not found:
            raise SystemExit(f"datasheet: no start-up line in the model bench's log at {corner}")
        starts.append(f"{corner} {found[1]} / {found[2]}")
    table.append(f"| Start-up, model / transistors | | | | us | 1 us ramp: {'; '.join(starts)} | {mod} |")
    text = SHEET.read_text()
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    note = (f"Generated by doc/datasheet.py from {run}; do not edit by hand. Min and max are over the\n"
            "four sign-off corners and the listed conditions; typ is tt.")
    SHEET.write_text(head + BEGIN + "\n" + note + "\n\n" + "\n".join(table) + "\n" + END + tail)


if __name__ == "__main__":
    main()
