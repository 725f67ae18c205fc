"""Agreement bench: the whole circuit and the model in fast mode at -0.3, 0 and +0.3 V"""

import os
import re
import sys
import time

from measure import adc
from model import blocks, loop, netlist
from model.bench import FAST, parameters

DECK = os.path.join(blocks.ROOT, "benches", "adc_fast.sp")
INPUTS = (0.0, 0.3, -0.3)

# Cells that signoff's netlist supplies in place of the deck's own copies
SUPPLIED = ("spice/integ1.spice",)


def whole_circuit_deck(corner, folder):
    """adc_fast.sp with signoff's header and netlist, its other includes inlined"""
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    for line in body.splitlines():
        match = re.match(r"\.include\s+\$ROOT/(\S+)", line)
        if not match:
            lines.append(line)
            continue
        if match.group(1) in SUPPLIED:
            continue
        with open(os.path.join(blocks.ROOT, match.group(1))) as handle:
            lines.append(handle.read().replace("$ROOT", blocks.ROOT))
    body = "\n".join(lines).replace(".control\n", ".control\nset num_threads=1\n", 1)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(body + "\n")


def transistor_codes(corner):
    folder = os.path.join(corner.folder, "adc_fast")
    os.makedirs(folder, exist_ok=True)
    whole_circuit_deck(corner, folder)
    print("adc_fast: whole circuit at -0.3, 0 and +0.3 V (about 11 minutes of one core)", flush=True)
    start = time.time()
    blocks.run_prepared(folder)
    print(f"adc_fast: done in {time.time() - start:.0f} s", flush=True)
    waves = adc.read_wrdata(os.path.join(folder, "adc.txt"))
    result = adc.summarize(adc.cycle_table(waves, corner.vdd), FAST)
    codes = result["codes"]
    if len(codes) < len(INPUTS):
        raise blocks.BlockError(f"the whole circuit gave {len(codes)} valid codes, {len(INPUTS)} expected")
    return codes[:len(INPUTS)]


def main():
    start = time.time()
    corner = blocks.Corner()
    print(f"agreement bench at {corner.name}", flush=True)
    circuit = transistor_codes(corner)
    params = parameters(corner)
    model, _, _ = loop.codes(params, list(INPUTS), FAST)
    for value, mine, theirs in zip(INPUTS, model, circuit):
        print(f"{value:+.1f} V: model {int(mine)}, transistors {int(theirs)}")
    difference = max(abs(int(mine) - int(theirs)) for mine, theirs in zip(model, circuit))
    print(f"code_diff_max = {difference}")
    print(f"agreement bench done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, netlist.NetlistError, adc.RunError, ValueError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        sys.exit(1)
