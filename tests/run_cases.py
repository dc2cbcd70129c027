#!/usr/bin/env python3
"""Measurement decks with known answers"""
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def printed(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                values[match[1].lower()] = math.nan
    return values


def run_case(deck, init_folder):
    expected = re.findall(r"(?m)^\* expect (\w+) (\S+) (\S+)$", deck.read_text())
    failing = re.findall(r"(?m)^\* expect_failure (\w+)$", deck.read_text())
    if not expected and not failing:
        return [f"{deck.name}: no expectation in the deck"]
    environment = dict(os.environ, SPICE_USERINIT_DIR=init_folder)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    values = printed(text)
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    misses = []

    # check the known answers
    for name, low, high in expected:
        value = values.get(name.lower())
        if value is None or not low_high(value, float(low), float(high)):
            misses.append(f"{deck.name}: {name} = {value}, expected {low} to {high}")
    if expected and errors:
        misses.append(f"{deck.name}: ngspice said {errors[0]}")

    # check that garbled input gave no value
    for name in failing:
        value = values.get(name.lower())
        if value is not None and math.isfinite(value) and not errors:
            misses.append(f"{deck.name}: {name} = {value}, where the measure must fail")
    return misses


def low_high(value, low, high):
    return math.isfinite(value) and low <= value <= high


def main():
    decks = sorted(CASES.glob("*.sp"))
    if not decks:
        print("no test decks found in", CASES)
        return 1
    passed = failed = 0
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        for deck in decks:
            print(f"running {deck.name}", flush=True)
            misses = run_case(deck, folder)
            for miss in misses:
                print("  FAIL", miss)
            passed += not misses
            failed += bool(misses)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
