"""Markdown tables from `signoff sim` run folders: python3 flow/summary.py corners|mc|sweep ...

corners FOLDER...: for each bench, each run's printed figures (name = number) that the table
names.
mc FIGURE=FOLDER...: the samples' FIGURE: mean, sigma, sigma/mean with its 95 % interval.
sweep FIGURE TARGET PARAM=FOLDER...: FIGURE of a run swept by --at PARAM, a row a corner and a
column a value, then the greatest and every figure over TARGET.
A folder with no run is an error; a run that printed no figure reads 'no figure', never an
empty cell.
"""
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (-?[\d.]+(?:[eE][-+]?\d+)?)\s*$")
SHOWN = {
    "iout": ["iout_ua", "vnt_mv", "vd1_vb2_mv", "vsd_m5_mv"],
    "linereg": ["diout_pct", "iout_114_ua", "iout_132_ua"],
    "startup": ["tsettle_us", "peak_over_final"],
    "tcopy": ["err_pct"],
    "loop": ["pm_deg", "crossover_hz", "loop_dc_gain_db"],
    "margins": ["sat_mco_mv", "sat_mko_mv", "sat_mct_mv", "sat_mkt_mv", "sat_mh_mv", "sat_po_mv",
                "sat_m3_mv", "sat_m7_mv", "sat_m1a_mv", "sat_mt_mv"],
}


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line.strip()):
            found[match[1]] = float(match[2])
    return found


def runs(folder):
    found = sorted(Path(folder).glob("spec/*/*/run.log"))
    if not found:
        sys.exit(f"summary: no runs in {folder}")
    return found


def corners(folders):
    for folder in folders:
        logs = runs(folder)
        bench = logs[0].parent.parent.name
        names = SHOWN[bench]
        print(f"\n### {bench} ({folder})\n")
        print("| run | " + " | ".join(names) + " |")
        print("|---" * (len(names) + 1) + "|")
        for log in logs:
            got = figures(log)
            cells = [f"{got[name]:.4g}" if name in got else "no figure" for name in names]
            print(f"| {log.parent.name} | " + " | ".join(cells) + " |")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"(-?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    return float(match[1]) * SUFFIX.get(match[2], 1)


def sweep(args):
    figure, target = args[0], float(args[1])
    for arg in args[2:]:
        param, folder = arg.split("=", 1)
        got = {}
        for log in runs(folder):
            corner, sep, value = log.parent.name.rpartition(f"_{param}_")
            if not sep:
                sys.exit(f"summary: {log.parent.name} in {folder} is not swept by {param}")
            got[corner, value] = figures(log).get(figure)
        corners = sorted({c for c, _ in got})
        values = sorted({v for _, v in got}, key=number)
        print(f"\n### {figure} by {param} ({folder})\n")
        print("| corner | " + " | ".join(f"{param} {v}" for v in values) + " |")
        print("|---" * (len(values) + 1) + "|")
        for c in corners:
            cells = ["no run" if (c, v) not in got else "no figure" if got[c, v] is None
                     else f"{got[c, v]:.4g}" for v in values]
            print(f"| {c} | " + " | ".join(cells) + " |")
        shown = [(x, c, v) for c in corners for v in values if (x := got.get((c, v))) is not None]
        if shown:
            worst = max(shown)
            print(f"\nGreatest: {worst[0]:.4g} ({worst[1]}, {param} {worst[2]}).", end=" ")
        over = [f"{x:.4g} ({c}, {param} {v})" for x, c, v in shown if x > target]
        print(f"Over {args[1]}: " + ("; ".join(over) if over else "none") + ".")
        if len(shown) < len(corners) * len(values):
            print(f"{len(corners) * len(values) - len(shown)} of {len(corners) * len(values)} "
                  f"runs gave no {figure} (no run or no figure).")


def chi2(p, n):
    """Wilson-Hilferty approximation of the chi-square quantile."""
    z = {0.025: -1.959964, 0.975: 1.959964}[p]
    return n * (1 - 2 / (9 * n) + z * math.sqrt(2 / (9 * n))) ** 3


def mc(folders):
    print("| run | figure | samples | mean | sigma | sigma/mean | 95 % interval of sigma/mean | least | greatest | no figure |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for arg in folders:
        name, folder = arg.split("=", 1)
        logs = [log for log in runs(folder) if "_sample_" in log.parent.name]
        values = [got[name] for log in logs if name in (got := figures(log))]
        missing = len(logs) - len(values)
        if len(values) < 2:
            sys.exit(f"summary: {folder} has {len(values)} samples with {name}")
        n = len(values)
        mean = sum(values) / n
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
        low = sigma * math.sqrt((n - 1) / chi2(0.975, n - 1)) / mean
        high = sigma * math.sqrt((n - 1) / chi2(0.025, n - 1)) / mean
        print(f"| {folder} | {name} | {n} | {mean:.4g} | {sigma:.4g} | {100 * sigma / mean:.2f} % | "
              f"{100 * low:.2f} to {100 * high:.2f} % | {min(values):.4g} | {max(values):.4g} | {missing} |")


if __name__ == "__main__":
    if len(sys.argv) < 3 or sys.argv[1] not in ("corners", "mc", "sweep"):
        sys.exit(__doc__)
    {"corners": corners, "mc": mc, "sweep": sweep}[sys.argv[1]](sys.argv[2:])
