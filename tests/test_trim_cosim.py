"""Cosimulated trim search measurement tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_cosim  # noqa: E402

VDD = 1.2
STEP = trim_cosim.STEP_CLOCKS * trim_cosim.CLOCK_S
FIRST_TRIAL = trim_cosim.START_AT + 3 * trim_cosim.CLOCK_S + STEP


def record(decisions, code, done=1, fail=0, late=False, preset_override=None):
    """A search record like the bench's: every trial's code and dout from its decision."""
    segments = [(0.0, 0, True)]
    for index, high in enumerate(decisions):
        first_pass = index < 5
        start = FIRST_TRIAL + 2 * index * STEP
        preset = 0 if first_pass else 31
        if preset_override is not None and index == preset_override:
            preset = 5
        if index:
            segments.append((start - STEP, preset, first_pass))
        partial = 0
        for earlier in range(5 * (index // 5), index):
            if decisions[earlier]:
                partial |= 16 >> (earlier % 5)
        segments.append((start, partial | 16 >> (index % 5), high))
    end_time = FIRST_TRIAL + 20 * STEP
    segments.append((end_time - STEP, code, True))

    lines = [" time " + " ".join(trim_cosim.SEARCH_COLUMNS)]
    time = 0.0
    while time < end_time + 500e-9:
        dac, dout = next((value, level) for begin, value, level in reversed(segments) if begin <= time)
        # A late comparator flips only in the last 100 ns of a trial, after the decision.
        if late and time > trim_cosim.START_AT:
            begin = max(begin for begin, _, _ in segments if begin <= time)
            if time < begin + STEP - 100e-9:
                dout = not dout
        pins = [VDD * (dac >> bit & 1) for bit in range(5)] + [VDD * dout]
        pins += [VDD * (code >> bit & 1) for bit in range(5)] + [VDD * done, VDD * fail]
        lines.append(" " + " ".join(f"{value:.10e}" for value in [time] + pins))
        time += 10e-9
    return "\n".join(lines) + "\n"


def measure(tmp_path, text):
    path = tmp_path / "search.dat"
    path.write_text(text)
    return trim_cosim.search_record(trim_cosim.read_columns(path), VDD)


def test_both_results_from_the_decisions(tmp_path):
    found = measure(tmp_path, record([1, 0, 1, 1, 0, 1, 0, 0, 0, 1], code=20))
    assert [trial for trial, _ in found["trials"]] == [16, 24, 20, 22, 23, 16, 24, 20, 18, 17]
    assert (found["search_first"], found["search_second"]) == (22, 17)
    assert (found["code"], found["dac_after"], found["trim_done"], found["trim_fail"]) == (20, 20, 1, 0)


def test_last_bit_kept_only_when_high(tmp_path):
    found = measure(tmp_path, record([0, 1, 1, 0, 1, 1, 0, 1, 1, 0], code=12, fail=1))
    assert (found["search_first"], found["search_second"]) == (13, 22)
    assert found["trim_fail"] == 1


def test_decision_read_at_the_end_of_a_trial(tmp_path):
    found = measure(tmp_path, record([1, 0, 1, 1, 0, 1, 0, 0, 0, 1], code=20, late=True))
    assert [high for _, high in found["trials"]] == [False, True, False, False, True, False, True, True, True, False]


def test_wrong_preset_fails(tmp_path):
    with pytest.raises(ValueError, match="follows code 5"):
        measure(tmp_path, record([1, 0, 1, 1, 0, 1, 0, 0, 0, 1], code=20, preset_override=7))


def test_search_that_never_starts_fails(tmp_path):
    text = record([1, 0, 1, 1, 0, 1, 0, 0, 0, 1], code=20)
    lines = text.splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:1] + ["0"] * 5 + line.split()[6:]) for line in lines[1:]]
    with pytest.raises(ValueError, match="never left 0"):
        measure(tmp_path, "\n".join(flat) + "\n")


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="not numeric"):
        trim_cosim.read_columns(ROOT / "tests" / "cases" / "trim_cosim_garbled.dat")


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        trim_cosim.read_columns(tmp_path / "search.dat")


def ramp_log(trips):
    lines = []
    for code, rising, falling in trips:
        lines += ["transient_end = 1.1E-06 1.1e-06", f"trip_code = {code} {rising} {falling}"]
    return "\n".join(lines) + "\n"


def test_threshold_from_the_trip_times():
    thresholds = trim_cosim.trip_thresholds(ramp_log([(20, "3.66315E-07", "9.2302E-07")]))
    assert thresholds[20] == pytest.approx(2.49483e-6, rel=1e-4)


def test_swapped_trips_fail():
    with pytest.raises(ValueError):
        trim_cosim.trip_thresholds(ramp_log([(20, "9.2302E-07", "3.66315E-07")]))


def test_failed_measure_fails():
    log = ramp_log([(20, "3.66315E-07", "9.2302E-07")]) + "meas tran fall_at failed!\n"
    with pytest.raises(ValueError, match="failed measure"):
        trim_cosim.trip_thresholds(log)


def test_short_ramp_fails():
    log = ramp_log([(20, "3.66315E-07", "9.2302E-07")]).replace("1.1E-06 1.1e-06", "5.0E-07 1.1e-06")
    with pytest.raises(ValueError, match="stopped"):
        trim_cosim.trip_thresholds(log)


def test_nearest_code_in_either_order():
    rising = {19: 2.37e-6, 20: 2.49e-6, 21: 2.62e-6}
    falling = dict(reversed(list(rising.items())))
    assert trim_cosim.ideal_code(rising) == 20
    assert trim_cosim.ideal_code(falling) == 20
    assert trim_cosim.ideal_code({18: 2.31e-6, 19: 2.44e-6, 20: 2.57e-6}) == 19
    assert trim_cosim.ideal_code({20: 2.43e-6, 21: 2.56e-6, 22: 2.68e-6}) == 21


def test_minimum_at_an_open_end_is_not_bracketed():
    assert trim_cosim.ideal_code({19: 2.31e-6, 20: 2.43e-6, 21: 2.47e-6}) is None
    assert trim_cosim.ideal_code({19: 2.55e-6, 20: 2.68e-6, 21: 2.80e-6}) is None
    assert trim_cosim.ideal_code({0: 2.55e-6, 1: 2.68e-6}) == 0
