# Output currents over one cycle
#
# Generates doc/cycle.png from doc/plots/cycle.sp at tt, with the six leaves
# extracted into build/extracted/. Run by `make plots`.
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from plotting import run_name

DECK = Path("doc/plots/cycle.sp").resolve()
RUN = Path("build/plots/cycle")
PNG = Path("doc/cycle.png")
DRAWN = ["bias", "follower", "x_buffer", "z_mirror", "cm_loop", "trim_dac"]


def read(path):
    if not path.exists():
        sys.exit(f"error: ngspice wrote no {path}, see {RUN}/ngspice.log")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or len(data) < 500:
        sys.exit(f"error: {path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    return data


# check the extracted cells
for cell in DRAWN:
    if not Path(f"build/extracted/{cell}.spice").exists():
        sys.exit(f"error: build/extracted/{cell}.spice is missing, run signoff extract first")

# run the deck
RUN.mkdir(parents=True, exist_ok=True)
for name in ["cycle_floating.txt", "cycle_returned.txt"]:
    (RUN / name).unlink(missing_ok=True)
print(f"running ngspice on {DECK} in {RUN}")
with open(RUN / "ngspice.log", "w") as log:
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=RUN, stdout=log, stderr=subprocess.STDOUT)
if result.returncode != 0 or "Error" in (RUN / "ngspice.log").read_text():
    sys.exit(f"error: ngspice failed, see {RUN}/ngspice.log")
floating = read(RUN / "cycle_floating.txt")
returned = read(RUN / "cycle_returned.txt")

# plot the load current, then the pin currents
figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(9, 6), dpi=100)
top.plot(floating[:, 0] * 1e6, floating[:, 1] * 1e6, color="tab:blue", label="load current, ZP to ZN")
top.set_ylabel("floating load (uA)")
top.legend(loc="upper right")
bottom.plot(returned[:, 0] * 1e6, returned[:, 1] * 1e6, color="tab:red", label="I_ZP")
bottom.plot(returned[:, 0] * 1e6, returned[:, 2] * 1e6, color="tab:green", label="I_ZN")
bottom.set_ylabel("centre returned (uA)")
bottom.set_xlabel("time (us)")
bottom.legend(loc="upper right")
for axes in (top, bottom):
    axes.grid(True, alpha=0.3)
    axes.set_ylim(-125, 125)
figure.suptitle("10 kHz, 0.4 V peak at Y, 2 x 2 kOhm load, tt, drawn cells extracted")
figure.text(0.99, 0.005, run_name(), ha="right", va="bottom", fontsize=7, color="grey")
figure.tight_layout()
figure.savefig(PNG)
print(f"wrote {PNG}, peak load current {np.max(np.abs(floating[:, 1])) * 1e6:.2f} uA")
