"""Model characterisation and trim scoring tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model_fit  # noqa: E402
import prbs  # noqa: E402

PARAMETERS = CASES / "model_tt.params"


def test_delay_fit_recovers_a_known_comparator():
    overdrives = np.array(model_fit.OVERDRIVES)
    delays = 2e-9 + 3e-9 * np.log1p(20e-3 / overdrives)
    fixed, tau, knee = model_fit.fit_delay(overdrives, delays)
    assert fixed == pytest.approx(2e-9, rel=0.05)
    assert tau == pytest.approx(3e-9, rel=0.05)
    assert knee == pytest.approx(20e-3, rel=0.05)


@pytest.mark.parametrize("delays", [[1e-9, 2e-9], [1e-9, -2e-9, 3e-9], [1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]])
def test_delay_fit_refuses_bad_input(delays):
    with pytest.raises(model_fit.FitError):
        model_fit.fit_delay(model_fit.OVERDRIVES[:len(delays)], delays)


def response_edge(zt, capacitance, pole):
    """-3 dB frequency and phase there of Zt / (1 + s Zt C + s^2 Zt C tau)."""
    frequency = np.logspace(6, 10, 200001)
    s = 2j * np.pi * frequency
    response = zt / (1 + s * zt * capacitance + s * s * zt * capacitance * pole)
    edge = np.flatnonzero(np.abs(response) >= zt / np.sqrt(2))[-1]
    return frequency[edge], np.angle(response[edge])


@pytest.mark.parametrize("capacitance, pole", [(100e-15, 0.7e-9), (70e-15, 0.2e-9)])
def test_two_poles_recover_a_known_amplifier(capacitance, pole):
    bandwidth, phase = response_edge(20e3, capacitance, pole)
    fitted_capacitance, fitted_pole = model_fit.two_poles(20e3, bandwidth, phase)
    assert fitted_capacitance == pytest.approx(capacitance, rel=0.01)
    assert fitted_pole == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("bandwidth, phase", [(0, -1.2), (100e6, -0.5), (100e6, 1.2), (100e6, -2.5)])
def test_two_poles_refuse_bad_input(bandwidth, phase):
    with pytest.raises(model_fit.FitError):
        model_fit.two_poles(20e3, bandwidth, phase)


def test_fall_slew_of_a_known_ramp():
    time = np.linspace(0, 40e-9, 4001)
    # Drop fast before the start, which must be ignored, then fall at 0.2 V/ns
    voltage = np.interp(time, [0, 5e-9, 5.1e-9, 6e-9, 6.1e-9, 22e-9, 24e-9, 40e-9],
                        [0.85, 0.85, 0.45, 0.45, 0.85, 0.85, 0.45, 0.45])
    assert model_fit.fall_slew(time, voltage, 10e-9) == pytest.approx(0.2e9, rel=1e-3)
    rising = 1.3 - voltage
    with pytest.raises(model_fit.FitError):
        model_fit.fall_slew(time, rising, 10e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.fall_slew(time, voltage, 39.8e-9)


def receiver_log(levels, order=1):
    lines = ["Note: Starting source stepping", "small_signal = 19439.2 1.02803E+08 -1.32471"]
    lines += [f"dac_level = {code} {levels[code]:.6g}" for code in range(32)][::order]
    lines += ["Note: Source stepping completed"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [1, -1])
def test_receiver_log_of_a_known_dummy(order):
    levels = 0.455 + 2.2e-3 * np.arange(32)
    zt, bandwidth, phase, found = model_fit.parse_receiver(receiver_log(levels, order))
    assert (zt, bandwidth, phase) == (19439.2, 102.803e6, -1.32471)
    assert np.allclose(found, levels, atol=1e-6)
    assert found[20] == pytest.approx(0.499, abs=1e-6)


@pytest.mark.parametrize("change", [
    lambda log: log.replace("dac_level = 27 0.5144\n", ""),
    lambda log: log.replace("dac_level = 27 0.5144\n", "dac_level = 27 0Note: Starting source stepping\n"),
    lambda log: log.replace("dac_level = 5 0.466", "dac_level = 5 0.46x"),
    lambda log: log.replace("small_signal = 19439.2", "small_signal = 1943x.2"),
    lambda log: log.replace("small_signal", "small"),
])
def test_receiver_log_missing_or_garbled(change):
    log = receiver_log(0.455 + 2.2e-3 * np.arange(32))
    assert "dac_level = 27 0.5144\n" in log and "dac_level = 5 0.466" in log
    with pytest.raises(model_fit.FitError):
        model_fit.parse_receiver(change(log))


def test_receiver_deck_steps_the_dac_after_the_other_analyses():
    deck = model_fit.receiver_deck("header.spice", "cells.spice", 1.2)
    control = deck[deck.index(".control"):]
    assert control.count("gminsteps=0") == 1
    for analysis in ("ac dec", "dc ilight", "tran "):
        assert control.index(analysis) < control.index("gminsteps=0")
    assert control.index("gminsteps=0") < control.index("\nop\necho dac_level = 0 ")
    assert control.count("echo dac_level") == 32
    assert f"tran 10p {model_fit.STEP_STOP_S:g} 0 {model_fit.STEP_MAX_S:g}" in control


def test_fall_slew_inside_the_shortened_step():
    # The transistors fall steepest about 2.5 ns after the light goes off
    light_off = model_fit.STEP_RISE_S + model_fit.STEP_WIDTH_S
    time = np.arange(0, model_fit.STEP_STOP_S + 1e-12, 20e-12)
    voltage = np.interp(time, [0, light_off + 2.5e-9, light_off + 4.5e-9, model_fit.STEP_STOP_S],
                        [0.85, 0.85, 0.49, 0.46])
    assert model_fit.fall_slew(time, voltage, light_off) == pytest.approx(0.18e9, rel=1e-3)
    assert model_fit.STEP_STOP_S - (light_off + 4.5e-9) >= 2 * model_fit.SLEW_WINDOW_S


def test_dac_fit_through_the_curve():
    current = np.linspace(-4e-6, 20e-6, 97)
    voltage = 0.4 + 20e3 * current
    levels = 0.4 + 20e3 * (50e-9 + 125e-9 * np.arange(32))
    lsb, offset = model_fit.fit_dac(levels, current, voltage)
    assert lsb == pytest.approx(125e-9, rel=1e-3)
    assert offset == pytest.approx(50e-9, rel=1e-2)


def ramp(trip_rise, trip_fall):
    time = np.linspace(0, 4e-6, 4001)
    difference = np.interp(time, [0, 2e-6, 4e-6], [-25e-3, 25e-3, -25e-3])
    out = np.zeros_like(time)
    high = False
    for k, value in enumerate(difference):
        high = value > trip_rise if not high else value > trip_fall
        out[k] = 1.2 if high else 0.0
    return time, difference, out


def test_trip_points_of_a_known_hysteresis():
    time, difference, out = ramp(5e-3, -4e-3)
    rise, fall = model_fit.trip_points(time, difference, out, 1.2)
    assert rise == pytest.approx(5e-3, abs=0.1e-3)
    assert fall == pytest.approx(-4e-3, abs=0.1e-3)


def test_trip_points_refuse_a_swapped_pair():
    time, difference, out = ramp(5e-3, -4e-3)
    with pytest.raises(model_fit.FitError):
        model_fit.trip_points(time, -difference, out, 1.2)


def model_record(path, rise, fall, plan, rate):
    """A dout record in the testbench's own format, each light edge delayed."""
    light_times, light_values = prbs.pwl_points(rate, plan=plan)
    rows = [(t, v, None) for t, v in zip(light_times, light_values)]
    plan = plan or prbs.schedule(rate)
    for edge, rising in zip(plan.edges, plan.rising):
        rows.append((edge + (rise if rising else fall), np.interp(edge, light_times, light_values), rising))
    rows.sort(key=lambda row: row[0])
    level = 0
    lines = ["time stim dout"]
    for moment, stim, change in rows:
        stim = float(np.interp(moment, light_times, light_values))
        if change is None:
            lines.append(f"{moment:.12e} {stim:.6f} {level}")
        else:
            lines.append(f"{moment:.12e} {stim:.6f} {level}")
            level = int(change)
            lines.append(f"{moment:.12e} {stim:.6f} {level}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("rise, fall", [(5e-9, 7e-9), (7e-9, 5e-9)])
def test_model_record_delays(tmp_path, rise, fall):
    plan = prbs.schedule(50e6)
    path = model_record(tmp_path / "record.dat", rise, fall, None, 50e6)
    figures = model_fit.measure_model_record(path, plan, 50e6, "prbs7")
    assert figures["errors"] == 0
    assert figures["tplh_ns"] == pytest.approx(rise * 1e9, abs=1e-3)
    assert figures["tphl_ns"] == pytest.approx(fall * 1e9, abs=1e-3)
    assert figures["pwd_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["tpd_ns"] == pytest.approx(7.0, abs=1e-3)


def test_model_record_missing_or_garbled(tmp_path):
    plan = prbs.schedule(50e6)
    with pytest.raises(model_fit.FitError):
        model_fit.measure_model_record(tmp_path / "none.dat", plan, 50e6, "prbs7")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time stim dout\n0 0 0\n1e-9 x 0\n")
    with pytest.raises(model_fit.FitError):
        model_fit.measure_model_record(garbled, plan, 50e6, "prbs7")


def test_prbs15_is_maximal():
    bits = prbs.sequence(15, 2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384
    assert not np.array_equal(bits[:32767], np.roll(bits[:32767], 1))


def test_prbs15_record_delays(tmp_path):
    plan = prbs.schedule(100e6, "prbs15", count=200)
    path = model_record(tmp_path / "record.dat", 3e-9, 4e-9, plan, 100e6)
    figures = model_fit.measure_model_record(path, plan, 100e6, "prbs15")
    assert figures["errors"] == 0
    assert figures["pwd_ns"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_score_takes_the_worst_search(order):
    results = [(20, 20, True, False), (10, 13, True, False), (None, 0, True, True)][::order]
    assert model_fit.score_searches(results) == (3, 0)


def test_score_counts_missed_fails_and_unfinished_searches():
    results = [(20, 20, False, False), (None, 0, True, False), (None, 31, False, True)]
    assert model_fit.score_searches(results) == (32, 2)
    with pytest.raises(model_fit.FitError):
        model_fit.score_searches([(20, 20, True, False)])


def test_parameters_read_and_refuse_garbled(tmp_path):
    parameters = model_fit.read_parameters(PARAMETERS)
    assert parameters["lsb_a"] == pytest.approx(125e-9, rel=0.05)
    bad = tmp_path / "bad.params"
    bad.write_text(PARAMETERS.read_text().replace("lsb_a ", "lsb_a x "))
    with pytest.raises(model_fit.FitError):
        model_fit.read_parameters(bad)
    with pytest.raises(model_fit.FitError):
        model_fit.read_parameters(tmp_path / "none.params")


@pytest.mark.parametrize("code", [1, 10, 20, 30])
def test_offset_puts_the_ideal_code(code):
    parameters = model_fit.read_parameters(PARAMETERS)
    offset = model_fit.offset_for_code(parameters, code, 2.5e-6)
    assert model_fit.ideal_code(parameters, offset, 2.5e-6) == code
    assert model_fit.threshold(parameters, code, offset) == pytest.approx(2.5e-6, rel=1e-4)


def test_search_that_always_answers_20_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_model.py"), "--parameters", str(PARAMETERS),
                           "--logic", str(CASES / "trim_answers_20.sv"), "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert int(figures["code_error"]) > 1
    assert int(figures["fail_missed"]) > 0


def test_search_on_the_model_lands_within_one_code(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_model.py"), "--parameters", str(PARAMETERS),
                           "--folder", str(tmp_path)], capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert int(figures["code_error"]) <= 1
    assert int(figures["fail_missed"]) == 0
    assert "code 10, done 1, fail 0" in done.stdout
    assert "code 20, done 1, fail 0" in done.stdout


def test_trim_bench_fails_without_logic(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_model.py"), "--parameters", str(PARAMETERS),
                           "--logic", str(tmp_path / "none.sv"), "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
