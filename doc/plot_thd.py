# Distortion against amplitude
#
# Generates doc/thd.png from the model's build/model/thd.csv (make model-thd)
# and the thd bench's values.csv from a sign-off run. Run by `make plots`.
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from plotting import run_name

PNG = Path("doc/thd.png")
FREQUENCY = 50e3
LIMIT_DB = -46
CORNERS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:orange"}


def model_sweep(path):
    """(amplitude in uA, THD in dB) of the model at 50 kHz."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["amplitude_ua", "frequency_hz", "thd_db"]:
            sys.exit(f"error: {path} does not start with amplitude_ua,frequency_hz,thd_db")
        try:
            entries = [(float(row["amplitude_ua"]), float(row["frequency_hz"]), float(row["thd_db"])) for row in reader]
        except (TypeError, ValueError):
            sys.exit(f"error: {path} has a row that is not three numbers")
    if not all(math.isfinite(value) for entry in entries for value in entry):
        sys.exit(f"error: {path} has a value that is not finite")

    # The two sweeps share the 100 uA point at 50 kHz, so keep the first of each amplitude.
    points = {}
    for amplitude, frequency, thd in entries:
        if abs(frequency - FREQUENCY) >= 1:
            continue
        if amplitude in points and abs(points[amplitude] - thd) > 0.1:
            print(f"note: {path} gives {points[amplitude]} and {thd} dB at {amplitude} uA, plotting the first")
        points.setdefault(amplitude, thd)
    points = sorted(points.items())
    if len(points) < 2:
        sys.exit(f"error: {path} has fewer than two amplitudes at 50 kHz")
    return points


def transistor_points(path):
    """{corner: THD in dB} of the thd row in a sign-off values.csv."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            sys.exit(f"error: {path} has no row, where and value columns")
        points = {row["where"]: float(row["value"]) for row in reader if row["row"] == "thd"}
    if not points:
        sys.exit(f"error: {path} has no thd row")
    return points


if len(sys.argv) != 3:
    sys.exit("usage: doc/plot_thd.py MODEL_THD_CSV SIGNOFF_VALUES_CSV")
model_path, values_path = Path(sys.argv[1]), Path(sys.argv[2])
if not model_path.exists():
    sys.exit(f"error: {model_path} is missing, run make model-thd first")
if not values_path.exists():
    sys.exit(f"error: {values_path} is missing")

# read both sources
model = model_sweep(model_path)
transistors = transistor_points(values_path)
print(f"read {len(model)} model points from {model_path} and {len(transistors)} thd figures from {values_path}")

# plot the model sweep and the bench's figures at 0.4 V peak input
figure, axes = plt.subplots(figsize=(9, 6), dpi=100)
axes.plot([amplitude for amplitude, _ in model], [thd for _, thd in model], "o-", color="black", label="model, tt")
for corner, thd in sorted(transistors.items()):
    axes.plot([100], [thd], "s", markersize=8, color=CORNERS.get(corner, "tab:grey"),
              label=f"thd bench at 0.4 V peak input, {corner}, drawn cells extracted")
    print(f"thd bench at {corner}: {thd:.2f} dB")
axes.axhline(LIMIT_DB, color="tab:red", linestyle="--", label="limit at 100 uA peak, -46 dB")
axes.set_xlabel("load current amplitude (uA peak)")
axes.set_ylabel("THD of the load current (dB)")
axes.set_title("THD at 50 kHz, floating 4 kOhm load")
axes.grid(True, alpha=0.3)
axes.legend(loc="lower right", fontsize=9)
figure.text(0.99, 0.005, run_name(), ha="right", va="bottom", fontsize=7, color="grey")
figure.tight_layout()
figure.savefig(PNG)
print(f"wrote {PNG}")
