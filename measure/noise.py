"""Input-referred noise of one conversion

A noise sample w[j] that enters the first integrator's input in cycle j reaches the
decoded value with the weight N - 1 - j, over the decoder's N (N - 1)/2. One that
enters the second integrator's input, referred to x1, has the weight 1/k1. White
samples of rms sigma therefore give

    first stage:   sigma sqrt(sum of (N - 1 - j)^2) / (N (N - 1)/2)
    second stage:  sigma sqrt(N) / (k1 N (N - 1)/2)

A sampled continuous spectrum S(f) (V^2/Hz) is folded into the first Nyquist band: the
part below fs/2 is kept as it is, and everything above fs/2 is spread evenly over the
band, as the wideband white part aliases. The folded spectrum is weighted by the
decimator's response

    |H(f)|^2 = |sum over j of w[j] exp(-i 2 pi f j / fs)|^2 / (sum of w[j])^2

and integrated over 0 to fs/2.
"""

import os

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Frequency (Hz) and noise density (V/sqrt(Hz)) from an ngspice wrdata file"""
    if not os.path.isfile(path):
        raise NoiseError(f"no spectrum file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no spectrum")
    header, rows = lines[0], lines[1:]
    if len(header) != 2 or not header[0].lower().startswith("frequency"):
        raise NoiseError(f"{path} does not start with a 'frequency <density>' header")
    if any(len(row) != 2 for row in rows):
        raise NoiseError(f"{path} has a line without exactly two columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise NoiseError(f"{path} holds a line that is not numbers: {error}") from None
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path} has frequencies that do not rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError(f"{path} has a density that is negative or not a number")
    return frequency, density


def rms(frequency, density, low=None, high=None):
    """Integrated rms (V) of a density in V/sqrt(Hz), trapezoids between low and high"""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if low < frequency[0] or high > frequency[-1] or high <= low:
        raise NoiseError(f"band {low:g} to {high:g} Hz is outside the spectrum")
    grid = np.unique(np.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    return float(np.sqrt(np.trapezoid(np.interp(grid, frequency, power), grid)))


def input_weights(cycles):
    return cycles - 1 - np.arange(cycles, dtype=float)


def white_gain(cycles):
    """rms per conversion for unit-rms white samples at the first integrator's input"""
    weights = input_weights(cycles)
    return float(np.sqrt(np.sum(weights ** 2)) / weights.sum())


def second_stage_gain(cycles, k1):
    return float(np.sqrt(cycles) / (k1 * cycles * (cycles - 1) / 2))


def ktc_rms(capacitance, temperature_c):
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance))


def decimated_rms(frequency, density, fclk, cycles, points=4000):
    """rms per conversion of a continuous input-referred spectrum sampled at fclk"""
    frequency = np.asarray(frequency, dtype=float)
    nyquist = fclk / 2
    if frequency[0] > fclk / (100 * cycles) or frequency[-1] < 10 * fclk:
        raise NoiseError("the spectrum must run from well below fclk/N to at least 10 fclk")
    aliased = rms(frequency, density, nyquist, frequency[-1]) ** 2 / nyquist

    # Baseband grid, log-spaced from the spectrum's start, and the decimator's response
    grid = np.unique(np.concatenate((np.geomspace(frequency[0], nyquist, points),
                                     np.linspace(frequency[0], nyquist, points))))
    folded = np.interp(grid, frequency, np.asarray(density, dtype=float) ** 2) + aliased
    weights = input_weights(cycles)
    phase = np.exp(-2j * np.pi * np.outer(grid / fclk, np.arange(cycles)))
    response = np.abs(phase @ weights) ** 2 / weights.sum() ** 2
    return float(np.sqrt(np.trapezoid(folded * response, grid)))
