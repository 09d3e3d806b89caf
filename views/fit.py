#!/usr/bin/env python3
"""hp_ota behavioural model fit"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

from cards import CardError, limit_corners

CONFIG = "signoff/ota.toml"
LIMITS = "signoff/ota.limits.toml"
SCHEMATIC = "build/spice/hp_ota.spice"
REPLICAS = "build/views/fit_replicas.spice"
FIT_CONFIG = "views/fit.toml"
MODEL_CONFIG = "views/model.toml"
BENCHES = ["ac", "loop", "slew", "swing", "supply", "offset", "noise", "icmr"]
IREF = 10e-6
VREF = 1.0
CL = 2e-12

# Estimates of the parasitics that the figures cannot separate: the second stage's gate and
# the first stage's drains on O1, and the drains of M6 and M7 on OUT.
C1 = 0.15e-12
CO = 0.2e-12

# ac runs at input levels this far from the 10 % tail drop, for the exponents of gm1 and of
# the first stage's gain; they stay clear of the levels that the side-by-side test holds
EXPONENT_OFFSETS = [-0.3, -0.2, 0.6, 0.7]
VDD = 3.3

# The ac bench holds OUT at this level, where the gain, GBW and phase margin are fitted
OUT_REF = 1.65

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class FitError(Exception):
    pass


def number(text, what):
    if not NUMBER.match(text):
        raise FitError(f"{what}: '{text}' is not a number")
    return float(text)


def figures(text, bench, where):
    """The figures that signoff sim printed for BENCH at WHERE, from its line 'BENCH WHERE: k=v, ...'."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {where}: ")]
    if len(lines) != 1:
        raise FitError(f"signoff sim printed {len(lines)} lines for {bench} at {where}")
    out = {}
    for item in lines[0].split(": ", 1)[1].split(","):
        item = item.strip()
        if "=" not in item:
            raise FitError(f"{bench} at {where}: unparsed figure '{item}'")
        name, value = item.split("=", 1)
        out[name] = number(value, f"{bench} at {where}: {name}")
    return out


def need(figs, name, what):
    if name not in figs:
        raise FitError(f"{what}: no figure {name}")
    return figs[name]


def worst_corner(values):
    """The corner of least icmr_high from (corner, value) pairs, the first of equal ones."""
    if not values:
        raise FitError("no icmr_high figures")
    best = None
    for corner, value in values:
        if not isinstance(value, float) or math.isnan(value):
            raise FitError(f"icmr_high at {corner} is not a number")
        if best is None or value < best[1]:
            best = (corner, value)
    return best[0]


def replicas(text):
    """The fit bench's replicas of M5, M7, Cc and Rz, each a copy of its device line in the schematic TEXT."""
    devices = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("X"):
            devices[tokens[0].upper()] = tokens

    def sizes(name, nodes):
        tokens = devices.get(name)
        if tokens is None:
            raise FitError(f"the schematic has no {name}")
        if len(tokens) < nodes + 3 or not all("=" in t for t in tokens[nodes + 2:]):
            raise FitError(f"the schematic's {name} line is garbled: {' '.join(tokens)}")
        return " ".join(tokens[nodes + 1:])

    segments = sorted((int(m.group(1)) for k in devices for m in [re.fullmatch(r"XRZ_(\d+)", k)] if m))
    if not segments:
        raise FitError("the schematic has no segments XRZ_1 and on")
    if segments != list(range(1, len(segments) + 1)):
        raise FitError(f"the schematic's Rz segments are not numbered 1 to {len(segments)}: {segments}")
    lines = ["* Replicas of the schematic's M5, M7, Cc and Rz for the fit bench, written by views/fit.py",
             f"Xreplica replica_drain ibias vdd vdd {sizes('XM5', 4)}",
             f"Xm7 m7_drain ibias vdd vdd {sizes('XM7', 4)}",
             f"Xcc cc_top 0 {sizes('XCC', 2)}"]
    nodes = ["rz_a"] + [f"rz_{n}" for n in segments[:-1]] + ["0"]
    for n in segments:
        lines.append(f"Xrz_{n} {nodes[n - 1]} {nodes[n]} 0 {sizes(f'XRZ_{n}', 3)}")
    return "\n".join(lines) + "\n"


def write_replicas(schematic, path):
    if not os.path.isfile(schematic):
        raise FitError(f"no schematic {schematic}")
    with open(schematic) as fh:
        text = replicas(fh.read())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def read_values_csv(path, row):
    """(corner, value) of ROW in signoff's values.csv, in the file's order."""
    if not os.path.isfile(path):
        raise FitError(f"no values file {path}")
    with open(path) as fh:
        lines = fh.read().strip().splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise FitError(f"{path}: unexpected heading")
    out = []
    for n, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 5:
            raise FitError(f"{path}:{n}: unparsed line '{line}'")
        if fields[0] == row:
            out.append((fields[1], number(fields[2], f"{path}:{n}")))
    if not out:
        raise FitError(f"{path}: no {row} rows")
    return out


def read_swing(path):
    """The swing bench's scan: output levels, rising, and the open-loop gain in dB at each."""
    if not os.path.isfile(path):
        raise FitError(f"no swing scan {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise FitError(f"{path}: garbled") from None
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise FitError(f"{path}: too few or garbled points")
    levels, gains = data[:, 0], data[:, 1]
    if np.any(np.diff(levels) <= 0):
        raise FitError(f"{path}: the levels do not rise")
    return levels, gains


def fitted_levels(levels, low, high):
    """The scan's levels that the output stage is fitted to: every other one inside the 6 dB
    window, from the first, and the ac bench's own level, where the gain itself is fitted. The
    others in the window are left for the side-by-side test."""
    inside = [i for i, v in enumerate(levels) if low < v < high]
    if len(inside) < 6:
        raise FitError(f"the swing scan has {len(inside)} levels inside its window, too few to fit")
    chosen = set(inside[::2])
    chosen.update(i for i in inside if abs(levels[i] - OUT_REF) < 1e-6)
    return sorted(chosen)


def logistic(y):
    return 1.0 / (1.0 + np.exp(-np.clip(y, -40.0, 40.0)))


def tail_shape(v, lam, vtail, wtail):
    """The model's tail current against the lower input, one at VREF."""
    return (1.0 + lam * (VREF - v)) * logistic((vtail - v) / wtail) / logistic((vtail - VREF) / wtail)


def fit_tail(levels, currents):
    """lambda, vtail and wtail of the tail shape, and the current at VREF."""
    levels = np.asarray(levels, float)
    currents = np.asarray(currents, float)
    if levels.size < 10 or levels.size != currents.size or not np.all(np.isfinite(currents)):
        raise FitError("tail sweep: too few or garbled points")
    i_ref = float(np.interp(VREF, levels, currents))
    if i_ref <= 0:
        raise FitError("tail sweep: no current at the reference level")
    ratio = currents / i_ref
    half = levels[np.argmax(ratio < 0.5)] if np.any(ratio < 0.5) else None
    if half is None:
        raise FitError("tail sweep: the tail never falls to half")

    def residual(p):
        return tail_shape(levels, *p) - ratio

    start = [0.25, half, 0.05]
    result = optimize.least_squares(residual, start, bounds=([-1.0, 0.5, 0.005], [2.0, 4.0, 0.5]))
    if not result.success:
        raise FitError(f"tail fit did not converge: {result.message}")
    lam, vtail, wtail = result.x
    return {"lambda": lam, "vtail": vtail, "wtail": wtail, "itail": i_ref,
            "tail_rms": float(np.sqrt(np.mean(result.fun ** 2)))}


def exponent(ratios, shares):
    """The power p of ratio = share^p, least squares through the origin in logarithms."""
    with np.errstate(invalid="ignore", divide="ignore"):
        x = np.log(np.asarray(shares, float))
        y = np.log(np.asarray(ratios, float))
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)) or np.sum(x * x) == 0:
        raise FitError("exponent: garbled or flat figures")
    return float(np.sum(x * y) / np.sum(x * x))


def response(f, p, cl=CL):
    """Open-loop vout/vid of the model's small-signal circuit at frequencies F."""
    s = 2j * np.pi * np.asarray(f, float)
    out = []
    for sk in np.atleast_1d(s):
        ycc = sk * p["cc"]
        m = np.array([
            [1 / p["r1"] + sk * p["c1"] + 1 / p["rz"], -1 / p["rz"], 0],
            [-1 / p["rz"], 1 / p["rz"] + ycc, -ycc],
            [p["gm6"], -ycc, 1 / p["r2"] + sk * (p["co"] + cl) + ycc],
        ], complex)
        rhs = np.array([-p["gm1"], 0, 0], complex)
        out.append(np.linalg.solve(m, rhs)[2])
    return np.array(out)


def ac_figures(p, cl=CL):
    """Gain in dB, unity-gain frequency in Hz and phase margin in deg of the model's small signal,
    read as the ac bench reads them: 20 points a decade from 1 Hz, and its meas interpolating
    linearly in frequency between them."""
    f = 10 ** (np.arange(201) / 20)
    h = response(f, p, cl)
    mag = 20 * np.log10(np.abs(h))
    phase = np.degrees(np.unwrap(np.angle(h)))
    gain = 20 * math.log10(abs(response([1e-3], p, cl)[0]))
    below = np.nonzero(mag < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("model response has no 0 dB crossing")
    i = below[0]
    t = mag[i - 1] / (mag[i - 1] - mag[i])
    ugf = f[i - 1] + t * (f[i] - f[i - 1])
    ph = phase[i - 1] + t * (phase[i] - phase[i - 1])
    return gain, ugf, 180 + ph


def solve_small_signal(gain_db, gbw_hz, pm_deg, fixed):
    """gm1, r1 and gm6 that give the open-loop gain, GBW and phase margin with FIXED's cc, rz, r2, c1, co."""
    p = dict(fixed)

    def residual(x):
        p["gm1"], p["r1"], p["gm6"] = np.exp(x)
        g, u, m = ac_figures(p)
        return [(g - gain_db) / 1.0, math.log(u / gbw_hz) / 0.01, (m - pm_deg) / 1.0]

    gm1 = 2 * math.pi * gbw_hz * p["cc"]
    gm6 = 1e-3
    r1 = 10 ** (gain_db / 20) / (gm1 * gm6 * p["r2"])
    result = optimize.least_squares(residual, np.log([gm1, r1, gm6]), xtol=1e-12, ftol=1e-12)
    p["gm1"], p["r1"], p["gm6"] = np.exp(result.x)
    g, u, m = ac_figures(p)
    if abs(g - gain_db) > 0.05 or abs(u / gbw_hz - 1) > 0.005 or abs(m - pm_deg) > 0.2:
        raise FitError(f"small-signal fit missed: {g:.3f} dB, {u / 1e6:.4f} MHz, {m:.3f} deg "
                       f"against {gain_db} dB, {gbw_hz / 1e6} MHz, {pm_deg} deg")
    return p


def softplus(y, a):
    y = np.asarray(y, float)
    return np.where(a * y > 40.0, y, np.log1p(np.exp(np.minimum(a * y, 40.0))) / a)


def knee(v, a, n):
    """The model's saturation factor of a drain voltage V and its derivative."""
    vv = softplus(v, 50.0)
    base = vv ** n + a ** n
    return vv / base ** (1.0 / n), a ** n * base ** (-1.0 / n - 1.0) * logistic(50.0 * np.asarray(v, float))


def output_stage(levels, q):
    """The model's second stage at each output level, as its equations give it with no load:
    the transconductance from the inner node, the output conductance, the DC gain in dB, and
    M7's current. Q holds i7, r2, gm6, alow, nlow, ahigh, nhigh."""
    v = np.asarray(levels, float)
    slow, dslow = knee(v, q["alow"], q["nlow"])
    shigh, dshigh = knee(VDD - v, q["ahigh"], q["nhigh"])
    source = q["i7"] + (0.5 * VDD - v) / (2.0 * q["r2"])
    current = source * shigh
    share = current / (q["i7"] * slow)
    if np.any(share <= 0):
        raise FitError("output stage: no current at a level")
    sigma = -np.expm1(-20.0 * share)
    gm = q["gm6"] * sigma * slow
    g6 = sigma * slow / (2.0 * q["r2"]) + q["i7"] * share * dslow
    g7 = shigh / (2.0 * q["r2"]) + source * dshigh
    gout = g6 + g7
    return gm, gout, 20.0 * np.log10(gm / gout), current, (sigma * slow + shigh) / 2.0


def solve_output_stage(levels, gains, fit, edges, effective, start):
    """alow, nlow, ahigh and nhigh that give the transistor level's gain against the output
    level at the scan points FIT, relative to its gain at OUT_REF, and its 6 dB EDGES; and r2,
    gm6 and i7 such that at OUT_REF the stage has the EFFECTIVE small-signal gm6 and r2 and M7's
    current of the fit. Returns the parameters and the shape's error in dB at every level."""
    levels = np.asarray(levels, float)
    gains = np.asarray(gains, float)
    reference = float(np.interp(OUT_REF, levels, gains))
    fine = np.linspace(0.02, VDD - 0.02, 1300)

    def complete(x):
        q = {"alow": x[0], "nlow": x[1], "ahigh": x[2], "nhigh": x[3], "i7": effective["i7"],
             "r2": effective["r2"], "gm6": effective["gm6"]}
        # r2 sets the conductance left at OUT_REF once the knees' share is taken, and i7 and gm6
        # the current and transconductance there; each pass refines them from the last
        for _ in range(6):
            gm, gout, _, current, linear = output_stage([OUT_REF], q)
            q["i7"] *= effective["i7"] / current[0]
            q["gm6"] *= effective["gm6"] / gm[0]
            rest = 1.0 / effective["r2"] - (gout[0] - linear[0] / q["r2"])
            if rest <= 0:
                raise FitError("output stage: the knees alone exceed the output conductance")
            q["r2"] = linear[0] / rest
        return q

    def relative(q, at):
        return output_stage(at, q)[2] - output_stage([OUT_REF], q)[2][0] + reference

    def window(q):
        curve = relative(q, fine)
        peak = np.argmax(curve)
        drop = curve - (curve[peak] - 6.0)
        below = np.nonzero(drop[:peak] < 0)[0]
        above = np.nonzero(drop[peak:] < 0)[0]
        if below.size == 0 or above.size == 0:
            return np.array([fine[0], fine[-1]])
        i = below[-1]
        j = peak + above[0]
        low = fine[i] + (fine[i + 1] - fine[i]) * (-drop[i]) / (drop[i + 1] - drop[i])
        high = fine[j - 1] + (fine[j] - fine[j - 1]) * drop[j - 1] / (drop[j - 1] - drop[j])
        return np.array([low, high])

    def residual(x):
        try:
            q = complete(x)
        except FitError:
            return np.full(len(fit) + 2, 1e3)
        shape = relative(q, levels[fit]) - gains[fit]
        return np.concatenate([shape, (window(q) - np.asarray(edges)) / 0.01])

    result = optimize.least_squares(residual, start, bounds=([0.005, 0.3, 0.005, 0.3], [2.0, 8.0, 2.0, 8.0]))
    q = complete(result.x)
    return q, relative(q, levels) - gains


def sim(args, out):
    """The text that signoff sim printed with ARGS. It exits 1 when a row is missed, which is no
    error here; any other failure is."""
    command = ["signoff", "sim", *args, "--samples", "0", "--out", out]
    print("fit: " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode not in (0, 1):
        raise FitError(f"signoff sim exited {done.returncode}: {text[-2000:]}")
    return text


def fit_corner(corner, fig, bench, runs, base):
    """The parameter set of CORNER from the extracted OTA's bench figures FIG, the fit bench's
    figures BENCH and the folder RUNS of those runs; the corner's own runs go under BASE."""
    # tail
    tail_file = os.path.join(runs, "fit", "spec", "fit", corner, "tail.txt")
    if not os.path.isfile(tail_file):
        raise FitError(f"no tail sweep {tail_file}")
    data = np.loadtxt(tail_file)
    if data.ndim != 2 or data.shape[1] < 2:
        raise FitError(f"{tail_file}: garbled")
    tail = fit_tail(data[:, 0], data[:, 1])
    shape = lambda v: float(tail_shape(v, tail["lambda"], tail["vtail"], tail["wtail"]))

    # exponents of gm1 and of the first stage's gain against the tail
    drop10 = need(fig["icmr"], "tail_drop10_v", f"icmr at {corner}")
    levels = [round(drop10 + d, 3) for d in EXPONENT_OFFSETS]
    at = ",".join(f"{v:g}" for v in levels)
    text = sim([CONFIG, "ac", "--corner", corner, "--at", f"vcm={at}", "-j", "1"], os.path.join(base, "levels"))
    gbw_ratio, gain_ratio, shares = [], [], []
    for v in levels:
        f = figures(text, "ac", f"{corner} vcm={float(v)}")
        gbw_ratio.append(need(f, "gbw_mhz", "ac") / need(fig["ac"], "gbw_mhz", "ac"))
        gain_ratio.append(10 ** ((need(f, "gain_db", "ac") - need(fig["ac"], "gain_db", "ac")) / 20))
        shares.append(shape(v))
    alpha = exponent(gbw_ratio, shares)

    gamma = exponent(gain_ratio, shares)

    # small signal at the reference level
    fixed = {"cc": need(bench, "cc_pf", "fit") * 1e-12, "rz": need(bench, "rz_kohm", "fit") * 1e3,
             "r2": need(bench, "rout_mohm", "fit") * 1e6, "c1": C1, "co": CO}
    p = solve_small_signal(need(fig["ac"], "gain_db", "ac"), need(fig["ac"], "gbw_mhz", "ac") * 1e6,
                           need(fig["ac"], "pm_deg", "ac"), fixed)

    # the output stage's knees from the swing scan, at every other level of its window
    i7 = need(bench, "i7_ua", "fit") * 1e-6
    scan_levels, scan_gains = read_swing(os.path.join(runs, "benches", "spec", "swing", corner, "swing.txt"))
    edges = [need(fig["swing"], "out_low_v", "swing"), need(fig["swing"], "out_high_v", "swing")]
    fit = fitted_levels(scan_levels, *edges)
    stage, shape_error = solve_output_stage(scan_levels, scan_gains, fit, edges,
                                            {"i7": i7, "r2": p["r2"], "gm6": p["gm6"]},
                                            [edges[0] / 2, 1.0, (VDD - edges[1]) / 2, 1.5])

    # Slew: the rising edge's tail follows OUT from 0.6 to 1.4 V, the falling edge's the input at 0.5 V
    v = np.linspace(0.6, 1.4, 81)
    mean_inverse = float(np.mean([1 / shape(x) for x in v]))
    irise = need(fig["slew"], "sr_rise_vus", "slew") * 1e6 * p["cc"] * mean_inverse
    ifall = need(fig["slew"], "sr_fall_vus", "slew") * 1e6 * p["cc"] / shape(0.5)

    # bias diode: the square root of the current is linear in VSG
    vsg = [need(bench, f"vsg{n}_v", "fit") for n in (8, 10, 12)]
    slope, intercept = np.polyfit(vsg, np.sqrt([8e-6, 10e-6, 12e-6]), 1)
    if slope <= 0:
        raise FitError("bias pin: the current does not rise with VSG")
    kbias = slope ** 2
    vtbias = -intercept / slope

    # quiescent current: the supply bench's follower sits at 1.65 V
    idd = need(fig["supply"], "idd_ua", "supply") * 1e-6
    irest = idd - IREF - i7 - tail["itail"] * shape(1.65)
    if irest < 0:
        raise FitError(f"supply current {idd} A is less than its branches")

    # noise: white from 1 MHz, 1/f from the excess at 10 kHz
    white = (need(fig["noise"], "vn_1mhz_nv", "noise") * 1e-9) ** 2
    flicker = max((need(fig["noise"], "vn_nv", "noise") * 1e-9) ** 2 - white, 0.0) * 1e4

    params = {
        "gm1": p["gm1"], "r1": p["r1"], "c1": C1, "irise": irise, "ifall": ifall,
        "vos": need(fig["offset"], "vos_mv", "offset") * 1e-3, "cin": need(bench, "cin_pf", "fit") * 1e-12,
        "vref": VREF, "lambda": tail["lambda"], "vtail": tail["vtail"], "wtail": tail["wtail"],
        "alpha": alpha, "gamma": gamma,
        "cc": p["cc"], "rz": p["rz"], "gm6": stage["gm6"], "r2": stage["r2"], "co": CO, "i7": stage["i7"],
        "alow": stage["alow"], "ahigh": stage["ahigh"], "nlow": stage["nlow"], "nhigh": stage["nhigh"],
        "kbias": kbias, "vtbias": vtbias, "itail": tail["itail"], "irest": irest,
        "white": white, "flicker": flicker,
    }
    calibrate(corner, params, fig, base)
    held = [i for i, v in enumerate(scan_levels) if edges[0] < v < edges[1] and i not in fit]
    notes = {"tail_drop10_v": drop10, "tail_rms": tail["tail_rms"], "levels": levels,
             "gbw_hand_mhz": p["gm1"] / (2 * math.pi * p["cc"]) / 1e6,
             "fitted_levels": [float(scan_levels[i]) for i in fit],
             "shape_fitted_db": float(np.max(np.abs(shape_error[fit]))),
             "shape_held_db": float(np.max(np.abs(shape_error[held]))) if held else 0.0}
    return params, notes


# Figures that the model's own runs are brought to: a parameter scaled, or shifted, by the error
CALIBRATED = [
    ("slew", "sr_rise_vus", "irise", "scale"),
    ("slew", "sr_fall_vus", "ifall", "scale"),
    ("offset", "vos_mv", "vos", "shift"),
    ("swing", "out_low_v", "alow", "low"),
    ("swing", "out_high_v", "ahigh", "high"),
]
ROUNDS = 3


def wrapper(path, models, card):
    """A netlist whose hp_ota subcircuit is the model with the parameter set CARD."""
    with open(path, "w") as fh:
        fh.write("* hp_ota as its behavioural model\n")
        fh.write(".subckt hp_ota VDD VSS INP INN OUT IBIAS\n")
        fh.write(f"N1 VDD VSS INP INN OUT IBIAS {card}\n")
        fh.write(".ends hp_ota\n")
        fh.write(f".include {os.path.abspath(models)}\n")


def calibrate(corner, params, fig, base):
    """Bring the model's slew, offset and swing edges to the transistor level's by its own runs.
    The first stage's current limits and the window's edges set these figures together with
    the rest of the model, so each is corrected by the error of the last run."""
    benches = sorted({bench for bench, _, _, _ in CALIBRATED})
    for n in range(ROUNDS):
        folder = os.path.join(base, f"calibrate{n + 1}")
        os.makedirs(folder, exist_ok=True)
        models = os.path.join(folder, "models.spice")
        with open(models, "w") as fh:
            fh.write(model_card(f"hp_ota_{corner}", params) + "\n")
        netlist = os.path.join(folder, "hp_ota.spice")
        wrapper(netlist, models, f"hp_ota_{corner}")
        text = sim([MODEL_CONFIG, *benches, "--corner", corner, "--schematic", "-D", f"schematic={netlist}",
                    "-j", "1"], os.path.join(folder, "runs"))
        for bench, figure, param, how in CALIBRATED:
            got = need(figures(text, bench, corner), figure, f"model {bench}")
            want = need(fig[bench], figure, bench)
            if how == "shift":
                unit = 1e-3 if figure == "vos_mv" else 1.0
                params[param] += (want - got) * unit
            else:
                params[param] *= correction(how, got, want, f"model {bench} at {corner}, round {n + 1}: {figure}")
            print(f"fit: {corner} round {n + 1}: {figure} model {got:g}, transistor level {want:g}", flush=True)


def correction(how, got, want, what):
    """The factor that brings a scaled parameter's figure GOT to WANT: their ratio, or for a swing
    edge ("low" or "high") the ratio of their distances from the rail, since an edge lies from
    its rail about in proportion to the device's knee. A run that the fit has placed near its
    target needs a small correction, so a factor outside 0.5 to 2 is an error: it means the
    model's run went wrong, such as a swing scan with a point off its curve."""
    if how in ("low", "high"):
        rail = 0.0 if how == "low" else VDD
        if abs(got - rail) <= 0:
            raise FitError(f"{what}: the edge lies on the rail")
        factor = abs(want - rail) / abs(got - rail)
    elif how == "scale":
        if got <= 0:
            raise FitError(f"{what} = {got}")
        factor = want / got
    else:
        raise FitError(f"{what}: unknown correction '{how}'")
    if not 0.5 <= factor <= 2.0:
        raise FitError(f"{what} {got:g} against {want:g} would change its parameter by a factor of {factor:.3g}")
    return factor


def model_card(name, params):
    lines = [f".model {name} hp_ota"]
    for key, value in params.items():
        lines.append(f"+ {key}={value:.4g}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Fit hp_ota's behavioural model")
    parser.add_argument("out", help="the parameter file to write")
    parser.add_argument("--dir", default="build/views/fit", help="run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--stamp", required=True,
                        help="the first line: the command, signoff's version and the design and model digests")
    args = parser.parse_args(argv)

    try:
        corners = limit_corners(LIMITS)
        write_replicas(SCHEMATIC, REPLICAS)

        # the extracted OTA's benches and the fit bench at every corner
        runs = args.dir
        text = sim([CONFIG, *BENCHES, "-j", str(args.jobs)], os.path.join(runs, "benches"))
        fig = {c: {bench: figures(text, bench, c) for bench in BENCHES} for c in corners}
        values = read_values_csv(os.path.join(runs, "benches", "spec", "values.csv"), "icmr_high")
        worst = worst_corner(values)
        print(f"fit: least icmr_high at {worst}", flush=True)
        text = sim([FIT_CONFIG, "fit", "-j", str(args.jobs)], os.path.join(runs, "fit"))
        bench = {c: figures(text, "fit", c) for c in corners}

        # each corner's own fit, its runs one core each
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = {c: pool.submit(fit_corner, c, fig[c], bench[c], runs, os.path.join(runs, c)) for c in corners}
            results = {c: jobs[c].result() for c in corners}

        cards = []
        for corner in corners:
            params, notes = results[corner]
            print(f"fit: {corner}: gm1 {params['gm1'] * 1e6:.4g} uS, GBW by hand {notes['gbw_hand_mhz']:.4g} MHz, "
                  f"tail drop 10 % at {notes['tail_drop10_v']} V, alpha {params['alpha']:.3f}, "
                  f"gamma {params['gamma']:.3f}, output stage {notes['shape_fitted_db']:.2f} dB off at its fitted "
                  f"levels and {notes['shape_held_db']:.2f} dB at the others", flush=True)
            least = ", least icmr_high" if corner == worst else ""
            cards.append(f"* {corner}{least}: tail drops 10 % at {notes['tail_drop10_v']} V; exponents from ac at "
                         + ", ".join(f"{v:g}" for v in notes["levels"]) + " V\n"
                         + "* gain against the output level fitted at "
                         + ", ".join(f"{v:.4f}" for v in notes["fitted_levels"]) + " V\n"
                         + model_card(f"hp_ota_{corner}", params))
        with open(args.out, "w") as fh:
            fh.write(f"* {args.stamp}\n* hp_ota model parameters, fitted by views/fit.py\n\n")
            fh.write("\n".join(cards) + "\n")
        print(f"fit: wrote {args.out}")
    except (FitError, CardError) as err:
        print(f"fit: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
