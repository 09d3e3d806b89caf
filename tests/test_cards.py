"""Committed model parameters of hp_ota"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "views"))
import cards  # noqa: E402

DESIGN = "0123456789abcdef"
MODEL = "fedcba9876543210"
VERSION = "1.6c"
PARAMETERS = {"gm1", "r1", "vos"}
STAMP = f"* make model-fit, signoff {VERSION}, design {DESIGN}, model {MODEL}"
BODY = ("* hp_ota model parameters, fitted by views/fit.py\n\n"
        "* tt: tail drops 10 % at 1.3871 V\n.model hp_ota_tt hp_ota\n+ gm1=0.0001536\n+ r1=2.399e+06\n+ vos=-0.0004538\n"
        "* ss_cold, least icmr_high: tail drops 10 % at 1.3356 V\n.model hp_ota_ss_cold hp_ota\n"
        "+ gm1=0.0001655\n+ r1=1.746e+06\n+ vos=-0.0002795\n")


def write(tmp_path, text):
    path = tmp_path / "hp_ota_models.spice"
    path.write_text(text)
    return str(path)


CORNERS = ["tt", "ss_cold"]


def read(path, corners=CORNERS):
    return cards.read_cards(path, VERSION, DESIGN, MODEL, PARAMETERS, corners)


def test_current_file():
    """The committed file against signoff and the sources as they are now."""
    got = cards.read_cards(os.path.join(ROOT, "views", "hp_ota_models.spice"), cards.signoff_version(),
                           cards.digest(ROOT, "design"), cards.digest(ROOT, "model"),
                           cards.model_parameters(os.path.join(ROOT, "views", "hp_ota.va")),
                           cards.limit_corners(os.path.join(ROOT, "signoff", "ota.limits.toml")))
    assert len(got) == 18 and all(got[name] for name in got)


def test_read(tmp_path):
    got = read(write(tmp_path, STAMP + "\n" + BODY))
    assert got == {"hp_ota_tt": {"gm1": 0.0001536, "r1": 2.399e6, "vos": -0.0004538},
                   "hp_ota_ss_cold": {"gm1": 0.0001655, "r1": 1.746e6, "vos": -0.0002795}}


def test_missing(tmp_path):
    with pytest.raises(cards.CardError, match="missing parameter file.*run make model-fit"):
        read(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("stamp", [
    "* hp_ota model parameters, written by make views (views/fit.py)",
    f"* make model-fit, signoff {VERSION}, design {DESIGN}",
    f"* make model-fit, design {DESIGN}, model {MODEL}",
    f"* make model-fit, signoff {VERSION}, design {DESIGN[:-1]}, model {MODEL}",
    "",
])
def test_garbled_stamp(tmp_path, stamp):
    with pytest.raises(cards.CardError, match="garbled first line.*run make model-fit"):
        read(write(tmp_path, stamp + "\n" + BODY))


def test_other_command(tmp_path):
    stamp = STAMP.replace("make model-fit", "make views")
    with pytest.raises(cards.CardError, match="written by 'make views', not by make model-fit"):
        read(write(tmp_path, stamp + "\n" + BODY))


@pytest.mark.parametrize("what,old,new", [("design", DESIGN, "1111111111111111"),
                                          ("model", MODEL, "2222222222222222"),
                                          ("signoff", VERSION, "1.5")])
def test_stale(tmp_path, what, old, new):
    stamp = STAMP.replace(f"{what} {old}", f"{what} {new}")
    with pytest.raises(cards.CardError, match=f"stale, made with {what} {new} and it is now {old}: run make model-fit"):
        read(write(tmp_path, stamp + "\n" + BODY))


@pytest.mark.parametrize("line,message", [
    ("+ gm1 = 0.0001536", "garbled line"),
    ("+ gm2=0.0001536", "gm2 is no parameter of the model"),
    ("+ gm1=fast", "gm1=fast is not a number"),
    ("gm1=0.0001536", "garbled line"),
])
def test_garbled_card(tmp_path, line, message):
    with pytest.raises(cards.CardError, match=message):
        read(write(tmp_path, STAMP + "\n" + BODY.replace("+ gm1=0.0001536", line)))


def test_no_typical_card(tmp_path):
    with pytest.raises(cards.CardError, match="no card hp_ota_tt: run make model-fit"):
        read(write(tmp_path, STAMP + "\n" + BODY.replace("hp_ota_tt hp_ota", "hp_ota_tt2 hp_ota")))


def test_corner_without_card(tmp_path):
    with pytest.raises(cards.CardError, match="no card hp_ota_ff_hot"):
        read(write(tmp_path, STAMP + "\n" + BODY), CORNERS + ["ff_hot"])


def test_card_of_no_corner(tmp_path):
    with pytest.raises(cards.CardError, match="hp_ota_ss_cold is a card of no corner"):
        read(write(tmp_path, STAMP + "\n" + BODY), ["tt"])


def test_limit_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_cold"\n')
    assert cards.limit_corners(str(path)) == ["tt", "ss_cold"]


@pytest.mark.parametrize("text", ["", "kind = 1\n", '[[corner]]\nprocess = "tt"\n', "[[corner]\n"])
def test_limit_corners_garbled(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(cards.CardError, match="no corners"):
        cards.limit_corners(str(path))


def test_limit_corners_missing(tmp_path):
    with pytest.raises(cards.CardError, match="no corners"):
        cards.limit_corners(str(tmp_path / "none.toml"))


def test_card_short_of_a_parameter(tmp_path):
    with pytest.raises(cards.CardError, match="hp_ota_ss_cold does not give the parameters"):
        read(write(tmp_path, STAMP + "\n" + BODY.replace("+ r1=1.746e+06\n", "")))


def test_card_twice(tmp_path):
    text = STAMP + "\n" + BODY + ".model hp_ota_tt hp_ota\n+ gm1=1\n+ r1=1\n+ vos=0\n"
    with pytest.raises(cards.CardError, match="hp_ota_tt given twice"):
        read(write(tmp_path, text))


def test_model_parameters():
    names = cards.model_parameters(os.path.join(ROOT, "views", "hp_ota.va"))
    assert {"gm1", "vtail", "flicker"} <= names


def test_check_copies(tmp_path):
    out = tmp_path / "out" / "hp_ota_models.spice"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "views", "cards.py"),
                           os.path.join(ROOT, "views", "hp_ota_models.spice"), str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == open(os.path.join(ROOT, "views", "hp_ota_models.spice")).read()


def test_check_refuses_stale(tmp_path):
    path = write(tmp_path, STAMP + "\n" + BODY)
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "views", "cards.py"), path, str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "stale" in done.stderr and "run make model-fit" in done.stderr
    assert not out.exists()
