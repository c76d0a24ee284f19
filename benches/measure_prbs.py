#!/usr/bin/env python3
"""PRBS bench measurement"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import prbs

NAME = "measure_prbs"
MEDIAN_STEP_S = 10e-12


class MeasureError(Exception):
    pass


def progress(message):
    print(f"{NAME}: {message}", flush=True)


def report(name, value):
    text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


def read_record(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].split() or lines[0].split()[0] != "time":
        raise MeasureError(f"{path} has no wrdata header starting with time")
    names = lines[0].split()

    # Parse every data line
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields "
                               f"but the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path} line {number} is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")

    # Check the time axis
    data = np.array(rows)
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        raise MeasureError(f"{path} time runs backwards at data point {backwards[0] + 2}")
    return names, data


def column(names, data, key, exact=False):
    found = [index for index, name in enumerate(names) if index > 0
             and (name.lower() == key if exact else key in name.lower())]
    if len(found) != 1:
        how = "named" if exact else "containing"
        count = "no column" if not found else "several columns"
        raise MeasureError(f"{count} {how} {key} in the header")
    return data[:, found[0]]


def crossings(time, values, level):
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, above[index + 1]


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start)


def check_light(times, rising, plan, rate, name):
    label = f"the {rate / 1e6:g} Mb/s {name} pattern"
    if times.size != plan.edges.size:
        raise MeasureError(f"stim has {times.size} edges where {label} has {plan.edges.size}")
    if np.any(rising != plan.rising):
        raise MeasureError(f"stim edge directions differ from {label}")
    offset = np.max(np.abs(times - plan.edges))
    if offset > plan.period / 10:
        raise MeasureError(f"stim edges lie up to {offset * 1e9:.3g} ns off {label}")


def match_edges(light_times, light_rising, dout_times, dout_rising, period, record_end):
    # Accept a dout crossing from half a bit before the light edge, so that
    # an early threshold reads as a negative delay, until half a bit after
    # the next light edge of the same direction.
    delays = np.full(light_times.size, np.nan)
    for direction in (True, False):
        index = np.flatnonzero(light_rising == direction)
        edges = light_times[index]
        candidates = dout_times[dout_rising == direction]
        deadlines = np.append(edges[1:] + period / 2, record_end)
        for k, edge, deadline in zip(index, edges, deadlines):
            later = candidates[candidates > edge - period / 2]
            if later.size and later[0] < deadline:
                delays[k] = later[0] - edge
    return delays


def count_errors(time, dout, vdd, plan, latency):
    sample_times = plan.centres + latency
    beyond = sample_times > time[-1]
    high = np.interp(sample_times, time, dout) > vdd / 2
    return int(np.sum((high != (plan.values == 1)) | beyond)), int(np.sum(beyond))


def peak_excursion(time, values, start, stop):
    # Take the median from a uniform resample because the solver steps
    # densely around edges and would bias a median of raw points.
    grid = np.linspace(start, stop, int(np.ceil((stop - start) / MEDIAN_STEP_S)) + 1)
    median = np.median(np.interp(grid, time, values))
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, values)
    return np.max(np.abs(np.concatenate((values[inside], ends)) - median))


def stage_skews(time, light_times, light_rising, period, dout_delays, amplifier, decision, vdd):
    """Rising minus falling delay of each stage, over the edges where every stage switched:
    the light and amplifier up to tia_out crossing ref_out, the comparator up to its
    decision crossing vdd/2, and the buffer up to dout."""
    amp_times, amp_rising = crossings(time, amplifier, 0.0)
    decision_times, decision_rising = crossings(time, decision, vdd / 2)
    stages = [match_edges(light_times, light_rising, found, rising, period, time[-1])
              for found, rising in ((amp_times, amp_rising), (decision_times, decision_rising))]
    front, decided = stages
    every = ~np.isnan(front) & ~np.isnan(decided) & ~np.isnan(dout_delays)
    if not (every & light_rising).any() or not (every & ~light_rising).any():
        raise MeasureError("no rising or no falling light edge has a crossing at every stage")
    parts = {
        "skew_front_ns": front,
        "skew_cmp_ns": decided - front,
        "skew_buf_ns": dout_delays - decided,
    }
    return {name: float(np.mean(delay[every & light_rising]) - np.mean(delay[every & ~light_rising])) * 1e9
            for name, delay in parts.items()}


def measure(path, rate, vdd, name="prbs7", stages=False):
    plan = prbs.schedule(rate, name)
    names, data = read_record(path)
    progress(f"read {data.shape[0]} points from {path}")

    # Find the columns
    time = data[:, 0]
    stim = column(names, data, "stim")
    dout = column(names, data, "dout")
    ref_out = column(names, data, "ref_out")
    supply = -column(names, data, "vvdd")
    if stages:
        amplifier = column(names, data, "tia_out") - ref_out
        decision = column(names, data, "decision")
    if time[-1] < plan.prbs_end:
        raise MeasureError(f"record ends at {time[-1] * 1e6:.4g} us, before the "
                           f"{name} bits end at {plan.prbs_end * 1e6:.4g} us")

    # Find light and dout edges
    light_times, light_rising = crossings(time, stim, 0.5)
    check_light(light_times, light_rising, plan, rate, name)
    dout_times, dout_rising = crossings(time, dout, vdd / 2)
    progress(f"{light_times.size} light edges, {dout_times.size} dout crossings")

    # Match edges and take delays
    delays = match_edges(light_times, light_rising, dout_times, dout_rising,
                         plan.period, time[-1])
    found = ~np.isnan(delays)
    missing = int(np.sum(~found))
    rises = delays[found & light_rising]
    falls = delays[found & ~light_rising]

    # Sample the pattern's bits
    if found.any():
        latency = float(np.mean(delays[found]))
        progress(f"sampling at bit centres plus {latency * 1e9:.4g} ns")
    else:
        latency = 0.0
        progress("no dout edge was matched, sampling at bit centres")
    errors, beyond = count_errors(time, dout, vdd, plan, latency)
    if beyond:
        progress(f"{beyond} sample times fall after the record and count as errors")

    # Split the mean distortion between the stages
    skews = {}
    if stages:
        skews = stage_skews(time, light_times, light_rising, plan.period, delays,
                            amplifier, decision, vdd)

    # Pair adjacent light edges
    both = found[:-1] & found[1:]
    pair_widths = np.abs(delays[1:] - delays[:-1])[both]

    report("errors", errors)
    report("missing_edges", missing)
    unmeasured = []
    if rises.size:
        report("tplh_ns", float(np.mean(rises)) * 1e9)
    else:
        unmeasured.append("no rising light edge has a dout edge, so tplh_ns is not measured")
    if falls.size:
        report("tphl_ns", float(np.mean(falls)) * 1e9)
    else:
        unmeasured.append("no falling light edge has a dout edge, so tphl_ns is not measured")
    if rises.size and falls.size:
        report("pwd_mean_ns", abs(float(np.mean(rises)) - float(np.mean(falls))) * 1e9)
    if pair_widths.size:
        report("pwd_ns", float(np.max(pair_widths)) * 1e9)
    else:
        unmeasured.append("no two adjacent light edges both have dout edges, so pwd_ns is not measured")
    if found.any():
        report("tpd_ns", float(np.max(delays[found])) * 1e9)
    report("idd_ma", window_mean(time, supply, plan.prbs_start, plan.prbs_end) * 1e3)
    report("ref_excursion_mv",
           peak_excursion(time, ref_out, plan.prbs_start, plan.prbs_end) * 1e3)
    for figure, value in skews.items():
        report(figure, value)
    return unmeasured


def supply_voltage(text):
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"supply voltage {text!r} is not a number") from None
    if not vdd > 0:
        raise MeasureError(f"supply voltage {vdd} is not positive")
    return vdd


def default_data(name="prbs.dat"):
    folder = os.environ.get("SIGNOFF_DIR")
    return str(Path(folder) / name) if folder else None


def record_arguments(parser, name):
    """The record and supply options that every measurement script takes."""
    parser.add_argument("--data", default=default_data(name), help="wrdata record")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in V")


def check_record_arguments(arguments):
    if arguments.data is None:
        raise MeasureError("no record given (set SIGNOFF_DIR or pass --data)")
    if arguments.vdd is None:
        raise MeasureError("no supply voltage given (set SIGNOFF_VDD or pass --vdd)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a PRBS bench record.")
    parser.add_argument("--rate", type=float, required=True, help="bit rate in b/s")
    parser.add_argument("--pattern", choices=sorted(prbs.PATTERNS), default="prbs7",
                        help="light pattern of the record")
    parser.add_argument("--stages", action="store_true",
                        help="also split the distortion at tia_out and the comparator's decision")
    record_arguments(parser, "prbs.dat")
    arguments = parser.parse_args(argv)

    try:
        check_record_arguments(arguments)
        if not arguments.rate > 0:
            raise MeasureError(f"bit rate {arguments.rate} is not positive")
        unmeasured = measure(arguments.data, arguments.rate, supply_voltage(arguments.vdd),
                             arguments.pattern, arguments.stages)
    except MeasureError as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1

    for reason in unmeasured:
        print(f"{NAME}: {reason}", file=sys.stderr)
    return 1 if unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
