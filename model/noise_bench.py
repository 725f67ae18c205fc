"""Noise bench: input-referred noise of one normal-mode conversion, an estimate

ngspice has no periodic noise analysis, so the sampled noise is put together from parts.
The switches give kT/C on each sampling capacitor in both phases (2 kT/C differential
per phase). The OTAs give the noise of their summing nodes in the integration phase,
from .noise with the capacitors read from the netlist and the chopper held straight;
that voltage is what each transfer leaves on the sampling capacitors. OTA1's spectrum is
moved by its chopper's square wave, each swap of the chopper adds the charge that the
gate-side capacitance Cg carries, and OTA2's spectrum keeps its low-frequency part at the
second stage's weight for a constant. All of it is referred to the input and weighted
by the decimator (measure.noise).
"""

import os
import sys
import time
from dataclasses import replace

import numpy as np

from measure import noise
from model import blocks, loop, netlist
from model.bench import DAC_DRIVE, NORMAL, capacitors, chopper, parameters

BIAS_DIVIDER_NET = "vcmo"


def summing_noise(corner, cell, cs, ci, cp, cl):
    """Summing-node spectrum of one OTA in its integrator, V/sqrt(Hz)"""
    params = {"cs": cs, "ci": ci, "cp": cp, "cl": cl, "rdrive": DAC_DRIVE}
    folder = blocks.run_deck(corner, f"{cell}_noise", "ota_noise.sp", blocks.cell_values(corner, cell), params)
    return noise.read_spectrum(os.path.join(folder, "spectrum.txt"))


def bias_divider_check(corner, cells):
    """Integrated noise at vcmo against kT/C of its capacitance"""
    folder = blocks.run_deck(corner, "bias_noise", "bias_noise.sp")
    frequency, density = noise.read_spectrum(os.path.join(folder, "spectrum.txt"))
    caps = netlist.capacitors(netlist.subckt(cells, "bias"), corner.cap)
    on_net = sum(value for a, b, value in caps if BIAS_DIVIDER_NET in (a, b))
    expected = noise.ktc_rms(on_net, corner.temp)
    return noise.rms(frequency, density), expected, on_net


def report(name, value):
    print(f"{name} = {value}", flush=True)


def main():
    start = time.time()
    corner = blocks.Corner()
    print(f"noise bench at {corner.name}: {corner.vdd} V, {corner.temp} C", flush=True)
    caps = capacitors(corner)
    cells = caps["cells"]
    cs1, ci1, cp1 = caps["cs1"], caps["ci1"], caps["cp1"]
    cs2a, cs2b, ci2, cp2 = caps["cs2a"], caps["cs2b"], caps["ci2"], caps["cp2"]
    k1 = cs1 / ci1

    # The bias cell's rppd resistors must make noise in .noise
    measured, expected, capacitance = bias_divider_check(corner, cells)
    print(f"vcmo: {measured * 1e6:.1f} uV rms integrated, kT/C of its {capacitance * 1e12:.2f} pF "
          f"is {expected * 1e6:.1f} uV")
    report("rppd_ratio", round(measured / expected, 3))

    # Sampled noise per cycle, referred to the input of each integrator
    chop_bit, gate = chopper(corner)
    ktc1 = np.sqrt(4) * noise.ktc_rms(cs1, corner.temp)
    ktc2 = np.sqrt(4 * noise.BOLTZMANN * (corner.temp + 273.15) * (cs2a + cs2b)) / cs2a
    frequency, density = summing_noise(corner, "ota1", cs1, ci1, cp1, caps["cl1"])
    frequency2, density2 = summing_noise(corner, "ota2", cs2a + cs2b, ci2, cp2, caps["cl2"])
    density2 = density2 * (cs2a + cs2b) / cs2a
    print(f"per cycle: kT/C {ktc1 * 1e6:.1f} uV at the input, {ktc2 * 1e6:.1f} uV at x1; "
          f"OTA1 summing node {noise.rms(frequency, density) * 1e6:.1f} uV, "
          f"OTA2 {noise.rms(frequency2, density2) * 1e6:.1f} uV at x1")

    # Per conversion, through the decimator, at both chopping bits
    ktc_part = ktc1 * noise.white_gain(NORMAL)
    unchopped = noise.decimated_rms(frequency, density, corner.fclk, NORMAL)
    ota1 = {bit: noise.decimated_rms(frequency, density, corner.fclk, NORMAL,
                                     chop=noise.chop_frequency(corner.fclk, bit)) for bit in (0, 1)}
    ota2 = noise.second_stage_rms(frequency2, density2, corner.fclk, NORMAL, k1)
    second_part = np.hypot(ktc2 * noise.second_stage_gain(NORMAL, k1), ota2)
    plain = np.sqrt(ktc_part ** 2 + unchopped ** 2 + second_part ** 2)
    report("ktc_uv", round(ktc_part * 1e6, 2))
    report("ota2_uv", round(ota2 * 1e6, 2))
    report("second_uv", round(second_part * 1e6, 2))
    report("ota1_unchopped_uv", round(unchopped * 1e6, 2))
    for bit in (0, 1):
        report(f"ota1_bit{bit}_uv", round(ota1[bit] * 1e6, 2))

    # Without a chopper there is no Cg and no swap term: the row reads the unchopped estimate
    if chop_bit is None:
        print(f"not chopped: OTA1 {unchopped * 1e6:.2f} uV, total {plain * 1e6:.2f} uV; "
              f"no swap term, because OTA1 has no chopper in this netlist")
        report("ota1_uv", round(unchopped * 1e6, 2))
        report("input_uv", round(plain * 1e6, 2))
    else:
        swap = {bit: noise.swap_rms(gate, cs1, corner.temp, NORMAL, bit) for bit in (0, 1)}
        total = {bit: np.sqrt(ktc_part ** 2 + ota1[bit] ** 2 + swap[bit] ** 2 + second_part ** 2)
                 for bit in (0, 1)}
        for bit in (0, 1):
            print(f"chopped by bit {bit} (fch {noise.chop_frequency(corner.fclk, bit) * 1e-6:g} MHz): "
                  f"OTA1 {ota1[bit] * 1e6:.2f} uV, swap {swap[bit] * 1e6:.2f} uV, total {total[bit] * 1e6:.2f} uV")
        print(f"not chopped: OTA1 {unchopped * 1e6:.2f} uV, total {plain * 1e6:.2f} uV")
        report("cg_ff", round(gate * 1e15, 2))
        for bit in (0, 1):
            report(f"swap_bit{bit}_uv", round(swap[bit] * 1e6, 2))
            report(f"input_bit{bit}_uv", round(total[bit] * 1e6, 2))
        report("ota1_uv", round(ota1[chop_bit] * 1e6, 2))
        report("swap_uv", round(swap[chop_bit] * 1e6, 2))
        report("input_uv", round(total[chop_bit] * 1e6, 2))

    # The model with white noise sources of these sizes, as a check of the weighting
    params = parameters(corner, residuals=False)
    sigma1 = np.hypot(ktc1, noise.rms(frequency, density))
    noisy = replace(params, sigma1=sigma1, sigma2=np.hypot(ktc2, noise.rms(frequency2, density2)))
    trials = np.full(400, 0.1)
    found = loop.convert(noisy, trials, NORMAL, seed=1)
    spread = np.std(found["d"]) * params.vref / loop.denominator(NORMAL)
    report("model_uv", round(spread * 1e6, 2))
    print(f"noise bench done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, netlist.NetlistError, noise.NoiseError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
