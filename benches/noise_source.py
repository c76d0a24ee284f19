#!/usr/bin/env python3
"""Seeded noise current shaped from a noise spectrum"""

import numpy as np


class SpectrumError(Exception):
    pass


def read_spectrum(path):
    """(frequency in Hz, density in A per root hertz) from a wrdata file."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].lower() == "frequency":
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"{path} line {number} is not numeric") from None
        if len(values) < 2:
            raise SpectrumError(f"{path} line {number} has no density")
        rows.append((values[0], values[1]))
    if len(rows) < 2:
        raise SpectrumError(f"{path} holds fewer than two points")
    frequency, density = np.array(rows).T
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise SpectrumError(f"{path} has a density that is negative or not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SpectrumError(f"{path} frequencies are not positive and rising")
    return frequency, density


def shaped_noise(frequency, density, band, step, count, seed):
    """count samples, step s apart, whose one-sided spectrum follows density up to band."""
    if not band > 0 or not step > 0 or count < 16:
        raise SpectrumError("the band, the step and the length must be positive")
    if band > 0.5 / step:
        raise SpectrumError(f"a step of {step:g} s cannot carry a band of {band:g} Hz")
    bins = np.fft.rfftfreq(count, step)
    spacing = bins[1]

    # Interpolate the density in log-log, held flat beyond the ends
    inside = (bins > 0) & (bins <= band)
    level = np.zeros(bins.size)
    level[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency),
                                     np.log(np.maximum(density, 1e-300))))

    # Give each bin a Gaussian amplitude of variance S df
    draw = np.random.default_rng(seed)
    amplitude = level * np.sqrt(spacing)
    spectrum = amplitude * (draw.standard_normal(bins.size) + 1j * draw.standard_normal(bins.size))
    spectrum *= count / 2
    return np.fft.irfft(spectrum, count)


def expected_rms(frequency, density, band):
    """rms of the density integrated to band, trapezoidal on a fine log grid."""
    grid = np.geomspace(frequency[0], band, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(np.maximum(density, 1e-300))))
    return float(np.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


def pwl_text(samples, step):
    pairs = [f"{index * step:.6g} {value:.6g}" for index, value in enumerate(samples)]
    lines = ["+ " + " ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return "pwl(\n" + "\n".join(lines) + "\n+ )"
