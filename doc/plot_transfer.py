# Current transfer against frequency
#
# Generates doc/transfer.png from doc/plots/transfer_ac.sp at tt, ss_cold and
# ff_hot, with the six leaves extracted into build/extracted/.
# Run by `make plots`.
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from plotting import run_name

PLOTS = Path("doc/plots").resolve()
DECK = PLOTS / "transfer_ac.sp"
RUN = Path("build/plots/transfer")
PNG = Path("doc/transfer.png")
DRAWN = ["bias", "follower", "x_buffer", "z_mirror", "cm_loop", "trim_dac"]
CORNERS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:orange"}


def deck_at(corner):
    """The deck at another corner, with its own paths made absolute so it can run from build/."""
    text = DECK.read_text()
    if ".lib corners.lib tt\n" not in text:
        sys.exit(f"error: {DECK} has no line .lib corners.lib tt")
    text = text.replace(".lib corners.lib tt\n", f".lib corners.lib {corner}\n")
    return re.sub(r"^(\.include|\.lib) (?![/$])(\S+)", lambda line: f"{line[1]} {PLOTS / line[2]}", text, flags=re.M)


def simulate(corner):
    folder = RUN / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "transfer_ac.txt").unlink(missing_ok=True)
    (folder / "transfer_ac.sp").write_text(deck_at(corner))
    print(f"running ngspice at {corner} in {folder}")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "transfer_ac.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or "Error" in (folder / "ngspice.log").read_text():
        sys.exit(f"error: ngspice failed at {corner}, see {folder}/ngspice.log")
    if not (folder / "transfer_ac.txt").exists():
        sys.exit(f"error: ngspice wrote no {folder}/transfer_ac.txt")
    data = np.loadtxt(folder / "transfer_ac.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 5 or len(data) < 50:
        sys.exit(f"error: {folder}/transfer_ac.txt holds {data.shape[0]} rows of {data.shape[1]} columns")
    return data


# check the extracted cells
for cell in DRAWN:
    if not Path(f"build/extracted/{cell}.spice").exists():
        sys.exit(f"error: build/extracted/{cell}.spice is missing, run signoff extract first")

# run the corners
sweeps = {corner: simulate(corner) for corner in CORNERS}

# plot magnitude and phase of both ratios
figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(9, 6), dpi=100, height_ratios=[3, 2])
for corner, data in sweeps.items():
    colour = CORNERS[corner]
    top.semilogx(data[:, 0], data[:, 1], color=colour, label=f"I_ZP/I_X, {corner}")
    top.semilogx(data[:, 0], data[:, 2], color=colour, linestyle="--", label=f"-I_ZN/I_X, {corner}")
    bottom.semilogx(data[:, 0], data[:, 3], color=colour)
    bottom.semilogx(data[:, 0], data[:, 4], color=colour, linestyle="--")
    at_100k = np.interp(np.log10(1e5), np.log10(data[:, 0]), data[:, 1])
    print(f"{corner}: I_ZP/I_X {at_100k:.4f} at 100 kHz")
top.axhspan(0.97, 1.03, color="tab:green", alpha=0.12, label="0.97 to 1.03")
top.set_ylim(0.9, 1.5)
top.set_ylabel("magnitude")
top.legend(loc="upper left", fontsize=8, ncol=2)
bottom.set_ylabel("phase (deg)")
bottom.set_xlabel("frequency (Hz)")
for axes in (top, bottom):
    axes.axvline(1e5, color="grey", linewidth=0.8)
    axes.grid(True, which="both", alpha=0.3)
top.set_xlim(1e3, 1e7)
figure.suptitle("Small-signal transfer, Y at VMID, load centre returned, drawn cells extracted")
figure.text(0.99, 0.005, run_name(), ha="right", va="bottom", fontsize=7, color="grey")
figure.tight_layout()
figure.savefig(PNG)
print(f"wrote {PNG}")
