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
SPAN = threshold.RAMP_SPAN


def time_on_rise(light, low=threshold.TRIMMED_LOW):
    return RISE_START + (light - low) / SPAN * (RISE_END - RISE_START)


def time_on_fall(light, low=threshold.TRIMMED_LOW):
    return RISE_END + (low + SPAN - light) / SPAN * (FALL_END - RISE_END)


END = f"transient_end = {FALL_END:.9g} {FALL_END:.9g}"
# four trials end at their decision, six run to their end, then both ramps
COMPLETE = ["transient_end = 1.9E-08 8e-08 1"] * 4 + ["transient_end = 8E-08 8e-08 0"] * 6 + [END] * 2


def log_text(code=20, nominal=(2.6, 2.4), trimmed=(2.55, 2.45), first=21, second=19, transients=COMPLETE, low=None):
    low = threshold.nominal_low(code) if low is None else low
    return "\n".join(transients + [
        f"trim_first = {first}", f"trim_second = {second}", f"trim_code = {code}", f"ramp_nominal = {low:g}",
        f"trip_nominal = {time_on_rise(nominal[0], low):.9g} {time_on_fall(nominal[1], low):.9g}",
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
    figures = threshold.parse(log_text(code=20, first=18, second=22))
    assert (figures["search_first"], figures["search_second"]) == (18, 22)


def test_code_is_rounded_mean_of_searches():
    assert threshold.parse(log_text(code=21, first=22, second=19))["code"] == 21
    with pytest.raises(ValueError):
        threshold.parse(log_text(code=20, first=22, second=19))
    with pytest.raises(ValueError):
        threshold.parse(log_text(code=22, first=22, second=19))


def test_ramps_keep_their_slope_and_span():
    assert threshold.RAMP_SPAN / (RISE_END - RISE_START) == pytest.approx(9e6, rel=1e-9)
    points = threshold.ramp_points(1.5)
    assert [light for _, light in points] == [1.5, 1.5, 4.5, 1.5]
    assert threshold.light_at(0.5 * (RISE_START + RISE_END), 1.5) == pytest.approx(3.0, rel=1e-9)
    assert threshold.light_at(0.5 * (RISE_END + FALL_END), 1.5) == pytest.approx(3.0, rel=1e-9)
    assert threshold.light_at(RISE_START + 0.25 * (RISE_END - RISE_START), 1.5) == pytest.approx(2.25, rel=1e-9)


def test_nominal_ramp_centres_on_predicted_threshold():
    assert threshold.nominal_low(20) == pytest.approx(1.0)
    assert threshold.nominal_low(16) == pytest.approx(1.5)
    assert threshold.nominal_low(23) == pytest.approx(0.625)
    assert threshold.nominal_low(28) == pytest.approx(0.5)


def test_nominal_trips_are_read_on_their_own_ramp():
    figures = threshold.parse(log_text(code=16, first=17, second=15, nominal=(3.3, 2.9)))
    assert figures["offset_pct"] == pytest.approx(24.0, rel=1e-5)


def test_nominal_ramp_off_its_code_fails():
    with pytest.raises(ValueError):
        threshold.parse(log_text(code=16, first=17, second=15, low=1.0))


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
    for name in ("trip_trimmed", "ramp_nominal", "trim_second"):
        text = "\n".join(line for line in log_text().split("\n") if not line.startswith(name))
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
             COMPLETE[:-1] + [STALLED, "transient_retry", f"transient_end = 3.82E-07 {FALL_END:.9g} 0"],
             COMPLETE[:-1]]
    for transients in cases:
        done = run_script(tmp_path, log_text(transients=transients))
        assert done.returncode != 0
        assert "error_pct" not in done.stdout


def test_early_end_counts_only_at_a_decision(tmp_path):
    # a trial that ended early without its decision, and a decision flag that is not 0 or 1
    for line in ("transient_end = 1.9E-08 8e-08 0", "transient_end = 1.9E-08 8e-08 0.5", "transient_end = 1.9E-08 8e-08"):
        done = run_script(tmp_path, log_text(transients=[line] + COMPLETE[1:]))
        assert done.returncode != 0
        assert "error_pct" not in done.stdout


def test_trials_stop_at_their_decision_and_ramps_do_not():
    first, second = threshold.search("first", 0), threshold.search("second", 31)
    assert f"stop when v(dout) < {threshold.DECIDED_LOW:g} when time > {threshold.PRESET_S:g}" in first
    assert f"stop when v(dout) > {threshold.DECIDED_HIGH:g} when time > {threshold.PRESET_S:g}" in second
    assert first.endswith("delete all") and second.endswith("delete all")
    deck = threshold.second_deck("header.spice", "cells.spice", -40, 1.32, 22)
    assert deck.index("delete all") < deck.index("echo trim_second")
    assert deck.count('"$&decided"') == 5


def test_noisy_searches_run_every_trial_to_its_end():
    for deck in (threshold.first_deck("header.spice", "cells.spice", "inoise pd 0 0"),
                 threshold.second_deck("header.spice", "cells.spice", -40, 1.32, 22, "inoise pd 0 0")):
        assert "stop when" not in deck and "set toward = 0" in deck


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


def test_search_unrolls_one_direction():
    for name, preset in (("first", 0), ("second", 31)):
        text = threshold.search(name, preset)
        assert text.count("run_trial") == 5
        assert f"set preset = {preset}" in text and f"set {name} = $trial" in text


def test_decks_split_the_searches():
    guess = threshold.guess_deck("header.spice", "cells.spice")
    first = threshold.first_deck("header.spice", "cells.spice")
    second = threshold.second_deck("header.spice", "cells.spice", -40, 1.32, 22)
    assert "\ntran " not in guess and guess.count("\nop\n") == 2
    assert guess.index(f"{threshold.GUESS_BEGIN} 31") < guess.index(f"{threshold.GUESS_BEGIN} 0")
    assert guess.index("noopiter gminsteps=0") < guess.index("\nop\n")
    assert first.count("\ntran ") == 5 and second.count("\ntran ") == 7
    assert "set preset = 0" in first and "set preset = 31" not in first and "\nop\n" not in first
    assert "set first = 22" in second and "set preset = 31" in second
    assert second.index("noopiter gminsteps=0") > second.index("echo trim_code")
    assert "option temp=-40" in second and "set supply = 1.32" in second


def guess_log(codes=threshold.PRESETS):
    return "".join(f"guess_begin {code}\n" + "\n".join(f"c{code}_{index} = 0.{index}" for index in range(12)) + f"\nguess_end {code}\n"
                   for code in codes)


def test_each_search_starts_from_its_own_guesses(tmp_path, monkeypatch):
    decks = {}

    def fake_run(folder, name, text):
        decks[name] = text
        if name == "guess":
            return guess_log()
        if name == "first":
            return "\n".join(COMPLETE[:5]) + "\ntrim_first = 23\n"
        return "second"

    monkeypatch.setattr(threshold, "run_deck", fake_run)
    assert threshold.run(tmp_path, "header.spice", "cells.spice", 125, 1.08).endswith("second")
    assert ".nodeset v(c0_3)=0.3" in decks["first"] and ".nodeset v(c31_3)=0.3" not in decks["first"]
    assert ".nodeset v(c31_3)=0.3" in decks["threshold"] and ".nodeset v(c0_3)=0.3" not in decks["threshold"]
    assert "set first = 23" in decks["threshold"]


def test_missing_guesses_or_trials_fail(tmp_path, monkeypatch):
    logs = {"guess": guess_log((0,)), "first": "\n".join(COMPLETE[:5]) + "\ntrim_first = 23\n"}
    monkeypatch.setattr(threshold, "run_deck", lambda folder, name, text: logs.get(name, ""))
    with pytest.raises(ValueError):
        threshold.run(tmp_path, "header.spice", "cells.spice", 125, 1.08)
    logs["guess"] = guess_log((31,))
    with pytest.raises(ValueError):
        threshold.run(tmp_path, "header.spice", "cells.spice", 125, 1.08)
    logs["guess"] = guess_log()
    logs["first"] = "\n".join(COMPLETE[:4]) + "\ntrim_first = 23\n"
    with pytest.raises(ValueError):
        threshold.run(tmp_path, "header.spice", "cells.spice", 125, 1.08)
