#!/usr/bin/env python3
"""Crossings table from the sign-off tables of make crossings"""

import re
import sys
from pathlib import Path


def rows(table):
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{table} holds no rows")
    names = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        # A row's name may hold an escaped bar, as in |tPLH - tPHL|
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != len(names):
            raise ValueError(f"{table} has a row of {len(cells)} cells under {len(names)} headings")
        yield dict(zip(names, cells))


def main(folder, benches):
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Bench\n     - Row\n     - Limit\n     - Worst\n     - Where\n     - Status")
    for bench in benches:
        table = Path(folder) / bench / "spec" / "table.md"
        if not table.exists():
            print(f"crossings_table: no table for {bench} in {folder}", file=sys.stderr)
            return 1
        for row in rows(table):
            print(f"   * - {bench}\n     - {row['Row']}\n     - {row['Limit']}\n"
                  f"     - {row['Worst']} {row['Unit']}\n     - {row['Where']}\n     - {row['Status']}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: crossings_table.py FOLDER BENCH ...", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
