"""Start-up measurement tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

VDD = 1.2
END_S = 4.0e-6
SUPPLY_UP_S = 0.9e-6
LIGHT_ON_S = 2.0e-6
LIGHT_OFF_S = 2.2e-6
HEADER = "time v(vdd) v(stim) v(dout) v(xafe.tia_out) v(xafe.ref_out) i(vvdd)"


def band_edge(final, band, settle):
    # Reach the edge of the band exactly at settle
    return [(0.0, 0.0), (1.0e-6, final + 4 * band), (settle, final + band),
            (settle + 0.1e-6, final)]


def light_response(final, swing, lead=0.0):
    return [(LIGHT_ON_S - lead, final), (LIGHT_ON_S + 20e-9, final + swing),
            (LIGHT_OFF_S, final + swing), (LIGHT_OFF_S + 50e-9, final)]


def piecewise(time, corners):
    corners = sorted(corners)
    return np.interp(time, [moment for moment, _ in corners], [value for _, value in corners])


def startup_record(path, tia_settle=1.5e-6, ref_settle=1.3e-6, idd_settle=1.2e-6,
                   dout_edges=None, lead=0.0):
    dout_edges = [(LIGHT_ON_S + 6e-9, True), (LIGHT_OFF_S + 5e-9, False)] \
        if dout_edges is None else dout_edges

    # Build each waveform from its corners
    ramp = 0.625e-9
    stim = [(0.0, 0.0), (LIGHT_ON_S - ramp, 0.0), (LIGHT_ON_S + ramp, 1.0),
            (LIGHT_OFF_S - ramp, 1.0), (LIGHT_OFF_S + ramp, 0.0), (END_S, 0.0)]
    supply_node = [(0.0, 0.0), (1.0e-6, VDD), (END_S, VDD)]
    tia_out = band_edge(0.5, 2e-3, tia_settle) + light_response(0.5, 0.1, lead)
    ref_out = band_edge(0.55, 2e-3, ref_settle)
    supply = band_edge(2.9e-3, 0.05 * 2.9e-3, idd_settle)
    dout = [(0.0, 0.0)]
    level = 0.0
    for moment, rising in sorted(dout_edges):
        new = VDD if rising else 0.0
        dout += [(moment - 0.05e-9, level), (moment + 0.05e-9, new)]
        level = new
    dout.append((END_S, level))

    # Sample on a grid that holds every corner
    waves = (supply_node, stim, dout, tia_out, ref_out, supply)
    corners = [moment for wave in waves for moment, _ in wave if 0 <= moment <= END_S]
    time = np.unique(np.concatenate((np.arange(0, END_S, 1e-9), [END_S], corners)))
    columns = [piecewise(time, wave) for wave in waves]
    columns[-1] = -columns[-1]
    np.savetxt(path, np.column_stack([time, *columns]), fmt="%.9e", header=HEADER, comments="")
    return path


def measure(path, vdd=VDD, env=None):
    arguments = ["--data", str(path), "--vdd", f"{vdd:g}"] if path else []
    result = subprocess.run([sys.executable, "benches/measure_startup.py", *arguments],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    print(result.stdout, result.stderr)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, figures


def after_supply(moment):
    return (moment - SUPPLY_UP_S) * 1e6


# Known settling times

def test_clean_start(tmp_path):
    result, figures = measure(startup_record(tmp_path / "startup.dat"))
    assert result.returncode == 0
    assert figures["tia_settle_us"] == pytest.approx(after_supply(1.5e-6), abs=0.002)
    assert figures["idd_settle_us"] == pytest.approx(after_supply(1.2e-6), abs=0.002)
    assert figures["pulse_us"] == pytest.approx(after_supply(LIGHT_OFF_S + 5e-9), abs=0.001)
    assert figures["settle_us"] == pytest.approx(figures["pulse_us"], abs=1e-6)
    assert "never happened" not in result.stdout


@pytest.mark.parametrize("tia, ref, idd", [(1.7e-6, 1.1e-6, 1.4e-6), (1.1e-6, 1.7e-6, 1.4e-6),
                                           (1.1e-6, 1.2e-6, 1.8e-6), (1.8e-6, 1.2e-6, 1.1e-6)])
def test_level_settling_order(tmp_path, tia, ref, idd):
    path = startup_record(tmp_path / "startup.dat", tia_settle=tia, ref_settle=ref, idd_settle=idd)
    result, figures = measure(path)
    assert result.returncode == 0
    assert figures["tia_settle_us"] == pytest.approx(after_supply(max(tia, ref)), abs=0.002)
    assert figures["idd_settle_us"] == pytest.approx(after_supply(idd), abs=0.002)


def test_fast_response_to_the_light(tmp_path):
    # tia_out starts to rise with the light, 0.6 ns before its 50 % point,
    # and is 3 mV up there; it settled at 1.5 us all the same
    path = startup_record(tmp_path / "startup.dat", lead=0.6e-9)
    result, figures = measure(path)
    assert result.returncode == 0
    assert figures["tia_settle_us"] == pytest.approx(after_supply(1.5e-6), abs=0.002)


def test_level_that_moves_before_the_light(tmp_path):
    # A tia_out that leaves its band 5 ns before the light starts is not settled
    path = startup_record(tmp_path / "startup.dat", lead=5e-9)
    result, figures = measure(path)
    assert "startup: tia_settle never happened" in result.stdout


def test_level_that_never_settles(tmp_path):
    # Keep ref_out outside its 2 mV band until the light starts
    path = startup_record(tmp_path / "startup.dat", ref_settle=2.05e-6)
    result, figures = measure(path)
    assert result.returncode == 0
    assert "startup: tia_settle never happened" in result.stdout
    assert figures["tia_settle_us"] == pytest.approx(after_supply(END_S), abs=1e-6)
    assert figures["settle_us"] == pytest.approx(after_supply(END_S), abs=1e-6)
    assert figures["pulse_us"] < figures["settle_us"]


def test_current_that_never_settles(tmp_path):
    path = startup_record(tmp_path / "startup.dat", idd_settle=2.1e-6)
    result, figures = measure(path)
    assert "startup: idd_settle never happened" in result.stdout
    assert figures["settle_us"] == pytest.approx(after_supply(END_S), abs=1e-6)


def test_late_output_pulse(tmp_path):
    edges = [(LIGHT_ON_S + 40e-9, True), (LIGHT_OFF_S + 300e-9, False)]
    result, figures = measure(startup_record(tmp_path / "startup.dat", dout_edges=edges))
    assert figures["settle_us"] == pytest.approx(after_supply(LIGHT_OFF_S + 300e-9), abs=0.001)


# Broken receivers

def test_bias_never_starts(tmp_path):
    # Hold both amplifier outputs, the supply current and dout at zero
    path = startup_record(tmp_path / "startup.dat")
    data = np.loadtxt(path, skiprows=1)
    data[:, 3:] = 0.0
    np.savetxt(path, data, fmt="%.9e", header=HEADER, comments="")
    result, figures = measure(path)
    assert result.returncode == 0
    assert "startup: pulse never happened" in result.stdout
    assert figures["settle_us"] == pytest.approx(after_supply(END_S), abs=1e-6)


def test_dark_pulse_into_the_light(tmp_path):
    edges = [(1.8e-6, True), (LIGHT_OFF_S + 5e-9, False)]
    result, figures = measure(startup_record(tmp_path / "startup.dat", dout_edges=edges))
    assert "startup: pulse never happened" in result.stdout
    assert "high before the light" in result.stdout
    assert figures["settle_us"] == pytest.approx(after_supply(END_S), abs=1e-6)


def test_dark_pulse_without_light_response(tmp_path):
    edges = [(1.5e-6, True), (1.6e-6, False)]
    result, figures = measure(startup_record(tmp_path / "startup.dat", dout_edges=edges))
    assert "startup: pulse never happened" in result.stdout
    assert figures["settle_us"] == pytest.approx(after_supply(END_S), abs=1e-6)


@pytest.mark.parametrize("edges", [
    [(LIGHT_ON_S + 6e-9, True), (LIGHT_ON_S + 50e-9, False)],
    [(LIGHT_ON_S + 6e-9, True), (LIGHT_OFF_S + 5e-9, False), (3.0e-6, True)],
    [(LIGHT_ON_S + 6e-9, True), (LIGHT_OFF_S + 5e-9, False), (3.0e-6, True), (3.1e-6, False)],
])
def test_wrong_light_response(tmp_path, edges):
    result, figures = measure(startup_record(tmp_path / "startup.dat", dout_edges=edges))
    assert "startup: pulse never happened" in result.stdout
    assert figures["pulse_us"] == pytest.approx(after_supply(END_S), abs=1e-6)


# Bad input

def test_missing_file(tmp_path):
    result, figures = measure(tmp_path / "absent.dat")
    assert result.returncode != 0 and not figures
    assert "cannot read" in result.stderr


def test_garbled_line(tmp_path):
    path = startup_record(tmp_path / "startup.dat")
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "q", 2)
    path.write_text("\n".join(lines) + "\n")
    result, figures = measure(path)
    assert result.returncode != 0 and not figures
    assert "line 701" in result.stderr


def test_missing_column(tmp_path):
    path = startup_record(tmp_path / "startup.dat")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xafe.tia_out)", "v(xafe.tia_in)")
    path.write_text("\n".join(lines) + "\n")
    result, figures = measure(path)
    assert result.returncode != 0 and not figures
    assert "tia_out" in result.stderr


def test_supply_node_needs_exact_name():
    result, figures = measure(CASES / "startup_no_supply_node.dat")
    assert result.returncode != 0 and not figures
    assert "v(vdd)" in result.stderr


def test_no_light_pulse(tmp_path):
    path = startup_record(tmp_path / "startup.dat")
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] = 0.0
    np.savetxt(path, data, fmt="%.9e", header=HEADER, comments="")
    result, figures = measure(path)
    assert result.returncode != 0 and not figures
    assert "light pulse" in result.stderr


def test_wrong_supply_voltage(tmp_path):
    result, figures = measure(startup_record(tmp_path / "startup.dat"), vdd=1.32 * 1.2)
    assert result.returncode != 0 and not figures


def test_environment_defaults(tmp_path):
    startup_record(tmp_path / "startup.dat")
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    result, figures = measure(None, env=env)
    assert result.returncode == 0
    assert figures["pulse_us"] == pytest.approx(after_supply(LIGHT_OFF_S + 5e-9), abs=0.001)
