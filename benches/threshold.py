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

# Light ramps in uA, slowly up through the threshold and back down at 9 uA/us.
# Each ramp spans 3 uA from its own low level: the trimmed ramp from 1 uA, and
# the ramp at code 20 about the threshold that the trim code predicts, one LSB
# of 0.125 uA for each code from 20, never below 0.5 uA.
RAMP_SPAN = 3.0
RAMP_SLOPE = 9e6
RAMP_SETTLE_S = 100e-9
TRIMMED_LOW = 1.0
LOWEST = 0.5
LSB = 0.125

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
# Five trials in the first deck; five trials and two ramps in the second
TRIALS = 5
TRANSIENTS = 2 * TRIALS + 2
# dout levels at which a trial has decided, a tenth of the trim supply from each rail
DECIDED_LOW = 0.1 * TRIM_VDD
DECIDED_HIGH = 0.9 * TRIM_VDD
GUESS_BEGIN = "guess_begin"
GUESS_END = "guess_end"
# Code 31 first: source stepping reached it in about 560 iterations from
# nothing, against 3 600 after the point at code 0
PRESETS = (31, 0)


def circuit(header, netlist, noise=""):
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
"""


def trim_mode():
    return f"""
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
"""


def first_deck(header, netlist, noise=""):
    """The search from code 0."""
    return expand(circuit(header, netlist, noise) + trim_mode() + f"""{search("first", 0, not noise)}
echo trim_first = $first
.endc
.end
""")


def second_deck(header, netlist, temp, vdd, first, noise=""):
    """The search from code 31, the trim code, and both trip points."""
    return expand(circuit(header, netlist, noise) + trim_mode() + f"""set first = {first}
{search("second", 31, not noise)}
let sum = floor(($first + $second) / 2 + 0.5)
set code = "$&sum"
echo trim_second = $second
echo trim_code = $code

* trip points at code 20 before trim, mission mode
* The trim-mode guesses are far from mission mode, so go straight to source stepping
option noopiter gminsteps=0
alter iitest dc=0
alter vten dc=0
alter vlighton dc=1
let low = {1e6 * TARGET - RAMP_SPAN / 2:g} + ({NOMINAL_CODE} - $code) * {LSB:g}
if low < {LOWEST:g}
  let low = {LOWEST:g}
end
echo ramp_nominal = "$&low"
{light_alter("$&low")}
set preset = {NOMINAL_CODE}
set trial = {NOMINAL_CODE}
set_code
trip_points
echo trip_nominal = $rising $falling

* trip points at the trimmed code, at this run's temperature and supply
option temp={temp}
set supply = {vdd}
alter vvdd dc=$supply
{light_alter(f"{TRIMMED_LOW:g}")}
set preset = $code
set trial = $code
set_code
trip_points
echo trip_trimmed = $rising $falling
.endc
.end
""")


def ramp_points(low=TRIMMED_LOW, span=RAMP_SPAN):
    """(time, light in uA) of the ramp from low: settle low, rise, fall."""
    high = low + span
    rise_end = RAMP_SETTLE_S + span / RAMP_SLOPE
    return [(0.0, low), (RAMP_SETTLE_S, low), (rise_end, high), (rise_end + span / RAMP_SLOPE, low)]


def light_alter(low):
    """Control lines that move the light ramp to start from low, a number or a vector."""
    times = [time for time, _ in ramp_points()]
    return "\n".join([
        f"let high = {low} + {RAMP_SPAN:g}",
        f"alter @vlight[pwl] = [ {times[0]:.9g} {low} {times[1]:.9g} {low} {times[2]:.9g} $&high {times[3]:.9g} {low} ]",
    ])


def nominal_low(code):
    """Low level of the ramp at code 20, centred on the threshold that the trim code predicts."""
    return max(LOWEST, 1e6 * TARGET + (NOMINAL_CODE - code) * LSB - RAMP_SPAN / 2)


def ramp_pwl(low=TRIMMED_LOW, span=RAMP_SPAN):
    return " ".join(f"{time:.9g} {light:.9g}" for time, light in ramp_points(low, span))


def light_at(time, low=TRIMMED_LOW, span=RAMP_SPAN):
    """Light on the ramp from low at a trip time; a time off its half of the ramp fails."""
    points = ramp_points(low, span)
    for (start, before), (end, after) in zip(points, points[1:]):
        if start < time < end and before != after:
            return before + (after - before) * (time - start) / (end - start)
    raise ValueError(f"the trip at {time:g} s is not on a slope of the light ramp")


def bit_sources():
    lines = []
    for bit in range(5):
        lines += [
            f"vdac{bit} dac{bit}_in 0 pulse(0 0 {PRESET_S:g} 1n 1n 1 2)",
            f"xbdac{bit} dac{bit} dac{bit}_in vsupply 0 sg13g2_buf_1",
        ]
    return "\n".join(lines)


def search(name, preset, early=True):
    """One search, unrolled: from code 0 it keeps a bit while dout stays high, from
    code 31 it keeps a bit where dout goes high."""
    lines = [f"* search from code {preset}", f"set {name} = 0", f"set preset = {preset}"]
    # A trial ends once dout has swung to within a tenth of the far rail after the
    # code step, because the comparator then stays there: a return needs an
    # overshoot of the step larger than the hysteresis, a sixth of the largest
    # step of 31 LSB. A preset state already there (the DAC out of reach) ends
    # the trial at the step, with the same decision as a whole trial. With noise
    # at the photodiode a trial near the trip can flip and flip back, so noisy
    # searches run every trial to its end.
    if not early:
        lines.append("set far = 0")
        lines.append("set toward = 0")
    elif preset == 0:
        lines += [f"stop when v(dout) < {DECIDED_LOW:g} when time > {PRESET_S:g}",
                  f"set far = {DECIDED_LOW:g}", "set toward = -1"]
    else:
        lines += [f"stop when v(dout) > {DECIDED_HIGH:g} when time > {PRESET_S:g}",
                  f"set far = {DECIDED_HIGH:g}", "set toward = 1"]
    for weight in (16, 8, 4, 2, 1):
        lines += [
            f"let sum = ${name} + {weight}",
            'set trial = "$&sum"',
            "run_trial",
            "if decision > 0.5",
            f"  set {name} = $trial",
            "end",
        ]
    return "\n".join(lines + ["delete all"])


def transient(step, stop, max_step, decided="0"):
    """A transient that runs once more with a finer step if it stopped early, and
    echoes how far it came, where it should have ended and whether it ended at a
    trial's decision (decided, an expression on its last point)."""
    return [
        f"tran {step} {stop:.6g} 0 {max_step}",
        "let reached = time[length(time) - 1]",
        f"let decided = {decided}",
        f"if reached < {stop * (1 - 1e-6):.9g}",
        "  if decided < 0.5",
        "    echo transient_retry",
        f"    tran {step} {stop:.6g} 0 {RETRY_MAX_STEP}",
        "    let reached = time[length(time) - 1]",
        f"    let decided = {decided}",
        "  end",
        "end",
        f'echo transient_end = "$&reached" {stop:.6g}' + (' "$&decided"' if decided != "0" else ""),
    ]


def check_transients(log, count=TRANSIENTS):
    """Every transient reached its end or a trial's decision, and every other early
    stop was run again."""
    ends = re.findall(r"(?m)^transient_end = (\S+) (\S+)(?: (\S+))?\s*$", log)
    if len(ends) != count:
        raise ValueError(f"the log reports {len(ends)} transients, not {count}")
    for reached, stop, decided in ends:
        decided = decided or "0"
        if float(decided) not in (0.0, 1.0):
            raise ValueError(f"a transient reports {decided} for its decision, not 0 or 1")
        if float(decided) == 0 and float(reached) < float(stop) * (1 - 1e-6):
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
    # dout has passed the level of the search's stop, towards its far rail
    decided = "$toward * (v(dout)[length(v(dout)) - 1] - $far) gt 0"
    run_trial = set_code + transient("2n", PRESET_S + TRIAL_S, TRIAL_MAX_STEP, decided) + [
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


def guess_deck(header, netlist, noise=""):
    """The same circuit in trim mode with an operating point at each search's preset
    code, every node printed between markers."""
    ops = []
    for code in PRESETS:
        ops += [
            f"set preset = {code}",
            f"set trial = {code}",
            "set_code",
            "op",
            f"echo {GUESS_BEGIN} {code}",
            "print all",
            f"echo {GUESS_END} {code}",
        ]
    ops = "\n".join(ops)
    # Go straight to source stepping, which needed about a fifth of the
    # iterations of the plain attempt followed by gmin stepping
    return expand(circuit(header, netlist, noise) + trim_mode() + f"""option noopiter gminsteps=0
{ops}
.endc
.end
""")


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


def marked(log, code):
    """The lines between the guess markers of one preset code."""
    match = re.search(rf"(?ms)^{GUESS_BEGIN} {code}\s*$(.*?)^{GUESS_END} {code}\s*$", log)
    if not match:
        raise ValueError(f"the guess log has no operating point at code {code}")
    return match[1]


def search_result(log, name):
    match = re.search(rf"(?m)^{name} = (\d+)\s*$", log)
    if not match:
        raise ValueError(f"the ngspice log has no line {name}")
    return int(match[1])


def run(folder, header, netlist, temp, vdd, noise=""):
    """Both searches and the trip points; returns both search logs, joined.

    From node guesses at code 0 every operating point at code 31 needs stepping,
    so each search runs in a deck of its own, started from guesses at its own
    preset code."""
    guess_log = run_deck(folder, "guess", guess_deck(header, netlist, noise))
    first_log = run_deck(folder, "first", with_nodesets(first_deck(header, netlist, noise), nodesets(marked(guess_log, 0))))
    check_transients(first_log, TRIALS)
    second_text = second_deck(header, netlist, temp, vdd, search_result(first_log, "trim_first"), noise)
    return first_log + run_deck(folder, "threshold", with_nodesets(second_text, nodesets(marked(guess_log, 31))))


def trip_currents(rise_time, fall_time, low=TRIMMED_LOW, span=RAMP_SPAN):
    """Light in A at the rising and falling trips, each on its own slope of the ramp from low."""
    rise_end = ramp_points(low, span)[2][0]
    if not rise_time < rise_end:
        raise ValueError(f"the rising trip at {rise_time:g} s lies on the falling slope")
    if not fall_time > rise_end:
        raise ValueError(f"the falling trip at {fall_time:g} s lies on the rising slope")
    return 1e-6 * light_at(rise_time, low, span), 1e-6 * light_at(fall_time, low, span)


def parse(log):
    """Figures from the ngspice log; a missing or failed line fails."""
    if re.search(r"(?im)^\s*error|meas.*failed", log):
        raise ValueError("ngspice reported an error or a failed measure")
    # A transient that stops early leaves its last point for the next lines to read
    check_transients(log)
    found = {}
    for name in ("trim_first", "trim_second", "trim_code", "ramp_nominal", "trip_nominal", "trip_trimmed"):
        match = re.search(rf"(?m)^{name} = (.+)$", log)
        if not match:
            raise ValueError(f"the ngspice log has no line {name}")
        found[name] = [float(word) for word in match[1].split()]
        if len(found[name]) != (2 if name.startswith("trip") else 1):
            raise ValueError(f"the line {name} has the wrong number of values")

    # the trim code and the ramp at code 20 follow from both searches
    first, second, code = (int(found[name][0]) for name in ("trim_first", "trim_second", "trim_code"))
    if code != (first + second + 1) >> 1:
        raise ValueError(f"the trim code {code} is not the rounded mean of {first} and {second}")
    low = found["ramp_nominal"][0]
    if abs(low - nominal_low(code)) > 1e-6:
        raise ValueError(f"the ramp at code {NOMINAL_CODE} starts from {low:g} uA, not {nominal_low(code):g} uA")

    nominal = trip_currents(*found["trip_nominal"], low)
    trimmed = trip_currents(*found["trip_trimmed"])
    return {
        "code": code,
        "search_first": first,
        "search_second": second,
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
        print(f"threshold: trim at {TRIM_TEMP} C and {TRIM_VDD} V, trip points at {temp:g} C and {vdd:g} V", flush=True)
        try:
            log = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temp, vdd)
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
