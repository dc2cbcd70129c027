#!/usr/bin/env python3
"""Writes doc/model_records.md from the model's linearity and distortion runs"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from model_figures import largest_magnitude  # noqa: E402

THD_LIMIT_DB = -46.0
THD_FREQUENCY = 50e3
THD_AMPLITUDE_UA = 100.0
NAMES = {"x": "X DAC, DC load current on the floating load", "zn": "Z- DAC, DC current out of ZN on the returned load"}


def fixed(value, places):
    """value to a number of places, with no minus sign on a zero"""
    text = f"{value:.{places}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def run_of(folder, name):
    """(run, netlists) from the .run file a make target writes beside its CSV."""
    path = folder / f"{name}.run"
    if not path.exists():
        return None
    lines = path.read_text().splitlines()
    if len(lines) != 2 or not lines[0].startswith("make ") or not lines[1].startswith("extracted "):
        sys.exit(f"error: {path} must hold the run and the netlists, one a line")
    return lines[0], lines[1]


def netlist_words(netlists):
    extracted, schematic = (part.split(" ", 1)[1] for part in netlists.split("; "))
    if schematic == "none":
        return f"the extracted {extracted}"
    return f"the extracted {extracted} and the schematic {schematic}"


def read_table(path, header):
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != header:
            sys.exit(f"error: {path} does not start with {','.join(header)}")
        rows = list(reader)
    if not rows:
        sys.exit(f"error: {path} has no rows")
    return rows


def linearity_section(folder):
    run = run_of(folder, "linearity")
    lines = ["## Linearity", ""]
    if run is None:
        return lines + ["`make linearity` has not been run since the last `make clean`, so nothing is recorded.", ""]
    rows = read_table(folder / "linearity.csv", ["dac", "code", "model_na", "dnl_lsb", "inl_lsb"])
    table = {}
    for row in rows:
        try:
            table.setdefault(row["dac"], {})[int(row["code"])] = (
                float(row["model_na"]), float(row["dnl_lsb"]), float(row["inl_lsb"]))
        except ValueError:
            sys.exit(f"error: linearity.csv has a row that is not a code and three numbers: {row}")
    if sorted(table) != ["x", "zn"] or any(sorted(codes) != list(range(64)) for codes in table.values()):
        sys.exit("error: linearity.csv must hold codes 0 to 63 of both DACs")

    lines += [f"Figures from `{run[0]}`, with parameters from {netlist_words(run[1])}. The LSB is the end-point "
              "step, and DNL and INL are given in it. The X current falls as the code rises, so its LSB is negative. "
              "The bit weights are those of the DAC alone at tt without mismatch, so DNL and INL show only the "
              "systematic error of the weights and not the mismatch of the units.", "",
              "| DAC | LSB (nA) | Largest \\|DNL\\| (LSB) | Largest \\|INL\\| (LSB) | Monotonic |",
              "|---|---|---|---|---|"]
    for dac in ("x", "zn"):
        codes = table[dac]
        lsb = (codes[63][0] - codes[0][0]) / 63
        dnl, _ = largest_magnitude([codes[code][1] for code in range(64)])
        inl, _ = largest_magnitude([codes[code][2] for code in range(64)])
        monotonic = all(codes[code][1] > -1 for code in range(1, 64))
        lines.append(f"| {NAMES[dac]} | {fixed(lsb, 2)} | {fixed(dnl, 4)} | {fixed(inl, 4)} | {'yes' if monotonic else 'no'} |")
    lines += ["", "| Code | X current (nA) | X DNL | X INL | ZN current (nA) | ZN DNL | ZN INL |",
              "|---|---|---|---|---|---|---|"]
    for code in range(64):
        x, zn = table["x"][code], table["zn"][code]
        cells = [fixed(x[0], 2), fixed(x[1], 4), fixed(x[2], 4), fixed(zn[0], 2), fixed(zn[1], 4), fixed(zn[2], 4)]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines + [""]


def thd_section(folder):
    run = run_of(folder, "thd")
    lines = ["## Distortion", ""]
    if run is None:
        return lines + ["`make model-thd` has not been run since the last `make clean`, so nothing is recorded.", ""]
    rows = read_table(folder / "thd.csv", ["amplitude_ua", "frequency_hz", "thd_db"])
    try:
        points = [(float(row["amplitude_ua"]), float(row["frequency_hz"]), float(row["thd_db"])) for row in rows]
    except ValueError:
        sys.exit("error: thd.csv has a row that is not three numbers")
    limit_points = [thd for amplitude, frequency, thd in points
                    if amplitude == THD_AMPLITUDE_UA and frequency == THD_FREQUENCY]
    if not limit_points:
        verdict = "The run has no point at 100 uA peak and 50 kHz, so the specification's limit is not checked."
    else:
        worst = max(limit_points)
        verdict = (f"At 100 uA peak and 50 kHz the model gives {worst:.2f} dB, which "
                   f"{'meets' if worst <= THD_LIMIT_DB else 'misses'} the specification's limit of "
                   f"{THD_LIMIT_DB:g} dB for the transistors.")
    lines += [f"Figures from `{run[0]}`, with parameters from {netlist_words(run[1])}. THD is taken on the "
              "load current of the floating load over harmonics 2 to 7, on two whole periods after one of "
              f"settling. {verdict}", "",
              "| Amplitude (uA peak) | Frequency (kHz) | THD (dB) |", "|---|---|---|"]
    for amplitude, frequency, thd in points:
        lines.append(f"| {amplitude:g} | {frequency / 1e3:g} | {fixed(thd, 2)} |")
    return lines + [""]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: model_records.py BUILD_FOLDER OUTPUT_MD")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    lines = ["# Model records", "",
             "The real-number model `model/giant_balance_model.sv` covers the transfer, the X loop, the offsets "
             "and both trim DACs. Its parameters are taken by one run of the model bench at tt, which also "
             "compares it with the transistors at all 64 codes of each DAC. The records below are too long for "
             "CI, so they come from the model alone. You make them with `make linearity` and `make model-thd`, "
             "and each target rewrites this file, whether its figures pass or not.", ""]
    lines += linearity_section(folder)
    lines += thd_section(folder)
    output.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
