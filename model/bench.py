"""Model bench: block simulations at one corner, then the loop swept in Python"""

import os
import sys
import time
from dataclasses import replace

import numpy as np

from measure import linearity
from model import blocks, loop, netlist

LSB = 1.2 / 4096
NORMAL = 256
FAST = 32

# Source resistance of the DAC plates: reference and one DAC switch
DAC_DRIVE = 300.0


def report(name, value):
    print(f"{name} = {value}", flush=True)


def capacitors(corner):
    """Integrator capacitors as built: integ1 from signoff's netlist, integ2 from its SPICE"""
    with open(corner.netlist) as handle:
        cells = handle.read()
    with open(os.path.join(blocks.ROOT, "spice", "integ2.spice")) as handle:
        second_text = handle.read()
    first = netlist.integrator(cells, "integ1", netlist.FIRST, corner.cap)
    second = netlist.integrator(second_text, "integ2", netlist.SECOND, corner.cap)
    print(f"first integrator: Cs1 {first['sampling'][0] * 1e15:.1f} fF, Ci1 {first['integrating'] * 1e15:.1f} fF, "
          f"summing node {first['summing_ground'] * 1e15:.1f} fF, output {first['output_ground'] * 1e15:.1f} fF")
    print(f"second integrator: Cs2a {second['sampling'][0] * 1e15:.1f} fF, Cs2b {second['sampling'][1] * 1e15:.1f} fF, "
          f"Ci2 {second['integrating'] * 1e15:.1f} fF")
    return {
        "cells": cells,
        "cs1": first["sampling"][0], "ci1": first["integrating"],
        "cp1": first["summing_ground"] + first["plate_ground"], "cl1": first["output_ground"],
        "cs2a": second["sampling"][0], "cs2b": second["sampling"][1], "ci2": second["integrating"],
        "cp2": second["summing_ground"] + second["plate_ground"], "cl2": second["output_ground"],
    }


def chopper(corner):
    """Chopping bit and Cg (farads, mean of both gate-side nets) of OTA1 as simulated"""
    with open(corner.netlist) as handle:
        text = handle.read()
    if not netlist.chopped(text, "ota1"):
        print("ota1: no chopper in this netlist")
        return None, 0.0
    nets = blocks.gate_capacitance(corner)
    for gate, found in nets.items():
        print(f"{gate} ({found['net']}): wiring {found['wiring'] * 1e15:.1f} fF, {found['count']} transistors "
              f"{found['devices'] * 1e15:.1f} fF, Cg {found['total'] * 1e15:.1f} fF")
    gate = float(np.mean([found["total"] for found in nets.values()]))
    print(f"ota1: chopped by bit {loop.CHOP_BIT} of the cycle count, Cg {gate * 1e15:.1f} fF")
    return loop.CHOP_BIT, gate


def parameters(corner, residuals=True):
    """Loop parameters from the netlist's capacitors and the block benches"""
    caps = capacitors(corner)
    chop_bit, gate = chopper(corner)
    cs1, ci1, cp1 = caps["cs1"], caps["ci1"], caps["cp1"]
    cs2a, cs2b, ci2, cp2 = caps["cs2a"], caps["cs2b"], caps["ci2"], caps["cp2"]

    otas = {}
    for cell, cs, ci, cp, cl in (("ota1", cs1, ci1, cp1, caps["cl1"]),
                                 ("ota2", cs2a + cs2b, ci2, cp2, caps["cl2"])):
        transfer = blocks.ota_transfer(corner, cell)
        settling = blocks.ota_settling(corner, cell, cs, ci, cp, cl, DAC_DRIVE)
        print(f"{cell}: gain {20 * np.log10(transfer['gain']):.1f} dB, output {transfer['output'][0]:.3f} to "
              f"{transfer['output'][-1]:.3f} V, offset {transfer['offset'] * 1e6:.1f} uV, "
              f"tau {settling['tau'] * 1e9:.2f} ns, slew {settling['slew'] * 1e-6:.0f} V/us")
        otas[cell] = loop.Ota(output=transfer["output"], error=transfer["error"], offset=transfer["offset"],
                              tau=settling["tau"], slew=settling["slew"])

    polarity, offset = blocks.comparator(corner)
    params = loop.Params(vref=corner.vref, cs1=cs1, ci1=ci1, cp1=cp1, cs2a=cs2a, cs2b=cs2b, ci2=ci2, cp2=cp2,
                         ota1=otas["ota1"], ota2=otas["ota2"], settle_time=settle_time(corner.fclk),
                         cmp_offset=offset, cmp_polarity=polarity, cg=gate, chop_bit=chop_bit)
    print(f"k1 {params.k1:.5f}, k2 {params.k2:.5f}, r {params.r:.4f}, comparator polarity {polarity:+d}, "
          f"offset {offset * 1e6:.1f} uV, settling time {params.settle_time * 1e9:.2f} ns")

    if not residuals:
        return params
    residual1, residual2 = residual_offsets(params, blocks.integrator_states(corner))
    print(f"residual offsets: {residual1 * 1e6:.1f} uV at the input, {residual2 * 1e6:.1f} uV at x1")
    report("residual1_uv", round(residual1 * 1e6, 1))
    report("residual2_uv", round(residual2 * 1e6, 1))
    return replace(params, residual1=residual1, residual2=residual2)


def drifts(params, decisions):
    """Drift of x1 and of x2 over the integrator-state run, in the model"""
    found = loop.convert(params, [0.0], len(decisions), trace=True, decisions=decisions)
    x1, x2 = found["x1_phi1"][:, 0], found["x2_phi1"][:, 0]
    return x1[-1] - x1[0], x2[-1] - x2[0]


def residual_offsets(params, states):
    """Residual offsets Vr1 and Vr2 that give the model the transistors' drifts

    Each drift is linear in its offset, so one extra model run per offset finds it.
    """
    decisions = blocks.alternating_decisions(len(states["x1"]))
    step = 1e-3
    measured1 = states["x1"][-1] - states["x1"][0]
    measured2 = states["x2"][-1] - states["x2"][0]
    base1, _ = drifts(params, decisions)
    moved1, _ = drifts(replace(params, residual1=step), decisions)
    residual1 = step * (measured1 - base1) / (moved1 - base1)
    params = replace(params, residual1=residual1)
    _, base2 = drifts(params, decisions)
    _, moved2 = drifts(replace(params, residual2=step), decisions)
    residual2 = step * (measured2 - base2) / (moved2 - base2)
    print(f"integrator states: x1 drifts {measured1 * 1e3:.3f} mV (model {base1 * 1e3:.3f}), "
          f"x2 {measured2 * 1e3:.3f} mV (model {base2 * 1e3:.3f}) over {len(decisions) - 1} cycles")
    return residual1, residual2


def transition_distance(params, inputs, cycles, span=3e-3, resolution=2e-6):
    """Distance from each input to the nearest change of its calibrated code, in volts"""
    codes, _, _ = loop.codes(params, inputs, cycles)
    offsets = np.arange(resolution, span, resolution)
    distances = []
    for value, code in zip(inputs, codes):
        shifted = np.concatenate([value + offsets, value - offsets])
        moved, _, _ = loop.codes(params, shifted, cycles)
        changed = np.nonzero(moved != code)[0]
        near = np.inf if len(changed) == 0 else min(offsets[index % len(offsets)] for index in changed)
        distances.append(near)
    return codes, distances


def settle_time(fclk):
    """PHI2 less the 2 ns gap, its 0.2 ns edges and the 1 ns of the delayed phase"""
    return 0.5 / fclk - 3.2e-9


def linearity_sweep(params, folder):
    """Normal-mode codes over +-0.45 V at 0.05 LSB, off the ideal transitions' grid"""
    inputs = np.arange(-0.45 + 0.013 * LSB, 0.45, 0.05 * LSB)
    codes, found, _ = loop.codes(params, inputs, NORMAL)
    path = os.path.join(folder, "transfer.txt")
    linearity.write_transfer(path, inputs, codes)
    return path, float(found["peak_x1"].max())


def levels(params):
    """Distinct decoded values across +-VREF at 256 cycles"""
    inputs = np.arange(-params.vref, params.vref, LSB / 32)
    found = loop.convert(params, inputs, NORMAL)
    return len(np.unique(np.round(5 * found["d"]).astype(np.int64)))


def main():
    start = time.time()
    corner = blocks.Corner()
    print(f"model bench at {corner.name}: {corner.vdd} V, {corner.temp} C, capacitors {corner.cap}", flush=True)
    params = parameters(corner)
    report("k1", round(params.k1, 5))
    report("r", round(params.r, 4))

    print("sweeping normal mode over +-0.45 V", flush=True)
    path, peak = linearity_sweep(params, corner.folder)
    report("x1_peak_v", round(peak, 4))
    # A transfer without transitions has no DNL or INL: leave both rows without a value
    # and go on, so that the figures that were measured still reach their rows
    try:
        dnl, inl = linearity.worst(linearity.dnl_inl(*linearity.read_transfer(path)))
        report("dnl_min_lsb", round(dnl, 3))
        report("inl_max_lsb", round(inl, 3))
    except linearity.LinearityError as error:
        print(f"model bench: no DNL or INL from {path}: {error}", file=sys.stderr)

    print("counting levels across +-VREF", flush=True)
    report("levels", levels(params))

    codes, distances = transition_distance(params, [0.0, 0.3, -0.3], FAST)
    for value, code, distance in zip((0.0, 0.3, -0.3), codes, distances):
        print(f"fast mode: code {code} at {value:+.1f} V, {distance * 1e3:.3f} mV from the nearest transition")
    report("fast_p03", int(codes[1]))
    report("fast_m03", int(codes[2]))
    print(f"model bench done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, netlist.NetlistError, linearity.LinearityError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
