#!/usr/bin/env python3
"""Trim search around the model"""

import argparse
import os
import re
import sys
from pathlib import Path

import model_fit

ROOT = Path(__file__).resolve().parent.parent
NAME = "trim_model"
TARGET = 2.5e-6
IN_RANGE_CODES = [1, 10, 20, 30]
# Codes that the DAC cannot reach, one beyond each end
OUT_OF_RANGE_CODES = [-4, 35]


def cases(parameters):
    """(offset, ideal code or None) of every search."""
    found = []
    for code in IN_RANGE_CODES:
        offset = model_fit.offset_for_code(parameters, code, TARGET)
        found.append((offset, model_fit.ideal_code(parameters, offset, TARGET)))
    for code in OUT_OF_RANGE_CODES:
        found.append((model_fit.offset_for_code(parameters, code, TARGET), None))
    return found


def parse_searches(log, count):
    rows = re.findall(r"(?m)^search = (\d+) (\d+) (\d+) (\d+) (\d+)\s*$", log)
    if len(rows) != count or not re.search(rf"(?m)^searches = {count}\s*$", log):
        raise model_fit.FitError(f"the testbench reported {len(rows)} of {count} searches")
    return [(int(code), done == "1", fail == "1") for _, code, done, fail, _ in rows]


def run(folder, logic):
    parameters = model_fit.read_parameters(folder / model_fit.PARAMETERS)
    searches = cases(parameters)
    (folder / "cases.txt").write_text("".join(f"{offset:.9g}\n" for offset, _ in searches))
    for offset, ideal in searches:
        where = f"ideal code {ideal}" if ideal is not None else "out of range"
        model_fit.progress(NAME, f"offset {offset * 1e9:+.1f} nA, {where}")

    if not Path(logic).is_file():
        raise model_fit.FitError(f"no trim logic at {logic}")
    program = model_fit.compile_model(folder, [Path(logic), ROOT / "model" / "trim_tb.sv"], "trim_tb")
    log = model_fit.run_vvp(folder, program, ["+cases=cases.txt"], "trim.log")
    results = parse_searches(log, len(searches))

    rows = []
    for (offset, ideal), (code, done, fail) in zip(searches, results):
        model_fit.progress(NAME, f"offset {offset * 1e9:+.1f} nA: code {code}, done {int(done)}, fail {int(fail)}")
        rows.append((ideal, code, done, fail))
    code_error, fail_missed = model_fit.score_searches(rows)
    return {"code_error": code_error, "fail_missed": fail_missed}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="use this parameter file instead of characterising")
    parser.add_argument("--logic", default=str(ROOT / "rtl" / "photorx_trim.sv"), help="trim logic source")
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    try:
        folder = Path(arguments.folder or os.environ["SIGNOFF_DIR"])
        if arguments.parameters:
            text = Path(arguments.parameters).read_text()
            (folder / model_fit.PARAMETERS).write_text(text)
        else:
            _, fitted = model_fit.characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                               float(os.environ["SIGNOFF_VDD"]), NAME)
            model_fit.print_figures({key: fitted[key] for key in ("model_lsb_na", "model_hyst_mv")})
        figures = run(folder, arguments.logic)
    except (model_fit.FitError, OSError, KeyError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    model_fit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
