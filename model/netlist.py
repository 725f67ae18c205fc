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


def subckt_lines(text):
    """Lines of a netlist with continuation lines joined and comments dropped"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt(text, name):
    """Lines of one subcircuit, continuation lines joined"""
    body = None
    for line in subckt_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise NetlistError(f"no subcircuit {name} in the netlist")


def has_subckt(text, name):
    """True when the netlist defines the subcircuit"""
    return any(line.split()[:2] == [".subckt", name] for line in
               (line.lower() for line in subckt_lines(text)))


def header(text, name):
    """Port names of one subcircuit"""
    for line in subckt_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"no subcircuit {name} in the netlist")


def capacitors(lines, corner="typ", required=True):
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
    if required and not found:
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


# OTA ports, and the two that a chopped OTA adds
OTA_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vbp", "vbpc", "vbnc", "vbn", "vcmo",
             "p1", "p1b", "p2", "p2b", "cmc"]
CHOPPER_PORTS = ["ch", "chb"]
GATE_NETS = ("ginp", "ginn")
MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos")
TERMINALS = "dgsb"


def chopped(text, cell):
    """True when the cell has the chopper's control ports after the OTA's own"""
    ports = [port.lower() for port in header(text, cell)]
    if ports == OTA_PORTS + CHOPPER_PORTS:
        return True
    if ports == OTA_PORTS:
        return False
    raise NetlistError(f"{cell} has ports {' '.join(ports)}, neither an OTA's nor a chopped OTA's")


def instances(lines, cell):
    """Names of the instances of one subcircuit in a list of lines"""
    found = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x" and words[-1].lower() == cell.lower():
            found.append(words[0])
    return found


# The CMFB refresh level of OTA1 is its own node; OTA2's is the bias line vbp
CMFB_REFERENCES = ("vbu", "vbp")


def cmfb_reference(text, cell, instance="xdut", inner="ota1"):
    """Node that a deck's held CMFB must follow for the DUT instance of cell

    The DUT is either the OTA itself or integ1 around it; a flat extraction of
    integ1 names OTA1's nets with the instance's prefix (xota_vbu).
    """
    nets = {word.lower() for line in subckt(text, cell) for word in line.split()[1:] if "=" not in word}
    if "vbu" in nets:
        return f"{instance}.vbu"
    flat = sorted(net for net in nets if re.fullmatch(r".+_vbu", net))
    if len(flat) == 1:
        return f"{instance}.{flat[0]}"
    if len(flat) > 1:
        raise NetlistError(f"{cell} has several nets that could be OTA1's vbu: {', '.join(flat)}")
    placed = instances(subckt(text, cell), inner)
    if len(placed) == 1 and "vbu" in {word.lower() for line in subckt(text, inner) for word in line.split()[1:]}:
        return f"{instance}.{placed[0].lower()}.vbu"
    return "vbp"


def chopper_nets(text, cell="integ1", ota="ota1"):
    """Lines that hold the gate-side nets of OTA1's input chopper, their path and names

    A flat extraction keeps OTA1's nets inside the integrator under the instance's
    prefix (xota_ginp); a schematic keeps them inside OTA1 (ginp).
    """
    lines = subckt(text, cell)
    nets = {word.lower() for line in lines for word in line.split()[1:] if "=" not in word}
    flat = {}
    for gate in GATE_NETS:
        named = sorted(net for net in nets if re.fullmatch(rf".+[_./]{gate}", net))
        if len(named) > 1:
            raise NetlistError(f"{cell} has several nets that could be {gate}: {', '.join(named)}")
        flat[gate] = named[0] if named else None
    if all(flat.values()):
        return lines, "", flat
    if any(flat.values()):
        raise NetlistError(f"{cell} holds only one of the nets {' and '.join(GATE_NETS)}")

    placed = instances(lines, ota)
    if len(placed) != 1:
        raise NetlistError(f"no net {' or '.join(GATE_NETS)} in {cell}, and {len(placed)} instances of {ota}")
    inner = subckt(text, ota)
    names = {word.lower() for line in inner for word in line.split()[1:] if "=" not in word}
    missing = [gate for gate in GATE_NETS if gate not in names]
    if missing:
        raise NetlistError(f"no net {' or '.join(missing)} in {ota}: its input has no chopper in this netlist")
    return inner, placed[0].lower() + ".", {gate: gate for gate in GATE_NETS}


def gate_side(text, corner="typ", cell="integ1", ota="ota1"):
    """Wiring capacitance of each gate-side net and the MOS terminals on it"""
    lines, prefix, nets = chopper_nets(text, cell, ota)
    caps = capacitors(lines, corner, required=False)
    found = {}
    for gate, net in nets.items():
        wiring = sum(value for a, b, value in caps if net in (a.lower(), b.lower()))
        devices = []
        for line in lines:
            words = line.split()
            if words[0][0].lower() != "x" or len(words) < 6 or not MOS_MODEL.fullmatch(words[5].lower()):
                continue
            on_net = "".join(terminal for terminal, node in zip(TERMINALS, words[1:5]) if node.lower() == net)
            if on_net:
                devices.append((prefix + words[0].lower(), words[5].lower(), on_net))
        if not devices:
            raise NetlistError(f"no transistor on {net} in {cell}")
        found[gate] = {"net": net, "wiring": wiring, "devices": devices}
    return found
