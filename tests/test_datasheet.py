"""Datasheet of hp_ota"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "views"))
import datasheet  # noqa: E402

DIGEST = "0123456789abcdef"
HEADING = "row,corner,value"


def result(tmp_path, text):
    path = tmp_path / "schematic.csv"
    path.write_text(text)
    return str(path)


# result files made outside CI
def test_result_read(tmp_path):
    path = result(tmp_path, f"# make schematic-figures, signoff 1.6c, design {DIGEST}\n{HEADING}\ngain,tt,73.4\n")
    got = datasheet.read_result(path, HEADING, "make schematic-figures", DIGEST)
    assert got["signoff"] == "1.6c" and got["rows"] == [["gain", "tt", "73.4"]]


def test_result_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing result file.*run make schematic-figures"):
        datasheet.read_result(str(tmp_path / "none.csv"), HEADING, "make schematic-figures", DIGEST)


def test_result_garbled_stamp(tmp_path):
    path = result(tmp_path, f"# make schematic-figures, design {DIGEST}\n{HEADING}\ngain,tt,73.4\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled first line"):
        datasheet.read_result(path, HEADING, "make schematic-figures", DIGEST)


def test_result_garbled_row(tmp_path):
    path = result(tmp_path, f"# make schematic-figures, signoff 1.6c, design {DIGEST}\n{HEADING}\ngain,tt\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled line"):
        datasheet.read_result(path, HEADING, "make schematic-figures", DIGEST)
    path = result(tmp_path, f"# make schematic-figures, signoff 1.6c, design {DIGEST}\n{HEADING}\ngain,tt,nan\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_result(path, HEADING, "make schematic-figures", DIGEST)


def test_result_stale(tmp_path):
    path = result(tmp_path, f"# make schematic-figures, signoff 1.6c, design {DIGEST}\n{HEADING}\ngain,tt,73.4\n")
    with pytest.raises(datasheet.DatasheetError, match="stale.*run make schematic-figures"):
        datasheet.read_result(path, HEADING, "make schematic-figures", "fedcba9876543210")


def test_result_other_command(tmp_path):
    path = result(tmp_path, f"# make crossings, signoff 1.6c, design {DIGEST}\n{HEADING}\ngain,tt,73.4\n")
    with pytest.raises(datasheet.DatasheetError, match="not by make schematic-figures"):
        datasheet.read_result(path, HEADING, "make schematic-figures", DIGEST)


def test_committed_results_are_current():
    digest = datasheet.design_digest(ROOT)
    for path, heading, command in datasheet.RESULTS.values():
        datasheet.read_result(os.path.join(ROOT, path), heading, command, digest)


# the worst value and its margin
def test_worst_both_orders():
    spec = {"min": 55}
    assert datasheet.worst_of(spec, [("a", 60.0), ("b", 57.9)])[:2] == ("b", 57.9)
    assert datasheet.worst_of(spec, [("b", 57.9), ("a", 60.0)])[:2] == ("b", 57.9)
    spec = {"max": 250}
    assert datasheet.worst_of(spec, [("a", 115.0), ("b", 103.0)])[:2] == ("a", 115.0)
    assert datasheet.worst_of(spec, [("b", 103.0), ("a", 115.0)])[:2] == ("a", 115.0)


def test_worst_two_sided():
    spec = {"min": -10, "max": 10}
    assert datasheet.worst_of(spec, [("low", -4.8), ("high", 3.95)]) == ("low", -4.8, pytest.approx(5.2))
    assert datasheet.worst_of(spec, [("high", 3.95), ("low", -4.8)]) == ("low", -4.8, pytest.approx(5.2))


def test_margin_just_past():
    assert datasheet.margin_of({"min": 2.9}, 2.899) < 0
    assert datasheet.margin_of({"min": 2.9}, 2.901) > 0
    assert datasheet.margin_of({"max": 0.4}, 0.401) < 0
    assert datasheet.worst_of({}, [("a", 1.0)]) is None


# signoff's values
def test_values_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,73.4,dB\n")
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.read_values(str(path))
    path.write_text("row,where,value,unit,netlist\ngain,tt,73.4,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="schematic"):
        datasheet.read_values(str(path))
    path.write_text('row,where,value,unit,netlist\noffset,"tt, 3sigma of 30 samples",-4.8,mV,layout\n')
    assert datasheet.read_values(str(path)) == {"offset": [("tt, 3sigma of 30 samples", -4.8)]}


def test_run_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tail_drop10_v       =  1.387071e+00\nvos_mv = 0.788558\n")
    assert datasheet.run_figure(str(log), "tail_drop10_v") == pytest.approx(1.387071)
    assert datasheet.run_figure(str(log), "vos_mv") == pytest.approx(0.788558)
    with pytest.raises(datasheet.DatasheetError, match="printed no cm_high_v"):
        datasheet.run_figure(str(log), "cm_high_v")


# the crossings' table marks misses by supply
def test_crossings_marks():
    specs = [{"name": r, "unit": "V", "min": 2.9} if r == "swing_high" else {"name": r, "unit": ""}
             for r in datasheet.CROSSING_ROWS]
    rows = []
    for name, vdd, high in (("a_3v0", "3.0", "2.77"), ("b", "3.3", "2.85")):
        for r in datasheet.CROSSING_ROWS:
            rows.append([name, "ss_hot", vdd, r, high if r == "swing_high" else "1"])
    text = datasheet.crossings_table(specs, {"rows": rows})
    assert "2.77 (missed at 3.0 V)" in text
    assert "2.85 MISSED" in text


# the comparison with the committed copy
def test_compare(tmp_path):
    built = tmp_path / "built.md"
    committed = tmp_path / "committed.md"
    built.write_text("Run: signoff 1.6c, inputs aaaa, 2026-12-25.\n| gain | 68.96 dB |\n")
    committed.write_text("Run: signoff 1.6c, inputs bbbb, 2027-01-02.\n| gain | 68.96 dB |\n")
    datasheet.compare(str(built), str(committed))
    committed.write_text("Run: signoff 1.6c, inputs bbbb, 2027-01-02.\n| gain | 68.97 dB |\n")
    with pytest.raises(datasheet.DatasheetError, match="renew it with make datasheet"):
        datasheet.compare(str(built), str(committed))
    with pytest.raises(datasheet.DatasheetError, match="no datasheet"):
        datasheet.compare(str(built), str(tmp_path / "none.md"))


def test_compare_stamp_inside_a_line(tmp_path):
    built = tmp_path / "built.md"
    committed = tmp_path / "committed.md"
    built.write_text("The step at tt. Run: signoff 1.6c, inputs 1234, 2026-12-25.\n")
    committed.write_text("The step at tt. Run: signoff 1.6c, inputs 9876, 2027-03-04.\n")
    datasheet.compare(str(built), str(committed))


# the behavioural model's agreement
CARDS = "* make model-fit, signoff 1.6c, design 0123456789abcdef, model fedcba9876543210\n"
AGREEMENT = ("# cards: " + CARDS + datasheet.AGREEMENT_HEADING
             + "\ntt,thd_db,-82.371,-82.307,0.0642,2,dB,ok\nss,gain_db at 0.4577 V,68.432,68.093,0.339,1,dB,ok\n")


def agreement(tmp_path, text=AGREEMENT, cards=CARDS):
    a = tmp_path / "agreement.csv"
    a.write_text(text)
    c = tmp_path / "hp_ota_models.spice"
    c.write_text(cards)
    return str(a), str(c)


def test_agreement_read(tmp_path):
    rows, stamp = datasheet.read_agreement(*agreement(tmp_path))
    assert rows[1][1] == "gain_db at 0.4577 V" and stamp[2] == "0123456789abcdef"
    table = datasheet.agreement_table(rows)
    assert "| ss | open-loop gain with OUT at 0.4577 V, dB | 68.432 | 68.093 | 0.339 dB | 1 dB | yes |" in table


def test_agreement_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run the Tcl tests"):
        datasheet.read_agreement(str(tmp_path / "none.csv"), str(tmp_path / "none.spice"))


@pytest.mark.parametrize("text", [
    "# cards: " + CARDS + "corner,case,model\n",
    datasheet.AGREEMENT_HEADING + "\ntt,thd_db,-82.371,-82.307,0.0642,2,dB,ok\n",
    "# cards: " + CARDS + datasheet.AGREEMENT_HEADING + "\ntt,thd_db,-82.371,-82.307,0.0642,2,dB,maybe\n",
    "# cards: " + CARDS + datasheet.AGREEMENT_HEADING + "\ntt,thd_db,low,-82.307,0.0642,2,dB,ok\n",
    "# cards: " + CARDS + datasheet.AGREEMENT_HEADING + "\n",
])
def test_agreement_garbled(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_agreement(*agreement(tmp_path, text=text))


def test_agreement_stale(tmp_path):
    other = CARDS.replace("fedcba9876543210", "1111111111111111")
    with pytest.raises(datasheet.DatasheetError, match="stale.*run make unit"):
        datasheet.read_agreement(*agreement(tmp_path, cards=other))


def test_agreement_garbled_card_stamp(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run make model-fit"):
        datasheet.read_agreement(*agreement(tmp_path, cards="* hp_ota model parameters\n"))


def test_agreement_unknown_case():
    with pytest.raises(datasheet.DatasheetError, match="unknown case"):
        datasheet.agreement_table([["tt", "psrr_db", "1", "1", "0", "1", "dB", "ok"]])
