#!/usr/bin/env python3
"""PRBS15 pulse-width records on the model"""

import os
import subprocess
import sys
from pathlib import Path

import model_fit
import prbs

ROOT = Path(__file__).resolve().parent.parent
NAME = "model_records"
RATES = {"50m": 50e6, "100m": 100e6}
LIGHTS = {"5u": 5e-6, "500u": 500e-6}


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
            plan = prbs.schedule(rate, "prbs15")
            for light_label, light in LIGHTS.items():
                name = f"prbs15_{rate_label}_{light_label}"
                model_fit.progress(NAME, f"model: {name}")
                record = model_fit.run_record(folder, program, *prbs.pwl_points(rate, plan=plan), light, name)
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
