"""Model characterisation on transistors"""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

import measure_prbs
import prbs

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "photorx_model.sv"]
PARAMETERS = "model.params"

# Compression curve, two sweeps of light in A
CURVE_SWEEPS = [(-4e-6, 20e-6, 0.25e-6), (20e-6, 600e-6, 5e-6)]
DARK_CODE = 20

# Large-signal step, the strongest light of the records
STEP_LIGHT_A = 500e-6
STEP_RISE_S = 2e-9
STEP_WIDTH_S = 20e-9
STEP_STOP_S = 30e-9
STEP_MAX_S = 40e-12
SLEW_WINDOW_S = 0.5e-9

# Comparator steps beyond each trip point, in V
OVERDRIVES = [5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 400e-3]
STEP_START_S = 20e-9
STEP_PERIOD_S = 100e-9
STEP_EDGE_S = 0.1e-9
DARK_SPAN_V = 50e-3
RAMP_SPAN_V = 25e-3
RAMP_S = 2e-6


class FitError(Exception):
    pass


def progress(name, message):
    print(f"{name}: {message}", flush=True)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def includes(header, netlist):
    return f""".include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/photorx_afe.spice"
"""


# Receiver decks

def dac_sources(code):
    return "\n".join(
        f"vdac{bit} dac{bit}_in 0 {{vdd * {level}}}\nxbdac{bit} dac{bit} dac{bit}_in vsupply 0 sg13g2_buf_1"
        for bit, level in enumerate(code_bits(code)))


def receiver_deck(header, netlist, vdd):
    sweeps = "\n".join(
        f"dc ilight {start:g} {stop:g} {step:g}\nwrdata curve{index}.dat v(xafe.tia_out)"
        for index, (start, stop, step) in enumerate(CURVE_SWEEPS))
    codes = []
    for code in range(32):
        codes += [f"alter vdac{bit} dc={level * vdd:g}" for bit, level in enumerate(code_bits(code))]
        codes += ["op", f'echo dac_level = {code} "$&v(xafe.ref_out)"']
    codes = "\n".join(codes)
    step = f"tran 10p {STEP_STOP_S:g} 0 {STEP_MAX_S:g}"
    return f"""* model characterisation, receiver
{includes(header, netlist)}
vvdd vsupply 0 {{vdd}}
rvdd vsupply vdd 1
iiref vsupply iref 10u
riref iref 0 10meg
ciref iref 0 1p
rpd iin pd 100
cpd pd 0 2p
ilight pd 0 dc 0 ac 1
istep pd 0 pulse(0 {STEP_LIGHT_A:g} {STEP_RISE_S:g} {prbs.EDGE_S:g} {prbs.EDGE_S:g} {STEP_WIDTH_S:g} 1)
ritest itest 0 1meg
vten ten_in 0 0
xbten ten ten_in vsupply 0 sg13g2_buf_1
{dac_sources(DARK_CODE)}
xafe vdd 0 iin itest iref ten dac0 dac1 dac2 dac3 dac4 dout photorx_afe
cdout dout 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Every operating point of this deck starts from nothing and fails the plain
* Newton attempt, so go straight to stepping
option reltol=1e-4 noopiter

* small-signal response in the dark
ac dec 40 100k 2g
let zt = mag(v(xafe.tia_out))
meas ac zt_low find zt at=100k
let zt_edge = zt_low / sqrt(2)
meas ac bw when zt=zt_edge fall=last
let phase = ph(v(xafe.tia_out))
meas ac phase_bw find phase when zt=zt_edge fall=last
echo small_signal = "$&zt_low" "$&bw" "$&phase_bw"

* compression curve
{sweeps}

* fall after strong light
{step}
wrdata step.dat v(xafe.tia_out)

* dummy output against DAC code
* Source stepping finds each code's operating point in about half the
* iterations of gmin stepping, which must settle the DAC's idle branches
option gminsteps=0
{codes}
.endc
.end
"""


# Comparator decks

def comparator_deck(header, netlist, level, stimulus, stop, max_step):
    return f"""* model characterisation, comparator and buffer
{includes(header, netlist)}
vvdd vsupply 0 {{vdd}}
rvdd vsupply vdd 1

* both inputs from the dark level of ref_out, through the amplifier's output impedance and a wire
vbase base 0 {level:.6g}
vdrive drive base pwl({stimulus})
rinp drive inp 250
cinp inp 0 20f
rinn base inn 250
cinn inn 0 20f

* comparator biased from 10 uA, buffer into 0.5 pF
iib vsupply ibias 10u
rib ibias 0 10meg
cib ibias 0 1p
xcmp vdd 0 inp inn ibias out cmp_hyst
xbuf vdd 0 out dout outbuf
cdout dout 0 0.5p

.options trtol=3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out) v(dout)
tran 0.02n {stop:g} 0 {max_step:g}
wrdata comparator.dat v(inp) v(inn) v(out) v(dout)
.endc
.end
"""


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def ramp_points():
    return [(0.0, -RAMP_SPAN_V), (RAMP_S, RAMP_SPAN_V), (2 * RAMP_S, -RAMP_SPAN_V)]


def step_points(trip_rise, trip_fall):
    """Steps from the dark level to each overdrive beyond the rising trip, and from
    as far above the rising trip to the same overdrive beyond the falling one."""
    dark = trip_fall - DARK_SPAN_V
    light = trip_rise + DARK_SPAN_V
    points = [(0.0, dark)]
    for index, overdrive in enumerate(OVERDRIVES):
        start = STEP_START_S + index * STEP_PERIOD_S
        middle = start + STEP_PERIOD_S / 2
        points += [(start, dark), (start + STEP_EDGE_S, trip_rise + overdrive),
                   (middle - 5e-9, trip_rise + overdrive), (middle - 5e-9 + STEP_EDGE_S, light),
                   (middle, light), (middle + STEP_EDGE_S, trip_fall - overdrive),
                   (start + STEP_PERIOD_S - 5e-9, trip_fall - overdrive),
                   (start + STEP_PERIOD_S - 5e-9 + STEP_EDGE_S, dark)]
    return points


def step_stop():
    return STEP_START_S + len(OVERDRIVES) * STEP_PERIOD_S


def read_table(path, columns):
    """wrdata columns by name, after the scale; a missing file, column or number fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise FitError(f"{path} holds fewer than two rows")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FitError(f"{path} holds a line that is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise FitError(f"{path} has rows that do not match its header")
    found = []
    for key in columns:
        if names.count(key) != 1:
            raise FitError(f"{path} has no single column {key}")
        found.append(data[:, names.index(key)])
    return data[:, 0], found


def read_comparator(path):
    time, (inp, inn, out, dout) = read_table(path, ["v(inp)", "v(inn)", "v(out)", "v(dout)"])
    return time, inp - inn, out, dout


def first_crossing(time, values, level, rising, start, stop):
    times, directions = measure_prbs.crossings(time, values, level)
    found = times[(directions == rising) & (times > start) & (times < stop)]
    if not found.size:
        edge = "rising" if rising else "falling"
        raise FitError(f"no {edge} crossing of {level:.4g} between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return found[0]


def trip_points(time, difference, out, vdd):
    """Input difference at the output's first rise and first fall on a slow ramp."""
    rise = first_crossing(time, out, vdd / 2, True, 0.0, time[-1])
    fall = first_crossing(time, out, vdd / 2, False, rise, time[-1])
    trip_rise = float(np.interp(rise, time, difference))
    trip_fall = float(np.interp(fall, time, difference))
    if not trip_rise > trip_fall:
        raise FitError(f"the rising trip {trip_rise * 1e3:.3g} mV is not above the falling one {trip_fall * 1e3:.3g} mV")
    return trip_rise, trip_fall


def step_delays(time, difference, out, dout, vdd, trip_rise, trip_fall):
    """Comparator and buffer delays of each step, rising and falling, in s."""
    delays = {"cmp_rise": [], "cmp_fall": [], "buffer_rise": [], "buffer_fall": []}
    for index in range(len(OVERDRIVES)):
        start = STEP_START_S + index * STEP_PERIOD_S
        middle = start + STEP_PERIOD_S / 2
        end = start + STEP_PERIOD_S
        for edge, rising, trip, begin, finish in (("rise", True, trip_rise, start - 1e-9, middle),
                                                   ("fall", False, trip_fall, middle - 1e-9, end)):
            crossed = first_crossing(time, difference, trip, rising, begin, finish)
            flipped = first_crossing(time, out, vdd / 2, rising, crossed, finish)
            driven = first_crossing(time, dout, vdd / 2, rising, flipped, finish)
            delays[f"cmp_{edge}"].append(flipped - crossed)
            delays[f"buffer_{edge}"].append(driven - flipped)
    return {name: np.array(values) for name, values in delays.items()}


def fit_delay(overdrives, delays):
    """Delay t0 + tau ln(1 + knee / overdrive) of a regenerating comparator, by least
    squares over a grid of knees; returns (t0, tau, knee)."""
    overdrives = np.asarray(overdrives, float)
    delays = np.asarray(delays, float)
    if overdrives.size < 3 or overdrives.size != delays.size:
        raise FitError("the delay fit needs at least three overdrives, each with a delay")
    if np.any(overdrives <= 0) or np.any(delays <= 0):
        raise FitError("the delay fit needs positive overdrives and delays")
    best = None
    for knee in np.logspace(-4, 0, 401):
        matrix = np.column_stack((np.ones_like(overdrives), np.log1p(knee / overdrives)))
        solution = np.linalg.lstsq(matrix, delays, rcond=None)[0]
        residual = float(np.sum((matrix @ solution - delays) ** 2))
        if solution[1] > 0 and (best is None or residual < best[0]):
            best = (residual, float(solution[0]), float(solution[1]), float(knee))
    if best is None:
        raise FitError("the delay does not fall as the overdrive grows")
    return best[1:]


# Receiver results

def read_curve(paths):
    """(current, tia_out) from the sweeps, joined and rising."""
    currents, voltages = [], []
    for path in paths:
        sweep, (tia_out,) = read_table(path, ["v(xafe.tia_out)"])
        currents.append(sweep)
        voltages.append(tia_out)
    current = np.concatenate(currents)
    voltage = np.concatenate(voltages)
    current, unique = np.unique(current, return_index=True)
    voltage = voltage[unique]
    falling = np.flatnonzero(np.diff(voltage) <= 0)
    if falling.size:
        raise FitError(f"tia_out does not rise with light at {current[falling[0] + 1] * 1e6:.4g} uA")
    return current, voltage


def parse_receiver(log):
    match = re.search(r"(?m)^small_signal = (\S+) (\S+) (\S+)\s*$", log)
    if not match:
        raise FitError("the receiver log has no small_signal line")
    try:
        zt, bandwidth, phase = float(match[1]), float(match[2]), float(match[3])
        levels = dict((int(code), float(level)) for code, level in
                      re.findall(r"(?m)^dac_level = (\d+) (\S+)\s*$", log))
    except ValueError:
        raise FitError("the receiver log holds a small-signal figure or dummy level that is not a number") from None
    if sorted(levels) != list(range(32)):
        raise FitError(f"the receiver log gives the dummy level at {len(levels)} of 32 codes")
    return zt, bandwidth, phase, np.array([levels[code] for code in range(32)])


def two_poles(zt, bandwidth, phase):
    """C and the output pole of Zt / (1 + s Zt C + s^2 Zt C tau) with the same Zt,
    -3 dB bandwidth and phase at that bandwidth (in radians); returns (C, tau)."""
    if not (zt > 0 and bandwidth > 0):
        raise FitError(f"Zt {zt:g} Ohm and bandwidth {bandwidth:g} Hz must be positive")
    lag = -phase
    if not (math.pi / 4 < lag < 3 * math.pi / 4):
        raise FitError(f"a phase of {math.degrees(phase):.4g} degrees at the bandwidth needs no second pole "
                       "or more than two")
    omega = 2 * math.pi * bandwidth
    product = math.sqrt(2) * math.sin(lag) / omega
    tau = (1 - math.sqrt(2) * math.cos(lag)) / (omega ** 2 * product)
    return product / zt, tau


def fall_slew(time, voltage, start):
    """Steepest fall of tia_out over SLEW_WINDOW_S after start, in V/s."""
    grid = np.arange(start, time[-1] - SLEW_WINDOW_S, 10e-12)
    if grid.size < 2:
        raise FitError("the step record ends before its fall")
    early = np.interp(grid, time, voltage)
    late = np.interp(grid + SLEW_WINDOW_S, time, voltage)
    slew = float(np.max(early - late)) / SLEW_WINDOW_S
    if not slew > 0:
        raise FitError("tia_out does not fall after the step")
    return slew


def fit_dac(levels, current, voltage):
    """LSB and offset in A, referring each code's ref_out through the main curve."""
    if not (voltage[0] <= np.min(levels) and np.max(levels) <= voltage[-1]):
        raise FitError("a dummy level lies outside the compression curve")
    equivalent = np.interp(levels, voltage, current)
    codes = np.arange(levels.size)
    lsb, offset = np.polyfit(codes, equivalent, 1)
    return float(lsb), float(offset)


def write_parameters(path, values, current, voltage):
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    lines = [f"# Model parameters at {corner}, generated by benches/model_fit.py"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    lines += [f"curve {i:.9g} {v:.9g}" for i, v in zip(current, voltage)]
    Path(path).write_text("\n".join(lines) + "\n")


# Runs

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    before = child_seconds()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    progress(name, f"{child_seconds() - before:.1f} CPU seconds in ngspice")
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted", log):
        raise FitError(f"ngspice failed on {name}.sp (exit {done.returncode}), see {name}.log")
    return log


def characterise(folder, header, netlist, vdd, name="model"):
    """Fit every model parameter at this corner and write them to folder/model.params."""
    folder = Path(folder)

    progress(name, "receiver: small-signal response, compression curve, step, DAC")
    log = run_ngspice(folder, "receiver", receiver_deck(header, netlist, vdd))
    zt, bandwidth, phase, levels = parse_receiver(log)
    node_capacitance, output_pole = two_poles(zt, bandwidth, phase)
    dark_level = levels[DARK_CODE]
    current, voltage = read_curve([folder / f"curve{index}.dat" for index in range(len(CURVE_SWEEPS))])
    lsb, dummy_offset = fit_dac(levels, current, voltage)
    time, (step,) = read_table(folder / "step.dat", ["v(xafe.tia_out)"])
    slew = fall_slew(time, step, STEP_RISE_S + STEP_WIDTH_S)

    progress(name, "comparator: trip points on a slow ramp")
    run_ngspice(folder, "comparator_ramp",
                comparator_deck(header, netlist, dark_level, pwl(ramp_points()), 2 * RAMP_S, 5e-9))
    time, difference, out, dout = read_comparator(folder / "comparator.dat")
    trip_rise, trip_fall = trip_points(time, difference, out, vdd)

    progress(name, "comparator and buffer: steps of overdrive")
    run_ngspice(folder, "comparator_steps",
                comparator_deck(header, netlist, dark_level, pwl(step_points(trip_rise, trip_fall)),
                                step_stop(), 0.1e-9))
    time, difference, out, dout = read_comparator(folder / "comparator.dat")
    delays = step_delays(time, difference, out, dout, vdd, trip_rise, trip_fall)
    delay_rise, tau_rise, knee_rise = fit_delay(OVERDRIVES, delays["cmp_rise"])
    delay_fall, tau_fall, knee_fall = fit_delay(OVERDRIVES, delays["cmp_fall"])

    values = {
        "capacitance_f": node_capacitance,
        "output_pole_s": output_pole,
        "fall_slew_v_per_s": slew,
        "lsb_a": lsb,
        "dummy_offset_a": dummy_offset,
        "trip_rise_v": trip_rise,
        "trip_fall_v": trip_fall,
        "cmp_delay_rise_s": delay_rise,
        "cmp_delay_fall_s": delay_fall,
        "cmp_tau_rise_s": tau_rise,
        "cmp_tau_fall_s": tau_fall,
        "cmp_knee_rise_v": knee_rise,
        "cmp_knee_fall_v": knee_fall,
        "buffer_rise_s": float(np.mean(delays["buffer_rise"])),
        "buffer_fall_s": float(np.mean(delays["buffer_fall"])),
    }
    write_parameters(folder / PARAMETERS, values, current, voltage)
    figures = {
        "model_zt_kohm": zt / 1e3,
        "model_bw_mhz": bandwidth / 1e6,
        "model_phase_bw_deg": math.degrees(phase),
        "model_c_pf": values["capacitance_f"] * 1e12,
        "model_output_pole_ns": output_pole * 1e9,
        "model_fall_slew_v_per_ns": slew * 1e-9,
        "model_lsb_na": lsb * 1e9,
        "model_dummy_offset_na": dummy_offset * 1e9,
        "model_trip_rise_mv": trip_rise * 1e3,
        "model_trip_fall_mv": trip_fall * 1e3,
        "model_hyst_mv": (trip_rise - trip_fall) * 1e3,
        "model_cmp_delay_rise_ns": delay_rise * 1e9,
        "model_cmp_delay_fall_ns": delay_fall * 1e9,
        "model_cmp_tau_rise_ns": tau_rise * 1e9,
        "model_cmp_tau_fall_ns": tau_fall * 1e9,
        "model_cmp_knee_rise_mv": knee_rise * 1e3,
        "model_cmp_knee_fall_mv": knee_fall * 1e3,
        "model_buffer_rise_ns": values["buffer_rise_s"] * 1e9,
        "model_buffer_fall_ns": values["buffer_fall_s"] * 1e9,
    }
    return values, figures


# Model in Icarus

def compile_model(folder, top_sources, top):
    """Compile the model and a testbench into folder/top.vvp."""
    output = Path(folder) / f"{top}.vvp"
    sources = [str(path) for path in MODEL_SOURCES + list(top_sources)]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FitError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return output


def run_vvp(folder, program, arguments, log_name):
    """Run an Icarus program, or a Verilator binary, in folder."""
    command = ["vvp", "-n", str(program)] if str(program).endswith(".vvp") else [str(program)]
    done = subprocess.run(command + arguments, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(log)
    if done.returncode != 0 or re.search(r"(?im)fatal|error", log):
        raise FitError(f"vvp failed (exit {done.returncode}), see {log_name}")
    return log


def write_light(path, times, values):
    Path(path).write_text("".join(f"{time:.12e} {value:.6g}\n" for time, value in zip(times, values)))


def run_record(folder, program, times, values, amplitude, name, code=DARK_CODE):
    """The model on one light record; returns the path of its dout record."""
    folder = Path(folder)
    write_light(folder / f"{name}.light", times, values)
    run_vvp(folder, program, [f"+light={name}.light", f"+record={name}.dat",
                              f"+amplitude={amplitude:.9g}", f"+code={code}"], f"{name}.log")
    return folder / f"{name}.dat"


def measure_model_record(path, plan, rate, name):
    """errors, delays and pulse-width distortion of a model record, measured as the
    transistor records are, with dout as 0 or 1."""
    try:
        names, data = measure_prbs.read_record(path)
        time = data[:, 0]
        stim = measure_prbs.column(names, data, "stim", exact=True)
        dout = measure_prbs.column(names, data, "dout", exact=True)
        if time[-1] < plan.prbs_end:
            raise FitError(f"{path} ends before the pattern's bits")
        light_times, light_rising = measure_prbs.crossings(time, stim, 0.5)
        measure_prbs.check_light(light_times, light_rising, plan, rate, name)
    except measure_prbs.MeasureError as error:
        raise FitError(str(error)) from None
    dout_times, dout_rising = measure_prbs.crossings(time, dout, 0.5)
    delays = measure_prbs.match_edges(light_times, light_rising, dout_times, dout_rising,
                                      plan.period, time[-1])
    found = ~np.isnan(delays)
    rises = delays[found & light_rising]
    falls = delays[found & ~light_rising]
    if not rises.size or not falls.size:
        raise FitError(f"{path} has no dout edge for the rising or the falling light")
    latency = float(np.mean(delays[found]))
    errors, _ = measure_prbs.count_errors(time, dout, 1.0, plan, latency)
    both = found[:-1] & found[1:]
    return {
        "errors": errors,
        "missing_edges": int(np.sum(~found)),
        "tplh_ns": float(np.mean(rises)) * 1e9,
        "tphl_ns": float(np.mean(falls)) * 1e9,
        "pwd_ns": float(np.max(np.abs(np.diff(delays))[both])) * 1e9 if both.any() else float("nan"),
        "tpd_ns": float(np.max(delays[found])) * 1e9,
    }


def print_figures(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        print(f"{name} = {text}", flush=True)


# Model threshold

def read_parameters(path):
    """Named values and the curve of a parameter file; a bad line fails."""
    values, curve = {}, []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise FitError(f"{path} line {number} is not numeric") from None
        if fields[0] == "curve" and len(numbers) == 2:
            curve.append(numbers)
        elif fields[0] != "curve" and len(numbers) == 1:
            values[fields[0]] = numbers[0]
        else:
            raise FitError(f"{path} line {number} has the wrong number of fields")
    needed = {"lsb_a", "dummy_offset_a", "trip_rise_v", "trip_fall_v"}
    if needed - set(values) or len(curve) < 3:
        raise FitError(f"{path} lacks {sorted(needed - set(values)) or 'its curve'}")
    curve = np.array(curve)
    if np.any(np.diff(curve, axis=0) <= 0):
        raise FitError(f"the curve in {path} does not rise")
    values["current"], values["voltage"] = curve[:, 0], curve[:, 1]
    return values


def threshold(parameters, code, offset):
    """Mean of the rising and falling trip currents at a code, in A."""
    current, voltage = parameters["current"], parameters["voltage"]
    reference = np.interp(parameters["dummy_offset_a"] + code * parameters["lsb_a"] + offset, current, voltage)
    rising = np.interp(reference + parameters["trip_rise_v"], voltage, current)
    falling = np.interp(reference + parameters["trip_fall_v"], voltage, current)
    return 0.5 * (rising + falling)


def ideal_code(parameters, offset, target):
    errors = [abs(threshold(parameters, code, offset) - target) for code in range(32)]
    return int(np.argmin(errors))


def offset_for_code(parameters, code, target):
    """Offset in A that puts the threshold of a code, which may lie beyond the DAC, at target."""
    current = parameters["current"]
    low, high = current[0], current[-1]
    base = parameters["dummy_offset_a"] + code * parameters["lsb_a"]
    low_offset, high_offset = low - base, high - base
    if not threshold(parameters, code, low_offset) < target < threshold(parameters, code, high_offset):
        raise FitError(f"no offset within the curve puts code {code} at {target * 1e6:g} uA")
    for _ in range(100):
        middle = 0.5 * (low_offset + high_offset)
        if threshold(parameters, code, middle) < target:
            low_offset = middle
        else:
            high_offset = middle
    return 0.5 * (low_offset + high_offset)


def score_searches(results):
    """code_error over the in-range searches and fail_missed over the others.
    results holds (ideal or None for out of range, code, done, fail); a search
    in range that never finished counts as 32 codes off."""
    if not any(ideal is not None for ideal, *_ in results) or all(ideal is not None for ideal, *_ in results):
        raise FitError("the searches must include cases in range and out of range")
    code_error = 0
    fail_missed = 0
    for ideal, code, done, fail in results:
        if ideal is None:
            fail_missed += 0 if (done and fail) else 1
        else:
            code_error = max(code_error, abs(code - ideal) if done else 32)
    return code_error, fail_missed
