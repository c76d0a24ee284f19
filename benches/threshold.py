#!/usr/bin/env python3
"""Threshold trim and trip points on transistors"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET = 2.5e-6
NOMINAL_CODE = 20
TRIM_TEMP = 27
TRIM_VDD = 1.2
RELTOL = 1e-4

# Light ramps in uA, slowly up through the threshold and back down; the range
# covers untrimmed thresholds from -80 % to +100 %
RAMP_LOW = 0.5
RAMP_HIGH = 5.0
RAMP_SETTLE_S = 100e-9
RAMP_S = 0.5e-6

# Each search step holds its preset code, then its trial code until the
# decision; at tt the comparator settled within 30 ns of the step
PRESET_S = 10e-9
TRIAL_S = 70e-9
# Largest time steps. The trials' quiet tails need no finer grid than 4 ns.
# At -40 C about one run in 160 stops a ramp with "Timestep too small" at the
# comparator's flip, at 2, 5 or 10 ns alike, and each such run finished with
# another step or truncation bound (design notes): a transient that stops early
# runs once more with a finer step, and the log must show every one complete.
TRIAL_MAX_STEP = "4n"
RAMP_MAX_STEP = "5n"
RETRY_MAX_STEP = "1n"
# Ten trials, two ramps
TRANSIENTS = 12


def deck(header, netlist, temp, vdd, noise=""):
    return f"""* threshold trim and trip points
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/photorx_afe.spice"

* supply and bias reference
vvdd vsupply 0 {TRIM_VDD}
rvdd vsupply vdd 1
iiref vsupply iref 10u
riref iref 0 10meg
ciref iref 0 1p

* photodiode, light in uA from vlight
rpd iin pd 100
cpd pd 0 2p
vlight light 0 pwl({ramp_pwl()})
vlighton lighton 0 0
bpd pd 0 i = 1e-6 * v(light) * v(lighton)
{noise}

* tester current, drawn out of itest
iitest itest 0 0

* digital inputs through standard-cell buffers
vten ten_in 0 0
xbten ten ten_in vsupply 0 sg13g2_buf_1
{bit_sources()}
xafe vdd 0 iin itest iref ten dac0 dac1 dac2 dac3 dac4 dout photorx_afe
cdout dout 0 0.5p

* A tighter truncation-error bound keeps the step from collapsing at the
* comparator's flip on the slow ramps at -40 C (default 7)
.options trtol=3

.control
set num_threads=1
* The trip points lie on slow ramps and the decisions come tens of
* nanoseconds after the steps: at tt, -40 C and 1.08 V, reltol 1e-3 with the
* default truncation bound moved the threshold by 0.3 % from 1e-4, so this
* deck runs at 1e-4
option reltol={RELTOL}

* trim mode at {TRIM_TEMP} C and {TRIM_VDD} V, 2.5 uA from the tester
option temp={TRIM_TEMP}
set supply = {TRIM_VDD}
alter vvdd dc=$supply
alter vten dc=$supply
alter iitest dc={TARGET}
{search()}

* trip points at code 20 before trim, mission mode
alter iitest dc=0
alter vten dc=0
alter vlighton dc=1
set preset = {NOMINAL_CODE}
set trial = {NOMINAL_CODE}
set_code
trip_points
echo trip_nominal = $rising $falling

* trip points at the trimmed code, at this run's temperature and supply
option temp={temp}
set supply = {vdd}
alter vvdd dc=$supply
set preset = $code
set trial = $code
set_code
trip_points
echo trip_trimmed = $rising $falling
.endc
"""


def ramp_points():
    """(time, light in uA) of the ramp: settle low, rise, fall."""
    rise_end = RAMP_SETTLE_S + RAMP_S
    return [(0.0, RAMP_LOW), (RAMP_SETTLE_S, RAMP_LOW), (rise_end, RAMP_HIGH), (rise_end + RAMP_S, RAMP_LOW)]


def ramp_pwl():
    return " ".join(f"{time:.6g} {light:.6g}" for time, light in ramp_points())


def light_at(time):
    """Light on the ramp at a trip time; a time off its half of the ramp fails."""
    points = ramp_points()
    for (start, low), (end, high) in zip(points, points[1:]):
        if start < time < end and end > start and low != high:
            return low + (high - low) * (time - start) / (end - start)
    raise ValueError(f"the trip at {time:g} s is not on a slope of the light ramp")


def bit_sources():
    lines = []
    for bit in range(5):
        lines += [
            f"vdac{bit} dac{bit}_in 0 pulse(0 0 {PRESET_S:g} 1n 1n 1 2)",
            f"xbdac{bit} dac{bit} dac{bit}_in vsupply 0 sg13g2_buf_1",
        ]
    return "\n".join(lines)


def search():
    """Both searches, unrolled: the first from code 0 keeps a bit while dout stays high,
    the second from code 31 keeps a bit where dout goes high."""
    lines = []
    for name, preset in (("first", 0), ("second", 31)):
        lines += ["", f"* search from code {preset}", f"set {name} = 0", f"set preset = {preset}"]
        for weight in (16, 8, 4, 2, 1):
            lines += [
                f"let sum = ${name} + {weight}",
                'set trial = "$&sum"',
                "run_trial",
                "if decision > 0.5",
                f"  set {name} = $trial",
                "end",
            ]
    lines += [
        "let sum = floor(($first + $second) / 2 + 0.5)",
        'set code = "$&sum"',
        "echo trim_first = $first",
        "echo trim_second = $second",
        "echo trim_code = $code",
    ]
    return "\n".join(lines)


def transient(step, stop, max_step):
    """A transient that runs once more with a finer step if it stopped early, and
    echoes how far it came and where it should have ended."""
    return [
        f"tran {step} {stop:.6g} 0 {max_step}",
        "let reached = time[length(time) - 1]",
        f"if reached < {stop * (1 - 1e-6):.9g}",
        "  echo transient_retry",
        f"  tran {step} {stop:.6g} 0 {RETRY_MAX_STEP}",
        "  let reached = time[length(time) - 1]",
        "end",
        f'echo transient_end = "$&reached" {stop:.6g}',
    ]


def check_transients(log):
    """Every transient reached its end, and every early stop was run again."""
    ends = re.findall(r"(?m)^transient_end = (\S+) (\S+)\s*$", log)
    if len(ends) != TRANSIENTS:
        raise ValueError(f"the log reports {len(ends)} transients, not {TRANSIENTS}")
    for reached, stop in ends:
        if float(reached) < float(stop) * (1 - 1e-6):
            raise ValueError(f"a transient stopped at {reached} s before its end at {stop} s")
    stops = len(re.findall(r"(?i)timestep too small", log))
    retries = len(re.findall(r"(?m)^transient_retry\s*$", log))
    if stops > retries:
        raise ValueError(f"{stops} transients stopped early and {retries} were run again")


def expand(text):
    """Inline the small procedures, since ngspice scripts take no arguments.
    Control values live in variables, because each analysis starts a new plot.
    The trip points come from a slow ramp of light up and down, whose equal delays
    on both slopes cancel in the threshold."""
    set_code = []
    for bit in range(5):
        set_code += [
            f"let low = $supply * (floor($preset / {2 ** bit}) - 2 * floor($preset / {2 ** (bit + 1)}))",
            f"let high = $supply * (floor($trial / {2 ** bit}) - 2 * floor($trial / {2 ** (bit + 1)}))",
            f"alter @vdac{bit}[pulse] = [ $&low $&high {PRESET_S:g} 1n 1n 1 2 ]",
        ]
    # The operating point holds the preset code, whose comparator state is unique,
    # and the transient then moves to the trial code as the search logic does
    run_trial = set_code + transient("2n", PRESET_S + TRIAL_S, TRIAL_MAX_STEP) + [
        "let decision = v(dout)[length(v(dout)) - 1] / $supply",
    ]
    # vlighton keeps the photodiode dark during the search and is set to 1 for the ramps
    trip_points = [
        "let half = $supply / 2",
        'set half = "$&half"',
    ] + transient("5n", ramp_points()[-1][0], RAMP_MAX_STEP) + [
        "meas tran rise_at when v(dout)=$half rise=1",
        'set rising = "$&rise_at"',
        "meas tran fall_at when v(dout)=$half fall=1",
        'set falling = "$&fall_at"',
    ]
    for name, body in (("run_trial", run_trial), ("set_code", set_code), ("trip_points", trip_points)):
        text = re.sub(rf"(?m)^(\s*){name}$", lambda match: "\n".join(match[1] + line for line in body), text)
    return text


def guess_deck(text):
    """The same circuit with one operating point in trim mode at code 0, printing every node."""
    circuit = text.split("\n.control", 1)[0]
    return circuit + f"""
.control
set num_threads=1
option temp={TRIM_TEMP}
alter vvdd dc={TRIM_VDD}
alter vten dc={TRIM_VDD}
alter iitest dc={TARGET}
op
print all
.endc
.end
"""


def nodesets(log):
    """.nodeset lines from a printed operating point; branch currents and device values are left out."""
    lines = []
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", log):
        if any(mark in name for mark in "#@[("):
            continue
        try:
            float(value)
        except ValueError:
            raise ValueError(f"the operating point gives {name} as {value!r}") from None
        lines.append(f".nodeset v({name})={value}")
    if len(lines) < 10:
        raise ValueError("the operating point printed fewer than ten nodes")
    return "\n".join(lines)


def with_nodesets(text, lines):
    # Start each operating point of the search from the trim-mode solution,
    # because from nothing every one needs gmin stepping. Analyses whose
    # comparator state differs from it can still need stepping.
    return text.replace("\n.control", "\n" + lines + "\n.control", 1)


def run_deck(folder, name, text):
    """Run one deck in folder and return its log; an ngspice failure raises."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode} on {name}.sp")
    return log


def guessed(folder, text):
    """text with node guesses from its own operating point in trim mode."""
    return with_nodesets(text, nodesets(run_deck(folder, "guess", guess_deck(text))))


def trip_currents(rise_time, fall_time):
    """Light in A at the rising and falling trips, each on its own slope of the ramp."""
    rise_end = ramp_points()[2][0]
    if not rise_time < rise_end:
        raise ValueError(f"the rising trip at {rise_time:g} s lies on the falling slope")
    if not fall_time > rise_end:
        raise ValueError(f"the falling trip at {fall_time:g} s lies on the rising slope")
    return 1e-6 * light_at(rise_time), 1e-6 * light_at(fall_time)


def parse(log):
    """Figures from the ngspice log; a missing or failed line fails."""
    if re.search(r"(?im)^\s*error|meas.*failed", log):
        raise ValueError("ngspice reported an error or a failed measure")
    # A transient that stops early leaves its last point for the next lines to read
    check_transients(log)
    found = {}
    for name in ("trim_first", "trim_second", "trim_code", "trip_nominal", "trip_trimmed"):
        match = re.search(rf"(?m)^{name} = (.+)$", log)
        if not match:
            raise ValueError(f"the ngspice log has no line {name}")
        found[name] = [float(word) for word in match[1].split()]
        if len(found[name]) != (2 if name.startswith("trip") else 1):
            raise ValueError(f"the line {name} has the wrong number of values")
    nominal = trip_currents(*found["trip_nominal"])
    trimmed = trip_currents(*found["trip_trimmed"])
    return {
        "code": int(found["trim_code"][0]),
        "search_first": int(found["trim_first"][0]),
        "search_second": int(found["trim_second"][0]),
        "threshold_ua": 0.5e6 * sum(trimmed),
        "trip_gap_ua": 1e6 * (trimmed[0] - trimmed[1]),
        "offset_pct": 100 * (0.5 * sum(nominal) - TARGET) / TARGET,
        "error_pct": 100 * abs(0.5 * sum(trimmed) - TARGET) / TARGET,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="read this ngspice log instead of running")
    args = parser.parse_args()

    if args.log:
        log = Path(args.log).read_text()
    else:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        text = expand(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temp, vdd)) + ".end\n"
        print(f"threshold: trim at {TRIM_TEMP} C and {TRIM_VDD} V, trip points at {temp:g} C and {vdd:g} V", flush=True)
        try:
            log = run_deck(folder, "threshold", guessed(folder, text))
        except (RuntimeError, ValueError) as error:
            print(f"threshold: {error}", file=sys.stderr)
            return 1

    try:
        figures = parse(log)
    except ValueError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
