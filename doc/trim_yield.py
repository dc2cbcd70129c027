#!/usr/bin/env python3
"""Trim yield record, from a run of the trim bench over many mismatch samples"""
import re
import sys
from pathlib import Path

LIMIT_NA = 500
FIGURES = ["untrimmed_na", "trimmed_na", "returned_zp_na", "returned_zn_na", "drift_na",
           "x_search_at_limit", "zn_search_at_limit", "x_code_found", "zn_code_found", "code_misses"]


def read_run(log):
    text = log.read_text()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not found:
            raise SystemExit(f"{log} has no {name}: the run failed or was cut off")
        values[name] = float(found[-1])
    return values


def main():
    run_folder, run_name, document = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])

    # gather every sample of the run
    logs = sorted(run_folder.glob("spec/trim/*_sample_*/trim.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise SystemExit(f"no sample logs under {run_folder}/spec/trim")
    runs = [read_run(log) for log in logs]
    print(f"read {len(runs)} samples")

    def worst(name):
        index = max(range(len(runs)), key=lambda k: abs(runs[k][name]))
        return abs(runs[index][name]), index + 1

    def over(name):
        return sum(abs(run[name]) > LIMIT_NA for run in runs)

    rows = [
        ("Untrimmed DC load current", *worst("untrimmed_na"), "printed only"),
        ("Trimmed DC load current, floating load", *worst("trimmed_na"), f"{over('trimmed_na')} over {LIMIT_NA} nA"),
        ("ZP pin DC current, load centre returned", *worst("returned_zp_na"), f"{over('returned_zp_na')} over {LIMIT_NA} nA"),
        ("ZN pin DC current, load centre returned", *worst("returned_zn_na"), f"{over('returned_zn_na')} over {LIMIT_NA} nA"),
        ("Drift over temperature and supply", *worst("drift_na"), "printed only"),
    ]
    def codes(name):
        found = [round(run[name]) for run in runs]
        return f"{min(found)} to {max(found)}"

    x_limits = sum(run["x_search_at_limit"] > 0.5 for run in runs)
    z_limits = sum(run["zn_search_at_limit"] > 0.5 for run in runs)
    misses = sum(run["code_misses"] > 0.5 for run in runs)

    lines = [
        "# Trim yield", "",
        f"The trim bench ran on {len(runs)} mismatch samples at tt, 27 C and 1.8 V, in `{run_name}`, "
        "on the six extracted leaves (capacitance only). "
        "The X search runs on the floating load and the Z- search on the returned load, on the same draw. "
        "Figures are recorded whether they meet the specification or not.", "",
        "| Figure | Worst | Sample | Note |", "|---|---|---|---|",
    ]
    lines += [f"| {name} | {value:.0f} nA | {sample} | {note} |" for name, value, sample, note in rows]
    lines += [
        "", "| Search | Codes found | Ended at a code limit |", "|---|---|---|",
        f"| X (trim) | {codes('x_code_found')} | {x_limits} of {len(runs)} |",
        f"| Z- (ztrim) | {codes('zn_code_found')} | {z_limits} of {len(runs)} |",
        "", f"Samples whose DAC pins did not carry the codes found: {misses} of {len(runs)}.", "",
    ]
    document.write_text("\n".join(lines))
    print(f"wrote {document}")


main()
