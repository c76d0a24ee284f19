"""Shaped noise source tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import noise_source  # noqa: E402

FREQUENCY = np.geomspace(1e3, 5e9, 300)
BAND = 100e6
STEP = 1 / (8 * BAND)
COUNT = 1 << 15


def test_flat_density_has_known_rms():
    # 1 pA per root hertz over 100 MHz is 10 nA rms
    density = np.full_like(FREQUENCY, 1e-12)
    samples = noise_source.shaped_noise(FREQUENCY, density, BAND, STEP, COUNT, 1)
    assert np.std(samples) == pytest.approx(10e-9, rel=0.05)
    assert noise_source.expected_rms(FREQUENCY, density, BAND) == pytest.approx(10e-9, rel=1e-3)


def test_rising_density_follows_its_shape():
    # Density rising as the square root of frequency gives rms f / sqrt(2e6)
    density = 1e-12 * np.sqrt(FREQUENCY / 1e6)
    samples = noise_source.shaped_noise(FREQUENCY, density, BAND, STEP, COUNT, 2)
    expected = 1e-12 * BAND / np.sqrt(2e6)
    assert np.std(samples) == pytest.approx(expected, rel=0.05)
    power = np.abs(np.fft.rfft(samples)) ** 2
    bins = np.fft.rfftfreq(COUNT, STEP)
    low = power[(bins > 5e6) & (bins < 15e6)].mean()
    high = power[(bins > 75e6) & (bins < 85e6)].mean()
    assert high / low == pytest.approx(8, rel=0.3)


def test_nothing_above_the_band():
    density = np.full_like(FREQUENCY, 1e-12)
    samples = noise_source.shaped_noise(FREQUENCY, density, 20e6, STEP, COUNT, 3)
    power = np.abs(np.fft.rfft(samples)) ** 2
    bins = np.fft.rfftfreq(COUNT, STEP)
    assert power[bins > 20.1e6].max() < 1e-12 * power[bins < 20e6].max()
    assert np.std(samples) == pytest.approx(1e-12 * np.sqrt(20e6), rel=0.05)


def test_seeds_repeat_and_differ():
    density = np.full_like(FREQUENCY, 1e-12)
    first = noise_source.shaped_noise(FREQUENCY, density, BAND, STEP, 1024, 7)
    again = noise_source.shaped_noise(FREQUENCY, density, BAND, STEP, 1024, 7)
    other = noise_source.shaped_noise(FREQUENCY, density, BAND, STEP, 1024, 8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_step_too_long_for_the_band_fails():
    density = np.full_like(FREQUENCY, 1e-12)
    with pytest.raises(noise_source.SpectrumError):
        noise_source.shaped_noise(FREQUENCY, density, BAND, 1 / BAND, 1024, 1)


def test_pwl_text_round_trip():
    text = noise_source.pwl_text(np.array([0.0, 1e-9, -2e-9]), 1e-9)
    values = [float(word) for word in text.replace("pwl(", "").replace("+", "").replace(")", "").split()]
    assert values == pytest.approx([0, 0, 1e-9, 1e-9, 2e-9, -2e-9])


def test_reads_a_spectrum(tmp_path):
    path = tmp_path / "noise_input.dat"
    path.write_text(" 1.0e3  2.0e-12\n 1.0e4  3.0e-12\n 1.0e5  4.0e-12\n")
    frequency, density = noise_source.read_spectrum(path)
    assert frequency.tolist() == [1e3, 1e4, 1e5]
    assert density.tolist() == [2e-12, 3e-12, 4e-12]


@pytest.mark.parametrize("text, words", [
    (" 1.0e3  2.0e-12\n 1.0e4  x\n", "not numeric"),
    (" 1.0e3  2.0e-12\n", "fewer than two"),
    (" 1.0e3  2.0e-12\n 1.0e4  -3.0e-12\n", "negative"),
    (" 1.0e4  2.0e-12\n 1.0e3  3.0e-12\n", "rising"),
    (" 1.0e3\n 1.0e4  3.0e-12\n", "no density"),
])
def test_garbled_spectrum_fails(tmp_path, text, words):
    path = tmp_path / "noise_input.dat"
    path.write_text(text)
    with pytest.raises(noise_source.SpectrumError, match=words):
        noise_source.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise_source.SpectrumError, match="cannot read"):
        noise_source.read_spectrum(tmp_path / "absent.dat")


def test_noisy_threshold_deck_inlines_the_noise_bench():
    import threshold_noise
    text = threshold_noise.noise_deck("/tmp/header.spice", "/tmp/cells.spice")
    assert '.include "/tmp/header.spice"' in text and ".include receiver.inc" not in text
    assert f'.include "{ROOT}/spice/photorx_afe.spice"' in text
    assert "wrdata noise_input.dat inoise_spectrum" in text and text.rstrip().endswith(".end")


def test_noisy_threshold_source_line():
    import threshold_noise
    line = threshold_noise.noise_source_line(np.array([0.0, 2e-9]), 1e-9)
    assert "\ninoise pd 0 pwl(" in line and "1e-09 2e-09" in line


def test_noise_seed_from_the_parameter():
    import threshold_noise
    assert threshold_noise.noise_seed("2") == 2
    assert threshold_noise.noise_seed("3.0") == 3
    for text in (None, "", "x", "2.5", "-1"):
        assert threshold_noise.noise_seed(text) is None
