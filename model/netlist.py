"""Integrator capacitors as built, read from a SPICE netlist

Each integrator is read as the differential half circuit of its p-side chain: the input
plate of a sampling capacitor, its OTA-side plate, the summing node it is switched to in
PHI2 and the output that faces that summing node through the integrating capacitor. The
mirror chain holds the same nets with the other suffix. A capacitor between two nets
that swap sign differentially counts with a minus sign in the value it joins and twice
to ground, so for a net pair (a, b) of the chain

    a - b   adds C to that value
    a - b'  adds -C to that value and 2C to the summing node's parasitic

Everything else on the summing node, on an OTA-side plate or on the output is parasitic
to ground.
The two chains are read on their own and averaged.
"""

import re
from dataclasses import dataclass

CJSW = 40e-18
CAP_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def subckt(text, name):
    """Lines of one subcircuit, continuation lines joined"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise NetlistError(f"no subcircuit {name} in the netlist")


def capacitors(lines, corner="typ"):
    """(net a, net b, farads) for every capacitor and cap_cmim instance"""
    area = CAP_AREA.get(corner)
    if area is None:
        raise NetlistError(f"unknown capacitor corner {corner}")
    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            found.append((words[1], words[2], number(words[3])))
        elif kind == "x" and len(words) > 3 and words[3].lower() == "cap_cmim":
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            width, length = number(size["w"]) * 1e6, number(size["l"]) * 1e6
            found.append((words[1], words[2], area * width * length + CJSW * 2 * (width + length)))
    if not found:
        raise NetlistError("the subcircuit holds no capacitor")
    return found


def mirror(net):
    swaps = {"p": "n", "n": "p"}
    if net[-1] not in swaps:
        raise NetlistError(f"net {net} has no differential partner")
    return net[:-1] + swaps[net[-1]]


@dataclass
class Chain:
    """Sampling capacitors (input plate, OTA-side plate), summing node, output"""

    plates: list
    summing: str
    output: str

    def mirrored(self):
        return Chain([(mirror(a), mirror(b)) for a, b in self.plates], mirror(self.summing), mirror(self.output))


def chain_values(caps, chain):
    """Sampling capacitors, integrating capacitor and parasitics of one chain"""
    sampling = [0.0] * len(chain.plates)
    integrating = 0.0
    summing_ground = 0.0
    plate_ground = 0.0
    output_ground = 0.0
    for a, b, value in caps:
        for node, far in ((a, b), (b, a)):
            if node == chain.output and far not in (chain.summing, mirror(chain.summing)):
                output_ground += 2 * value if far == mirror(chain.output) else value
            if node == chain.summing:
                if far == chain.output:
                    integrating += value
                elif far == mirror(chain.output):
                    integrating -= value
                    summing_ground += 2 * value
                elif far in [plate for plate, _ in chain.plates]:
                    sampling[[plate for plate, _ in chain.plates].index(far)] += value
                elif far in [mirror(plate) for plate, _ in chain.plates]:
                    sampling[[mirror(plate) for plate, _ in chain.plates].index(far)] -= value
                    summing_ground += 2 * value
                elif far == mirror(chain.summing):
                    summing_ground += value
                elif far not in [side for _, side in chain.plates]:
                    summing_ground += value
            elif node in [side for _, side in chain.plates]:
                index = [side for _, side in chain.plates].index(node)
                if far == chain.plates[index][0]:
                    sampling[index] += value
                elif far == mirror(chain.plates[index][0]):
                    sampling[index] -= value
                    plate_ground += 2 * value
                elif far in (chain.summing,) or far in [side for _, side in chain.plates]:
                    continue
                elif far == chain.output:
                    integrating += value
                elif far == mirror(chain.output):
                    integrating -= value
                    plate_ground += 2 * value
                else:
                    plate_ground += value
    if integrating <= 0 or min(sampling) <= 0:
        raise NetlistError(f"no integrating or sampling capacitor found on {chain.summing}")
    return {"sampling": sampling, "integrating": integrating,
            "summing_ground": summing_ground, "plate_ground": plate_ground,
            "output_ground": output_ground}


def integrator(text, name, chain, corner="typ"):
    """Averaged values of both chains of one integrator, in farads"""
    caps = capacitors(subckt(text, name), corner)
    sides = [chain_values(caps, chain), chain_values(caps, chain.mirrored())]
    average = lambda key: sum(side[key] for side in sides) / 2
    return {
        "sampling": [sum(side["sampling"][index] for side in sides) / 2 for index in range(len(chain.plates))],
        "integrating": average("integrating"),
        "summing_ground": average("summing_ground"),
        "plate_ground": average("plate_ground"),
        "output_ground": average("output_ground"),
    }


FIRST = Chain(plates=[("cip", "cop")], summing="sumn", output="x1p")
SECOND = Chain(plates=[("aip", "aop"), ("bip", "bop")], summing="sumn", output="x2p")
