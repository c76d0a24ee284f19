#!/usr/bin/env python3
"""Start-up bench measurement"""

import argparse
import sys

import numpy as np

from measure_prbs import (MeasureError, check_record_arguments, column, crossings, read_record, record_arguments, report,
                          supply_voltage, window_mean)

NAME = "measure_startup"
FINAL_WINDOW_S = 0.2e-6
LEVEL_BAND_V = 2e-3
CURRENT_BAND = 0.05
SUPPLY_TOLERANCE = 0.1
LIGHT_START = 0.01


def progress(message):
    print(f"{NAME}: {message}", flush=True)


def entry_time(time, values, final, band, stop):
    # Return when values last enter final +- band before stop, the record
    # start if they never leave it, or None if they are outside at stop.
    before = time < stop
    t = np.append(time[before], stop)
    v = np.append(values[before], np.interp(stop, time, values))
    outside = np.abs(v - final) > band
    if outside[-1]:
        return None
    if not outside.any():
        return float(t[0])

    # Interpolate onto the band edge
    k = np.flatnonzero(outside)[-1]
    target = final + np.sign(v[k] - final) * band
    fraction = (target - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


def light_pulse(time, stim):
    """Start of the light (1 %), and its rising and falling 50 % points."""
    times, rising = crossings(time, stim, 0.5)
    starts = np.flatnonzero(rising)
    if not starts.size or starts[0] + 1 >= times.size:
        raise MeasureError("stim holds no complete light pulse")
    light_on = float(times[starts[0]])
    early, early_rising = crossings(time, stim, LIGHT_START)
    early = early[early_rising & (early <= light_on)]
    return float(early[-1]), light_on, float(times[starts[0] + 1])


def pulse_time(time, dout, vdd, light_on, light_off):
    level = vdd / 2
    if np.interp(light_on, time, dout) > level:
        return None, "dout is high before the light starts"
    times, rising = crossings(time, dout, level)
    after = times > light_on
    times, rising = times[after], rising[after]
    if not times.size or not rising[0]:
        return None, "dout never rises after the light starts"
    if times.size < 2:
        return None, "dout never falls after it rises"
    if times[1] < light_off:
        return None, "dout falls before the light ends"
    if times.size > 2 or dout[-1] > level:
        return None, "dout does not stay low after the pulse"
    return float(times[1]), None


def measure(path, vdd):
    names, data = read_record(path)
    progress(f"read {data.shape[0]} points from {path}")

    # Find the columns
    time = data[:, 0]
    supply_node = column(names, data, "v(vdd)", exact=True)
    stim = column(names, data, "stim")
    dout = column(names, data, "dout")
    tia_out = column(names, data, "tia_out")
    ref_out = column(names, data, "ref_out")
    supply = -column(names, data, "vvdd")
    end = float(time[-1])

    # Locate the light pulse
    light_start, light_on, light_off = light_pulse(time, stim)
    if end - FINAL_WINDOW_S < light_off:
        raise MeasureError(f"record ends {(end - light_off) * 1e6:.3g} us after the light "
                           f"pulse, less than the {FINAL_WINDOW_S * 1e6:g} us final window")
    progress(f"light pulse from {light_on * 1e6:.4g} to {light_off * 1e6:.4g} us")

    # Take final levels
    final = {name: window_mean(time, values, end - FINAL_WINDOW_S, end)
             for name, values in (("vdd", supply_node), ("tia_out", tia_out),
                                  ("ref_out", ref_out), ("supply", supply))}
    if abs(final["vdd"] - vdd) > SUPPLY_TOLERANCE * vdd:
        raise MeasureError(f"v(vdd) ends at {final['vdd']:.4g} V, not near the {vdd:g} V supply")
    progress(f"final levels tia_out {final['tia_out']:.4f} V, ref_out {final['ref_out']:.4f} V, "
             f"supply {final['supply'] * 1e3:.4g} mA")

    # Find VDD at 90 %
    ramp_times, ramp_rising = crossings(time, supply_node, 0.9 * final["vdd"])
    if not ramp_rising.any():
        raise MeasureError("v(vdd) never rises through 90 % of its final value")
    supply_up = float(ramp_times[ramp_rising][0])
    progress(f"VDD reaches 90 % at {supply_up * 1e6:.4g} us")

    # Time the three events
    events = {}
    # The levels must be settled by the time the light starts, since a fast
    # amplifier has already moved a few millivolts at the light's 50 % point
    levels = [entry_time(time, values, final[name], LEVEL_BAND_V, light_start)
              for name, values in (("tia_out", tia_out), ("ref_out", ref_out))]
    events["tia_settle"] = None if None in levels else max(levels)
    events["idd_settle"] = entry_time(time, supply, final["supply"],
                                      CURRENT_BAND * abs(final["supply"]), light_start)
    events["pulse"], reason = pulse_time(time, dout, vdd, light_on, light_off)
    if reason:
        progress(reason)
    for event, moment in events.items():
        if moment is None:
            print(f"startup: {event} never happened", flush=True)
            events[event] = end

    # Refer every event to VDD at 90 %
    delays = {event: (moment - supply_up) * 1e6 for event, moment in events.items()}
    report("settle_us", max(delays.values()))
    report("tia_settle_us", delays["tia_settle"])
    report("idd_settle_us", delays["idd_settle"])
    report("pulse_us", delays["pulse"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a start-up bench record.")
    record_arguments(parser, "startup.dat")
    arguments = parser.parse_args(argv)

    try:
        check_record_arguments(arguments)
        measure(arguments.data, supply_voltage(arguments.vdd))
    except MeasureError as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
