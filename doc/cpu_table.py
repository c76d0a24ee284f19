#!/usr/bin/env python3
"""CPU time of each bench in a sign-off run"""

import sys
from pathlib import Path

REFERENCE = ("photorx", "prbs_20u", "tt")


COMMANDS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from the first file that a run wrote in its folder to the last one below it; every run is
    one thread. The start is read from the folder itself, because a tool below it can copy files that
    keep older times."""
    own = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    every = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(every) < 2:
        raise ValueError(f"{folder} holds fewer than two files, so its run time is unknown")
    return max(every) - min(own)


def runs(top):
    """(configuration, bench, point, seconds) of every run folder below a sign-off output folder.
    A fault's runs are its own sign-off run below faults/NAME/run and are named after the fault."""
    top = Path(top)
    if not top.is_dir():
        raise ValueError(f"{top} is not a folder")
    found = []
    folders = sorted({command.parent for name in COMMANDS for command in top.rglob(name)})
    for folder in folders:
        if folder.parent.parent.name != "spec":
            continue
        parts = folder.relative_to(top).parts
        owner = top.name
        if "faults" in parts:
            owner = f"fault {parts[parts.index('faults') + 1]}"
        found.append((owner, folder.parent.name, folder.name, run_seconds(folder)))
    if not found:
        raise ValueError(f"{top} holds no bench runs")
    return found


def table(tops):
    """Text of the table: each bench's runs, CPU minutes and ratio to the reference run."""
    every = [entry for top in tops for entry in runs(top)]
    reference = [seconds for owner, bench, point, seconds in every if (owner, bench, point) == REFERENCE]
    if len(reference) != 1:
        raise ValueError(f"found {len(reference)} runs of {REFERENCE[1]} at {REFERENCE[2]} in {REFERENCE[0]}, not one")
    reference = reference[0]
    if reference <= 0:
        raise ValueError("the reference run took no time")
    totals = {}
    for owner, bench, point, seconds in every:
        count, total = totals.get((owner, bench), (0, 0.0))
        totals[(owner, bench)] = (count + 1, total + seconds)
    lines = [
        f"CPU time of each bench, from its run folders' file times; reference: {REFERENCE[1]} at {REFERENCE[2]}, "
        f"{reference:.1f} s",
        "",
        "| Configuration | Bench | Runs | CPU minutes | Ratio to reference |",
        "|---|---|---|---|---|",
    ]
    for (owner, bench), (count, total) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {owner} | {bench} | {count} | {total / 60:.1f} | {total / reference:.1f} |")
    whole = sum(total for count, total in totals.values())
    lines.append(f"| all | all | {len(every)} | {whole / 60:.1f} | {whole / reference:.1f} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) < 2:
        print("usage: cpu_table.py SIGNOFF_OUTPUT_FOLDER...", file=sys.stderr)
        return 2
    try:
        print(table(sys.argv[1:]))
    except ValueError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
