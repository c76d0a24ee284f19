"""Slack and route figures of the trim logic's flow."""

import argparse
import json
import math
import sys

TIMING_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def read_timing(path):
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error

    for line in lines:
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in TIMING_KEYS:
            raise ReportError(f"{path}: unexpected line {line!r}")
        if parts[0] in values:
            raise ReportError(f"{path}: {parts[0]} given twice")
        values[parts[0]] = parts[1]

    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")

    slacks = {}
    for key in TIMING_KEYS[1:]:
        try:
            slacks[key] = float(values[key])
        except ValueError as error:
            raise ReportError(f"{path}: {key} is not a number: {values[key]!r}") from error
        # An unconstrained design reads as an infinite slack.
        if not math.isfinite(slacks[key]) or abs(slacks[key]) > 1e6:
            raise ReportError(f"{path}: {key} is not a timed slack: {values[key]}")
    return values["corner"], slacks


def read_route(path):
    try:
        with open(path) as handle:
            pairs = json.load(handle, object_pairs_hook=lambda items: items)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from error
    if not isinstance(pairs, list):
        raise ReportError(f"{path}: not a metrics object")

    # The flow writes some metrics twice, so keep the larger value.
    counts = {}
    for key, value in pairs:
        if key in ROUTE_KEYS:
            if not isinstance(value, int) or value < 0:
                raise ReportError(f"{path}: {key} is not a count: {value!r}")
            counts[key] = max(value, counts.get(key, 0))

    missing = [key for key in ROUTE_KEYS if key not in counts]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return counts


def figures(timing_paths, route_path):
    corners = {}
    for path in timing_paths:
        corner, slacks = read_timing(path)
        if corner in corners:
            raise ReportError(f"{path}: corner {corner} given twice")
        corners[corner] = slacks
    if len(corners) < 2:
        raise ReportError("timing needs a report from each corner")

    counts = read_route(route_path)
    return {
        "corners": corners,
        "setup_slack_ns": min(slacks["setup_slack_ns"] for slacks in corners.values()),
        "hold_slack_ns": min(slacks["hold_slack_ns"] for slacks in corners.values()),
        "route_violations": sum(counts.values()),
        "route_counts": counts,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, help="one report from timing.tcl per corner")
    parser.add_argument("--route", required=True, help="metrics of the detailed route (5_2_route.json)")
    args = parser.parse_args(argv)

    try:
        result = figures(args.timing, args.route)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner, slacks in result["corners"].items():
        print(f"{corner}: setup slack {slacks['setup_slack_ns']:.3f} ns, hold slack {slacks['hold_slack_ns']:.3f} ns")
    for key, count in result["route_counts"].items():
        print(f"{key}: {count}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
