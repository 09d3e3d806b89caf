"""Charge figures of the synapse"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "synapse_charge.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import linearity  # noqa: E402
import synapse_charge  # noqa: E402

CURRENTS = synapse_charge.CURRENTS_NA
T_SPK_US = 4.0


def ideal(currents):
    return [current * T_SPK_US for current in currents]


def bumped(size):
    """Ideal charges with three bumps, the largest SIZE fC, that leave the fitted line as it was."""
    charges = ideal(CURRENTS)
    x = CURRENTS
    # weights with no sum and no sum against the current
    a, b, c = 1, 2, 7
    weight_c = 1.0
    weight_a = (x[c] - x[b]) / (x[b] - x[a])
    weight_b = -(1 + weight_a)
    bumps = {a: weight_a, b: weight_b, c: weight_c}
    scale = size / max(abs(w) for w in bumps.values())
    for index, weight in bumps.items():
        charges[index] += scale * weight
    return charges


def write(folder, name, rows):
    with open(os.path.join(folder, name), "w") as f:
        for x, q in rows:
            f.write(f" {x:.8e}  {q:.8e} \n")


def good_folder(folder, charges=None, low=None, high=None, pedestals=(0.01, 0.02, -0.03)):
    charges = charges or ideal(CURRENTS)
    low = low or ideal(synapse_charge.COMPLIANCE_NA)
    high = high or ideal(synapse_charge.COMPLIANCE_NA)
    write(folder, "charges.txt", zip(CURRENTS, charges))
    write(folder, "low.txt", zip(synapse_charge.COMPLIANCE_NA, low))
    write(folder, "high.txt", zip(synapse_charge.COMPLIANCE_NA, high))
    write(folder, "pedestal.txt", zip(synapse_charge.OFFSETS_MV, pedestals))
    return folder


def run(folder):
    return subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


# INL against its 1 % limit
def test_bumps_keep_the_line():
    charges = bumped(10.0)
    slope, intercept = linearity.line_fit(CURRENTS, charges)
    assert slope == pytest.approx(T_SPK_US)
    assert intercept == pytest.approx(0, abs=1e-9)


def test_inl_just_past_limit():
    charges = bumped(1.01 / 100 * 2000)
    assert synapse_charge.figures(charges, ideal([5, 50, 500]), ideal([5, 50, 500]), [0, 0, 0])["q_inl_pct"] \
        == pytest.approx(1.01)


def test_inl_just_inside_limit():
    charges = bumped(0.99 / 100 * 2000)
    assert synapse_charge.figures(charges, ideal([5, 50, 500]), ideal([5, 50, 500]), [0, 0, 0])["q_inl_pct"] \
        == pytest.approx(0.99)


# pedestal: the largest magnitude, whichever level and sign carries it
@pytest.mark.parametrize("pedestals", [(0.1, 0.41, -0.2), (0.41, 0.1, 0.2), (0.1, -0.2, -0.41), (-0.41, 0.2, 0.1)])
def test_pedestal_just_past_limit_any_order(pedestals):
    result = synapse_charge.figures(ideal(CURRENTS), ideal([5, 50, 500]), ideal([5, 50, 500]), pedestals)
    assert result["q_pedestal_fc"] == pytest.approx(0.41)


def test_pedestal_just_inside_limit():
    result = synapse_charge.figures(ideal(CURRENTS), ideal([5, 50, 500]), ideal([5, 50, 500]), (0.39, -0.1, 0.0))
    assert result["q_pedestal_fc"] == pytest.approx(0.39)


# compliance: the largest change at either level, in % of the charge at 1.0 V
def test_compliance_just_past_limit():
    low = ideal([5, 50, 500])
    low[0] *= 1.0101
    result = synapse_charge.figures(ideal(CURRENTS), low, ideal([5, 50, 500]), (0, 0, 0))
    assert result["compliance_pct"] == pytest.approx(1.01)


def test_compliance_just_inside_limit():
    high = ideal([5, 50, 500])
    high[2] *= 1 - 0.0099
    result = synapse_charge.figures(ideal(CURRENTS), ideal([5, 50, 500]), high, (0, 0, 0))
    assert result["compliance_pct"] == pytest.approx(0.99)


@pytest.mark.parametrize("low_first", [True, False])
def test_compliance_picks_larger_change(low_first):
    low = ideal([5, 50, 500])
    high = ideal([5, 50, 500])
    big, small = (low, high) if low_first else (high, low)
    big[1] *= 1 - 0.006
    small[1] *= 1 + 0.002
    result = synapse_charge.figures(ideal(CURRENTS), low, high, (0, 0, 0))
    assert result["compliance_pct"] == pytest.approx(0.6)


def test_compliance_nominal_not_positive():
    charges = ideal(CURRENTS)
    charges[0] = 0.0
    with pytest.raises(synapse_charge.ChargeError, match="not positive"):
        synapse_charge.figures(charges, ideal([5, 50, 500]), ideal([5, 50, 500]), (0, 0, 0))


# the files
def test_good_folder_prints_every_figure(tmp_path):
    done = run(good_folder(str(tmp_path)))
    assert done.returncode == 0, done.stderr
    result = printed(done.stdout)
    assert list(result) == ["q_inl_pct", "q_pedestal_fc", "compliance_pct", "q_5na_fc", "q_50na_fc", "q_500na_fc",
                            "pedestal_level_fc", "pedestal_above_fc", "pedestal_below_fc"]
    assert result["pedestal_below_fc"] == pytest.approx(-0.03)
    assert result["q_inl_pct"] == pytest.approx(0, abs=1e-6)
    assert result["q_pedestal_fc"] == pytest.approx(0.03)
    assert result["q_500na_fc"] == pytest.approx(2000)


@pytest.mark.parametrize("name", ["charges.txt", "low.txt", "high.txt", "pedestal.txt"])
def test_missing_file_fails(tmp_path, name):
    good_folder(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), name))
    done = run(tmp_path)
    assert done.returncode == 1
    assert "cannot read" in done.stderr and name in done.stderr


GARBLED = {
    "word": ("charges.txt", lambda lines: lines[:3] + [" 2.81e+01  nan \n"] + lines[4:], "not two decimal numbers"),
    "three_columns": ("low.txt", lambda lines: [" 5 20 1\n"] + lines[1:], "not two decimal numbers"),
    "short": ("charges.txt", lambda lines: lines[:8], "8 lines, not 9"),
    "wrong_current": ("high.txt", lambda lines: lines[:1] + [" 4.0e+01  1.6e+02 \n"] + lines[2:], "40 where 50 was run"),
    "wrong_offset": ("pedestal.txt", lambda lines: lines[:2] + [" 5.0e+00  0.0 \n"], "5 where -5 was run"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_fails(tmp_path, case):
    name, change, message = GARBLED[case]
    good_folder(str(tmp_path))
    path = os.path.join(str(tmp_path), name)
    with open(path) as f:
        lines = f.readlines()
    with open(path, "w") as f:
        f.writelines(change(lines))
    done = run(tmp_path)
    assert done.returncode == 1
    assert message in done.stderr


def test_no_folder_fails():
    done = subprocess.run([sys.executable, SCRIPT], env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"},
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
