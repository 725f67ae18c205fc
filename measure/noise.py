"""Input-referred noise of one conversion

A noise sample w[j] that enters the first integrator's input in cycle j reaches the
decoded value with the weight N - 1 - j, over the decoder's N (N - 1)/2. One that
enters the second integrator's input, referred to x1, has the weight 1/k1. White
samples of rms sigma therefore give

    first stage:   sigma sqrt(sum of (N - 1 - j)^2) / (N (N - 1)/2)
    second stage:  sigma sqrt(N) / (k1 N (N - 1)/2)

while noise that stays constant over a conversion reaches the second stage's result
with 2/(k1 (N - 1)).

A continuous spectrum S(f) (V^2/Hz) sampled at fclk is weighted by the decimator's
response, which is periodic in fclk, so the integral over the whole spectrum holds
every alias:

    sigma^2 = integral of S(f) |H(f)|^2 df,  |H(f)|^2 = |sum of w[j] exp(-i 2 pi f j / fclk)|^2 / norm^2

A +-1 square wave of fundamental fch (the chopper) moves the spectrum onto its odd
harmonics:

    S_ch(f) = sum over odd k of (2/(pi k))^2 [S(|f - k fch|) + S(f + k fch)]

and the same integral with S_ch equals that of S against the chopped response

    R_ch(f) = sum over odd k of (2/(pi k))^2 [|H(f + k fch)|^2 + |H(f - k fch)|^2]

which is how it is computed. The spectrum is taken as zero outside the range it was
simulated over. At each swap of the chopper the gate-side capacitance Cg carries its
sampled voltage to the other summing node, about 2 sqrt(2 k T Cg)/Cs1 at the input,
with the weight of the cycle in which the swap happens.
"""

import os

import numpy as np

BOLTZMANN = 1.380649e-23
RESET_CYCLES = 4

# Odd harmonics of the square wave kept: the weights left out sum to about 2e-4
HARMONICS = 2001

# Response grid points per decimator lobe (fclk/N), and the spectrum integrated
# point by point up to this many clock periods, above which its mean response is used
LOBE_POINTS = 32
EXACT_PERIODS = 32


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


def denominator(cycles):
    return cycles * (cycles - 1) / 2


def white_gain(cycles):
    """rms per conversion for unit-rms white samples at the first integrator's input"""
    weights = input_weights(cycles)
    return float(np.sqrt(np.sum(weights ** 2)) / weights.sum())


def second_stage_gain(cycles, k1):
    return float(np.sqrt(cycles) / (k1 * denominator(cycles)))


def ktc_rms(capacitance, temperature_c):
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance))


def chop_states(cycles, bit, reset=RESET_CYCLES):
    """Chopper state (+1 or -1) of every cycle of a conversion, reset cycles first

    The state is bit `bit` of the controller's cycle count, which starts at 0 with the
    first reset cycle: 0 gives +1.
    """
    count = np.arange(reset + cycles)
    return np.where((count >> bit) & 1, -1.0, 1.0)


def swap_cycles(cycles, bit, reset=RESET_CYCLES):
    """True for each integration cycle that starts with a swap of the chopper"""
    if reset < 1:
        raise NoiseError("the chopper's first swap needs at least one reset cycle before it")
    states = chop_states(cycles, bit, reset)
    return states[reset:] != states[reset - 1:-1]


def chop_frequency(fclk, bit):
    """Fundamental of the square wave that bit `bit` of the cycle count makes"""
    return fclk / 2 ** (bit + 1)


def check_spectrum(frequency, fclk, cycles):
    if frequency[0] > fclk / (100 * cycles) or frequency[-1] < 10 * fclk:
        raise NoiseError("the spectrum must run from well below fclk/N to at least 10 fclk")


def power_at(frequency, density, at):
    """Power density at any frequency, linear in log frequency, zero outside the spectrum"""
    frequency = np.asarray(frequency, dtype=float)
    at = np.asarray(at, dtype=float)
    power = np.zeros(at.shape)
    inside = (at >= frequency[0]) & (at <= frequency[-1])
    power[inside] = np.interp(np.log(at[inside]), np.log(frequency), np.asarray(density, dtype=float) ** 2)
    return power


def harmonic_weights(harmonics=HARMONICS):
    """Odd harmonics of a +-1 square wave and their power, (2/(pi k))^2"""
    order = np.arange(1, harmonics + 1, 2, dtype=float)
    return order, (2 / (np.pi * order)) ** 2


def chopped_density(frequency, density, fch, at, harmonics=HARMONICS):
    """Density (V/sqrt(Hz)) at `at` of the spectrum multiplied by a square wave of fundamental fch"""
    at = np.asarray(at, dtype=float)
    power = np.zeros(at.shape)
    for order, weight in zip(*harmonic_weights(harmonics)):
        shift = order * fch
        power += weight * (power_at(frequency, density, np.abs(at - shift))
                           + power_at(frequency, density, at + shift))
    return np.sqrt(power)


def response(weights, norm, points):
    """|H|^2 of a decimator on `points` frequencies spread evenly over one clock period"""
    return np.abs(np.fft.fft(np.asarray(weights, dtype=float), points)) ** 2 / norm ** 2


def chopped_response(plain, fclk, fch, harmonics=HARMONICS):
    """R_ch on the grid of `plain` (|H|^2 over one period), for a chopper of fundamental fch"""
    points = len(plain)
    grid = np.arange(points) * fclk / points
    chopped = np.zeros(points)
    rolled = {}
    for order, weight in zip(*harmonic_weights(harmonics)):
        offset = order * fch / fclk * points
        if abs(offset - round(offset)) < 1e-6:
            # A shift by whole grid steps: collect the weights, roll once below
            step = int(round(offset)) % points
            rolled[step] = rolled.get(step, 0.0) + weight
        else:
            shift = order * fch
            chopped += weight * (np.interp(grid + shift, grid, plain, period=fclk)
                                 + np.interp(grid - shift, grid, plain, period=fclk))
    for step, weight in rolled.items():
        chopped += weight * (np.roll(plain, -step) + np.roll(plain, step))
    return chopped


def weighted_rms(frequency, density, fclk, weights, norm, chop=None, harmonics=HARMONICS):
    """rms per conversion of a continuous spectrum sampled at fclk and weighted by a decimator"""
    frequency = np.asarray(frequency, dtype=float)
    check_spectrum(frequency, fclk, len(weights))
    points = LOBE_POINTS * 2 ** int(np.ceil(np.log2(len(weights))))
    periodic = response(weights, norm, points)
    if chop is not None:
        periodic = chopped_response(periodic, fclk, chop, harmonics)
    grid = np.arange(points) * fclk / points

    # Point by point up to EXACT_PERIODS clock periods, on an even and a log-spaced grid
    split = min(frequency[-1], EXACT_PERIODS * fclk)
    step = fclk / points
    even = np.arange(np.ceil(frequency[0] / step) * step, split, step)
    near = np.unique(np.concatenate((even, np.geomspace(frequency[0], split, 4000))))
    weighted = power_at(frequency, density, near) * np.interp(near, grid, periodic, period=fclk)
    total = np.trapezoid(weighted, near)

    # Above it the spectrum is smooth over a clock period: use the mean response
    if split < frequency[-1]:
        total += rms(frequency, density, split, frequency[-1]) ** 2 * periodic.mean()
    return float(np.sqrt(total))


def decimated_rms(frequency, density, fclk, cycles, chop=None, harmonics=HARMONICS):
    """rms per conversion of a first-stage input-referred spectrum; chop is fch in Hz"""
    weights = input_weights(cycles)
    return weighted_rms(frequency, density, fclk, weights, weights.sum(), chop, harmonics)


def second_stage_rms(frequency, density, fclk, cycles, k1):
    """rms per conversion of a spectrum at the second integrator's input, referred to x1"""
    weights = np.full(cycles, 1 / k1)
    return weighted_rms(frequency, density, fclk, weights, denominator(cycles))


def swap_rms(gate_capacitance, cs1, temperature_c, cycles, bit, reset=RESET_CYCLES):
    """Input-referred rms per conversion of the charge that Cg carries at each swap"""
    per_swap = 2 * np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) * gate_capacitance) / cs1
    weights = input_weights(cycles)
    swapped = weights[swap_cycles(cycles, bit, reset)]
    return float(per_swap * np.sqrt(np.sum(swapped ** 2)) / weights.sum())
