#!/usr/bin/env python3
"""Balance yield record, from a run of the transfer bench over many mismatch samples"""
import math
import re
import statistics
import sys
from pathlib import Path

INTEGRALS = ["sx", "cx", "sp", "cp", "sn", "cn"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
LIMIT_PCT = 1.0
AIM_PCT = 0.85
COMPONENT_SIGMA_PCT = 0.2


class RecordError(Exception):
    pass


def read_integrals(text, where):
    """The six quadrature integrals of one transfer run, from its log."""
    values = {}
    for name in INTEGRALS:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise RecordError(f"{where} has no {name}: the run failed or was cut off")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise RecordError(f"{where} has an unreadable {name}: {found[-1]}") from None
        if not math.isfinite(values[name]):
            raise RecordError(f"{where} has {name} = {found[-1]}")
    if values["sp"] == 0.0 and values["cp"] == 0.0:
        raise RecordError(f"{where} has no ZP current")
    return values


def components(values):
    """Balance, and its parts in phase and in quadrature with I_ZP, in percent of I_ZP."""
    sine = values["sp"] + values["sn"]
    cosine = values["cp"] + values["cn"]
    reference = values["sp"] ** 2 + values["cp"] ** 2
    in_phase = 100 * (sine * values["sp"] + cosine * values["cp"]) / reference
    quadrature = 100 * (cosine * values["sp"] - sine * values["cp"]) / reference
    return math.hypot(in_phase, quadrature), in_phase, quadrature


def corner_summary(samples):
    """Statistics of (balance, in_phase, quadrature) tuples over one corner's samples."""
    if len(samples) < 2:
        raise RecordError("a corner needs at least two samples for a sigma")
    balance = [sample[0] for sample in samples]
    worst = max(range(len(balance)), key=lambda k: balance[k])
    mean = statistics.fmean(balance)
    sigma = statistics.stdev(balance)
    return {
        "count": len(samples),
        "mean": mean,
        "sigma": sigma,
        "aim": mean + 3 * sigma,
        "worst": balance[worst],
        "worst_sample": worst + 1,
        "over": sum(value > LIMIT_PCT for value in balance),
        "in_phase_mean": statistics.fmean(sample[1] for sample in samples),
        "in_phase_sigma": statistics.stdev(sample[1] for sample in samples),
        "quadrature_mean": statistics.fmean(sample[2] for sample in samples),
        "quadrature_sigma": statistics.stdev(sample[2] for sample in samples),
    }


def read_corner(folder, corner):
    logs = sorted(folder.glob(f"{corner}_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise RecordError(f"no sample logs for {corner} under {folder}")
    samples = [components(read_integrals(log.read_text(), log)) for log in logs]
    nominal_log = folder / corner / "run.log"
    nominal = components(read_integrals(nominal_log.read_text(), nominal_log)) if nominal_log.exists() else None
    return samples, nominal


def write_record(results, run_name, netlists, document):
    lines = [
        "# Balance yield", "",
        f"The transfer bench ran on {results[CORNERS[0]]['count']} mismatch samples at each corner in "
        f"`{run_name}`, with a seed other than that of the sign-off run, on {netlists}. "
        "The balance is |I_ZP + I_ZN| at 100 kHz in percent of I_ZP, on the load with its centre returned "
        "to VMID. Its parts in phase and in quadrature with I_ZP come from the same sine and cosine "
        "integrals. Figures are recorded whether they meet the aim or not.", "",
        f"The aim is a mean plus three sigma of at most {AIM_PCT:g} percent at every corner, with a sigma of "
        f"at most {COMPONENT_SIGMA_PCT:g} percent on each part. The specification's limit is "
        f"{LIMIT_PCT:g} percent on every part made.", "",
        "| Corner | Nominal (%) | Mean (%) | Sigma (%) | Mean + 3 sigma (%) | Worst (%) | Worst sample "
        "| Over 1 % | In phase, mean and sigma (%) | Quadrature, mean and sigma (%) | Aim |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        result = results[corner]
        nominal = f"{result['nominal'][0]:.3f}" if result["nominal"] else "not run"
        met = (result["aim"] <= AIM_PCT and result["in_phase_sigma"] <= COMPONENT_SIGMA_PCT
               and result["quadrature_sigma"] <= COMPONENT_SIGMA_PCT)
        lines.append(
            f"| {corner} | {nominal} | {result['mean']:.3f} | {result['sigma']:.3f} | {result['aim']:.3f} "
            f"| {result['worst']:.3f} | {result['worst_sample']} | {result['over']} of {result['count']} "
            f"| {result['in_phase_mean']:+.3f}, {result['in_phase_sigma']:.3f} "
            f"| {result['quadrature_mean']:+.3f}, {result['quadrature_sigma']:.3f} | {'met' if met else 'missed'} |")
    document.write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: balance_yield.py RUN_FOLDER RUN_NAME NETLISTS DOCUMENT")
    folder, run_name, netlists, document = Path(sys.argv[1]), sys.argv[2], sys.argv[3], Path(sys.argv[4])
    results = {}
    try:
        for corner in CORNERS:
            samples, nominal = read_corner(folder / "spec" / "transfer", corner)
            results[corner] = dict(corner_summary(samples), nominal=nominal)
            print(f"{corner}: {len(samples)} samples, mean {results[corner]['mean']:.3f} percent, "
                  f"sigma {results[corner]['sigma']:.3f}, worst {results[corner]['worst']:.3f}")
    except RecordError as error:
        raise SystemExit(f"error: {error}") from None
    write_record(results, run_name, netlists, document)
    print(f"wrote {document}")


if __name__ == "__main__":
    main()
