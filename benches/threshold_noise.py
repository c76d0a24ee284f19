#!/usr/bin/env python3
"""Threshold trim with the amplifiers' noise at the photodiode"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import noise_source
import threshold

ROOT = Path(__file__).resolve().parent.parent
# The row runs the search once for each noise seed, in parallel, through
# at = {noise_seed = [...]}, which signoff hands over as SIGNOFF_NOISE_SEED
OVERSAMPLE = 8


def progress(message):
    print(f"threshold_noise: {message}", flush=True)


def noise_deck(header, netlist):
    """The noise bench itself, with the receiver fixture inlined."""
    fixture = (ROOT / "benches" / "receiver.inc").read_text()
    fixture = fixture.replace(".include ../spice/photorx_afe.spice", f'.include "{ROOT}/spice/photorx_afe.spice"')
    body = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)[1]
    if ".include receiver.inc" not in body:
        raise ValueError("the noise bench no longer includes receiver.inc")
    body = body.replace(".include receiver.inc", fixture)
    return f'* noise spectrum for the noisy threshold\n.include "{header}"\n.include "{netlist}"\n{body}\n.end\n'


def figure(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        raise ValueError(f"the ngspice log has no line {name}")
    return float(match[1])


def noise_source_line(samples, step):
    return f"* amplifier noise referred to the light current\ninoise pd 0 {noise_source.pwl_text(samples, step)}"


def noise_seed(text):
    """The seed from signoff's parameter text ("2" or "2.0"), or None."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return int(value) if value.is_integer() and value >= 0 else None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    seed = noise_seed(os.environ.get("SIGNOFF_NOISE_SEED"))
    if seed is None:
        print("threshold_noise: SIGNOFF_NOISE_SEED is not a whole number; run it with --at noise_seed=N",
              file=sys.stderr)
        return 1

    try:
        # Measure the spectrum and the comparator's noise bandwidth
        progress("running the noise bench")
        log = threshold.run_deck(folder, "noise", noise_deck(header, netlist))
        band = figure(log, "band")
        frequency, density = noise_source.read_spectrum(folder / "noise_input.dat")
        expected = noise_source.expected_rms(frequency, density, band)
        progress(f"noise bandwidth {band / 1e6:.4g} MHz, input-referred {expected * 1e9:.4g} nA rms")

        # Run the search with this seed's noise
        step = 1 / (OVERSAMPLE * band)
        duration = threshold.ramp_points()[-1][0]
        count = 1 << int(np.ceil(np.log2(duration / step + 1)))
        samples = noise_source.shaped_noise(frequency, density, band, step, count, seed)
        samples[0] = 0.0
        progress(f"seed {seed}: {np.std(samples) * 1e9:.4g} nA rms, {count} points")
        figures = threshold.parse(threshold.run(folder, header, netlist, temp, vdd, noise_source_line(samples, step)))
        progress(f"seed {seed}: code {figures['code']}, threshold {figures['threshold_ua']:.4g} uA")
    except (RuntimeError, ValueError, noise_source.SpectrumError) as error:
        print(f"threshold_noise: {error}", file=sys.stderr)
        return 1

    print(f"band_mhz = {band / 1e6:.6g}")
    print(f"noise_rms_na = {expected * 1e9:.6g}")
    print(f"code = {figures['code']}")
    print(f"error_pct = {figures['error_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
