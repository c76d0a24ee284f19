"""Threshold bench arithmetic"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import threshold  # noqa: E402

POINTS = threshold.ramp_points()
RISE_START, RISE_END, FALL_END = POINTS[1][0], POINTS[2][0], POINTS[3][0]
SPAN = threshold.RAMP_HIGH - threshold.RAMP_LOW


def time_on_rise(light):
    return RISE_START + (light - threshold.RAMP_LOW) / SPAN * (RISE_END - RISE_START)


def time_on_fall(light):
    return RISE_END + (threshold.RAMP_HIGH - light) / SPAN * (FALL_END - RISE_END)


COMPLETE = ["transient_end = 8E-08 8e-08"] * 10 + ["transient_end = 1.1E-06 1.1e-06"] * 2


def log_text(code=20, nominal=(2.6, 2.4), trimmed=(2.55, 2.45), first=21, second=19, transients=COMPLETE):
    return "\n".join(transients + [
        f"trim_first = {first}", f"trim_second = {second}", f"trim_code = {code}",
        f"trip_nominal = {time_on_rise(nominal[0]):.9g} {time_on_fall(nominal[1]):.9g}",
        f"trip_trimmed = {time_on_rise(trimmed[0]):.9g} {time_on_fall(trimmed[1]):.9g}",
    ])


def run_script(tmp_path, text):
    log = tmp_path / "threshold.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "threshold.py"), "--log", str(log)],
                          capture_output=True, text=True)


def test_threshold_is_mean_of_trip_points():
    figures = threshold.parse(log_text(trimmed=(2.7, 2.3)))
    assert figures["threshold_ua"] == pytest.approx(2.5, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["trip_gap_ua"] == pytest.approx(0.4, rel=1e-5)


def test_offset_has_its_sign_and_scale():
    assert threshold.parse(log_text(nominal=(3.1, 2.9)))["offset_pct"] == pytest.approx(20.0, rel=1e-5)
    assert threshold.parse(log_text(nominal=(2.1, 1.9)))["offset_pct"] == pytest.approx(-20.0, rel=1e-5)


def test_error_is_magnitude_after_trim():
    assert threshold.parse(log_text(trimmed=(2.3, 2.1)))["error_pct"] == pytest.approx(12.0, rel=1e-5)
    assert threshold.parse(log_text(trimmed=(2.9, 2.7)))["error_pct"] == pytest.approx(12.0, rel=1e-5)


def test_search_results_are_kept_apart():
    figures = threshold.parse(log_text(code=20, first=22, second=18))
    assert (figures["code"], figures["search_first"], figures["search_second"]) == (20, 22, 18)


def test_trip_on_the_wrong_slope_fails():
    text = log_text().replace(f"trip_trimmed = {time_on_rise(2.55):.9g}", f"trip_trimmed = {time_on_fall(2.55):.9g}")
    with pytest.raises(ValueError):
        threshold.parse(text)
    with pytest.raises(ValueError):
        threshold.trip_currents(time_on_rise(2.6), time_on_rise(2.4))


def test_trip_off_the_ramp_fails():
    with pytest.raises(ValueError):
        threshold.light_at(FALL_END + 1e-9)
    with pytest.raises(ValueError):
        threshold.light_at(RISE_START / 2)


def test_missing_line_fails():
    text = "\n".join(line for line in log_text().split("\n") if not line.startswith("trip_trimmed"))
    with pytest.raises(ValueError):
        threshold.parse(text)


def test_missing_trip_value_fails():
    text = log_text().rsplit(" ", 1)[0]
    with pytest.raises(ValueError):
        threshold.parse(text)


STALLED = 'doAnalyses: TRAN:  Timestep too small; time = 3.82e-07, timestep = 6.25e-21: trouble with node "vdd"'


def test_transient_stopped_early_and_run_again_passes():
    transients = COMPLETE[:-1] + [STALLED, "transient_retry", COMPLETE[-1]]
    assert threshold.parse(log_text(transients=transients))["error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_transient_stopped_early_fails(tmp_path):
    # a stop that was not run again, a retry that stopped short too, and a missing transient
    cases = [COMPLETE[:-1] + [STALLED, COMPLETE[-1]],
             COMPLETE[:-1] + [STALLED, "transient_retry", "transient_end = 3.82E-07 1.1e-06"],
             COMPLETE[:-1]]
    for transients in cases:
        done = run_script(tmp_path, log_text(transients=transients))
        assert done.returncode != 0
        assert "error_pct" not in done.stdout


def test_failed_measure_fails(tmp_path):
    done = run_script(tmp_path, log_text() + "\nmeas tran fall_at when v(dout)=0.6 fall=1 failed!\n")
    assert done.returncode != 0
    assert "error_pct" not in done.stdout


def test_garbled_number_fails(tmp_path):
    done = run_script(tmp_path, log_text().replace("trip_nominal = ", "trip_nominal = x"))
    assert done.returncode != 0


def test_clean_log_prints_figures(tmp_path):
    done = run_script(tmp_path, log_text())
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["error_pct"]) == pytest.approx(0.0, abs=1e-4)
    assert figures["code"] == "20"


def test_search_unrolls_both_directions():
    text = threshold.search()
    assert text.count("run_trial") == 10
    assert "set preset = 0" in text and "set preset = 31" in text
