"""Behavioural model fit"""

import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "views"))
import fit  # noqa: E402


def cards(path):
    """Parameter sets of a models file, by model name."""
    with open(path) as fh:
        text = fh.read()
    out = {}
    for block in re.split(r"^\.model ", text, flags=re.M)[1:]:
        lines = block.splitlines()
        name = lines[0].split()[0]
        out[name] = {m.group(1): float(m.group(2)) for m in re.finditer(r"^\+ (\w+)=(\S+)$", block, re.M)}
    return out


# printed figures
def test_figures_read():
    text = "ac tt: gain_db=73.452, gbw_mhz=16.976\nrow gain, met: 73.4 dB\n"
    assert fit.figures(text, "ac", "tt") == {"gain_db": 73.452, "gbw_mhz": 16.976}


def test_figures_missing_line():
    with pytest.raises(fit.FitError, match="0 lines"):
        fit.figures("ac ss: gain_db=73\n", "ac", "tt")


def test_figures_garbled():
    with pytest.raises(fit.FitError, match="unparsed"):
        fit.figures("ac tt: gain_db=73, gbw_mhz\n", "ac", "tt")


def test_figures_not_a_number():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.figures("ac tt: gain_db=nan\n", "ac", "tt")


def test_figures_twice():
    with pytest.raises(fit.FitError, match="2 lines"):
        fit.figures("ac tt: gain_db=73\nac tt: gain_db=74\n", "ac", "tt")


def test_need_missing():
    with pytest.raises(fit.FitError, match="no figure gbw_mhz"):
        fit.need({"gain_db": 73.0}, "gbw_mhz", "ac")


# the worst corner
def test_worst_corner_both_orders():
    assert fit.worst_corner([("tt", 2.70), ("ss_cold", 2.25), ("sf_cold", 2.43)]) == "ss_cold"
    assert fit.worst_corner([("sf_cold", 2.43), ("ss_cold", 2.25), ("tt", 2.70)]) == "ss_cold"


def test_worst_corner_equal_takes_first():
    assert fit.worst_corner([("a", 2.0), ("b", 2.0)]) == "a"
    assert fit.worst_corner([("b", 2.0), ("a", 2.0)]) == "b"


def test_worst_corner_empty_or_nan():
    with pytest.raises(fit.FitError):
        fit.worst_corner([])
    with pytest.raises(fit.FitError):
        fit.worst_corner([("tt", float("nan"))])


def test_values_csv(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nicmr_high,tt,2.7,V,layout\nicmr_high,ss_cold,2.25,V,layout\n")
    assert fit.read_values_csv(str(path), "icmr_high") == [("tt", 2.7), ("ss_cold", 2.25)]


def test_values_csv_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nicmr_high,tt,2.7,V\n")
    with pytest.raises(fit.FitError, match="unparsed"):
        fit.read_values_csv(str(path), "icmr_high")
    path.write_text("row,value\nicmr_high,2.7\n")
    with pytest.raises(fit.FitError, match="heading"):
        fit.read_values_csv(str(path), "icmr_high")
    path.write_text("row,where,value,unit,netlist\nicmr_high,tt,x,V,layout\n")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_values_csv(str(path), "icmr_high")


def test_values_csv_missing(tmp_path):
    with pytest.raises(fit.FitError, match="no values file"):
        fit.read_values_csv(str(tmp_path / "none.csv"), "icmr_high")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,73,dB,layout\n")
    with pytest.raises(fit.FitError, match="no icmr_high rows"):
        fit.read_values_csv(str(path), "icmr_high")


# the fit bench's replicas, copied from the schematic
SCHEMATIC_LINES = [
    ".subckt hp_ota VDD VSS INP INN OUT IBIAS",
    "XM5 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=0.6 mult=2 m=2",
    "XM7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=0.6 mult=6 m=6",
    "XRZ_2 RZ_1 NZ VSS sky130_fd_pr__res_high_po_1p41 l=2.6",
    "XRZ_1 O1 RZ_1 VSS sky130_fd_pr__res_high_po_1p41 l=2.6",
    "XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=16 m=16",
    ".ends hp_ota",
]


def test_replicas_copy_sizes():
    lines = fit.replicas("\n".join(SCHEMATIC_LINES)).splitlines()
    assert lines[1:] == [
        "Xreplica replica_drain ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=0.6 mult=2 m=2",
        "Xm7 m7_drain ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=0.6 mult=6 m=6",
        "Xcc cc_top 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=16 m=16",
        "Xrz_1 rz_a rz_1 0 sky130_fd_pr__res_high_po_1p41 l=2.6",
        "Xrz_2 rz_1 0 0 sky130_fd_pr__res_high_po_1p41 l=2.6",
    ]


def test_replicas_missing_device():
    text = "\n".join(line for line in SCHEMATIC_LINES if not line.startswith("XM7"))
    with pytest.raises(fit.FitError, match="no XM7"):
        fit.replicas(text)


def test_replicas_garbled_line():
    text = "\n".join(SCHEMATIC_LINES).replace("XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=16 m=16", "XCC NZ OUT")
    with pytest.raises(fit.FitError, match="XCC line is garbled"):
        fit.replicas(text)


def test_replicas_segments():
    text = "\n".join(line for line in SCHEMATIC_LINES if not line.startswith("XRZ_1"))
    with pytest.raises(fit.FitError, match="not numbered 1 to 1"):
        fit.replicas(text)
    text = "\n".join(line for line in SCHEMATIC_LINES if not line.startswith("XRZ"))
    with pytest.raises(fit.FitError, match="no segments"):
        fit.replicas(text)


def test_replicas_missing_schematic(tmp_path):
    with pytest.raises(fit.FitError, match="no schematic"):
        fit.write_replicas(str(tmp_path / "none.spice"), str(tmp_path / "replicas.spice"))


def test_replicas_follow_the_committed_sizes():
    """The replicas carry the segment length of ota/sizes.tcl, so a change of Rz reaches the fit."""
    with open(os.path.join(ROOT, "ota", "sizes.tcl")) as fh:
        length = re.search(r"RZ\s+\{w \S+ l (\S+) segments (\d+)\}", fh.read())
    schematic = os.path.join(ROOT, fit.SCHEMATIC)
    if not os.path.isfile(schematic):
        pytest.fail(f"no schematic {schematic}: run make build first")
    with open(schematic) as fh:
        lines = [l for l in fit.replicas(fh.read()).splitlines() if l.startswith("Xrz_")]
    assert len(lines) == int(length.group(2))
    assert all(l.endswith(f"l={length.group(1)}") for l in lines)


# the tail and the exponents
def test_tail_fit_recovers_shape():
    v = np.arange(0, 3.2, 0.02)
    i = 19e-6 * fit.tail_shape(v, 0.26, 2.25, 0.065)
    tail = fit.fit_tail(v, i)
    assert tail["lambda"] == pytest.approx(0.26, abs=1e-3)
    assert tail["vtail"] == pytest.approx(2.25, abs=1e-3)
    assert tail["wtail"] == pytest.approx(0.065, abs=1e-3)
    assert tail["itail"] == pytest.approx(19e-6, rel=1e-6)


def test_tail_fit_refuses():
    v = np.arange(0, 3.2, 0.02)
    with pytest.raises(fit.FitError, match="never falls"):
        fit.fit_tail(v, np.full(v.size, 19e-6))
    with pytest.raises(fit.FitError, match="too few"):
        fit.fit_tail(v[:5], np.full(5, 19e-6))
    bad = np.full(v.size, 19e-6)
    bad[3] = np.nan
    with pytest.raises(fit.FitError, match="garbled"):
        fit.fit_tail(v, bad)


def test_exponent():
    shares = [0.95, 0.9, 0.6, 0.5]
    assert fit.exponent([s ** 0.8 for s in shares], shares) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.exponent([1.0, -1.0], [0.9, 0.8])


# the small signal against a hand calculation
def hand_ugf(p, cl=fit.CL):
    """Unity-gain frequency of a Miller OTA with a dominant pole, the second pole and the Rz zero."""
    gbw = p["gm1"] / (2 * math.pi * p["cc"])
    load = cl + p["co"]
    p2 = p["gm6"] * p["cc"] / (2 * math.pi * (p["c1"] * p["cc"] + p["c1"] * load + p["cc"] * load))
    z = 1 / (2 * math.pi * p["cc"] * (p["rz"] - 1 / p["gm6"]))
    f = gbw
    for _ in range(200):
        f = gbw * math.sqrt(1 + (f / z) ** 2) / math.sqrt(1 + (f / p2) ** 2)
    return f


def test_gbw_against_hand():
    p = cards(os.path.join(ROOT, "views", "hp_ota_models.spice"))["hp_ota_tt"]
    f = np.logspace(6, 8, 20001)
    mag = np.abs(fit.response(f, p))
    model = f[np.argmax(mag < 1)]
    # the hand formula with two poles and the zero reads 5 % high against the full small signal
    print(f"GBW of the model's small signal {model / 1e6:.3f} MHz, by hand {hand_ugf(p) / 1e6:.3f} MHz")
    assert model == pytest.approx(hand_ugf(p), rel=0.08)
    # and the first-order figure, which the second pole only lowers
    assert 1.0 < p["gm1"] / (2 * math.pi * p["cc"]) / model < 1.5


def test_small_signal_round_trip():
    fixed = {"cc": 1.2e-12, "rz": 2.8e3, "r2": 23e3, "c1": fit.C1, "co": fit.CO}
    p = fit.solve_small_signal(73.0, 17e6, 72.0, fixed)
    gain, ugf, pm = fit.ac_figures(p)
    assert gain == pytest.approx(73.0, abs=0.05)
    assert ugf == pytest.approx(17e6, rel=0.005)
    assert pm == pytest.approx(72.0, abs=0.2)


def test_models_file_sets():
    sets = cards(os.path.join(ROOT, "views", "hp_ota_models.spice"))
    with open(os.path.join(ROOT, "views", "hp_ota_models.spice")) as fh:
        text = fh.read()
    assert text.splitlines()[0].startswith("* make model-fit, ") and text.splitlines()[2] == ""
    named = re.findall(r"^\* (\w+), least icmr_high: ", text, re.M)
    assert len(named) == 1
    corners = fit.limit_corners(os.path.join(ROOT, "signoff", "ota.limits.toml"))
    assert list(sets) == [f"hp_ota_{c}" for c in corners] and named[0] in corners
    assert len(re.findall(r"^\* gain against the output level fitted at [0-9., ]+ V$", text, re.M)) == len(corners)
    for name, params in sets.items():
        assert params["alpha"] > 0 and params["cc"] > 0 and params["nlow"] > 0 and params["nhigh"] > 0, name


# the swing scan
def scan(tmp_path, rows):
    path = tmp_path / "swing.txt"
    path.write_text("".join(f" {v:.10e}  {g:.10e} \n" for v, g in rows))
    return str(path)


def test_read_swing(tmp_path):
    rows = [(0.1 + 0.1 * i, 60.0 + i) for i in range(12)]
    levels, gains = fit.read_swing(scan(tmp_path, rows))
    assert levels[0] == pytest.approx(0.1) and gains[-1] == pytest.approx(71.0)


@pytest.mark.parametrize("rows", [[(0.1 * i, 60.0) for i in range(5)],
                                  [(0.1 * (12 - i), 60.0) for i in range(12)]])
def test_read_swing_refuses(tmp_path, rows):
    with pytest.raises(fit.FitError):
        fit.read_swing(scan(tmp_path, rows))


def test_read_swing_garbled(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("0.1 60\n0.2 sixty\n")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_swing(str(path))


def test_fitted_levels_every_other_and_the_reference():
    levels = [0.1 + 3.1 * i / 26 for i in range(27)]
    chosen = fit.fitted_levels(levels, 0.279, 3.107)
    inside = [i for i, v in enumerate(levels) if 0.279 < v < 3.107]
    assert chosen == sorted(set(inside[::2]) | {13})
    assert 13 in inside[1::2] and 15 not in chosen


def test_fitted_levels_too_few():
    with pytest.raises(fit.FitError, match="too few"):
        fit.fitted_levels([0.1, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0], 0.3, 2.7)


# the output stage's knees
def test_knee_limits():
    value, slope = fit.knee(np.array([3.0, -0.2]), 0.1, 2.0)
    assert value[0] == pytest.approx(1.0, abs=1e-3) and value[1] < 0.01
    assert slope[0] > 0 and slope[1] > slope[0]


STAGE = {"i7": 63e-6, "r2": 23e3, "gm6": 6e-4, "alow": 0.02, "nlow": 0.7, "ahigh": 0.15, "nhigh": 2.0}


def test_output_stage_flat_far_from_the_rails():
    gm, gout, gain, current, _ = fit.output_stage([1.65], dict(STAGE, alow=1e-3, ahigh=1e-3, nlow=8.0, nhigh=8.0))
    assert gain[0] == pytest.approx(20 * np.log10(6e-4 * 23e3), abs=0.05)
    assert current[0] == pytest.approx(63e-6, rel=1e-3)


def test_output_stage_falls_towards_each_rail():
    gain = fit.output_stage([0.2, 0.5, 1.65, 2.9, 3.1], STAGE)[2]
    assert gain[0] < gain[1] < gain[2] and gain[4] < gain[3] < gain[2]


def test_output_stage_fit_recovers_knees():
    levels = np.array([0.1 + 3.1 * i / 26 for i in range(27)])
    q = dict(STAGE)
    gains = fit.output_stage(levels, q)[2] + 20.0
    fine = np.linspace(0.02, 3.28, 3000)
    curve = fit.output_stage(fine, q)[2] + 20.0
    peak = curve.max()
    inside = fine[curve >= peak - 6.0]
    edges = [float(inside[0]), float(inside[-1])]
    chosen = fit.fitted_levels(levels, *edges)
    effective_gm, effective_gout, _, current, _ = fit.output_stage([fit.OUT_REF], q)
    got, error = fit.solve_output_stage(levels, gains, chosen, edges,
                                        {"i7": float(current[0]), "r2": 1.0 / float(effective_gout[0]),
                                         "gm6": float(effective_gm[0])},
                                        [edges[0] / 2, 1.0, (3.3 - edges[1]) / 2, 1.5])
    held = [i for i, v in enumerate(levels) if edges[0] < v < edges[1]]
    assert np.max(np.abs(error[held])) < 0.05


def test_output_stage_refuses_a_level_without_current():
    with pytest.raises(fit.FitError, match="no current"):
        fit.output_stage([3.2], dict(STAGE, r2=1e3))


# the calibration's corrections
@pytest.mark.parametrize("got,want,factor", [(10.0, 5.1, 0.51), (10.0, 19.9, 1.99)])
def test_correction_just_inside(got, want, factor):
    assert fit.correction("scale", got, want, "slew") == pytest.approx(factor)


@pytest.mark.parametrize("got,want", [(10.0, 4.9), (10.0, 20.1)])
def test_correction_just_past(got, want):
    with pytest.raises(fit.FitError, match="factor of"):
        fit.correction("scale", got, want, "slew")


def test_correction_edges_from_their_rails():
    assert fit.correction("low", 0.3, 0.27, "edge") == pytest.approx(0.9)
    assert fit.correction("high", 3.1, 3.12, "edge") == pytest.approx(0.18 / 0.2)


def test_correction_edge_off_its_curve():
    with pytest.raises(fit.FitError, match="factor of"):
        fit.correction("low", 1.0315, 0.29, "a swing scan with a point off its curve")


def test_correction_refuses():
    with pytest.raises(fit.FitError):
        fit.correction("low", 0.0, 0.3, "edge")
    with pytest.raises(fit.FitError):
        fit.correction("scale", -1.0, 1.0, "slew")
    with pytest.raises(fit.FitError, match="unknown"):
        fit.correction("stretch", 1.0, 1.0, "slew")
