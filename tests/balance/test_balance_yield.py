#!/usr/bin/env python3
"""Known answers of the balance yield record"""
import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))
import balance_yield as record  # noqa: E402

failures = []


def check(name, condition):
    print(f"  {'ok' if condition else 'FAIL'} {name}", flush=True)
    if not condition:
        failures.append(name)


def log_text(values):
    return "".join(f"{name}                  =  {values[name]:.6e} from=  1.00000e-05 to=  2.00000e-05\n"
                   for name in record.INTEGRALS)


def integrals(in_phase_pct, quadrature_pct, phase=0.3, size=5e-10):
    """Integrals whose ZN phasor differs from -ZP by the given parts, with ZP at some phase."""
    sp, cp = size * math.cos(phase), size * math.sin(phase)
    # The error phasor has the in-phase part along ZP and the quadrature part a quarter turn from it.
    error_s = (in_phase_pct * sp - quadrature_pct * cp) / 100
    error_c = (in_phase_pct * cp + quadrature_pct * sp) / 100
    return {"sx": sp, "cx": cp, "sp": sp, "cp": cp, "sn": -sp + error_s, "cn": -cp + error_c}


def fails(function, *arguments):
    try:
        function(*arguments)
    except record.RecordError:
        return True
    return False


print("balance components from known phasors")
balance, in_phase, quadrature = record.components(record.read_integrals(log_text(integrals(0.3, -0.4)), "case"))
check("in-phase part 0.3 percent", abs(in_phase - 0.3) < 1e-4)
check("quadrature part -0.4 percent, sign kept", abs(quadrature + 0.4) < 1e-4)
check("balance 0.5 percent", abs(balance - 0.5) < 1e-4)
balance, in_phase, quadrature = record.components(integrals(-0.2, 0.0, phase=2.0))
check("in-phase part keeps its sign at another ZP phase", abs(in_phase + 0.2) < 1e-6 and abs(quadrature) < 1e-6)

print("worst and statistics over unequal samples, in both orders")
low, high = record.components(integrals(0.1, 0.1)), record.components(integrals(0.9, 0.6))
for order, expected in (([low, high], 2), ([high, low], 1)):
    summary = record.corner_summary(order)
    check(f"worst is sample {expected}", summary["worst_sample"] == expected
          and abs(summary["worst"] - math.hypot(0.9, 0.6)) < 1e-6)
summary = record.corner_summary([low, high, high])
check("one count over 1 percent per sample over it", summary["over"] == 2)
check("mean plus three sigma", abs(summary["aim"] - (summary["mean"] + 3 * summary["sigma"])) < 1e-12)

print("missing and garbled inputs fail")
good = integrals(0.1, 0.1)
missing = "\n".join(line for line in log_text(good).splitlines() if not line.startswith("cn"))
check("a log without cn fails", fails(record.read_integrals, missing, "case"))
check("an unreadable value fails", fails(record.read_integrals, log_text(good).replace("sp ", "sp  = nonsense\nxx "), "case"))
check("a nan fails", fails(record.read_integrals, log_text(good) + "sn = nan\n", "case"))
check("a single sample has no sigma", fails(record.corner_summary, [low]))

with tempfile.TemporaryDirectory() as folder:
    transfer = Path(folder) / "spec" / "transfer"
    for corner in record.CORNERS:
        for sample in (1, 2):
            (transfer / f"{corner}_sample_{sample}").mkdir(parents=True)
            (transfer / f"{corner}_sample_{sample}" / "run.log").write_text(log_text(integrals(0.1 * sample, 0.0)))
    document = Path(folder) / "record.md"
    command = [sys.executable, str(ROOT / "doc" / "balance_yield.py"), folder, "test run", "test netlists", str(document)]
    done = subprocess.run(command, capture_output=True, text=True)
    check("a whole folder is recorded", done.returncode == 0 and "| tt | not run | 0.150 |" in document.read_text())
    (transfer / "ff_hot_sample_2" / "run.log").write_text("sx = 1\n")
    done = subprocess.run(command, capture_output=True, text=True)
    check("a cut-off sample log fails the record", done.returncode != 0)

print(f"balance yield checks: {len(failures)} failed")
sys.exit(1 if failures else 0)
