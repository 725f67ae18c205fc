"""Model parameters from block simulations at the corner that signoff sets"""

import os
import re
import shutil
import subprocess
import time

import numpy as np

from model import netlist


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")


class BlockError(Exception):
    pass


class Corner:
    """Corner settings and the files that signoff hands to a command bench"""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
            self.vcm = float(environ["SIGNOFF_VCM"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
        except (KeyError, ValueError) as error:
            raise BlockError(f"signoff's corner settings are missing or wrong: {error}") from None
        self.cap = environ.get("SIGNOFF_CAP", "typ") or "typ"
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BlockError(f"no file {path}")


def run_deck(corner, name, template, values=None, params=None):
    """Write a deck from a template under benches/model, run it, return its folder"""
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(DECKS, template)) as handle:
        body = handle.read()
    for key, value in (values or {}).items():
        body = body.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", body)
    if left:
        raise BlockError(f"{template} has markers left unfilled: {' '.join(sorted(set(left)))}")
    title, rest = body.split("\n", 1)
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if params:
        lines.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in params.items()))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n" + rest)

    print(f"{name}: running {template}", flush=True)
    start = time.time()
    run_prepared(folder)
    print(f"{name}: done in {time.time() - start:.1f} s", flush=True)
    return folder


def run_prepared(folder):
    """Run folder/deck.sp in ngspice with the kit's start-up file beside it"""
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    shutil.copy(os.path.join(pdk, "libs.tech", "ngspice", ".spiceinit"), folder)
    environ = dict(os.environ, PDK="ihp-sg13g2")
    log_path = os.path.join(folder, "ngspice.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environ)
    with open(log_path) as log:
        errors = [line for line in log if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise BlockError(f"ngspice failed in {folder} ({result.returncode}): {errors[:3]}")


def read_columns(path):
    if not os.path.isfile(path):
        raise BlockError(f"no output {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BlockError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 8:
        raise BlockError(f"{path} is short or its rows do not match its header")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def cell_values(corner, cell):
    """Deck markers of one OTA: its name and the chopper's ports held straight (ch = 0)"""
    with open(corner.netlist) as handle:
        text = handle.read()
    return {"CELL": cell, "CHOP": "0 VDD" if netlist.chopped(text, cell) else "",
            "CMREF": netlist.cmfb_reference(text, cell)}


def ota_transfer(corner, cell):
    """Output range and the input each output needs, offset removed"""
    folder = run_deck(corner, f"{cell}_dc", "ota_dc.sp", cell_values(corner, cell))
    data = read_columns(os.path.join(folder, "transfer.txt"))
    vid, vout = data[list(data)[0]], data["vout"]

    # Orient the curve so the output rises with the input the integrator sees
    if vout[-1] < vout[0]:
        vid, vout = -vid[::-1], vout[::-1]
    offset = float(np.interp(0.0, vout, vid))
    slope = np.gradient(vout, vid)
    centre = float(np.interp(0.0, vout, slope))

    # Keep the part where the gain is still a tenth of its centre value: beyond it the
    # output is at its limit, which the table's ends hold as clipping
    useful = slope > 0.1 * centre
    first, last = np.argmax(useful), len(useful) - np.argmax(useful[::-1])
    output = vout[first:last]
    error = vid[first:last] - offset
    keep = np.concatenate(([True], np.diff(output) > 0))
    return {"output": output[keep], "error": error[keep], "offset": offset, "gain": centre}


def ota_settling(corner, cell, cs, ci, cp, cl, rdrive):
    """Closed-loop time constant and slew rate of an OTA in its integrator"""
    params = {"cs": cs, "ci": ci, "cp": cp, "cl": cl, "rdrive": rdrive}
    folder = run_deck(corner, f"{cell}_step", "ota_step.sp", cell_values(corner, cell), params)
    data = read_columns(os.path.join(folder, "step.txt"))
    t, x = data["time"], data["vout"]

    # Time constant from the small step's tail, between 10% and 0.1% of the step
    small = (t > 10e-9) & (t < 240e-9)
    final = np.mean(x[(t > 200e-9) & (t < 240e-9)])
    start = np.interp(10e-9, t, x)
    error = np.abs(x[small] - final) / abs(final - start)
    band = (error < 0.1) & (error > 1e-3) & (t[small] > 12e-9)
    if np.count_nonzero(band) < 10:
        raise BlockError(f"{cell}: the small step has no exponential tail to fit")
    tau = -1 / np.polyfit(t[small][band], np.log(error[band]), 1)[0]

    # Slew rate from the steepest part of the large step
    large = (t > 250e-9) & (t < 300e-9)
    slew = float(np.max(np.abs(np.gradient(x[large], t[large]))))
    return {"tau": float(tau), "slew": slew, "small_step": float(final - start)}


def comparator(corner):
    """Decision polarity (+1 when v goes high as inp rises above inn) and input offset"""
    period = 1 / corner.fclk
    folder = run_deck(corner, "cmp_offset", "cmp_offset.sp", {"TSTOP": f"{66 * period:.6g}"})
    data = read_columns(os.path.join(folder, "decisions.txt"))
    t = data["time"]
    edges = (np.arange(1, 65) + 0.5) * period + 10e-9
    decisions = np.interp(edges, t, data["v(v)"]) > corner.vdd / 2
    ramp = np.interp(edges - 10e-9, t, data["v(dif)"])
    if decisions[0] == decisions[-1]:
        raise BlockError("the comparator gave one decision over the whole ramp")
    polarity = 1 if decisions[-1] else -1
    flips = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if len(flips) != 1:
        raise BlockError(f"the comparator flipped {len(flips)} times under the ramp")
    index = flips[0]
    return polarity, float(-(ramp[index] + ramp[index + 1]) / 2)


# Running cycles of the integrator-state deck, after its 40 cycles of reset
RELEASE_CYCLE = 40
STATE_CYCLES = 32


def alternating_decisions(cycles):
    """Decisions of the integrator-state deck: -1, +1, +1, -1 and again from the release

    The pattern keeps x1 about zero on average, so x2 stays well inside OTA2's range.
    """
    return np.array([-1.0, 1.0, 1.0, -1.0] * (cycles // 4 + 1))[:cycles]


def integrator_states(corner):
    """x1 and x2 at the end of each PHI1 from the release on, both integrators running"""
    period = 1 / corner.fclk
    with open(corner.netlist) as handle:
        text = handle.read()
    # integ2 is hand-written SPICE until it is drawn and listed
    second = "" if netlist.has_subckt(text, "integ2") else f".include {ROOT}/spice/integ2.spice"
    stop = (RELEASE_CYCLE + STATE_CYCLES + 1) * period
    folder = run_deck(corner, "int_offset", "int_offset.sp",
                      {"TSTOP": f"{stop:.6g}", "ROOT": ROOT, "INTEG": second})
    data = read_columns(os.path.join(folder, "states.txt"))
    cycles = np.arange(RELEASE_CYCLE, RELEASE_CYCLE + STATE_CYCLES + 1)
    edges = cycles * period + period / 2 - 1.5e-9
    if data["time"][-1] < edges[-1]:
        raise BlockError(f"the integrator-state run stopped at {data['time'][-1]:.3g} s")
    return {"x1": np.interp(edges, data["time"], data["x1"]), "x2": np.interp(edges, data["time"], data["x2"])}


# Integrator ports held in PHI1 with the reset on and the chopper straight
HIGH_PORTS = {"p1", "p1i", "p1cb", "p2b", "dpb", "dnb", "rs", "chb"}
LOW_PORTS = {"vss", "p1b", "p1ib", "p1c", "p2", "dp", "dn", "rsb", "ch"}
NAMED_PORTS = {"vdd", "inp", "inn", "vrefp", "vrefn", "vcmi", "vcmo", "vcm", "vbp", "vbpc", "vbnc", "vbn", "x1p", "x1n"}

# Operating-point values that make up each terminal's capacitance
TERMINAL_PARAMS = {"g": ("cgg", "cgsol", "cgdol"), "d": ("cdd", "cgdol", "cjd"), "s": ("css", "cgsol", "cjs")}


def integrator_ports(ports):
    """Deck node for each port of integ1"""
    nodes = []
    for port in ports:
        name = port.lower()
        if name in HIGH_PORTS:
            nodes.append("VDD")
        elif name in LOW_PORTS:
            nodes.append("0")
        elif name in NAMED_PORTS:
            nodes.append(name)
        else:
            raise BlockError(f"integ1 port {port} has no drive in the capacitance deck")
    return nodes


def terminal_capacitance(values, terminals):
    """Capacitance that a MOS puts on a net from its operating-point values"""
    if set(terminals) == set(netlist.TERMINALS):
        return 0.0
    if len(terminals) != 1 or terminals not in TERMINAL_PARAMS:
        raise BlockError(f"a transistor with terminals {terminals} on one net is not handled")
    return sum(values[name] for name in TERMINAL_PARAMS[terminals])


def gate_capacitance(corner):
    """Cg of each gate-side net of OTA1's input chopper: wiring plus transistors, farads"""
    with open(corner.netlist) as handle:
        text = handle.read()
    nets = netlist.gate_side(text, corner.cap)
    if "cmc" not in {word.lower() for line in netlist.subckt(text, "integ1") for word in line.split()}:
        raise BlockError("integ1 has no net cmc for the capacitance deck to hold")

    # Print each operating-point value once
    wanted = {}
    for found in nets.values():
        for path, model, terminals in found["devices"]:
            for name in TERMINAL_PARAMS.get(terminals, ()):
                wanted[f"@n.xdut.{path}.n{model}[{name}]"] = (path, name)
    prints = "\n".join(f"print {key}" for key in wanted)
    ports = " ".join(integrator_ports(netlist.header(text, "integ1")))
    markers = {"PORTS": ports, "PRINTS": prints, "CMREF": netlist.cmfb_reference(text, "integ1")}
    folder = run_deck(corner, "gate_cap", "gate_cap.sp", markers)

    # Read the values back from the log
    with open(os.path.join(folder, "ngspice.log")) as log:
        printed = dict(re.findall(r"^(@\S+\[\w+\])\s*=\s*(\S+)", log.read(), re.MULTILINE))
    values = {}
    for key, (path, name) in wanted.items():
        if key not in printed:
            raise BlockError(f"gate_cap: ngspice printed no {key}")
        values.setdefault(path, {})[name] = float(printed[key])

    result = {}
    for gate, found in nets.items():
        devices = sum(terminal_capacitance(values.get(path, {}), terminals)
                      for path, _, terminals in found["devices"])
        result[gate] = {"net": found["net"], "wiring": found["wiring"], "devices": devices,
                        "total": found["wiring"] + devices, "count": len(found["devices"])}
    return result
