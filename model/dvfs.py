"""DVFS supply sequences on the real-number model (make model)."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/model"
IVERILOG = os.environ.get("IVERILOG", "/usr/local/bin/iverilog")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"

# operating points a processor steps through, 250 us each
LEVELS = [1.20, 1.32, 1.14, 1.26, 1.32, 1.20, 1.14, 1.32, 1.26, 1.14,
          1.20, 1.32, 1.20, 1.26, 1.14, 1.32, 1.20, 1.26, 1.14, 1.20]
DWELL = 250e-6
SLEW = 10e-3 / 1e-6                      # V/s, the regulator's
DROOP = 0.05                             # V, when the clock speeds up after a rise
DROOP_AT, DROOP_FALL, DROOP_TAU = 10e-6, 0.5e-6, 3e-6
SAMPLE = 0.5e-6
# the transistors over the power-up, the first step to 1.32 V and its droop
TRANSISTOR_SPAN = 300e-6


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout
    return head + ("+changes" if dirty.strip() else "")


def avdd_sequence():
    """AVDD over the whole sequence, sampled every SAMPLE, never outside 1.14 to 1.32 V."""
    t = np.arange(0.0, len(LEVELS) * DWELL - SAMPLE / 2, SAMPLE)
    v = np.zeros_like(t)
    level = 0.0
    for k, target in enumerate(LEVELS):
        start = k * DWELL
        inside = (t >= start) & (t < start + DWELL)
        x = t[inside] - start
        slew = SLEW if k else 1.2 / 10e-6          # first: the power-up ramp, 10 us
        ramp = level + np.sign(target - level) * np.minimum(abs(target - level), slew * x)
        if k and target > level:
            arrive = abs(target - level) / slew + DROOP_AT
            y = x - arrive
            dip = np.where(y < 0, 0.0, np.where(y < DROOP_FALL, DROOP * y / DROOP_FALL,
                                                 DROOP * np.exp(-(y - DROOP_FALL) / DROOP_TAU)))
            ramp = ramp - dip
        v[inside] = np.clip(ramp, 1.14, 1.32) if k else ramp
        level = target
    return t, v


def run_model(t, v):
    WORK.mkdir(parents=True, exist_ok=True)
    stim = WORK / "dvfs.stim"
    stim.write_text("".join(f"{a * 1e6:.4f} {b:.5f} 27 0 0 0\n" for a, b in zip(t, v)))
    vvp = WORK / "dowref_rnm.vvp"
    subprocess.run([IVERILOG, "-g2012", "-Wall", "-o", str(vvp), str(ROOT / "model/dowref_rnm.sv"),
                    str(ROOT / "tb/dowref_rnm_tb.sv")], check=True)
    begin = time.process_time(), time.perf_counter()
    done = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim}"], capture_output=True, text=True, check=True)
    used = time.perf_counter() - begin[1]
    rows = [line.split() for line in done.stdout.splitlines() if re.match(r"^\d", line)]
    if "end" not in done.stdout.split() or len(rows) != len(t):
        sys.exit("make model: the model run stopped early")
    data = np.array(rows, dtype=float)
    return data[:, 0] * 1e-6, data[:, 1], used


def read_in(path):
    """A netlist of the project with its .include lines of analog/ read in."""
    text = (ROOT / path).read_text()
    return re.sub(r"(?im)^\.include\s+(analog/\S+)\s*$", lambda m: read_in(m[1]), text)


def run_transistors(t, v):
    """The whole circuit, schematic, at tt and 27 C, over the first TRANSISTOR_SPAN."""
    folder = WORK / "transistors"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    keep = t <= TRANSISTOR_SPAN
    points = " ".join(f"{a:.9g} {b:.6g}" for a, b in zip(t[keep], v[keep]))
    cells = [ROOT / f"analog/dowref_{name}.spice" for name in ("core", "bias", "amp", "start", "out", "ctl")]
    top = read_in("analog/dowref.spice")
    deck = "\n".join([
        "dvfs, whole circuit",
        *(f".lib {MODELS}/{lib}" for lib in ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
                                              "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt")),
        f".include {PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *(f".include {path}" for path in cells),
        top,
        ".option method=gear reltol=1e-4",
        ".temp 27",
        f"Va avdd 0 pwl({points})",
        "Vd dvdd 0 pwl(0 0 10u 1.2)",
        "Vlow low 0 0",
        "Xbpd pd_d low dvdd 0 sg13g2_buf_1",
        "Xbts tsel_d low dvdd 0 sg13g2_buf_1",
        "Xbfs fs_d low dvdd 0 sg13g2_buf_1",
        "Vio iout 0 0.55",
        "Vat atest 0 0.55",
        "X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref_est",
        ".control",
        "save i(Vio)",
        f"tran 50n {TRANSISTOR_SPAN:g} uic",
        "wrdata wave.txt i(Vio)",
        ".endc",
        ".end", ""])
    (folder / "deck.sp").write_text(deck)
    env = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT)}
    begin = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    used = time.perf_counter() - begin
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|Timestep too small", done.stdout + done.stderr):
        sys.exit(f"make model: the transistor run failed; see {folder}/run.log")
    data = np.loadtxt(folder / "wave.txt")
    return data[:, 0], data[:, 1], used


def first_droop():
    """Start of the first droop (the first rise's end plus DROOP_AT) and that rise's level."""
    k = next(k for k in range(1, len(LEVELS)) if LEVELS[k] > LEVELS[k - 1])
    return k * DWELL + (LEVELS[k] - LEVELS[k - 1]) / SLEW + DROOP_AT, LEVELS[k]


def ripple(t, i, start, span=20e-6):
    """IOUT's largest excursions (A) from its value at the droop's start, within span."""
    before = float(np.interp(start, t, i))
    inside = (t >= start) & (t <= start + span)
    return before, float(i[inside].min() - before), float(i[inside].max() - before)


def main():
    t, v = avdd_sequence()
    tm, im, model_s = run_model(t, v)
    short = t <= TRANSISTOR_SPAN
    _, _, model_short_s = run_model(t[short], v[short])
    tt, it, transistor_s = run_transistors(t, v)

    compare = (tt >= 30e-6) & (tt <= TRANSISTOR_SPAN)
    gap = 100 * np.max(abs(np.interp(tt[compare], tm, im) - it[compare]) / it[compare])
    settled = tm > 30e-6
    droop, level = first_droop()
    if droop + 20e-6 > TRANSISTOR_SPAN:
        sys.exit("make model: the first droop is not inside the transistors' span")
    ripples = {"model": ripple(tm, im, droop), "transistors": ripple(tt, it, droop)}
    lines = [
        "DVFS supply sequences on the real-number model",
        "================================================",
        "",
        f"Generated by `make model` (model/dvfs.py) at commit {commit()}; do not edit by hand.",
        "",
        f"AVDD steps through {len(LEVELS)} operating points between 1.14 and 1.32 V, {DWELL * 1e6:.0f} us each,",
        f"at {SLEW * 1e-6 * 1e3:.0f} mV/us, with a {DROOP * 1e3:.0f} mV droop {DROOP_AT * 1e6:.0f} us after each rise "
        f"(recovering with {DROOP_TAU * 1e6:.0f} us), clipped to the rail's range; 27 C, the model's tt parameters.",
        "",
        "| run | span | wall time |",
        "|---|---|---|",
        f"| model (Icarus) | {t[-1] * 1e3:.2f} ms | {model_s:.2f} s |",
        f"| model (Icarus) | {TRANSISTOR_SPAN * 1e6:.0f} us | {model_short_s:.2f} s |",
        f"| transistors (ngspice, schematic core, tt) | {TRANSISTOR_SPAN * 1e6:.0f} us | {transistor_s:.1f} s |",
        "",
        f"IOUT on the model after 30 us: {im[settled].min() * 1e6:.3f} to {im[settled].max() * 1e6:.3f} uA.",
        f"Model against transistors from 30 to {TRANSISTOR_SPAN * 1e6:.0f} us: largest gap {gap:.2f} % of the transistors' IOUT.",
        "",
        f"The first droop starts at {droop * 1e6:.1f} us (after the step to {level:.2f} V). IOUT within 20 us of it, "
        "against its value at the droop's start:",
        "",
        "| run | IOUT at the start | lowest | highest |",
        "|---|---|---|---|",
        *(f"| {name} | {start * 1e6:.4f} uA | {low * 1e9:+.1f} nA ({100 * low / start:+.2f} %) | "
          f"{high * 1e9:+.1f} nA ({100 * high / start:+.2f} %) |" for name, (start, low, high) in ripples.items()),
        "",
        "Figure: doc/figures/5_dvfs.png.",
        ""]
    (ROOT / "doc/dvfs.md").write_text("\n".join(lines))
    print("\n".join(lines))
    plot(t, v, tm, im, tt, it, droop, level)


def plot(t, v, tm, im, tt, it, droop, level):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom, zoom) = plt.subplots(4, 1, figsize=(7.5, 8.4), dpi=100)
    top.plot(t * 1e3, v, lw=0.8, color="tab:blue")
    top.set_ylabel("AVDD (V)")
    top.set_ylim(1.10, 1.36)
    middle.plot(tm * 1e3, im * 1e6, lw=0.8, color="tab:red", label="model")
    middle.set_ylabel("IOUT (uA)")
    middle.set_xlabel("time (ms)")
    middle.set_ylim(10.2, 10.7)
    top.sharex(middle)
    first = tm <= TRANSISTOR_SPAN
    bottom.plot(tm[first] * 1e6, im[first] * 1e6, lw=0.8, color="tab:red", label="model")
    bottom.plot(tt * 1e6, it * 1e6, lw=0.8, color="black", label="transistors (schematic core)")
    bottom.set_ylabel("IOUT (uA)")
    bottom.set_xlabel(f"time (us), the first {TRANSISTOR_SPAN * 1e6:.0f} us")
    bottom.set_ylim(0, 12)
    bottom.legend(loc="lower right", fontsize=8)
    a, b = droop - 25e-6, droop + 25e-6
    near = (tm >= a) & (tm <= b)
    zoom.plot(tm[near] * 1e6, im[near] * 1e6, lw=0.9, color="tab:red", label="model")
    near = (tt >= a) & (tt <= b)
    zoom.plot(tt[near] * 1e6, it[near] * 1e6, lw=0.9, color="black", label="transistors (schematic core)")
    zoom.set_ylabel("IOUT (uA)")
    zoom.set_xlabel(f"time (us), the step to {level:.2f} V and its droop")
    zoom.legend(loc="lower right", fontsize=8)
    supply = zoom.twinx()
    near = (t >= a) & (t <= b)
    supply.plot(t[near] * 1e6, v[near], lw=0.8, color="tab:blue", alpha=0.5)
    supply.set_ylabel("AVDD (V)", color="tab:blue")
    for axis in (top, middle, bottom, zoom):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Figure 5. IOUT through DVFS steps and droops (model, tt, 27 C; make model, commit {commit()})",
                    fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc/figures/5_dvfs.png"
    out.parent.mkdir(exist_ok=True)
    figure.savefig(out)


if __name__ == "__main__":
    main()
