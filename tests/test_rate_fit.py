"""Firing rate fit of the neuron"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "neuron_rate.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import neuron_rate  # noqa: E402

CHARGE = 2e-12 * 1.2
CURRENTS_NA = 5 * 10 ** (np.arange(9) / 4)


def model_rates(dead_time):
    current = CURRENTS_NA * 1e-9
    return current / (CHARGE + current * dead_time) / 1e3


def write_rates(path, currents, rates):
    with open(path, "w") as f:
        for current, rate in zip(currents, rates):
            f.write(f"{current:.7g} {rate:.7g}\n")
    return path


def good_lines():
    return [f"{current:.4g} {rate:.6g}" for current, rate in zip(CURRENTS_NA, model_rates(150e-9))]


# dead time against INL
def test_inl_just_past_limit():
    inl = neuron_rate.inl_pct(CURRENTS_NA, model_rates(364e-9))
    assert 1 < inl < 1.03


def test_inl_just_inside_limit():
    inl = neuron_rate.inl_pct(CURRENTS_NA, model_rates(348e-9))
    assert 0.97 < inl < 1


def test_inl_dead_time_relation():
    shortest_period = CHARGE / 500e-9
    inl = neuron_rate.inl_pct(CURRENTS_NA, model_rates(0.07 * shortest_period))
    assert inl == pytest.approx(0.95, abs=0.01)


# garbled input
def test_missing_file(tmp_path):
    with pytest.raises(neuron_rate.RateError, match="cannot read"):
        neuron_rate.read_rates(str(tmp_path / "rates.txt"))


def replace(lines, number, text):
    return lines[:number] + [text] + lines[number + 1:]


def swap(lines, first, second):
    lines = list(lines)
    lines[first], lines[second] = lines[second], lines[first]
    return lines


GARBLED = {
    "word": (lambda lines: replace(lines, 3, "28.12 fast"), "not two decimal numbers"),
    "nan": (lambda lines: replace(lines, 3, "28.12 nan"), "not two decimal numbers"),
    "inf": (lambda lines: replace(lines, 8, "inf 200"), "not two decimal numbers"),
    "separators": (lambda lines: replace(lines, 8, "5_00 200"), "not two decimal numbers"),
    "three_columns": (lambda lines: replace(lines, 3, "28.12 50 1"), "not two decimal numbers"),
    "blank_line": (lambda lines: replace(lines, 3, ""), "not two decimal numbers"),
    "eight_lines": (lambda lines: lines[:8], "8 lines, not 9"),
    "ten_lines": (lambda lines: lines + ["600 240"], "10 lines, not 9"),
    "empty": (lambda lines: [], "0 lines, not 9"),
    "out_of_order": (lambda lines: swap(lines, 4, 5), "does not rise"),
    "repeated_current": (lambda lines: replace(lines, 5, lines[4]), "does not rise"),
    "negative_rate": (lambda lines: replace(lines, 3, "28.12 -1"), "negative rate"),
}


def garbled_text(case):
    return "".join(line + "\n" for line in GARBLED[case][0](good_lines()))


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_garbled(tmp_path, case):
    path = tmp_path / "rates.txt"
    path.write_text(garbled_text(case))
    with pytest.raises(neuron_rate.RateError, match=GARBLED[case][1]):
        neuron_rate.read_rates(str(path))


def test_good_file_read(tmp_path):
    path = tmp_path / "rates.txt"
    path.write_text("".join(line + "\n" for line in good_lines()))
    currents, rates = neuron_rate.read_rates(str(path))
    assert len(currents) == 9 and currents[0] == 5 and currents[-1] == 500
    assert rates[-1] == pytest.approx(model_rates(150e-9)[-1], rel=1e-5)


# figures and a stuck neuron
def test_figures_of_a_working_neuron():
    rates = model_rates(150e-9)
    result = neuron_rate.figures(CURRENTS_NA, rates)
    assert list(result) == ["f_low_khz", "f_high_khz", "span", "inl_pct"]
    assert result["f_low_khz"] == rates[0]
    assert result["f_high_khz"] == rates[-1]
    assert result["span"] == pytest.approx(rates[-1] / rates[0])
    assert 0.4 < result["inl_pct"] < 0.45


@pytest.mark.parametrize("stuck", [0, 4, 8])
def test_one_rate_stuck(stuck):
    rates = model_rates(150e-9)
    rates[stuck] = 0
    result = neuron_rate.figures(CURRENTS_NA, rates)
    assert result["span"] == 0
    assert result["inl_pct"] == 100


def test_all_rates_stuck():
    result = neuron_rate.figures(CURRENTS_NA, np.zeros(9))
    assert result == {"f_low_khz": 0, "f_high_khz": 0, "span": 0, "inl_pct": 100}


# the script as signoff runs it
def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_script_prints_four_figures(tmp_path):
    write_rates(tmp_path / "rates.txt", CURRENTS_NA, model_rates(150e-9))
    run = run_script(tmp_path)
    assert run.returncode == 0 and run.stderr == ""
    lines = run.stdout.splitlines()
    names = [re.fullmatch(r"(\w+) = (\S+)", line).group(1) for line in lines]
    assert names == ["f_low_khz", "f_high_khz", "span", "inl_pct"]
    values = dict(line.split(" = ") for line in lines)
    assert float(values["span"]) == pytest.approx(100 * (1 + 0.0003125) / (1 + 0.03125), rel=1e-4)
    assert float(values["inl_pct"]) == pytest.approx(0.434, abs=0.002)


def test_script_garbled_file(tmp_path):
    (tmp_path / "rates.txt").write_text(garbled_text("nan"))
    run = run_script(tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "not two decimal numbers" in run.stderr


def test_script_missing_file(tmp_path):
    run = run_script(tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "cannot read" in run.stderr
