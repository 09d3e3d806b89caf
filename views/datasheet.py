#!/usr/bin/env python3
"""hp_ota datasheet"""

import argparse
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import matplotlib

import cards

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STAMP = re.compile(r"^# (make [^,]+), signoff (\S+), design ([0-9a-f]{16})$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FIGURE_LINE = re.compile(r"^(\w+)\s+=\s+([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)")
PLOT_BYTES = 200_000
SPEC_VDD = 3.3

RESULTS = {
    "crossings": ("docs/results/crossings.csv", "crossing,corner,vdd,row,value", "make crossings"),
    "schematic": ("docs/results/schematic.csv", "row,corner,value", "make schematic-figures"),
    "mc": ("docs/results/mc.csv", "bench,sample,figure,value", "make mc N=300"),
}
BINDING = ["gain", "gbw", "phase_margin", "slew_rise", "slew_fall", "supply_current", "swing_low", "swing_high"]
CROSSING_ROWS = ["gain", "gbw", "phase_margin", "slew_rise", "slew_fall", "supply_current", "swing_low", "swing_high"]
PINS = [
    ("VDD", "inout", "3.3 V supply"),
    ("VSS", "inout", "ground"),
    ("INP", "in", "non-inverting input"),
    ("INN", "in", "inverting input"),
    ("OUT", "out", "output, for a load up to 2 pF"),
    ("IBIAS", "in", "bias input, which sinks the 10 uA reference current to VSS"),
]


class DatasheetError(Exception):
    pass


def number(text, what):
    if not NUMBER.match(text.strip()):
        raise DatasheetError(f"{what}: '{text}' is not a number")
    return float(text)


def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def design_digest(root):
    done = subprocess.run(["bash", os.path.join(root, "scripts", "design_digest.sh")], capture_output=True, text=True)
    if done.returncode != 0 or not re.fullmatch(r"[0-9a-f]{16}", done.stdout.strip()):
        raise DatasheetError(f"scripts/design_digest.sh failed: {done.stderr.strip()}")
    return done.stdout.strip()


def read_result(path, heading, command, digest):
    """A result file made outside CI: its stamp (command, signoff version, design digest) and rows.
    A missing, garbled or stale file is an error that names the command which renews it."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing result file {path}: run {command}")
    with open(path) as fh:
        lines = fh.read().strip("\n").splitlines()
    match = STAMP.match(lines[0]) if lines else None
    if not match:
        raise DatasheetError(f"{path}: garbled first line, no command, signoff version and design digest: run {command}")
    if not match.group(1).startswith(command.split(" N=")[0]):
        raise DatasheetError(f"{path}: written by '{match.group(1)}', not by {command}")
    if match.group(3) != digest:
        raise DatasheetError(f"{path}: stale, made from design {match.group(3)} and the design is now {digest}: run {command}")
    if len(lines) < 3 or lines[1] != heading:
        raise DatasheetError(f"{path}: garbled, no heading '{heading}' or no rows: run {command}")
    width = len(heading.split(","))
    rows = []
    for n, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != width:
            raise DatasheetError(f"{path}:{n}: garbled line '{line}': run {command}")
        number(fields[-1], f"{path}:{n}")
        rows.append(fields)
    return {"command": match.group(1), "signoff": match.group(2), "design": match.group(3), "rows": rows}


AGREEMENT_HEADING = "corner,case,model,transistor,error,limit,unit,verdict"


def read_agreement(path, card_file):
    """The side-by-side test's cases that the model's fit is not fitted to, and the stamp of the
    parameter file CARD_FILE, which must be the one they ran with. A missing, garbled or stale
    file is an error."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}: run the Tcl tests (make unit), whose tests/model.test writes it")
    if not os.path.isfile(card_file):
        raise DatasheetError(f"no parameter file {card_file}")
    with open(card_file) as fh:
        first = fh.readline().strip()
    match = cards.STAMP.match(first)
    if not match:
        raise DatasheetError(f"{card_file}: garbled first line: run make model-fit")
    with open(path) as fh:
        lines = fh.read().strip("\n").splitlines()
    if len(lines) < 2 or not lines[0].startswith("# cards: ") or lines[1] != AGREEMENT_HEADING:
        raise DatasheetError(f"{path}: garbled, no cards line or no heading '{AGREEMENT_HEADING}'")
    if lines[0] != f"# cards: {first}":
        raise DatasheetError(f"{path}: stale, written with other cards than {card_file}: run make unit")
    rows = []
    for n, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != 8 or fields[7] not in ("ok", "off"):
            raise DatasheetError(f"{path}:{n}: garbled line '{line}'")
        for value in fields[2:6]:
            number(value, f"{path}:{n}")
        rows.append(fields)
    if not rows:
        raise DatasheetError(f"{path}: no cases")
    return rows, match.groups()


CASE_LABELS = {
    "starved_gbw1": "GBW at the first starved level, MHz",
    "starved_gbw2": "GBW at the second starved level, MHz",
    "sr_starved_vus": "step's slew from 10 % to 50 %, V/us",
    "out_end_v": "step's OUT after 2 us, V",
    "out_top_v": "2 Vpp follower's top, V",
    "out_bottom_v": "2 Vpp follower's bottom, V",
    "thd_db": "2 Vpp follower's THD at 10 kHz, dB",
}


def case_label(case):
    match = re.fullmatch(r"gain_db at (\S+) V", case)
    if match:
        return f"open-loop gain with OUT at {match.group(1)} V, dB"
    if case not in CASE_LABELS:
        raise DatasheetError(f"the model's agreement names an unknown case '{case}'")
    return CASE_LABELS[case]


def agreement_table(rows):
    lines = ["| corner | case | model | extracted OTA | error | limit | within |", "|---|---|---|---|---|---|---|"]
    for corner, case, model, transistor, error, limit, unit, verdict in rows:
        lines.append(f"| {corner} | {case_label(case)} | {model} | {transistor} | {error} {unit} | {limit} {unit} | "
                     f"{'yes' if verdict == 'ok' else 'no'} |")
    return "\n".join(lines)


def read_limits(path):
    with open(path, "rb") as fh:
        data = tomllib.load(fh)
    corners = [c["name"] for c in data.get("corner", [])]
    specs = data.get("spec", [])
    if not corners or not specs:
        raise DatasheetError(f"{path}: no corners or no rows")
    return corners, specs


def read_values(path):
    """Signoff's values.csv as row -> [(where, value)], in the file's order."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no values file {path}: run make signoff")
    with open(path) as fh:
        lines = fh.read().strip().splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise DatasheetError(f"{path}: unexpected heading")
    out = {}
    for n, line in enumerate(lines[1:], 2):
        match = re.match(r'^(\w+),("[^"]*"|[^,]*),([^,]+),([^,]*),(\w+)$', line)
        if not match:
            raise DatasheetError(f"{path}:{n}: unparsed line '{line}'")
        if match.group(5) != "layout":
            raise DatasheetError(f"{path}:{n}: row {match.group(1)} was run on the {match.group(5)}")
        out.setdefault(match.group(1), []).append((match.group(2).strip('"'), number(match.group(3), f"{path}:{n}")))
    return out


def run_figure(log, name):
    """A figure that a run printed, by echo or by meas, from its run.log."""
    if not os.path.isfile(log):
        raise DatasheetError(f"no run log {log}")
    with open(log) as fh:
        for line in fh:
            match = FIGURE_LINE.match(line.strip())
            if match and match.group(1) == name:
                return float(match.group(2))
    raise DatasheetError(f"{log} printed no {name}")


def run_data(path, columns):
    if not os.path.isfile(path):
        raise DatasheetError(f"no run data {path}: the bench writes it in its run folder")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: garbled")
    return data


def inputs_digest(report):
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("report.json lists no inputs")
    text = "".join(f"{path} {inputs[path]}\n" for path in sorted(inputs))
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{fmt(spec['min'])} to {fmt(spec['max'])} {unit}"
    if "min" in spec:
        return f"at least {fmt(spec['min'])} {unit}"
    if "max" in spec:
        return f"at most {fmt(spec['max'])} {unit}"
    return "no limit"


def margin_of(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins) if margins else None


def worst_of(spec, entries):
    """The entry of least margin, the first of equal ones; with no limit, none."""
    if "min" not in spec and "max" not in spec:
        return None
    best = None
    for where, value in entries:
        m = margin_of(spec, value)
        if best is None or m < best[2]:
            best = (where, value, m)
    return best


def offset_samples(runs, samples):
    out = []
    for n in range(1, samples + 1):
        out.append(run_figure(os.path.join(runs, "offset", f"tt_sample_{n}", "run.log"), "vos_mv"))
    return out


def spec_table(specs, values, runs):
    lines = ["| row | limit | typical | worst | at | margin | spread under mismatch |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        unit = spec.get("unit", "")
        entries = values.get(name)
        if not entries:
            raise DatasheetError(f"values.csv has no figure for row {name}")
        samples = spec.get("samples")
        spread = ""
        if samples and spec.get("statistic") == "3sigma":
            data = offset_samples(runs, samples) if spec["figure"] == "offset.vos_mv" else None
            if data is None:
                raise DatasheetError(f"row {name}: no samples to spread")
            typical = float(np.mean(data))
            spread = f"{fmt(min(data))} to {fmt(max(data))} {unit}, sigma {fmt(float(np.std(data)))} {unit}"
        elif samples:
            data = [v for _, v in entries]
            if len(data) != samples:
                raise DatasheetError(f"row {name}: {len(data)} samples, the limits ask {samples}")
            typical = float(np.mean(data))
            spread = f"{fmt(min(data))} to {fmt(max(data))} {unit}, sigma {fmt(float(np.std(data)))} {unit}"
        else:
            at = dict(entries)
            typical = at.get("tt", entries[0][1])
        worst = worst_of(spec, entries)
        if worst is None and len(entries) == 1:
            worst_text = fmt(entries[0][1])
            at_text = entries[0][0]
            margin_text = ""
        elif worst is None:
            low = min(entries, key=lambda e: e[1])
            high = max(entries, key=lambda e: e[1])
            worst_text = f"{fmt(low[1])} to {fmt(high[1])}"
            at_text = f"{low[0]}, {high[0]}"
            margin_text = ""
        else:
            worst_text = fmt(worst[1])
            at_text = worst[0]
            margin_text = f"{fmt(worst[2])} {unit}"
        kind = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{kind} | {limit_text(spec)} | {fmt(typical)} {unit} | {worst_text} {unit} | {at_text} | "
                     f"{margin_text} | {spread} |")
    return "\n".join(lines)


def tail_table(corners, values, runs):
    low = dict(values.get("icmr_low", []))
    high = dict(values.get("icmr_high", []))
    lines = ["| corner | icmr_low, V | icmr_high, V | tail current 10 % under its value at 1.0 V, at V |",
             "|---|---|---|---|"]
    for corner in corners:
        if corner not in low or corner not in high:
            raise DatasheetError(f"values.csv has no icmr figures at {corner}")
        drop = run_figure(os.path.join(runs, "icmr", corner, "run.log"), "tail_drop10_v")
        lines.append(f"| {corner} | {fmt(low[corner])} | {fmt(high[corner])} | {fmt(drop)} |")
    return "\n".join(lines)


def margins_table(specs, values, schematic):
    by_name = {s["name"]: s for s in specs}
    sch = {}
    for row, corner, value in schematic["rows"]:
        sch.setdefault(row, []).append((corner, float(value)))
    lines = ["| row | limit | extracted, worst | at | margin | schematic, worst | at | margin | margin taken by the layout |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in BINDING:
        spec = by_name[name]
        unit = spec.get("unit", "")
        if name not in sch:
            raise DatasheetError(f"the schematic result file has no row {name}")
        e = worst_of(spec, values[name])
        s = worst_of(spec, sch[name])
        taken = "none" if e[2] >= s[2] else f"{fmt(100 * (s[2] - e[2]) / s[2], 3)} %"
        lines.append(f"| {name} | {limit_text(spec)} | {fmt(e[1])} {unit} | {e[0]} | {fmt(e[2])} {unit} | "
                     f"{fmt(s[1])} {unit} | {s[0]} | {fmt(s[2])} {unit} | {taken} |")
    return "\n".join(lines)


def crossings_table(specs, crossings):
    by_name = {s["name"]: s for s in specs}
    found = {}
    order = []
    for name, corner, vdd, row, value in crossings["rows"]:
        if name not in found:
            order.append(name)
            found[name] = {"corner": corner, "vdd": float(vdd)}
        found[name][row] = float(value)
    head = ["crossing", "corner", "VDD"] + [f"{r}, {by_name[r].get('unit', '')}" for r in CROSSING_ROWS]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name in order:
        cells = [name, found[name]["corner"], f"{found[name]['vdd']:.1f}"]
        for row in CROSSING_ROWS:
            if row not in found[name]:
                raise DatasheetError(f"the crossings result file has no {row} at {name}")
            value = found[name][row]
            cell = fmt(value)
            margin = margin_of(by_name[row], value)
            if margin is not None and margin < 0:
                cell += " MISSED" if found[name]["vdd"] == SPEC_VDD else f" (missed at {found[name]['vdd']:.1f} V)"
            cells.append(cell)
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(fig)
    if os.path.getsize(path) > PLOT_BYTES:
        raise DatasheetError(f"{path} is {os.path.getsize(path)} bytes, over {PLOT_BYTES}")


def plot_bode(runs, corners, path):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner in corners:
        data = run_data(os.path.join(runs, "ac", corner, "bode.txt"), 4)
        top.semilogx(data[:, 0], data[:, 1], label=corner)
        bottom.semilogx(data[:, 0], np.degrees(np.unwrap(np.radians(data[:, 3]))), label=corner)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("gain, dB")
    bottom.axhline(-180, color="grey", lw=0.5)
    bottom.set_ylabel("phase, deg")
    bottom.set_xlabel("frequency, Hz")
    top.legend()
    top.grid(True, which="both", lw=0.3)
    bottom.grid(True, which="both", lw=0.3)
    save(fig, path)


def plot_step(runs, path):
    data = run_data(os.path.join(runs, "slew", "tt", "step.txt"), 4)
    fig, ax = plt.subplots(figsize=(7, 3.5))
    ax.plot(data[:, 0] * 1e6, data[:, 3], label="input", lw=0.8)
    ax.plot(data[:, 0] * 1e6, data[:, 1], label="OUT")
    ax.set_xlabel("time, us")
    ax.set_ylabel("V")
    ax.legend()
    ax.grid(True, lw=0.3)
    save(fig, path)


def plot_swing(runs, corners, path):
    fig, ax = plt.subplots(figsize=(7, 3.5))
    for corner in corners:
        data = run_data(os.path.join(runs, "swing", corner, "swing.txt"), 2)
        ax.plot(data[:, 0], data[:, 1], marker=".", label=corner)
    ax.set_xlabel("OUT, V")
    ax.set_ylabel("open-loop gain, dB")
    ax.legend()
    ax.grid(True, lw=0.3)
    save(fig, path)


def plot_offset(offsets, path):
    fig, ax = plt.subplots(figsize=(7, 3.5))
    ax.hist(offsets, bins=30)
    ax.set_xlabel("input offset, mV")
    ax.set_ylabel("samples")
    ax.grid(True, lw=0.3)
    save(fig, path)


def build(root, out):
    build_dir = os.path.join(root, "build", "signoff", "ota")
    report_path = os.path.join(build_dir, "report.json")
    if not os.path.isfile(report_path):
        raise DatasheetError(f"no {report_path}: run make signoff")
    with open(report_path) as fh:
        report = json.load(fh)
    if report.get("name") != "ota" or report.get("verdict") not in ("PASS", "OPEN"):
        raise DatasheetError(f"{report_path}: the last OTA sign-off is not a whole run that passed or is open")
    runs = os.path.join(build_dir, "spec")
    values = read_values(os.path.join(runs, "values.csv"))
    corners, specs = read_limits(os.path.join(root, "signoff", "ota.limits.toml"))
    digest = design_digest(root)
    results = {key: read_result(os.path.join(root, path), heading, command, digest)
               for key, (path, heading, command) in RESULTS.items()}
    run = (f"Run: signoff {report.get('version')}, signoff/ota.toml, inputs {inputs_digest(report)}, "
           f"{datetime.date.today().isoformat()}.")

    def made(key):
        r = results[key]
        return f"Run: `{r['command']}`, signoff {r['signoff']}, design {r['design']}."

    os.makedirs(os.path.join(out, "datasheet"), exist_ok=True)
    by_name = {s["name"]: s for s in specs}
    pm_worst = worst_of(by_name["phase_margin"], values["phase_margin"])[0]
    low_worst = worst_of(by_name["swing_low"], values["swing_low"])[0]
    high_worst = worst_of(by_name["swing_high"], values["swing_high"])[0]
    swing_corners = list(dict.fromkeys(["tt", low_worst, high_worst]))
    plot_bode(runs, list(dict.fromkeys(["tt", pm_worst])), os.path.join(out, "datasheet", "bode.png"))
    plot_step(runs, os.path.join(out, "datasheet", "step.png"))
    plot_swing(runs, swing_corners, os.path.join(out, "datasheet", "swing.png"))
    offsets = [float(v) for bench, _, figure, v in results["mc"]["rows"] if bench == "offset" and figure == "vos_mv"]
    if len(offsets) < 2:
        raise DatasheetError("the mc result file holds no offset samples")
    plot_offset(offsets, os.path.join(out, "datasheet", "offset.png"))
    gds = os.path.join(build_dir, "cells", "hp_ota", "layout.gds")
    done = subprocess.run([sys.executable, os.path.join(root, "scripts", "layout_picture.py"), gds, "hp_ota",
                           os.path.join(out, "datasheet", "layout.png")], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"layout picture failed: {done.stdout}{done.stderr}")
    if os.path.getsize(os.path.join(out, "datasheet", "layout.png")) > PLOT_BYTES:
        raise DatasheetError("the layout picture is over 200 kB")

    agreement, card_stamp = read_agreement(os.path.join(root, "build", "tests", "model", "agreement.csv"),
                                           os.path.join(root, "views", "hp_ota_models.spice"))
    missed = sum(1 for row in agreement if row[7] == "off")

    area = values["area"][0][1]
    text = f"""<!-- written by make datasheet (views/datasheet.py); renew with make datasheet and copy build/datasheet into docs -->
# hp_ota datasheet

hp_ota is a two-stage Miller OTA in SKY130's 3.3 V devices: a PMOS input pair with a cascoded
NMOS mirror load, an NMOS common-source second stage, and Miller compensation with a nulling
resistor, laid out from the hyaprim primitives. It drives a load of up to 2 pF and keeps its
open-loop gain within 6 dB of its peak from {fmt(worst_of(by_name["swing_low"], values["swing_low"])[1])} V to {fmt(worst_of(by_name["swing_high"], values["swing_high"])[1])} V of output at every corner.

{run}

## Pins

| pin | direction | function |
|---|---|---|
""" + "\n".join(f"| {p} | {d} | {f} |" for p, d, f in PINS) + f"""

The block needs 3.3 V between VDD and VSS and a reference current of 10 uA sunk from IBIAS to
VSS. Every figure below is that of the extracted layout with these and 2 pF on OUT, but for the
schematic's columns of the post-layout margins.

## Specification

Each row of the specification's limits, at its 18 corners or over 30 mismatch samples at tt.
The margin is that of the worst value. The open-loop rows hold INN at 1.0 V and OUT at 1.65 V,
the slew rows step the follower's input from 0.5 to 1.5 V, and the THD row swings the follower
from 0.2 to 2.2 V, 1 V round 1.2 V. At a higher input level the GBW and the slew rate are lower,
and with the 2 Vpp signal centred at 1.5 V or higher the follower's input passes the top of its
range and the THD fails the row.

{spec_table(specs, values, runs)}

## Input range and the tail

The tail current falls as the input level rises, long before the gain does. Keep the input
under the last column's level where the bandwidth and the slew rate matter.

{tail_table(corners, values, runs)}

## Post-layout margins

The extracted layout's worst value against the schematic's, at 18 corners.
{made('schematic')}

{margins_table(specs, values, results['schematic'])}

## Crossings of the ranges

The binding rows at the crossings of the specification's ranges ("Crossings of the OTA's
ranges"). The specification holds at 3.3 V only, so a row missed at 3.0 V is written as such.
{made('crossings')}

{crossings_table(specs, results['crossings'])}

## Mismatch

Input offset over {len(offsets)} fixed-seed samples at tt: mean {fmt(float(np.mean(offsets)))} mV, sigma
{fmt(float(np.std(offsets)))} mV, from {fmt(min(offsets))} to {fmt(max(offsets))} mV.
{made('mc')}

![offset histogram](datasheet/offset.png)

## Plots

Open-loop gain and phase at tt and at {pm_worst}, the corner of the least phase margin, from
the ac bench. {run}

![open-loop Bode plot](datasheet/bode.png)

The unity-gain follower's 1 V step at tt, from the slew bench. {run}

![follower step](datasheet/step.png)

The open-loop gain against the output level at {", ".join(swing_corners)}, from the swing
bench's scan. {run}

![gain against output level](datasheet/swing.png)

## Behavioural model

`views/hp_ota.va` with a parameter card for each corner in `views/hp_ota_models.spice` stands in
for the OTA where many are simulated at once ("Behavioural model of hp_ota"). The table gives
its agreement with the extracted OTA at each case that its fit is not fitted to, at the corners
that the side-by-side test holds: the starved cases at tt and at the corner of the narrowest
input range, and the open-loop gain at each output level inside the 6 dB window and the 2 Vpp
follower's THD at 10 kHz at tt and at the two corners where the model differs most. {missed} of
{len(agreement)} cases lie outside their limit.
Run: tests/model.test in make test, cards of `{card_stamp[0]}`, signoff {card_stamp[1]}, design {card_stamp[2]}, model {card_stamp[3]}.

{agreement_table(agreement)}

## Layout

The layout is {fmt(area)} um2. {run}

![layout of hp_ota](datasheet/layout.png)
"""
    path = os.path.join(out, "hp_ota_datasheet.md")
    with open(path, "w") as fh:
        fh.write(text)
    print(f"datasheet: wrote {path}")
    return path


def figures_of(text):
    """The numbers of a datasheet, line by line, leaving out the runs' stamps and dates."""
    out = []
    for line in text.splitlines():
        if line.startswith("Run:") or line.startswith("<!--"):
            continue
        line = re.sub(r"\bRun: .*$", "", line)
        out.append(re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", line))
    return out


def compare(built, committed):
    for path in (built, committed):
        if not os.path.isfile(path):
            raise DatasheetError(f"no datasheet {path}")
    with open(built) as fh:
        new = figures_of(fh.read())
    with open(committed) as fh:
        old = figures_of(fh.read())
    if new != old:
        for n, (a, b) in enumerate(zip(new, old), 1):
            if a != b:
                raise DatasheetError(f"{committed} differs from {built} in its figures, first at line {n}: "
                                     f"{b} against {a}; renew it with make datasheet and copy build/datasheet into docs")
        raise DatasheetError(f"{committed} and {built} differ in their number of lines; renew it with make datasheet "
                             "and copy build/datasheet into docs")
    print(f"datasheet: {committed} holds the figures of {built}")


def main(argv):
    parser = argparse.ArgumentParser(description="Write or check hp_ota's datasheet")
    parser.add_argument("--out", default="build/datasheet")
    parser.add_argument("--check", metavar="COMMITTED", help="compare the built datasheet's figures with this one")
    args = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        path = build(root, args.out)
        if args.check:
            compare(path, args.check)
    except DatasheetError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
