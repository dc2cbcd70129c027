#!/usr/bin/env python3
"""Results table of a document, from a sign-off run"""
import csv
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results of {}: written by doc/results.py -->"
END = "<!-- end of results of {} -->"


def drawn_cells(config):
    """Cells that the configuration or what it includes simulates from a layout."""
    cells, files = [], [Path(config)]
    while files:
        settings = tomllib.loads(files.pop().read_text())
        files += [Path(settings["include"])] if "include" in settings else []
        if settings.get("library", {}).get("layout"):
            cells += settings["library"].get("cells", [])
        cells += [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    return sorted(set(cells))


def row_names(config):
    """{text of the table's Row column: row name}, over the configuration and what it includes."""
    names, files = {}, [Path(config)]
    while files:
        settings = tomllib.loads(files.pop().read_text())
        files += [Path(settings["include"])] if "include" in settings else []
        names |= {row.get("about", row["name"]): row["name"] for row in settings.get("spec", [])}
    return names


def table(spec_folder, run_name, config):
    rows = (spec_folder / "table.md").read_text().strip().splitlines()
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        raise SystemExit(f"{spec_folder}/table.md is not a sign-off table")
    with open(spec_folder / "values.csv", newline="") as stream:
        netlists = {}
        for entry in csv.DictReader(stream):
            netlists.setdefault(entry["row"], set()).add(entry["netlist"])
    drawn = drawn_cells(config)
    # signoff marks a run schematic unless every cell is drawn
    labels = {"layout": "extracted", "schematic": "schematic"}
    if drawn:
        labels["schematic"] = "extracted " + ", ".join(drawn) + "; schematic rest"
    lines = [f"Figures from `{run_name}`. The Netlist column says which netlists each figure was "
             "simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic "
             "a cell not drawn yet, and configured the netlists that the configuration names, which "
             "for giant_balance are its six extracted leaves with the wire loads between them.", "",
             "| Row | Limit | Worst | Unit | Where | Status | Netlist |", "|---|---|---|---|---|---|---|"]
    for row in rows[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", row.strip().strip("|"))]
        if len(cells) != 8:
            raise SystemExit(f"unreadable row in table.md: {row}")
        about, limit, worst, unit, where, _, _, status = cells
        name = row_names(config).get(about.replace("\\|", "|"), "")
        netlist = ", ".join(sorted(labels.get(entry, entry) for entry in netlists.get(name, {"not measured"})))
        lines.append(f"| {about} | {limit} | {worst} | {unit} | {where} | {status} | {netlist} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: doc/results.py CONFIG SPEC_FOLDER RUN_NAME DOCUMENT")
    config, spec_folder, run_name, document = sys.argv[1], Path(sys.argv[2]), sys.argv[3], Path(sys.argv[4])
    start, end = START.format(Path(config).stem), END.format(Path(config).stem)
    text = document.read_text()
    if start not in text or end not in text:
        raise SystemExit(f"{document} has no results markers for {Path(config).stem}")
    print(f"writing the results of {spec_folder} into {document}")
    body = table(spec_folder, run_name, config)
    document.write_text(re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: f"{start}\n{body}\n{end}", text, flags=re.S))


if __name__ == "__main__":
    main()
