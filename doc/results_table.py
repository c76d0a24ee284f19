#!/usr/bin/env python3
"""Results table of the README from a schematic and an extracted sign-off run"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/photorx.limits.toml", "signoff/photorx.toml")


def rows():
    """(name, about, min, max, stretch) of every [[spec]] row, in file order."""
    found = []
    for config in CONFIGS:
        for spec in tomllib.loads((ROOT / config).read_text()).get("spec", []):
            found.append((spec["name"], spec["about"], spec.get("min"), spec.get("max"),
                          spec.get("stretch", False)))
    return found


def table(folder):
    """about -> (limit, worst, unit, where, status) from a run's spec/table.md."""
    path = Path(folder) / "spec" / "table.md"
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise ValueError(f"{path} has a row of {len(cells)} cells: {line}")
        found[cells[0]] = (cells[1], cells[2], cells[3], cells[4], cells[7])
    return found


def typical(folder, name, low, high):
    """The worst value of a row at the typical corner, with its point, from spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        entries = list(csv.DictReader(path.open()))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    points = [(float(entry["value"]), entry["where"][2:].strip()) for entry in entries
              if entry["row"] == name and (entry["where"] == "tt" or entry["where"].startswith("tt "))]
    if not points:
        return ""
    value, where = (min(points) if low is not None else max(points))
    text = f"{value:.4g}"
    return f"{text} ({where})" if where and len(points) > 1 else text


def cell(folder, name, about, low, high):
    limit, worst, unit, where, status = table(folder).get(about, ("", "", "", "", "not run"))
    word = "met" if status.startswith("met") else "missed" if status.startswith("missed") else status.split(" on ")[0]
    if not worst:
        return limit, "", word
    return limit, typical(folder, name, low, high), f"{worst} {unit}".strip() + f", {where}, {word}"


def main(schematic, extracted):
    print("| Row | Limit | tt, schematic | Worst, schematic | tt, extracted | Worst, extracted |")
    print("|---|---|---|---|---|---|")
    for name, about, low, high, stretch in rows():
        limit, tt_schematic, worst_schematic = cell(schematic, name, about, low, high)
        other_limit, tt_extracted, worst_extracted = cell(extracted, name, about, low, high)
        limit = limit or other_limit
        label = f"{name} (stretch)" if stretch else name
        print(f"| {label} | {limit} | {tt_schematic} | {worst_schematic} | {tt_extracted} | {worst_extracted} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: results_table.py SCHEMATIC_RUN EXTRACTED_RUN", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (ValueError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
