#!/usr/bin/env python3
"""Real-number model against the transistors"""

import os
import re
import subprocess
import sys
from pathlib import Path

import model_fit
import prbs

ROOT = Path(__file__).resolve().parent.parent
NAME = "model"
RATE = 50e6

# Records on transistors: (label, light, pattern, include, stop, options).
# The 500 uA record runs at the truncation bound and charge floor of the
# strong-light records.
RECORDS = [
    ("20u", 20e-6, "prbs7", "prbs7_50m.inc", 3.25e-6, ""),
    ("500u", 500e-6, "short", "short_50m.inc", 1.45e-6, "trtol=0.2 chgtol=1e-12"),
]


def transistor_deck(header, netlist, light, include, stop, options):
    bits = model_fit.code_bits(model_fit.DARK_CODE)
    option_line = f"option {options}" if options else ""
    return f"""* model comparison, receiver on transistors
.include "{header}"
.include "{netlist}"
.param light={light:g} ten_level=0 {" ".join(f"bit{bit}={level}" for bit, level in enumerate(bits))}
vvdd vsupply 0 {{vdd}}
.include "{ROOT}/benches/receiver.inc"
.include "{ROOT}/benches/stimulus/{include}"

.control
set num_threads=1
{option_line}
option noopiter gminsteps=0
save v(stim) v(dout) v(xafe.ref_out) i(vvdd)
tran 0.5n {stop:g} 0 10n
set wr_singlescale
set wr_vecnames
wrdata prbs_{light * 1e6:g}u.dat v(stim) v(dout) v(xafe.ref_out) i(vvdd)
.endc
.end
"""


def measure_transistors(folder, path, pattern, vdd):
    """Figures of measure_prbs on a transistor record."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure_prbs.py"), "--rate", f"{RATE:g}",
                           "--pattern", pattern, "--data", str(path), "--vdd", f"{vdd:g}"],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise model_fit.FitError(f"measure_prbs failed on {path}: {done.stderr.strip()}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        _, fitted = model_fit.characterise(folder, header, netlist, vdd, NAME)
        model_fit.print_figures(fitted)
        program = model_fit.compile_model(folder, [ROOT / "model" / "record_tb.sv"], "record_tb")

        figures = {}
        for label, light, pattern, include, stop, options in RECORDS:
            plan = prbs.schedule(RATE, pattern)

            model_fit.progress(NAME, f"model: {label}A {pattern} record in Icarus")
            record = model_fit.run_record(folder, program, *prbs.pwl_points(RATE, pattern), light,
                                          f"model_{label}")
            model = model_fit.measure_model_record(record, plan, RATE, pattern)

            model_fit.progress(NAME, f"transistors: {label}A {pattern} record in ngspice")
            model_fit.run_ngspice(folder, f"prbs_{label}", transistor_deck(header, netlist, light, include, stop, options))
            transistors = measure_transistors(folder, folder / f"prbs_{label}.dat", pattern, vdd)

            for key in ("errors", "tplh_ns", "tphl_ns", "tpd_ns", "pwd_ns"):
                if key not in transistors:
                    raise model_fit.FitError(f"measure_prbs gave no {key} for the {label}A record")
                figures[f"model_{label}_{key}"] = model[key]
                figures[f"transistor_{label}_{key}"] = transistors[key]
    except model_fit.FitError as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1

    figures["tpd_error_ns"] = abs(figures["model_20u_tpd_ns"] - figures["transistor_20u_tpd_ns"])
    figures["tphl_500u_error_ns"] = abs(figures["model_500u_tphl_ns"] - figures["transistor_500u_tphl_ns"])
    model_fit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
