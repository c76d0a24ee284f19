#!/usr/bin/env python3
"""PRBS15 pulse-width records on the model"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_fit
import prbs

ROOT = Path(__file__).resolve().parent.parent
NAME = "model_records"
PRBS15_BITS = 32767
RATES = {"50m": 50e6, "100m": 100e6}
LIGHTS = {"5u": 5e-6, "500u": 500e-6}
IDLE_S = 0.3e-6
LEAD_DARK_BITS = 15
TAIL_DARK_BITS = 4


def prbs15(count=PRBS15_BITS):
    # x^15 + x^14 + 1, from a seed of ones as the PRBS7 records start
    stages = [1] * 15
    bits = []
    for _ in range(count):
        bits.append(stages[14])
        stages = [stages[14] ^ stages[13]] + stages[:14]
    return np.array(bits, dtype=int)


def schedule(rate, count=PRBS15_BITS):
    """The PRBS7 records' framing around a PRBS15 sequence: a marker bit, dark lead, the bits, dark tail."""
    period = 1.0 / rate
    bits = np.concatenate(([1], np.zeros(LEAD_DARK_BITS, int), prbs15(count), np.zeros(TAIL_DARK_BITS, int)))
    starts = IDLE_S + period * np.arange(bits.size)
    first = 1 + LEAD_DARK_BITS
    previous = np.concatenate(([0], bits[:-1]))
    changes = np.flatnonzero(bits != previous)
    return prbs.Schedule(
        period=period,
        prbs_start=starts[first],
        prbs_end=starts[first] + count * period,
        centres=starts[first:first + count] + period / 2,
        values=bits[first:first + count],
        edges=starts[changes],
        rising=bits[changes] == 1,
        end=IDLE_S + bits.size * period,
    )


def light_points(plan):
    times, values = [0.0], [0.0]
    for edge, rising in zip(plan.edges, plan.rising):
        times += [edge - prbs.EDGE_S / 2, edge + prbs.EDGE_S / 2]
        values += [0.0, 1.0] if rising else [1.0, 0.0]
    times.append(plan.end)
    values.append(0.0)
    return np.array(times), np.array(values)


def compile_verilator(folder):
    """Verilator runs these records about fifty times faster than Icarus."""
    sources = [str(path) for path in model_fit.MODEL_SOURCES + [ROOT / "model" / "record_tb.sv"]]
    done = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "record_tb",
                           "-o", "record_tb"] + sources, cwd=folder, capture_output=True, text=True)
    (Path(folder) / "verilator.log").write_text(done.stdout + done.stderr)
    program = Path(folder) / "obj_dir" / "record_tb"
    if done.returncode != 0 or not program.is_file():
        raise model_fit.FitError("verilator failed, see verilator.log")
    return program


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        model_fit.characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               float(os.environ["SIGNOFF_VDD"]), NAME)
        model_fit.progress(NAME, "compiling the model with Verilator")
        program = compile_verilator(folder)
        figures = {}
        for rate_label, rate in RATES.items():
            plan = schedule(rate)
            for light_label, light in LIGHTS.items():
                name = f"prbs15_{rate_label}_{light_label}"
                model_fit.progress(NAME, f"model: {name}")
                record = model_fit.run_record(folder, program, *light_points(plan), light, name)
                measured = model_fit.measure_model_record(record, plan, rate, name)
                for key in ("errors", "pwd_ns", "tplh_ns", "tphl_ns"):
                    figures[f"model_{name}_{key}"] = measured[key]
    except model_fit.FitError as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    model_fit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
