"""Noise integration tests"""

import numpy as np
import pytest

from measure import noise

CASES = "tests/cases"


def white(density=10e-9, high=1e10):
    frequency = np.geomspace(1.0, high, 3001)
    return frequency, np.full_like(frequency, density)


def test_white_spectrum_rms():
    print("10 nV/rtHz from 1 Hz to 10 GHz")
    assert noise.rms(*white()) == pytest.approx(1e-3, rel=1e-6)
    assert noise.rms(*white(), low=1e3, high=1e9) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e3), rel=1e-6)


def test_weights_of_256_cycles():
    print("decimator weights")
    assert noise.white_gain(256) == pytest.approx(np.sqrt(255 * 256 * 511 / 6) / 32640, rel=1e-9)
    assert noise.second_stage_gain(256, 1 / 8) == pytest.approx(16 * 8 / 32640, rel=1e-9)


def test_sampled_white_noise_per_conversion():
    print("white spectrum through the decimator")
    frequency, density = white()
    expected = noise.rms(frequency, density) * noise.white_gain(256)
    assert noise.decimated_rms(frequency, density, 16e6, 256) == pytest.approx(expected, rel=0.01)


def test_low_frequency_noise_passes_whole():
    print("noise confined below 1 kHz passes with unit weight")
    frequency = np.geomspace(1.0, 1e10, 3001)
    density = np.where(frequency < 1e3, 1e-6, 0.0)
    inband = noise.rms(frequency, density, 1.0, 1e3)
    assert noise.decimated_rms(frequency, density, 16e6, 256) == pytest.approx(inband, rel=0.05)


def test_ktc():
    print("kT/C of 1 pF at 27 C")
    assert noise.ktc_rms(1e-12, 27) == pytest.approx(64.4e-6, rel=0.01)


def test_short_spectrum_fails():
    print("spectrum that stops at 1 MHz")
    frequency, density = white(high=1e6)
    with pytest.raises(noise.NoiseError, match="10 fclk"):
        noise.decimated_rms(frequency, density, 16e6, 256)


@pytest.mark.parametrize("name, message", [
    ("spectrum_garbled.txt", "not a number"),
    ("spectrum_truncated.txt", "two columns"),
    ("spectrum_missing.txt", "no spectrum file"),
])
def test_bad_files_fail(name, message):
    print(f"reading {name}")
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_spectrum(f"{CASES}/{name}")
