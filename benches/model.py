"""The real-number model held to the transistors at one corner (sign-off bench model)."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])
DVDD = float(os.environ.get("SIGNOFF_DVDD", VDD))
IVERILOG = os.environ.get("IVERILOG", "/usr/local/bin/iverilog")

FIT_TEMPS = (-40.0, 27.0, 100.0, 125.0)  # C, at 1.2 V
FIT_SUPPLIES = (1.14, 1.32)              # V, at 27 C
CHECK_TEMPS = (0.0, 85.0)
CHECK_SUPPLIES = (1.26, 1.14, 1.32)
# IOUT over the probe unit's current as drawn in dowref_out: the half unit XMH, the
# NMOS re-mirror 1:1, and PO (240u/4u) to the IOUT copy (480u/4u)
OUT_RATIO = 0.5 * 1.0 * 2.0
TRAMP = 1e-6                             # s, AVDD ramp at every start
SETTLE_BAND = 0.05

# restart schedule at the corner's temperature and supply (s)
# 40 us after each release: with dowref_out extracted the bypass reopened 30.2 us after pd at
# ss_hot (doc/failures.md, F52)
T_PD = (50e-6, 60e-6)                    # pd high
T_FS = (100e-6, 110e-6)                  # fs high
T_END = 150e-6
AFTER = 20e-6                            # the compared point after each release
# the supply AC run and its fit: five poles, the fit's error over |h| at most FIT_RMS rms and
# FIT_MAX at any frequency (three poles missed by 6 to 14 % rms at the four corners, four
# by 0.2 to 3.7 % rms and up to 7.4 %: trial fits on the AC runs of the files of this change)
AC_SPAN = (1e3, 10e6)                    # Hz
AC_PER_DECADE = 20
SUPPLY_POLES = 5
FIT_RMS, FIT_MAX = 0.02, 0.05
W_SCALE = 2 * math.pi * 1e6              # rad/s, s's scale in the fit
RIPPLE = (1e6, 10e-3, 16)                # Hz, V, periods: the model's own 1 MHz ripple, as psrr.sp's


# the whole circuit's nets at the restarts' end: guesses for the supply AC run's operating point
AC_NODES = ("pg", "d1", "vb1", "vb2", "nt", "nr", "ve", "ks",
            *(f"xout.{node}" for node in ("po", "p1", "pf", "nd", "pk", "tm", "vcp", "vbg", "vb", "vbt", "ng", "yb",
                                          "yt", "vq", "vr", "byd")))


class Failed(Exception):
    pass


def read_in(path):
    """A netlist of the project with its .include lines of analog/ read in."""
    text = (ROOT / path).read_text()
    return re.sub(r"(?im)^\.include\s+(analog/\S+)\s*$", lambda m: read_in(m[1]), text)


def top_subckt():
    """analog/dowref.spice as the decks see it: dowref_est carries the wiring estimate."""
    return read_in("analog/dowref.spice")


def wire_lines():
    return [line for line in (ROOT / "analog/dowref_wires.spice").read_text().splitlines() if line.startswith("Cw")]


def fit_subckt():
    """The four blocks that the fit sees, wired as in the top, with their wiring estimate."""
    wires = [line for line in wire_lines() if not re.search(r"\s(ten|tenb)\s", line)]
    return "\n".join([
        ".subckt fit_blocks AVDD VSS pg vb2 pd pdb fs fsb ks",
        "Xcore  AVDD VSS pg d1 vb1 vb2 nt nr ve dowref_core",
        "Xbias  AVDD VSS vb2 nt nr ve pd pdb fs fsb dowref_bias",
        "Xamp   AVDD VSS d1 vb2 pg pdb fsb dowref_amp",
        "Xstart AVDD VSS pg vb1 pd pdb fs fsb ks dowref_start",
        *wires,
        ".ends fit_blocks"])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def supply_steps(levels, hold):
    """AVDD ramped to the first level, then 2 us steps to each next one, each held `hold`."""
    points, t = [(0.0, 0.0), (TRAMP, levels[0])], TRAMP + hold
    windows = [(t - 2e-6, t)]
    for level in levels[1:]:
        points += [(t, points[-1][1]), (t + 2e-6, level)]
        t += 2e-6 + hold
        windows.append((t - 2e-6, t))
    return points, windows, t


def pulse(on, off, high):
    return [(0.0, 0.0), (on, 0.0), (on + 10e-9, high), (off, high), (off + 10e-9, 0.0)]


def deck(title, temp, body, saves, tstop, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([
        title,
        f'.include "{HEADER}"',
        f".temp {temp:g}",
        f'.include "{NETLIST}"',
        body,
        # 1 Tohm on every node: check_0C stopped with "timestep too small" at ff_hot (F57)
        ".option rshunt=1e12",
        ".control",
        "save " + " ".join(saves),
        f"tran 50n {tstop:.9g} uic",
        "wrdata wave.txt " + " ".join(saves),
        ".endc",
        ".end", ""])
    (folder / "deck.sp").write_text(text)
    return folder


def ngspice(folder):
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|aborted", line)]
    if done.returncode or bad or not (folder / "wave.txt").exists():
        raise Failed(f"ngspice in {folder.relative_to(RUN)}: {bad[0] if bad else 'exit ' + str(done.returncode)}")
    temp = float(re.search(r"(?m)^[.]temp (\S+)", (folder / "deck.sp").read_text())[1])
    if f"TEMP = {temp:f}" not in log:
        raise Failed(f"ngspice in {folder.relative_to(RUN)} ran at another temperature")
    data = np.loadtxt(folder / "wave.txt")
    return data[:, 0], data[:, 1::2]


def fit_run(temp):
    """The fit blocks at one temperature; at the corner's own, the restarts as well."""
    dynamic = temp == TEMP
    supplies = ([VDD] if dynamic else []) + [1.2] + ([*FIT_SUPPLIES] if temp == 27.0 else [])
    supplies = list(dict.fromkeys(supplies))
    points, windows, tstop = supply_steps(supplies, 28e-6 if dynamic else 20e-6)
    pd_wave = fs_wave = [(0.0, 0.0)]
    if dynamic:
        # back to the corner's supply, then one restart of each kind as in the check
        points += [(tstop, points[-1][1]), (tstop + 2e-6, VDD)]
        shift = tstop - T_PD[0] + 12e-6
        pd_wave = pulse(shift + T_PD[0], shift + T_PD[1], VDD)
        fs_wave = pulse(shift + T_FS[0], shift + T_FS[1], VDD)
        tstop = shift + T_END
    body = "\n".join([
        fit_subckt(),
        f"Va avdd 0 {pwl(points)}",
        f"Vpd pd 0 {pwl(pd_wave)}",
        f"Vfs fs 0 {pwl(fs_wave)}",
        "Epdb pdb 0 vol='v(avdd)-v(pd)'",
        "Efsb fsb 0 vol='v(avdd)-v(fs)'",
        "X1 avdd 0 pg vb2 pd pdb fs fsb ks fit_blocks",
        # probe: a mirror unit on PG, its drain held at VB2 as the core's M4 and M6 are;
        # its supply is a copy of AVDD, so i(Va) is the blocks' own current
        "Eap avp 0 avdd 0 1",
        "XMU du pg avp avp sg13_lv_pmos w=20u l=8u ng=2",
        "Vmu du vu 0",
        "Eu vu 0 vb2 0 1",
        # the rest of the output block's gates on PG (XMH, XMBF, XMBU, XTI, XTI2; XMBT is
        # the probe's size)
        "XLH lh pg avp avp sg13_lv_pmos w=10u l=8u",
        "XLB lh pg avp avp sg13_lv_pmos w=2.5u l=8u",
        "XLU lh pg avp avp sg13_lv_pmos w=20u l=8u ng=2",
        "XLT lh pg avp avp sg13_lv_pmos w=0.5u l=16u",
        "XLT2 lh pg avp avp sg13_lv_pmos w=0.5u l=16u",
        "Elh lh 0 vb2 0 1",
    ])
    folder = deck(f"fit at {temp:g} C", temp, body, ["i(Vmu)", "i(Va)", "v(avdd)"], tstop, RUN / f"fit_{temp:g}C")
    t, y = ngspice(folder)
    unit, iavdd = y[:, 0], -y[:, 1]
    result = {"supplies": {v: mean(t, unit, w) for v, w in zip(supplies, windows)}}
    if dynamic:
        result |= {"t": t, "unit": unit, "avdd": y[:, 2], "shift": shift, "first": windows[0][1],
                   "iq": mean(t, iavdd, windows[0]), "ipd": mean(t, iavdd, (shift + T_PD[1] - 2e-6, shift + T_PD[1]))}
    return result


def check_deck(temp, points, pd_wave, fs_wave, tstop, name, nodes=()):
    """The whole circuit; returns time, IOUT and the listed nets of X1 at the run's end."""
    body = "\n".join([
        top_subckt(),
        f"Va avdd 0 {pwl(points)}",
        f"Vd dvdd 0 pwl(0 0 {TRAMP:g} {DVDD:g})",
        f"Vpdi pdi 0 {pwl(pd_wave)}",
        f"Vfsi fsi 0 {pwl(fs_wave)}",
        "Vtsi tsi 0 0",
        # the controller's flip-flops drive the mode pins through the kit's buffers on DVDD
        "Xbpd pd_d pdi dvdd 0 sg13g2_buf_1",
        "Xbts tsel_d tsi dvdd 0 sg13g2_buf_1",
        "Xbfs fs_d fsi dvdd 0 sg13g2_buf_1",
        "Vio iout 0 0.55",
        "Vat atest 0 0.55",
        "X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref_est",
    ])
    saves = ["i(Vio)", "v(avdd)", *(f"v(x1.{node})" for node in nodes)]
    folder = deck(f"whole circuit at {temp:g} C", temp, body, saves, tstop, RUN / name)
    t, y = ngspice(folder)
    return t, y[:, 0], {node: float(y[-1, 2 + k]) for k, node in enumerate(nodes)}


def check_settled(temp):
    points, windows, tstop = supply_steps(CHECK_SUPPLIES, 20e-6)
    t, iout, _ = check_deck(temp, points, [(0, 0)], [(0, 0)], tstop, f"check_{temp:g}C")
    return {v: mean(t, iout, w) for v, w in zip(CHECK_SUPPLIES, windows)}


def check_restarts():
    """The restarts; the run ends 40 us after fs, settled with the bypass open, and its last
    values seed the supply AC run's operating point."""
    points = [(0.0, 0.0), (TRAMP, VDD)]
    return check_deck(TEMP, points, pulse(*T_PD, DVDD), pulse(*T_FS, DVDD), T_END, "check_restarts", AC_NODES)


def out_deck(body, analysis, saves, folder):
    """dowref_out with its wiring estimate, the mode pins at AVDD's levels."""
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([
        f"output block at {TEMP:g} C",
        f'.include "{HEADER}"',
        f".temp {TEMP:g}",
        f'.include "{NETLIST}"',
        body,
        "Epdb pdb 0 vol='v(avdd)-v(pd)'",
        "Efsb fsb 0 vol='v(avdd)-v(fs)'",
        "Vten ten 0 0",
        "Etenb tenb 0 avdd 0 1",
        "Vio iout 0 0.55",
        "Vat atest 0 0.55",
        "Xout avdd 0 pg iout atest ten tenb pd pdb fs fsb ks dowref_out",
        ".control",
        "save " + " ".join(saves),
        analysis,
        "wrdata wave.txt " + " ".join(saves),
        ".endc",
        ".end", ""])
    (folder / "deck.sp").write_text(text)
    return folder


def out_open():
    """The fit blocks driving dowref_out through the check's restarts: the bypass opens
    when byd falls."""
    points = [(0.0, 0.0), (TRAMP, VDD)]
    body = "\n".join([
        fit_subckt(),
        f"Va avdd 0 {pwl(points)}",
        f"Vpd pd 0 {pwl(pulse(*T_PD, VDD))}",
        f"Vfs fs 0 {pwl(pulse(*T_FS, VDD))}",
        "X1 avdd 0 pg vb2 pd pdb fs fsb ks fit_blocks"])
    saves = ["v(xout.byd)", "v(pg)", "v(avdd)"]
    folder = out_deck(body, f"tran 50n {T_END:.9g} uic", saves, RUN / "out_open")
    t, y = ngspice(folder)
    byd, pg, avdd = y[:, 0], y[:, 1], y[:, 2]
    t114 = float(t[np.argmax(avdd >= 1.14)])
    opens = {}
    for label, start, end in (("up", t114, T_PD[0]), ("pd", T_PD[1] + 5e-9, T_FS[0]), ("fs", T_FS[1] + 5e-9, T_END)):
        inside = (t > start) & (t < end)
        high = byd[inside] > 0.5 * VDD
        if not high.any() or high[-1]:
            raise Failed(f"the bypass did not close and open again after the {label} start")
        # the last closed sample, then the crossing between it and the next
        k = np.nonzero(inside)[0][np.nonzero(high)[0][-1]]
        edge = t[k] + (byd[k] - 0.5 * VDD) / (byd[k] - byd[k + 1]) * (t[k + 1] - t[k])
        opens[label] = float(edge - start)
    return opens, mean(t, VDD - pg, (T_END - 2e-6, T_END))


def supply_ac(ends, i_end):
    """IOUT's relative response to AVDD, (dIout/Iout) / (dAVDD/AVDD), the inverse of the
    rejection as psrr.sp defines it: the whole circuit at the restarts' end, settled with the
    bypass open, its operating point from guesses at that run's last values as psrr.sp takes
    its own (reltol 1e-3, 1 Tohm on every node, doc/failures.md, F12)."""
    body = "\n".join([
        top_subckt(),
        ".nodeset " + " ".join(f"v(x1.{node})={value:.6g}" for node, value in ends.items()),
        ".option reltol=1e-3 rshunt=1e12",
        f"Va avdd 0 dc {VDD:.9g} ac 1",
        f"Vd dvdd 0 dc {DVDD:.9g}",
        "Vlow low 0 0",
        "Xbpd pd_d low dvdd 0 sg13g2_buf_1",
        "Xbts tsel_d low dvdd 0 sg13g2_buf_1",
        "Xbfs fs_d low dvdd 0 sg13g2_buf_1",
        "Vio iout 0 0.55",
        "Vat atest 0 0.55",
        "X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref_est"])
    folder = RUN / "supply_ac"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join([
        f"whole circuit, AVDD to IOUT at {TEMP:g} C",
        f'.include "{HEADER}"',
        f".temp {TEMP:g}",
        f'.include "{NETLIST}"',
        body,
        ".control",
        "save i(Vio) v(avdd) v(x1.xout.byd)",
        "op",
        "print i(Vio) v(x1.xout.byd)",
        f"ac dec {AC_PER_DECADE} {AC_SPAN[0]:g} {AC_SPAN[1]:g}",
        "let h = i(Vio) / v(avdd)",
        "wrdata wave.txt h",
        ".endc",
        ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted", line)]
    if done.returncode or bad or not (folder / "wave.txt").exists() or f"TEMP = {TEMP:f}" not in log:
        raise Failed(f"ngspice in supply_ac: {bad[0] if bad else 'exit ' + str(done.returncode)}")
    iop = re.search(r"(?m)^i\(vio\)\s*=\s*(\S+)", log)
    byd = re.search(r"(?m)^v\(x1\.xout\.byd\)\s*=\s*(\S+)", log)
    if not byd or float(byd[1]) > 0.5 * VDD:
        raise Failed("the bypass is not open at the supply AC run's operating point")
    if not iop or abs(float(iop[1]) - i_end) > 0.005 * i_end:
        raise Failed(f"the supply AC run's operating point is more than 0.5 % from the restarts' end ({i_end * 1e6:.4f} uA)")
    data = np.loadtxt(folder / "wave.txt")
    return data[:, 0], (data[:, 1] + 1j * data[:, 2]) * VDD / float(iop[1]), float(iop[1])


def basis(x, poles):
    """The fit's real basis over x: 1 / (x - p) for a real pole; for a complex pair, given
    once with its imaginary part above zero, the sum of its two fractions and j times their
    difference."""
    cols = []
    for p in poles:
        if p.imag == 0:
            cols.append(1 / (x - p.real))
        else:
            cols += [1 / (x - p) + 1 / (x - p.conjugate()), 1j / (x - p) - 1j / (x - p.conjugate())]
    return np.array(cols).T


def realization(poles):
    """A and b of a real state space whose transfer c (x - A)^-1 b is the basis weighted by c."""
    n = sum(1 if p.imag == 0 else 2 for p in poles)
    a, b, k = np.zeros((n, n)), np.zeros(n), 0
    for p in poles:
        if p.imag == 0:
            a[k, k], b[k], k = p.real, 1.0, k + 1
        else:
            a[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[k], k = 2.0, k + 2
    return a, b


def lstsq(a, b):
    """Real least squares of a complex system."""
    return np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)[0]


def vector_fit(f, h, npoles, rounds=40):
    """h = d + e x + sum c_k basis_k(x), x = s / W_SCALE, by vector fitting (B. Gustavsen and
    A. Semlyen, Rational approximation of frequency domain responses by vector fitting, IEEE
    Trans. Power Delivery 14, 1999) on the error over |h|: each round moves the poles to the
    zeros of sigma, from pairs spread over the span; a pole in the right half-plane is mirrored.
    The e x term is IOUT's capacitive feedthrough, still rising at 10 MHz."""
    x = 2j * math.pi * f / W_SCALE
    weight = 1 / abs(h)
    poles = [complex(-b / 100, b) for b in np.geomspace(0.005, 5, npoles // 2)] + [complex(-1.0, 0.0)] * (npoles % 2)
    for _ in range(rounds):
        phi = basis(x, poles)
        rows = np.hstack([phi, np.ones((len(x), 1)), x[:, None], -h[:, None] * phi])
        sigma = lstsq(rows * weight[:, None], h * weight)[-phi.shape[1]:]
        a, b = realization(poles)
        poles = [complex(-abs(r.real), r.imag) for r in np.linalg.eigvals(a - np.outer(b, sigma)) if r.imag >= 0]
    rows = np.hstack([basis(x, poles), np.ones((len(x), 1)), x[:, None]])
    coef = lstsq(rows * weight[:, None], h * weight)
    fit = {"poles": poles, "c": coef[:-2], "d": float(coef[-2]), "e": float(coef[-1])}
    return fit, abs(response(fit, x) - h) / abs(h)


def response(fit, x):
    return basis(x, fit["poles"]) @ fit["c"] + fit["d"] + fit["e"] * x


def roots_of(fit):
    """The poles and the zeros (rad/s) of d + sum c_k basis_k, the feedthrough left out."""
    a, b = realization(fit["poles"])
    return np.linalg.eigvals(a) * W_SCALE, np.linalg.eigvals(a - np.outer(b, fit["c"]) / fit["d"]) * W_SCALE


def sections(roots):
    """Roots (rad/s) as the model's sections: each conjugate pair and each two real roots of
    one sign as (F Hz, Q), the roots of 1 + s / (Q 2 pi F) + (s / (2 pi F))^2, lowest F
    first; a real root left over as F Hz, the root of 1 + s / (2 pi F)."""
    pairs = [(r, r.conjugate()) for r in roots if r.imag > 0]
    single = []
    for side in (-1, 1):
        real = sorted((r.real for r in roots if r.imag == 0 and np.sign(r.real) == side), key=abs)
        pairs += [(real[k], real[k + 1]) for k in range(0, len(real) - 1, 2)]
        single += real[len(real) // 2 * 2:]
    out = []
    for r1, r2 in sorted(pairs, key=lambda pair: abs(pair[0] * pair[1])):
        w = math.sqrt((r1 * r2).real)
        out.append((w / (2 * math.pi), -w / (r1 + r2).real))
    return out, [-r / (2 * math.pi) for r in single]


def supply_term(fit, gamma, i_op):
    """The model's supply term at the corner: the fitted relative response with its static
    slope set to GAMMA's (main takes GAMMA from the same fit, so the two agree), as sections
    of DC gain 1 that AVDD passes before GAMMA, and the feedthrough as a capacitance from
    AVDD into IOUT."""
    q = gamma * VDD / (1 + gamma * (VDD - 1.2))          # the model's static relative slope
    if abs(gamma) < 1e-3:
        raise Failed(f"GAMMA {gamma * 100:.3f} %/V: the supply term's sections can't ride on a static slope near zero")
    h0 = float(response(fit, np.zeros(1)).real[0])
    # 1 + (H - H0) / q without the feedthrough: d' = 1 + (d - H0) / q, c' = c / q
    poles, zeros = roots_of({"poles": fit["poles"], "c": fit["c"] / q, "d": 1 + (fit["d"] - h0) / q})
    params = {}
    for kind, roots in (("P", poles), ("Z", zeros)):
        pairs, single = sections(roots)
        if len(pairs) != 2 or len(single) != 1:
            raise Failed(f"the supply term's {'poles' if kind == 'P' else 'zeros'} don't fall into two pairs and one: "
                         + ", ".join(f"{r / (2 * math.pi * 1e3):.4g} kHz" for r in roots))
        for k, (freq, quality) in enumerate(pairs, 1):
            params |= {f"F{kind}{k}": freq, f"Q{kind}{k}": quality}
        params[f"F{kind}3"] = single[0]
    params["C_FT"] = fit["e"] / W_SCALE * i_op / VDD
    return params, h0, q


def term(params, s, q, i_op):
    """The model's relative response to AVDD at s (rad/s): the sections as
    model/dowref_rnm.sv writes them times the static slope q, plus the feedthrough."""
    g = np.ones_like(s)
    for k in (1, 2):
        for kind, power in (("Z", 1), ("P", -1)):
            w, quality = 2 * math.pi * params[f"F{kind}{k}"], params[f"Q{kind}{k}"]
            g = g * (1 + s / (quality * w) + (s / w) ** 2) ** power
    g = g * (1 + s / (2 * math.pi * params["FZ3"])) / (1 + s / (2 * math.pi * params["FP3"]))
    return q * g + params["C_FT"] * s * VDD / i_op


def mean(t, y, window):
    a, b = window
    inside = (t >= a) & (t <= b)
    if inside.sum() < 3:
        raise Failed(f"no samples in {a * 1e6:.1f} to {b * 1e6:.1f} us")
    return float(TRAPEZOID(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def start_figures(t, y, start, end):
    """Peak over final, time to half the final and to within 5 % for good, from `start`."""
    final = mean(t, y, (end - 2e-6, end))
    inside = (t >= start) & (t <= end)
    tt, yy = t[inside] - start, y[inside] / final
    if final <= 1e-7:
        raise Failed(f"the current is dead ({final:.3g} A) before {end * 1e6:.1f} us")
    half = tt[np.argmax(yy >= 0.5)] if (yy >= 0.5).any() else math.nan
    out = np.nonzero(abs(yy - 1) > SETTLE_BAND)[0]
    settle = tt[out[-1] + 1] if len(out) and out[-1] + 1 < len(tt) else (0.0 if not len(out) else math.nan)
    return {"final": final, "peak": float(yy.max()), "half": float(half), "settle": float(settle)}


def shape(x, dead, wn, peak):
    """The model's start: the same equation as model/dowref_rnm.sv."""
    y = np.maximum(x - dead, 0.0)
    if peak <= 1.0001:
        s = 1 - (1 + wn * y) * np.exp(-wn * y)
    else:
        zeta = -math.log(peak - 1) / math.sqrt(math.pi ** 2 + math.log(peak - 1) ** 2)
        wd = wn * math.sqrt(1 - zeta ** 2)
        s = 1 - np.exp(-zeta * wn * y) * (np.cos(wd * y) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * y))
    return np.where(x > dead, s, 0.0)


def fit_shape(fig):
    """Dead time and natural frequency that give the measured half time and settling time."""
    peak = max(fig["peak"], 1.0)
    x = np.linspace(0, 40, 40001)
    s = shape(x, 0.0, 1.0, peak)
    half1 = x[np.argmax(s >= 0.5)]
    out = np.nonzero(abs(s - 1) > SETTLE_BAND)[0]
    settle1 = x[out[-1] + 1]
    if not (fig["settle"] > 0 and math.isfinite(fig["settle"]) and math.isfinite(fig["half"])):
        raise Failed(f"no start time to fit: {fig}")
    if fig["settle"] > fig["half"] and settle1 > half1:
        wn = (settle1 - half1) / (fig["settle"] - fig["half"])
        dead = fig["half"] - half1 / wn
        if dead >= 0:
            return dead, wn, peak
    return 0.0, settle1 / fig["settle"], peak


def law(kelvin, i300, alpha, ifall, tfall):
    """The model's temperature law at 1.2 V, as in model/dowref_rnm.sv."""
    return i300 * (kelvin / 300.15) ** alpha - ifall * np.exp((kelvin - 300.15) / tfall)


def fit_law(kelvin, current):
    """ALPHA and TFALL by search, I300 and IFALL by least squares at each try."""

    def solve(alphas, tfalls):
        best = (math.inf,)
        for tfall in tfalls:
            a = (kelvin[None, :] / 300.15) ** alphas[:, None]
            b = -np.exp((kelvin - 300.15) / tfall)[None, :].repeat(len(alphas), 0)
            aa, ab, bb = (a * a).sum(1), (a * b).sum(1), (b * b).sum(1)
            ay, by = (a * current).sum(1), (b * current).sum(1)
            det = aa * bb - ab * ab
            i300 = (ay * bb - by * ab) / det
            ifall = (aa * by - ab * ay) / det
            error = np.sqrt((((a * i300[:, None] + b * ifall[:, None]) - current) ** 2).sum(1))
            k = int(np.nanargmin(error))
            if error[k] < best[0]:
                best = (float(error[k]), float(i300[k]), float(alphas[k]), float(ifall[k]), float(tfall))
        return best

    best = solve(np.linspace(-1.0, 2.0, 601), np.geomspace(3.0, 300.0, 300))
    best = solve(np.linspace(best[2] - 0.01, best[2] + 0.01, 201), np.geomspace(best[4] / 1.03, best[4] * 1.03, 61))
    if not math.isfinite(best[0]) or best[0] > 0.002 * current.mean():
        raise Failed(f"the temperature law does not fit the block runs: {dict(zip(kelvin - 273.15, current))}")
    return best[1:]


def fit(runs):
    kelvin = np.array([temp + 273.15 for temp in FIT_TEMPS])
    current = np.array([runs[temp]["supplies"][1.2] for temp in FIT_TEMPS])
    if (current <= 0).any():
        raise Failed(f"a fit current is not positive: {current}")
    i300, alpha, ifall, tfall = fit_law(kelvin, current)
    at27 = runs[27.0]["supplies"]
    gamma = (at27[1.32] - at27[1.14]) / (0.18 * at27[1.2])
    dyn = runs[TEMP]
    t, unit, shift = dyn["t"], dyn["unit"], dyn["shift"]
    t114 = float(t[np.argmax(dyn["avdd"] >= 1.14)])
    up = start_figures(t, unit, t114, dyn["first"])
    pd = start_figures(t, unit, shift + T_PD[1], shift + T_FS[0])
    fs = start_figures(t, unit, shift + T_FS[1], shift + T_END)
    params = {"I300": OUT_RATIO * i300, "ALPHA": alpha, "IFALL": OUT_RATIO * ifall, "TFALL": tfall,
              "GAMMA": float(gamma), "R_TEST": 1.0,
              "IQ": dyn["iq"], "IPD": max(dyn["ipd"], 0.0)}
    for kind, fig in (("UP", up), ("PD", pd), ("FS", fs)):
        dead, wn, peak = fit_shape(fig)
        params |= {f"DEAD_{kind}": dead, f"WN_{kind}": wn, f"PEAK_{kind}": peak}
    return params, {"up": up, "pd": pd, "fs": fs}


def run_model(params, rows, name):
    """rows: (time_us, avdd, temp_c, pd, tsel, fs); returns time_us and iout."""
    folder = RUN / "model"
    folder.mkdir(exist_ok=True)
    stim = folder / f"{name}.stim"
    stim.write_text("".join(f"{t:.4f} {v:.5f} {c:g} {p} {s} {f}\n" for t, v, c, p, s, f in rows))
    vvp = folder / "dowref_rnm.vvp"
    if not vvp.exists():
        define = [f"-Pdowref_rnm_tb.{key}={value:.9g}" for key, value in params.items()]
        subprocess.run([IVERILOG, "-g2012", "-Wall", *define, "-o", str(vvp),
                        str(ROOT / "model/dowref_rnm.sv"), str(ROOT / "tb/dowref_rnm_tb.sv")],
                       check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    lines = [line.split() for line in done.stdout.splitlines() if re.match(r"^\d", line)]
    if done.returncode or "end" not in done.stdout.split() or len(lines) != len(rows):
        raise Failed(f"the model run {name} failed; see {folder.name}/{name}.log")
    data = np.array(lines, dtype=float)
    return data[:, 0] * 1e-6, data[:, 1]


def sampled(points, pd_wave, fs_wave, temp, tstop, step=0.05e-6):
    times = np.arange(0.0, tstop + step / 2, step)
    avdd = np.interp(times, *zip(*points))
    pd = np.interp(times, *zip(*pd_wave)) > 0.5 * DVDD
    fs = np.interp(times, *zip(*fs_wave)) > 0.5 * DVDD
    return [(t * 1e6, v, temp, int(p), 0, int(f)) for t, v, p, f in zip(times, avdd, pd, fs)]


def restarts_and_supply():
    """The restarts, then the supply AC run from their end."""
    t, iout, ends = check_restarts()
    return t, iout, supply_ac(ends, float(iout[-1]))


def model_ripple(params):
    """The model's rejection of RIPPLE on AVDD from 20 us after the bypass's opening, read
    over whole periods with the drift removed, as psrr.sp reads the transistors'; at 1.14 V
    the ripple rides 20 mV higher, as the model holds IOUT at zero below 1.14 V."""
    freq, amp, periods = RIPPLE
    step = 10e-9
    level = max(VDD, 1.14 + 2 * amp)
    t0 = TRAMP + params["T_OPEN"] + 20e-6
    t1 = t0 + 20e-6
    times = np.arange(0.0, t1 + periods / freq, step)
    avdd = np.minimum(times / TRAMP, 1.0) * level + np.where(times >= t0, amp * np.sin(2 * math.pi * freq * (times - t0)), 0.0)
    t_m, i_m = run_model(params, [(t * 1e6, v, TEMP, 0, 0, 0) for t, v in zip(times, avdd)], "ripple")
    inside = t_m >= t1 - step / 2
    ts, y = t_m[inside], i_m[inside]
    half = len(ts) // 2
    slope = (y[half:].mean() - y[:half].mean()) / (ts[half:].mean() - ts[:half].mean())
    y = y - y[:half].mean() - slope * (ts - ts[:half].mean())
    ripple = 2 * abs((y * np.exp(-2j * math.pi * freq * ts)).mean())
    return 20 * math.log10((amp / level) / (ripple / i_m[inside].mean()))


def rejection_db(h):
    return -20 * np.log10(abs(h))


def main():
    with ThreadPoolExecutor(max_workers=3) as pool:
        # the longest chain first: the restarts, then the supply AC run from their end
        restarts = pool.submit(restarts_and_supply)
        opens = pool.submit(out_open)
        fits = {temp: pool.submit(fit_run, temp) for temp in FIT_TEMPS}
        settled = {temp: pool.submit(check_settled, temp) for temp in CHECK_TEMPS}
        fits = {temp: job.result() for temp, job in fits.items()}
        settled = {temp: job.result() for temp, job in settled.items()}
        t_tr, i_tr, (f_ac, h_ac, i_op) = restarts.result()
        opens, vsg_pg = opens.result()
    params, fitted_starts = fit(fits)
    # one opening for every cause: the timer and its resets are the same
    params["T_OPEN"] = float(np.mean(list(opens.values())))

    # the supply term: the fit of the whole circuit's response
    supply_fit, error = vector_fit(f_ac, h_ac, SUPPLY_POLES)
    fit_rms, fit_max = float(np.sqrt((error ** 2).mean())), float(error.max())
    poles, zeros = roots_of(supply_fit)
    h0 = float(response(supply_fit, np.zeros(1)).real[0])
    kHz = lambda roots: ", ".join(f"{r.real / 2e3 / math.pi:.4g}{r.imag / 2e3 / math.pi:+.4g}j" if r.imag else
                                  f"{r.real / 2e3 / math.pi:.4g}" for r in sorted(roots, key=abs))
    described = (f"{SUPPLY_POLES} poles {kHz(poles)} kHz, zeros {kHz(zeros)} kHz (with d {supply_fit['d']:.4g}),"
                 f" feedthrough {supply_fit['e'] / W_SCALE * 1e9:.4g} ns s, DC {h0:+.4f}")
    if fit_rms > FIT_RMS or fit_max > FIT_MAX:
        raise Failed(f"the supply fit misses the AC run by {fit_rms * 100:.2f} % rms, {fit_max * 100:.2f} % at most "
                     f"(limits {FIT_RMS * 100:g} and {FIT_MAX * 100:g} %): {described}")
    # the static slope is the whole circuit's too: the output block's cascodes add one of the
    # other sign to the blocks' (doc/failures.md, F56); the level stays the blocks'
    gamma_blocks = params["GAMMA"]
    params["GAMMA"] = h0 / (VDD - h0 * (VDD - 1.2))
    supply, h0, q = supply_term(supply_fit, params["GAMMA"], i_op)
    params |= supply
    s_ac = 2j * math.pi * f_ac
    fitted = response(supply_fit, s_ac / W_SCALE)
    target = fitted - h0 + q
    modelled = term(params, s_ac, q, i_op)
    if (abs(modelled - target) > 1e-6 * abs(target)).any():
        raise Failed("the model's sections do not give the fitted supply term")
    at_1meg = int(np.argmin(abs(f_ac - 1e6)))
    rej_model = model_ripple(params)
    if abs(rej_model - rejection_db(modelled[at_1meg])) > 1.0:
        raise Failed(f"the model run rejects {rej_model:.2f} dB at 1 MHz, its sections "
                     f"{rejection_db(modelled[at_1meg]):.2f} dB: the discrete sections miss their term")

    compared = []
    for temp in CHECK_TEMPS:
        points, windows, tstop = supply_steps(CHECK_SUPPLIES, 20e-6)
        t_m, i_m = run_model(params, sampled(points, [(0, 0)], [(0, 0)], temp, tstop), f"settled_{temp:g}C")
        for v, w in zip(CHECK_SUPPLIES, windows):
            compared.append((f"{temp:g} C, {v:.2f} V", mean(t_m, i_m, w), settled[temp][v]))

    points = [(0.0, 0.0), (TRAMP, VDD)]
    pd_wave, fs_wave = pulse(*T_PD, DVDD), pulse(*T_FS, DVDD)
    t_m, i_m = run_model(params, sampled(points, pd_wave, fs_wave, TEMP, T_END), "restarts")
    for label, release in (("20 us after pd", T_PD[1]), ("20 us after fs", T_FS[1])):
        at = release + 10e-9 + AFTER
        compared.append((label, float(np.interp(at, t_m, i_m)), float(np.interp(at, t_tr, i_tr))))

    t114 = float(t_tr[np.argmax(np.interp(t_tr, *zip(*points)) >= 1.14)])
    starts = {}
    for label, start, end in (("up", t114, T_PD[0]), ("pd", T_PD[1], T_FS[0]), ("fs", T_FS[1], T_END)):
        starts[label] = (start_figures(t_m, i_m, start, end), start_figures(t_tr, i_tr, start, end))

    i27 = float(law(300.15, params["I300"], params["ALPHA"], params["IFALL"], params["TFALL"]))
    print(f"fit: I300 {params['I300'] * 1e6:.4f} uA, alpha {params['ALPHA']:.4f}, fall {params['IFALL'] * 1e6:.4f} uA "
          f"e-fold {params['TFALL']:.2f} K (probe unit x {OUT_RATIO:g}), gamma {gamma_blocks * 100:.3f} %/V, "
          f"IQ {params['IQ'] * 1e6:.2f} uA, IPD {params['IPD'] * 1e9:.2f} nA")
    for temp in FIT_TEMPS:
        print(f"fit point {temp:g} C, 1.2 V: probe {fits[temp]['supplies'][1.2] * 1e6:.4f} uA")
    for kind, fig in fitted_starts.items():
        k = kind.upper()
        print(f"fit start {kind}: peak {fig['peak']:.3f}, half {fig['half'] * 1e6:.3f} us, settle {fig['settle'] * 1e6:.3f} us"
              f" -> dead {params['DEAD_' + k] * 1e6:.3f} us, wn {params['WN_' + k]:.4g} rad/s")
    print("fit bypass: opens " + ", ".join(f"{k} {v * 1e6:.3f} us" for k, v in opens.items())
          + f" after the start (dowref_out on the fit blocks), PG's VSG {vsg_pg:.4f} V")
    print(f"fit supply: (dIout/Iout) / (dAVDD/AVDD) of the whole circuit at {i_op * 1e6:.4f} uA, {AC_SPAN[0]:g} to "
          f"{AC_SPAN[1]:g} Hz: {described}; error {fit_rms * 100:.2f} % rms, {fit_max * 100:.2f} % at most")
    print(f"model supply term: static slope gamma {params['GAMMA'] * 100:.3f} %/V, the whole circuit's "
          f"(the blocks' {gamma_blocks * 100:+.3f} %/V); sections: poles " + ", ".join(
              [f"{params[f'FP{k}'] / 1e3:.4g} kHz Q {params[f'QP{k}']:.3g}" for k in (1, 2)] + [f"{params['FP3'] / 1e3:.4g} kHz"])
          + "; zeros " + ", ".join(
              [f"{params[f'FZ{k}'] / 1e3:.4g} kHz Q {params[f'QZ{k}']:.3g}" for k in (1, 2)] + [f"{params['FZ3'] / 1e3:.4g} kHz"])
          + f"; feedthrough {params['C_FT'] * 1e15:.4g} fF")
    for k in range(0, len(f_ac), AC_PER_DECADE):
        print(f"rejection at {f_ac[k]:.0f} Hz: AC {rejection_db(h_ac[k]):.2f} dB, fit {rejection_db(fitted[k]):.2f} dB, "
              f"model's term {rejection_db(modelled[k]):.2f} dB")
    print(f"rejection at 1 MHz of the model run: {rej_model:.2f} dB")
    worst = 0.0
    for label, model, transistors in compared:
        err = 100 * (model - transistors) / transistors
        worst = max(worst, abs(err))
        print(f"{label}: model {model * 1e6:.4f} uA, transistors {transistors * 1e6:.4f} uA, error {err:+.3f} %")
    for label, (m, tr) in starts.items():
        print(f"start {label}: model settles in {m['settle'] * 1e6:.3f} us (peak {m['peak']:.3f}), "
              f"transistors {tr['settle'] * 1e6:.3f} us (peak {tr['peak']:.3f})")
    print("model parameters: " + ", ".join(f"{key} {value:.6g}" for key, value in params.items()))
    print(f"i27_ua = {i27 * 1e6:.5g}")
    print(f"alpha = {params['ALPHA']:.5g}")
    print(f"tsu_model_us = {starts['up'][0]['settle'] * 1e6:.4g}")
    print(f"tsu_transistor_us = {starts['up'][1]['settle'] * 1e6:.4g}")
    print(f"tsu_pd_model_us = {starts['pd'][0]['settle'] * 1e6:.4g}")
    print(f"tsu_pd_transistor_us = {starts['pd'][1]['settle'] * 1e6:.4g}")
    print(f"tsu_fs_model_us = {starts['fs'][0]['settle'] * 1e6:.4g}")
    print(f"tsu_fs_transistor_us = {starts['fs'][1]['settle'] * 1e6:.4g}")
    print(f"t_open_us = {params['T_OPEN'] * 1e6:.4g}")
    print(f"gamma_pct_v = {params['GAMMA'] * 100:.4g}")
    print(f"gamma_blocks_pct_v = {gamma_blocks * 100:.4g}")
    print(f"supply_fit_rms_pct = {fit_rms * 100:.3g}")
    print(f"supply_fit_max_pct = {fit_max * 100:.3g}")
    print(f"rej_1meg_ac_db = {rejection_db(h_ac[at_1meg]):.4g}")
    print(f"rej_1meg_fit_db = {rejection_db(fitted[at_1meg]):.4g}")
    print(f"rej_1meg_model_db = {rej_model:.4g}")
    print(f"iout_err_pct = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", "") or ""
        print(f"model bench: no figure: {error} {detail}".strip())
        sys.exit(1)
