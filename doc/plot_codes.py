# DC currents against the trim codes
#
# Generates doc/codes.png from the codes.csv that the model bench writes into
# its run folder (signoff sim ... model --out build/model/bench). Run by
# `make plots`.
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from plotting import run_name

PNG = Path("doc/codes.png")
HEADER = ["dac", "code", "transistor_na", "model_na"]
PANELS = {
    "x": ("X code (trim)", "DC load current, floating load (nA)"),
    "zn": ("Z- code (ztrim)", "DC current out of ZN, centre returned (nA)"),
}


def find(path):
    """The codes.csv itself, or the only one below a run folder."""
    if path.is_file():
        return path
    found = sorted(path.rglob("codes.csv")) if path.is_dir() else []
    if not found:
        sys.exit(f"error: no codes.csv in {path}, run make model-thd first")
    if len(found) > 1:
        sys.exit(f"error: {path} holds {len(found)} codes.csv files, expected one")
    return found[0]


def sweeps(path):
    """{dac: [(code, transistor nA, model nA)]} over all 64 codes of each DAC."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != HEADER:
            sys.exit(f"error: {path} does not start with {','.join(HEADER)}")
        result = {dac: [] for dac in PANELS}
        for row in reader:
            if row["dac"] not in PANELS:
                sys.exit(f"error: {path} names an unknown DAC: {row['dac']}")
            try:
                result[row["dac"]].append((int(row["code"]), float(row["transistor_na"]), float(row["model_na"])))
            except (TypeError, ValueError):
                sys.exit(f"error: {path} has a row that is not a code and two currents: {row}")
    for dac, points in result.items():
        if sorted(code for code, _, _ in points) != list(range(64)):
            sys.exit(f"error: {path} does not hold codes 0 to 63 of the {dac} DAC once each")
        points.sort()
    return result


if len(sys.argv) != 2:
    sys.exit("usage: doc/plot_codes.py CODES_CSV|MODEL_RUN_FOLDER")
path = find(Path(sys.argv[1]))
data = sweeps(path)
print(f"read 128 codes from {path}")

# plot each DAC with transistors and model, and their difference below
figure, panels = plt.subplots(2, 2, sharex=True, figsize=(9, 6), dpi=100, height_ratios=[2, 1])
for column, (dac, (code_label, current_label)) in enumerate(PANELS.items()):
    top, bottom = panels[0][column], panels[1][column]
    codes = [code for code, _, _ in data[dac]]
    transistor = [value for _, value, _ in data[dac]]
    model = [value for _, _, value in data[dac]]
    difference = [b - a for a, b in zip(transistor, model)]
    top.plot(codes, transistor, "o", markersize=3, color="tab:blue", label="transistors")
    top.plot(codes, model, "-", color="black", linewidth=1, label="model")
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel(current_label, fontsize=9)
    top.legend(loc="best", fontsize=9)
    bottom.plot(codes, difference, "-", color="tab:red", linewidth=1)
    if dac == "x":
        for limit in (-127, 127):
            bottom.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.set_xlabel(code_label)
    bottom.set_ylabel("model less transistors (nA)", fontsize=9)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    print(f"{dac}: largest model difference {max(abs(value) for value in difference):.1f} nA")
figure.suptitle("Trim DACs at tt, Y at VMID, other code at 32, drawn cells extracted")
figure.text(0.99, 0.005, run_name(), ha="right", va="bottom", fontsize=7, color="grey")
figure.tight_layout()
figure.savefig(PNG)
print(f"wrote {PNG}")
