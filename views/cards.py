#!/usr/bin/env python3
"""hp_ota model parameter check"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib

COMMAND = "make model-fit"
STAMP = re.compile(r"^\* (make [^,]+), signoff (\S+), design ([0-9a-f]{16}), model ([0-9a-f]{16})$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
CARD = re.compile(r"^\.model (hp_ota_\w+) hp_ota$")
PARAMETER = re.compile(r"^\+ (\w+)=(\S+)$")
TYPICAL = "hp_ota_tt"


class CardError(Exception):
    pass


def digest(root, which):
    done = subprocess.run(["bash", os.path.join(root, "scripts", "design_digest.sh"), which],
                          capture_output=True, text=True)
    if done.returncode != 0 or not re.fullmatch(r"[0-9a-f]{16}", done.stdout.strip()):
        raise CardError(f"scripts/design_digest.sh {which} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def signoff_version():
    try:
        done = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise CardError("no signoff command") from None
    match = re.fullmatch(r"signoff (\S+)", done.stdout.strip())
    if done.returncode != 0 or not match:
        raise CardError(f"signoff --version printed '{done.stdout.strip()}'")
    return match.group(1)


def model_parameters(va_path):
    """The parameter names of the Verilog-A model."""
    if not os.path.isfile(va_path):
        raise CardError(f"no model source {va_path}")
    with open(va_path) as fh:
        names = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=", fh.read(), re.M)
    if not names:
        raise CardError(f"{va_path}: no parameters")
    return set(names)


def limit_corners(path):
    """The corner names of a limits file, in its order."""
    try:
        with open(path, "rb") as fh:
            names = [c.get("name") for c in tomllib.load(fh).get("corner", [])]
    except (OSError, AttributeError, tomllib.TOMLDecodeError):
        raise CardError(f"no corners in {path}") from None
    if not names or not all(isinstance(n, str) and re.fullmatch(r"\w+", n) for n in names):
        raise CardError(f"no corners in {path}, or a corner without a name")
    return names


def read_cards(path, version, design, model, parameters, corners):
    """The parameter sets of PATH by model name, after its stamp is checked against signoff's
    VERSION and the DESIGN and MODEL digests, one for each of CORNERS. A missing, garbled or
    stale file names the command that renews it."""
    if not os.path.isfile(path):
        raise CardError(f"missing parameter file {path}: run {COMMAND}")
    with open(path) as fh:
        lines = fh.read().strip("\n").splitlines()
    match = STAMP.match(lines[0]) if lines else None
    if not match:
        raise CardError(f"{path}: garbled first line, no command, signoff version, design and model digests: "
                        f"run {COMMAND}")
    if match.group(1) != COMMAND:
        raise CardError(f"{path}: written by '{match.group(1)}', not by {COMMAND}")
    for what, got, now in (("signoff", match.group(2), version), ("design", match.group(3), design),
                           ("model", match.group(4), model)):
        if got != now:
            raise CardError(f"{path}: stale, made with {what} {got} and it is now {now}: run {COMMAND}")

    cards = {}
    current = None
    for n, line in enumerate(lines[1:], 2):
        if not line.strip() or line.startswith("*"):
            continue
        card = CARD.match(line)
        parameter = PARAMETER.match(line)
        if card:
            if card.group(1) in cards:
                raise CardError(f"{path}:{n}: {card.group(1)} given twice: run {COMMAND}")
            current = cards.setdefault(card.group(1), {})
        elif parameter and current is not None:
            name, value = parameter.groups()
            if name not in parameters:
                raise CardError(f"{path}:{n}: {name} is no parameter of the model: run {COMMAND}")
            if not NUMBER.match(value):
                raise CardError(f"{path}:{n}: {name}={value} is not a number: run {COMMAND}")
            current[name] = float(value)
        else:
            raise CardError(f"{path}:{n}: garbled line '{line}': run {COMMAND}")
    wanted = [f"hp_ota_{c}" for c in corners]
    for name in wanted:
        if name not in cards:
            raise CardError(f"{path}: no card {name}: run {COMMAND}")
    for name in cards:
        if name not in wanted:
            raise CardError(f"{path}: {name} is a card of no corner of the OTA's limits: run {COMMAND}")
    keys = set(cards[TYPICAL])
    for name, card in cards.items():
        if not card or set(card) != keys:
            raise CardError(f"{path}: {name} does not give the parameters that {TYPICAL} gives: run {COMMAND}")
    return cards


def main(argv):
    parser = argparse.ArgumentParser(description="Check hp_ota's committed model parameters and copy them")
    parser.add_argument("committed", help="the stamped parameter file")
    parser.add_argument("out", help="where the checked copy goes")
    args = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        cards = read_cards(args.committed, signoff_version(), digest(root, "design"), digest(root, "model"),
                           model_parameters(os.path.join(root, "views", "hp_ota.va")),
                           limit_corners(os.path.join(root, "signoff", "ota.limits.toml")))
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        shutil.copyfile(args.committed, args.out)
        print(f"cards: {args.committed} is current, a card for each of its {len(cards)} corners; copied to {args.out}")
    except CardError as err:
        print(f"cards: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
