#!/usr/bin/env python3
"""Specification tables of the datasheet"""
import csv
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

import results

START = "<!-- specification of {}: written by doc/datasheet_results.py -->"
END = "<!-- end of specification of {} -->"
PENDING = Path("signoff/pending")
PROJECT = "giant_balance"

# Rows and benches whose figures come from the model or the logic, not from the netlists in values.csv
SOURCES = {
    "sar_bench": "trim_sar RTL around the model",
    "sar_reset": "trim_sar RTL",
    "model": "model against {transistors}",
    "sar_flow": "trim_sar routed by the stock flow",
}


def settings_of(config):
    """Spec rows and library cells over the configuration and what it includes."""
    rows, cells, files = {}, [], [Path(config)]
    while files:
        settings = tomllib.loads(files.pop().read_text())
        files += [Path(settings["include"])] if "include" in settings else []
        rows |= {row["name"]: row for row in settings.get("spec", [])}
        cells += settings.get("library", {}).get("cells", [])
    return rows, sorted(set(cells))


def netlist_labels(config):
    """{netlist word of values.csv: words for the Source column}"""
    _, cells = settings_of(config)
    drawn = results.drawn_cells(config)
    plain = [cell for cell in cells if cell not in drawn]
    labels = {"layout": "extracted", "schematic": "schematic"}
    if drawn and plain:
        labels["schematic"] = f"extracted {', '.join(drawn)}; schematic {', '.join(plain)}"
    return labels


def split_row(line, columns, where):
    cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
    if len(cells) != columns:
        raise SystemExit(f"unreadable row in {where}: {line}")
    return cells


def from_spec_folder(folder):
    """Rows of a sign-off table.md, with the netlists that values.csv gives each row name."""
    table = folder / "table.md"
    for path in (table, folder / "values.csv"):
        if not path.exists():
            raise SystemExit(f"{path} is missing")
    lines = table.read_text().strip().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{table} is not a sign-off table")
    netlists = {}
    with open(folder / "values.csv", newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "netlist"} <= set(reader.fieldnames or []):
            raise SystemExit(f"{folder}/values.csv has no row and netlist columns")
        for entry in reader:
            netlists.setdefault(entry["row"], set()).add(entry["netlist"])

    # A row with no limit has no worst, so give its range over every run.
    rows = []
    for line in lines[2:]:
        about, limit, worst, unit, where, least, greatest, status = split_row(line, 8, table)
        if limit == "no limit" and least and greatest:
            worst = f"{least} to {greatest}"
            where = "range over every run"
        rows.append({"about": about, "limit": limit, "worst": worst, "unit": unit, "where": where, "status": status})
    return rows, netlists


def from_document(document, config):
    """Rows of a results table that doc/results.py wrote into a document, such as README.md."""
    stem = Path(config).stem
    text = document.read_text()
    found = re.search(re.escape(results.START.format(stem)) + "(.*?)" + re.escape(results.END.format(stem)), text, re.S)
    if not found:
        raise SystemExit(f"{document} has no results of {stem}")
    lines = [line for line in found.group(1).splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"the results of {stem} in {document} are not a results table")

    # undo the Netlist words of doc/results.py
    drawn = results.drawn_cells(config)
    words = {"extracted": "layout", "schematic": "schematic"}
    if drawn:
        words = {"extracted": "layout", "extracted " + ", ".join(drawn) + "; schematic rest": "schematic"}
    names = results.row_names(config)
    rows, netlists = [], {}
    for line in lines[2:]:
        about, limit, worst, unit, where, status, netlist = split_row(line, 7, document)
        if limit == "no limit" and worst:
            where += " (the first run, not the worst)"
        rows.append({"about": about, "limit": limit, "worst": worst, "unit": unit, "where": where, "status": status})
        if netlist == "not measured":
            continue
        if netlist not in words:
            raise SystemExit(f"unknown netlist words in {document}: {netlist}")
        netlists.setdefault(names.get(about.replace("\\|", "|"), ""), set()).add(words[netlist])
    return rows, netlists


def open_items(stem):
    """{row name: reason} for this configuration, and [(item, reason)] of the project's own rows."""
    if not PENDING.exists():
        raise SystemExit(f"{PENDING} is missing")
    rows, others = {}, []
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SystemExit(f"unreadable line in {PENDING}: {line}")
        key, reason = parts[0], parts[1].strip()
        if ":" not in key:
            others.append((key, reason))
            continue
        fields = key.split(":")
        if len(fields) == 3 and fields[1] == "spec" and fnmatch.fnmatch(stem, fields[0]):
            rows[fields[2]] = reason
    return rows, others


def source_of(name, rows, netlists, labels):
    if not netlists.get(name):
        return "not measured"
    bench = rows[name]["figure"].split(".")[0] if name in rows else ""
    transistors = ", ".join(sorted(labels.get(entry, entry) for entry in netlists[name]))
    return SOURCES.get(name, SOURCES.get(bench, "{transistors}")).format(transistors=transistors)


def cell_text(text):
    return text.replace("|", "\\|")


def block(config, source, run_name):
    stem = Path(config).stem
    rows, _ = settings_of(config)
    names = results.row_names(config)
    labels = netlist_labels(config)
    if source.is_dir():
        entries, netlists = from_spec_folder(source)
    else:
        entries, netlists = from_document(source, config)
    pending, others = open_items(stem)

    lines = [f"Figures from `{run_name}`.", "",
             "| Row | Limit | Worst | Unit | Where | Status | Source |", "|---|---|---|---|---|---|---|"]
    opened = []
    for entry in entries:
        name = names.get(entry["about"].replace("\\|", "|"))
        if name is None:
            raise SystemExit(f"no row of {config} reads: {entry['about']}")
        status = entry["status"].replace(" on the schematic", "")
        if name in pending:
            status += ", open"
            opened.append((entry, pending[name]))
        source_words = source_of(name, rows, netlists, labels)
        lines.append(f"| {entry['about']} | {entry['limit']} | {entry['worst']} | {entry['unit']} | "
                     f"{entry['where']} | {status} | {source_words} |")

    # open rows of this configuration, then the project's own items
    if opened:
        lines += ["", "Rows still open:", "", "| Row | Figure | Reason |", "|---|---|---|"]
        for entry, reason in opened:
            figure = f"{entry['worst']} {entry['unit']} at {entry['where']}".strip() if entry["worst"] else "not measured"
            lines.append(f"| {entry['about']} | {figure} | {cell_text(reason)} |")
    if stem == PROJECT and others:
        lines += ["", "Parts of the specification still open:", "", "| Item | State |", "|---|---|"]
        lines += [f"| {item} | {cell_text(reason)} |" for item, reason in others]
    return "\n".join(lines)


def write(document, start, end, body):
    text = document.read_text()
    if start not in text or end not in text:
        raise SystemExit(f"{document} has no markers {start}")
    document.write_text(re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: f"{start}\n{body}\n{end}", text, flags=re.S))


def main():
    usage = "usage: doc/datasheet_results.py CONFIG SPEC_FOLDER|RESULTS_DOCUMENT RUN_NAME DOCUMENT"
    if len(sys.argv) != 5:
        raise SystemExit(usage)
    config, source, run_name, document = sys.argv[1], Path(sys.argv[2]), sys.argv[3], Path(sys.argv[4])
    if not source.exists():
        raise SystemExit(f"{source} is missing")

    # specification rows of one configuration
    stem = Path(config).stem
    print(f"writing the specification of {stem} from {source} into {document}")
    write(document, START.format(stem), END.format(stem), block(config, source, run_name))


if __name__ == "__main__":
    main()
