#!/usr/bin/env python3
"""Trim search on transistors with the logic cosimulated"""

import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import threshold  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = threshold.TARGET
RELTOL = threshold.RELTOL
WRAPPER = ROOT / "benches" / "photorx_trim_cosim.sv"
RTL = ROOT / "rtl" / "photorx_trim.sv"

# Tester sequence: ten, then the forced current, then reset release and start
CLOCK_S = 100e-9
TEN_AT = 100e-9
ITEST_FROM = 200e-9
ITEST_TO = 300e-9
RESET_RELEASE = 420e-9
START_AT = 620e-9
EDGE_S = 1e-9
SEARCH_CLOCKS = 160
STEP_CLOCKS = 8
STOP_S = START_AT + (SEARCH_CLOCKS + 12) * CLOCK_S
SEARCH_MAX_STEP = "4n"

# The logic decides on cmp two clocks before the trial ends, through its
# synchroniser, so dout is read a little earlier than that.
DECISION_BEFORE_END = 250e-9

# Light ramps from 0.5 to 5 uA and back, wide enough for the codes around the result
RAMP_LOW = 0.5
RAMP_SPAN_UA = 4.5

# Codes around the result whose trip points are measured, widened until the
# minimum error is bracketed
RAMP_SPAN = 2
MAX_RAMP_ROUNDS = 4

SEARCH_COLUMNS = ["dac0", "dac1", "dac2", "dac3", "dac4", "dout",
                  "code0", "code1", "code2", "code3", "code4", "done", "fail"]


def circuit(header, netlist, vdd):
    return f""".include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/photorx_afe.spice"

* supply and bias reference
vvdd vsupply 0 {vdd}
rvdd vsupply vdd 1
iiref vsupply iref 10u
riref iref 0 10meg
ciref iref 0 1p

* photodiode, light in uA from vlight
rpd iin pd 100
cpd pd 0 2p
vlight light 0 0
bpd pd 0 i = 1e-6 * v(light)

* receiver and its output load
xafe vdd 0 iin itest iref ten dac0 dac1 dac2 dac3 dac4 dout photorx_afe
cdout dout 0 0.5p
"""


def search_deck(header, netlist, vdd, program):
    half = vdd / 2
    end = STOP_S
    dacs = "\n".join(f"xbdac{bit} dac{bit} dac{bit}_logic vsupply 0 sg13g2_buf_1" for bit in range(5))
    return f"""* trim search with the logic cosimulated
{circuit(header, netlist, vdd)}
* tester: ten, then 2.5 uA drawn out of itest
vten ten_in 0 pwl(0 0 {TEN_AT:g} 0 {TEN_AT + EDGE_S:g} {vdd})
xbten ten ten_in vsupply 0 sg13g2_buf_1
iitest itest 0 pwl(0 0 {ITEST_FROM:g} 0 {ITEST_TO:g} {TARGET:g})

* clock, reset and start with real edges
vclk clk 0 pulse(0 {vdd} {CLOCK_S / 2:g} {EDGE_S:g} {EDGE_S:g} {CLOCK_S / 2 - EDGE_S:g} {CLOCK_S:g})
vrst rst_n 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE_S:g} {vdd})
vstart start 0 pwl(0 0 {START_AT:g} 0 {START_AT + EDGE_S:g} {vdd})

* bridges into the logic
ainputs [clk rst_n start ten dout] [clk_d rst_n_d start_d ten_d cmp_d] to_logic
.model to_logic adc_bridge in_low={half:g} in_high={half:g} rise_delay=10p fall_delay=10p

* trim logic in Icarus
atrim [clk_d rst_n_d start_d ten_d cmp_d]
+ [dac4_d dac3_d dac2_d dac1_d dac0_d code4_d code3_d code2_d code1_d code0_d done_d fail_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["{program}"]

* dac outputs to the receiver through standard-cell buffers
adacs [dac4_d dac3_d dac2_d dac1_d dac0_d] [dac4_logic dac3_logic dac2_logic dac1_logic dac0_logic] from_logic
{dacs}

* result pins, read by the tester
aresult [code4_d code3_d code2_d code1_d code0_d done_d fail_d] [code4 code3 code2 code1 code0 done fail] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={EDGE_S:g} t_fall={EDGE_S:g}

.options trtol=3

.control
set num_threads=1
option reltol={RELTOL}
save {" ".join(SEARCH_COLUMNS)}
tran 2n {end:.6g} 0 {SEARCH_MAX_STEP}
let reached = time[length(time) - 1]
echo transient_end = "$&reached" {end:.6g}
set wr_singlescale
set wr_vecnames
wrdata search.dat {" ".join(SEARCH_COLUMNS)}
.endc
.end
"""


def ramp_deck(header, netlist, vdd, codes):
    lines = [f"* trip points at codes {' '.join(str(code) for code in codes)}",
             circuit(header, netlist, vdd).replace("vlight light 0 0", f"vlight light 0 pwl({threshold.ramp_pwl(RAMP_LOW, RAMP_SPAN_UA)})"),
             "* mission mode, tester idle",
             "vten ten_in 0 0",
             "xbten ten ten_in vsupply 0 sg13g2_buf_1",
             "iitest itest 0 0"]
    for bit in range(5):
        lines += [f"vdac{bit} dac{bit}_in 0 0", f"xbdac{bit} dac{bit} dac{bit}_in vsupply 0 sg13g2_buf_1"]
    lines += [".options trtol=3", "", ".control", "set num_threads=1", f"option reltol={RELTOL}",
              f"let half = {vdd / 2:g}", 'set half = "$&half"']
    stop = threshold.ramp_points(RAMP_LOW, RAMP_SPAN_UA)[-1][0]
    for code in codes:
        lines += ["", f"* code {code}"]
        lines += [f"alter vdac{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += threshold.transient("5n", stop, threshold.RAMP_MAX_STEP)
        lines += [
            "meas tran rise_at when v(dout)=$half rise=1",
            "meas tran fall_at when v(dout)=$half fall=1",
            f'echo trip_code = {code} "$&rise_at" "$&fall_at"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path):
    """Columns of a wrdata file with vector names, by name; a short or garbled file fails."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    names = lines[0].split()
    if names[1:] != SEARCH_COLUMNS:
        raise ValueError(f"{path} has the columns {names}, not time and {SEARCH_COLUMNS}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"line {number} of {path} has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"line {number} of {path} is not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    columns["time"] = columns.pop(names[0])
    return columns


def sample(columns, name, time):
    """Value of a column at a time, from the last point at or before it."""
    times = columns["time"]
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time:g} s is outside the record")
    return columns[name][bisect.bisect_right(times, time) - 1]


def code_at(columns, names, time, vdd):
    return sum(1 << bit for bit, name in enumerate(names) if sample(columns, name, time) > vdd / 2)


def search_record(columns, vdd):
    """The search as the receiver saw it: trial codes, decisions, both results and the logic's pins."""
    dacs = [f"dac{bit}" for bit in range(5)]
    times = columns["time"]

    # Find the first trial, the first change away from code 0 after start
    first_trial = None
    for time in times:
        if time > START_AT and code_at(columns, dacs, time, vdd) != 0:
            first_trial = time
            break
    if first_trial is None:
        raise ValueError("the dac code never left 0 after start")

    # Read every trial at its middle and its decision before its end
    step = STEP_CLOCKS * CLOCK_S
    trials = []
    for index in range(10):
        begin = first_trial + 2 * index * step
        middle, end = begin + step / 2, begin + step
        preset = code_at(columns, dacs, begin - step / 2, vdd)
        trial = code_at(columns, dacs, middle, vdd)
        expected_preset = 0 if index < 5 else 31
        if preset != expected_preset:
            raise ValueError(f"trial {index + 1} follows code {preset}, not {expected_preset}")
        trials.append((trial, sample(columns, "dout", end - DECISION_BEFORE_END) > vdd / 2))

    results = []
    for trials_of_pass in (trials[:5], trials[5:]):
        last, high = trials_of_pass[-1]
        results.append(last if high else last - 1)

    end = times[-1]
    return {
        "trials": trials,
        "search_first": results[0],
        "search_second": results[1],
        "code": code_at(columns, [f"code{bit}" for bit in range(5)], end, vdd),
        "dac_after": code_at(columns, dacs, end, vdd),
        "trim_done": int(sample(columns, "done", end) > vdd / 2),
        "trim_fail": int(sample(columns, "fail", end) > vdd / 2),
    }


def trip_thresholds(log):
    """Threshold in A at each ramped code, the mean of its rising and falling trips."""
    if re.search(r"(?im)^\s*error|meas.*failed", log):
        raise ValueError("ngspice reported an error or a failed measure in the ramps")
    ends = re.findall(r"(?m)^transient_end = (\S+) (\S+)\s*$", log)
    trips = re.findall(r"(?m)^trip_code = (\d+) (\S+) (\S+)\s*$", log)
    if not trips or len(ends) != len(trips):
        raise ValueError(f"the ramp log has {len(trips)} trip lines for {len(ends)} transients")
    for reached, stop in ends:
        if float(reached) < float(stop) * (1 - 1e-6):
            raise ValueError(f"a ramp stopped at {reached} s before its end at {stop} s")
    thresholds = {}
    for code, rising, falling in trips:
        currents = threshold.trip_currents(float(rising), float(falling), RAMP_LOW, RAMP_SPAN_UA)
        thresholds[int(code)] = 0.5 * sum(currents)
    return thresholds


def ideal_code(thresholds):
    """Code whose threshold is nearest the target; None while the minimum sits at an open end of the codes."""
    codes = sorted(thresholds)
    best = min(codes, key=lambda code: (abs(thresholds[code] - TARGET), code))
    lowest_open = best == codes[0] and best > 0
    highest_open = best == codes[-1] and best < 31
    return None if lowest_open or highest_open else best


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode} on {name}.sp")
    if re.search(r"(?im)^\s*error", log):
        raise RuntimeError(f"ngspice reported an error on {name}.sp")
    return log


def compile_logic(folder):
    program = folder / "photorx_trim.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), "-s", "photorx_trim_cosim", str(WRAPPER), str(RTL)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()}")
    return program


def search(folder, header, netlist, vdd):
    log = run(folder, "search", search_deck(header, netlist, vdd, compile_logic(folder)))
    reached = re.search(r"(?m)^transient_end = (\S+) (\S+)\s*$", log)
    if not reached or float(reached[1]) < float(reached[2]) * (1 - 1e-6):
        raise RuntimeError("the search transient did not reach its end")
    return search_record(read_columns(folder / "search.dat"), vdd)


def ramps(folder, header, netlist, vdd, code):
    thresholds = {}
    low, high = max(code - RAMP_SPAN, 0), min(code + RAMP_SPAN, 31)
    for round_number in range(MAX_RAMP_ROUNDS):
        codes = [candidate for candidate in range(low, high + 1) if candidate not in thresholds]
        print(f"trim_cosim: trip points at codes {codes[0]} to {codes[-1]}", flush=True)
        thresholds.update(trip_thresholds(run(folder, f"ramps{round_number}", ramp_deck(header, netlist, vdd, codes))))
        best = ideal_code(thresholds)
        if best is not None:
            return best, thresholds
        low, high = max(low - 2 * RAMP_SPAN, 0), min(high + 2 * RAMP_SPAN, 31)
    raise RuntimeError(f"no bracketed minimum between codes {low} and {high}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        print(f"trim_cosim: search of {SEARCH_CLOCKS} clocks with the logic in Icarus", flush=True)
        record = search(folder, header, netlist, vdd)
        for number, (trial, high) in enumerate(record["trials"], 1):
            print(f"trim_cosim: trial {number} at code {trial}, dout {'high' if high else 'low'}")
        if not record["trim_done"]:
            raise RuntimeError("trim_done is low at the end of the search")
        if record["dac_after"] != record["code"]:
            raise RuntimeError(f"dac holds {record['dac_after']} after the search, not the code {record['code']}")
        best, thresholds = ramps(folder, header, netlist, vdd, record["code"])
    except (RuntimeError, ValueError) as error:
        print(f"trim_cosim: {error}", file=sys.stderr)
        return 1

    for code in sorted(thresholds):
        print(f"trim_cosim: code {code} threshold {thresholds[code] * 1e6:.4f} uA")
    figures = {
        "code": record["code"],
        "search_first": record["search_first"],
        "search_second": record["search_second"],
        "trim_fail": record["trim_fail"],
        "ideal_code": best,
        "code_error": abs(record["code"] - best),
        "threshold_ua": thresholds[record["code"]] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
