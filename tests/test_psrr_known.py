import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/psrr.sp"
CASES = ROOT / "tests/cases"
VDD = 1.2
TOLERANCE_DB = 0.5
NODES = {"vsg_pg_1meg_db": -20.0, "vsg_po_1meg_db": -40.0, "vsg_vcp_1meg_db": -60.0,
         "vsg_pf_1meg_db": -40.0 - 10 * math.log10(1 + (2 * math.pi) ** 2), "filter_tau_us": 1.0,
         "bypass_open_us": 20.05,
         "vsg_vbg_1meg_db": -80.0, "vgs_nd_1meg_db": 20 * math.log10(0.5)}


def flat(db):
    return lambda f: db


def high_pass(db, fp):
    return lambda f: db + 10 * math.log10(1 + (fp / f) ** 2)


# stand-in: its rejection against frequency, or None where the deck must print no figure
KNOWN = {
    "psrr_flat40.sp": flat(40.0),
    "psrr_flat60.sp": flat(60.0),
    "psrr_onepole.sp": high_pass(30.0, 300e3),
    "psrr_unsettled.sp": None,
    "psrr_closed.sp": None,
}
AT = {"rej_1k_db": 1e3, "rej_10k_db": 1e4, "rej_100k_db": 1e5, "rej_1meg_ac_db": 1e6,
      "rej_1meg_tran_db": 1e6, "rej_1meg_db": 1e6, "rej_10meg_db": 1e7}


# the deck as signoff runs it, with models, buffers and dowref from the stand-in
def deck_on(stand_in):
    """The bench with what signoff supplies: parameters and temperature in, models out, cells from the stand-in."""
    lines = [f"* psrr on {stand_in}", f".param vdd={VDD}", f".param dvdd={VDD}", ".temp 27",
             f".include {CASES / 'psrr_cells.sp'}", f".include {CASES / stand_in}"]
    for line in DECK.read_text().splitlines()[1:]:
        if re.match(r"\s*\.(lib|include)\b", line, re.I):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures(stand_in):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck_on(stand_in))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        curve = (Path(folder) / "rejection.txt").read_text() if (Path(folder) / "rejection.txt").exists() else ""
    values = dict(re.findall(r"^(\w+) = (\S+)\s*$", log, re.M))
    return done.returncode, log, {k: float(v) for k, v in values.items()}, curve


def check(stand_in, known):
    rc, log, got, curve = figures(stand_in)
    misses = []
    if rc or "rror" in log:
        misses.append(f"ngspice exit {rc} or an error in the log")
    if known is None:
        if "rej_1meg_db" in got:
            misses.append(f"rej_1meg_db = {got['rej_1meg_db']} printed from a run that is not settled")
        return misses, got
    for name, f in AT.items():
        if name not in got:
            misses.append(f"{name} not printed")
        elif abs(got[name] - known(f)) > TOLERANCE_DB:
            misses.append(f"{name} = {got[name]:.3f}, known {known(f):.3f}")
    if "rej_min_db" in got and abs(got["rej_min_db"] - min(known(f) for f in AT.values())) > TOLERANCE_DB:
        misses.append(f"rej_min_db = {got['rej_min_db']:.3f}")
    for name, db in NODES.items():
        if name not in got or abs(got[name] - db) > TOLERANCE_DB:
            misses.append(f"{name} = {got.get(name)}, known {db:.2f}")
    points = [line.split() for line in curve.splitlines() if line.strip()]
    worst = max((abs(float(db) - known(float(f))) for f, db in points), default=math.inf)
    if worst > TOLERANCE_DB:
        misses.append(f"the written curve is {worst:.3f} dB off at worst")
    return misses, got


def main():
    failed = 0
    for stand_in, known in KNOWN.items():
        misses, got = check(stand_in, known)
        shown = ", ".join(f"{k} {got[k]:.3f}" for k in ("rej_1meg_tran_db", "rej_1meg_ac_db", "rej_1meg_db") if k in got)
        print(f"{'ok  ' if not misses else 'MISS'} {stand_in}: {shown or 'no figure'}")
        for miss in misses:
            print(f"     {miss}")
        failed += bool(misses)
    print(f"psrr known rejection: {len(KNOWN) - failed} of {len(KNOWN)} stand-ins read right")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
