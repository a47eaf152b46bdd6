"""Figures 1 to 3 and 6 of the datasheet from sign-off runs (make plots); Figure 4 is make
layout's, Figure 5 make model's. Each figure's caption names the commit it was made at.
Figures 1 and 6 run on the macro's extraction (signoff/dowref_macro.toml), 2 and 3 on
signoff/dowref.toml's six extracted cells."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/plots"
FIGURES = ROOT / "doc/figures"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
TEMPS = [-40, -20, 0, 20, 40, 60, 85, 100, 125]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout
    return head + ("+changes" if dirty.strip() else "")


def sim(bench, corners, *extra, config="signoff/dowref.toml"):
    folder = OUT / bench
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", "6",
                           "--out", str(folder), *extra], cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        sys.exit(f"make plots: signoff sim {bench} failed; see {OUT / bench}.log")
    return folder


def iout_against_temperature(tag):
    folder = sim("macro", CORNERS, "--at", "temp=" + ",".join(map(str, TEMPS)), "--at", "vdd=1.14,1.32",
                 config="signoff/dowref_macro.toml")
    values = {}
    for row in csv.DictReader(open(folder / "spec/values.csv")):
        if row["row"] != "macro_iout":
            continue
        corner, temp, vdd = re.match(r"(\S+) temp=(\S+) vdd=(\S+)", row["where"]).groups()
        values[(corner, float(vdd), float(temp))] = float(row["value"])
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, color in zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:green")):
        for vdd, style in ((1.14, "-"), (1.32, "--")):
            temps = [t for t in TEMPS if (corner, vdd, float(t)) in values]
            axis.plot(temps, [values[(corner, vdd, float(t))] for t in temps], style, color=color, marker=".",
                      label=f"{corner}, {vdd:.2f} V")
    axis.axhspan(6.5, 14, color="0.92", zorder=0)
    axis.set_ylim(6, 14.5)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("IOUT (uA), IOUT at 0.55 V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower center")
    axis.set_title(f"Figure 1. IOUT against temperature, macro extracted (macro bench, {tag})", fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURES / "1_iout_temperature.png")


def start_and_restart(tag):
    folder = sim("model", ["tt", "ss_hot"])
    figure, axes = plt.subplots(2, 1, figsize=(7.0, 5.0), dpi=100, sharex=True)
    for axis, corner in zip(axes, ("tt", "ss_hot")):
        run = folder / "spec/model" / corner
        data = np.loadtxt(run / "check_restarts/wave.txt")
        model = np.array([line.split() for line in (run / "model/restarts.log").read_text().splitlines()
                          if re.match(r"^\d", line)], dtype=float)
        axis.plot(data[:, 0] * 1e6, data[:, 1] * 1e6, color="black", lw=0.9, label="transistors, six cells extracted")
        axis.plot(model[:, 0], model[:, 1] * 1e6, color="tab:red", lw=0.9, label="model")
        for start, stop, name in ((50, 60, "pd"), (100, 110, "fs")):
            axis.axvspan(start, stop, color="0.9", zorder=0)
            axis.text(start + 1, 1, name, fontsize=8)
        axis.set_ylabel(f"IOUT (uA), {corner}")
        axis.set_ylim(0, 16)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, loc="upper right")
    axes[1].set_xlabel("time (us): AVDD ramp 1 us, power-down 50 to 60 us, forced start 100 to 110 us")
    axes[0].set_title(f"Figure 2. Start-up and the two restarts (model bench, {tag})", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "2_start_restart.png")


def loop_gain(tag):
    folder = sim("loop", CORNERS)
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for corner, color in zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:green")):
        data = np.loadtxt(folder / "spec/loop" / corner / "loop_gain.txt")
        gain.semilogx(data[:, 0], data[:, 1], color=color, label=corner)
        phase.semilogx(data[:, 0], data[:, 3], color=color)
    gain.axhline(0, color="0.5", lw=0.6)
    phase.axhline(-180, color="0.5", lw=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    gain.legend(fontsize=8)
    gain.set_title(f"Figure 3. Loop gain broken at PG, six cells extracted (loop bench, {tag})", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "3_loop_gain.png")


# signoff's extraction gives one of PF's two shorted dummies the net's Metal1 area as its
# source junction (signoff/pending, signoff_pex_shorted_device); the same deck again with
# that source at its drain's size
SHORTED = re.compile(r"^(X\S+ xout_pf \S+ xout_pf .*?ad=(\S+) pd=(\S+)) as=(\S+) ps=\S+", re.M)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    return float(text[:-1]) * UNITS[text[-1]] if text[-1] in UNITS else float(text)


def drawn_junction(run):
    """The run's deck once more in a folder beside it, the shorted device's source at its drain's size."""
    again = run.parent / (run.name + "_drawn")
    again.mkdir(exist_ok=True)
    text = (run / "cells.spice").read_text()
    false = [m for m in SHORTED.finditer(text) if value(m[4]) > 100 * value(m[2])]
    if len(false) != 1:
        sys.exit(f"make plots: {len(false)} shorted devices on PF with a false junction in {run}/cells.spice, one expected")
    m = false[0]
    text = text[:m.start()] + f"{m[1]} as={m[2]} ps={m[3]}" + text[m.end():]
    (again / "cells.spice").write_text(text)
    (again / "run.sp").write_text((run / "run.sp").read_text())
    spiceinit = run.parent.parent.parent / "spice"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=again, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(spiceinit), "PDK": "ihp-sg13g2"})
    (again / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (again / "rejection.txt").exists():
        sys.exit(f"make plots: the rerun in {again} failed")
    return again


def rejection(tag):
    folder = sim("macro_psrr", CORNERS, config="signoff/dowref_macro.toml")
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, color in zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:green")):
        run = folder / "spec/macro_psrr" / corner
        drawn = np.loadtxt(drawn_junction(run) / "rejection.txt")
        data = np.loadtxt(run / "rejection.txt")
        axis.semilogx(drawn[:, 0], drawn[:, 1], color=color, label=corner)
        axis.semilogx(data[:, 0], data[:, 1], color=color, lw=0.7, ls=":")
    axis.plot([], [], color="0.3", lw=0.7, ls=":", label="as extracted, PF's dummy with a false junction")
    axis.axhline(20, color="0.5", lw=0.6, ls="--", label="design target: no dip under 20 dB")
    axis.plot([1e6], [40], "v", color="0.3", label="row: 40 dB at 1 MHz")
    axis.set_xlim(1e3, 1e7)
    axis.set_ylim(top=axis.get_ylim()[1] + 15)  # room for the legend
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("relative rejection (dVDD/VDD)/(dIOUT/IOUT) (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2, loc="upper center")
    axis.set_title(f"Figure 6. Supply rejection, AC, macro extracted (macro_psrr bench, {tag})", fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURES / "6_rejection.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    FIGURES.mkdir(exist_ok=True)
    tag = f"commit {commit()}"
    iout_against_temperature(tag)
    start_and_restart(tag)
    loop_gain(tag)
    rejection(tag)


if __name__ == "__main__":
    main()
