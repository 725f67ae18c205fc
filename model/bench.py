"""Model bench: block simulations at one corner, then the loop swept in Python"""

import os
import sys
import time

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


def parameters(corner):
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
    return params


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

    codes, _, calibration = loop.codes(params, [0.0, 0.3, -0.3], FAST)
    print(f"fast mode: codes {list(codes)} at 0, +0.3 and -0.3 V, Dcal {calibration:.1f}")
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
