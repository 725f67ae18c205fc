#!/usr/bin/env python3
"""Datasheet plots from sign-off run folders"""

import argparse
import itertools
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# The script runs from doc/, so the project root is put on the path for measure
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import linearity
from measure.adc import RunError, read_wrdata

DEFAULT_SPEC = ROOT / "build" / "signoff" / "incadc" / "spec"
LIMITS = ROOT / "signoff" / "incadc.limits.toml"
FIGURE_SIZE = (6, 3.5)
DPI = 100

FAST_INPUTS = (0.0, 0.3, -0.3)
NOISE_PARTS = (("ktc_uv", "kT/C"), ("ota1_uv", "OTA1"), ("second_uv", "second stage"), ("input_uv", "total"))
SETTLING_CORNER = "ss_cold"
SETTLING_FIRST_CYCLE = 16
TRANSFER_POINTS = 600


class PlotError(Exception):
    pass


def corner_folders(spec, bench):
    folder = spec / bench
    found = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise PlotError(f"no run folder of bench {bench} under {spec}")
    return found


def first_log(folder, names):
    for name in names:
        path = folder / name
        if path.is_file():
            return path
    raise PlotError(f"no {' or '.join(names)} in {folder}")


def log_figures(path, names):
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    try:
        values = {name: float(found[name]) for name in names}
    except ValueError:
        raise PlotError(f"{path} prints a figure that is not a number: {found}") from None
    if not all(np.isfinite(value) for value in values.values()):
        raise PlotError(f"{path} prints a figure that is not finite: {found}")
    return values


def waveform(path, columns, rows):
    try:
        waves = read_wrdata(str(path))
    except RunError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in columns if name not in waves]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)} (it has {', '.join(waves)})")
    data = {name: waves[name] for name in columns}
    if any(values.size < rows or not np.all(np.isfinite(values)) for values in data.values()):
        raise PlotError(f"{path} holds fewer than {rows} rows or values that are not finite")
    return data


def limit(row):
    try:
        with open(LIMITS, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the limits from {LIMITS}: {error}") from None
    for entry in rows:
        if entry.get("name") == row and "max" in entry:
            return float(entry["max"])
    raise PlotError(f"{LIMITS} has no row {row} with a max")


def corner_label(folder):
    name, _, temp = folder.name.partition("_temp_")
    return f"{name}, {temp} C" if temp else name


# Read the run folders

def read_model(spec):
    results = {}
    for folder in corner_folders(spec, "model"):
        path = folder / "transfer.txt"
        print(f"reading {path}")
        inputs, codes = linearity.read_transfer(str(path))
        result = linearity.dnl_inl(inputs, codes)
        dnl, inl = linearity.worst(result)
        print(f"  {folder.name}: {inputs.size} points, codes {codes.min()} to {codes.max()}, "
              f"DNL min {dnl:.3f} LSB, INL max {inl:.3f} LSB")
        results[folder.name] = {"inputs": inputs, "codes": codes, "result": result, "dnl": dnl, "inl": inl}
    return results


def read_fast(spec):
    if not (spec / "adc_fast").is_dir():
        print(f"no adc_fast run folder under {spec}, so the transfer plot has no whole-circuit codes")
        return {}
    codes = {}
    for folder in corner_folders(spec, "adc_fast"):
        path = first_log(folder, ("post.log", "run.log"))
        print(f"reading {path}")
        found = re.findall(r"^controller codes \[([-\d, ]*)\]", path.read_text(errors="replace"), re.MULTILINE)
        if not found:
            raise PlotError(f"{path} prints no 'controller codes [...]' line")
        try:
            values = [int(text) for text in found[-1].split(",") if text.strip()]
        except ValueError:
            raise PlotError(f"{path} has a garbled controller codes line: {found[-1]}") from None
        if len(values) < len(FAST_INPUTS):
            raise PlotError(f"{path} gives {len(values)} controller codes, {len(FAST_INPUTS)} expected")
        codes[folder.name] = values[:len(FAST_INPUTS)]
        print(f"  {folder.name}: codes {codes[folder.name]} at 0, +0.3 and -0.3 V")
    return codes


def read_noise(spec):
    parts = {}
    for folder in corner_folders(spec, "noise"):
        path = first_log(folder, ("command.log", "run.log"))
        print(f"reading {path}")
        parts[corner_label(folder)] = log_figures(path, [name for name, _ in NOISE_PARTS])
        print("  " + ", ".join(f"{label} {parts[corner_label(folder)][name]:.1f} uV" for name, label in NOISE_PARTS))
    return parts


def read_settling(spec):
    path = spec / "int1_settle" / SETTLING_CORNER / "settling.txt"
    print(f"reading {path}")
    data = waveform(path, ("time", "x1", "v(phi1)", "v(phi2)"), 100)
    time = data["time"]
    data["spans"] = {name: clock_spans(time, data[f"v({name.lower()})"]) for name in ("PHI1", "PHI2")}
    rises = [rise for rise, _ in data["spans"]["PHI1"]]
    if len(rises) < 3:
        raise PlotError(f"{path} holds {len(rises)} PHI1 pulses, too few for a clock period")

    # Take the clock period from PHI1 and show the scanned cycles only
    data["period"] = float(np.median(np.diff(rises)))
    data["start"] = SETTLING_FIRST_CYCLE * data["period"]
    if time[-1] - data["start"] < data["period"]:
        raise PlotError(f"{path} ends at {time[-1] * 1e9:.1f} ns, before cycle {SETTLING_FIRST_CYCLE} is over")

    # Name the first integrator's netlist as signoff wrote it
    cells = path.parent / "cells.spice"
    extracted = cells.is_file() and "* integ1, extracted" in cells.read_text(errors="replace")
    data["netlist"] = "extracted" if extracted else "schematic"
    print(f"  {time.size} points to {time[-1] * 1e9:.1f} ns, clock period {data['period'] * 1e9:.2f} ns, "
          f"first integrator {data['netlist']}")
    return data


def clock_spans(time, clock):
    # Threshold at half the clock's own swing, so no supply value is needed
    high = clock > (clock.min() + clock.max()) / 2
    edges = np.nonzero(np.diff(high.astype(int)))[0] + 1
    bounds = np.concatenate(([0], edges, [time.size - 1]))
    return [(time[start], time[stop]) for start, stop in zip(bounds[:-1], bounds[1:]) if high[start]]


def read_loop(spec):
    loops = {}
    for folder in corner_folders(spec, "ota1_loop"):
        path = folder / "loop_gain.txt"
        print(f"reading {path}")
        data = waveform(path, ("frequency", "mag", "ph"), 10)

        # Find the unity-gain crossing, interpolated on log frequency
        crossing = np.nonzero((data["mag"][:-1] > 0) & (data["mag"][1:] <= 0))[0]
        if crossing.size:
            index = crossing[0]
            fraction = data["mag"][index] / (data["mag"][index] - data["mag"][index + 1])
            data["ugf"] = np.exp(np.log(data["frequency"][index]) + fraction * np.log(
                data["frequency"][index + 1] / data["frequency"][index]))
            data["margin"] = 180 + np.interp(data["ugf"], data["frequency"], data["ph"])
            print(f"  {folder.name}: {data['mag'][0]:.1f} dB at {data['frequency'][0]:.3g} Hz, "
                  f"unity gain at {data['ugf'] / 1e6:.1f} MHz, phase margin {data['margin']:.1f} deg")
        else:
            print(f"  {folder.name}: {data['mag'][0]:.1f} dB at {data['frequency'][0]:.3g} Hz, no unity-gain crossing")
        loops[folder.name] = data
    return loops


# Draw the plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def plot_linearity(models, path):
    # Rank corners by the larger of the lowest DNL's and the largest INL's magnitude
    worst = max(models, key=lambda corner: max(-models[corner]["dnl"], models[corner]["inl"]))
    model = models[worst]
    result = model["result"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    top.plot(result["codes"], result["dnl"], linewidth=0.5, color="tab:blue")
    top.set_ylabel("DNL (LSB)")
    bottom.plot(result["codes"], result["inl"], linewidth=0.8, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    top.set_title(f"Model at {worst}, worst of {len(models)} corners: DNL min {model['dnl']:.2f}, "
                  f"|INL| max {model['inl']:.2f} LSB", fontsize=9)
    save(figure, path)


def plot_transfer(models, fast, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for (corner, model), style in zip(models.items(), itertools.cycle(("-", "--", ":", "-."))):
        step = max(1, model["inputs"].size // TRANSFER_POINTS)
        axes.plot(model["inputs"][::step], model["codes"][::step], linestyle=style, linewidth=0.9,
                  label=f"model, normal mode, {corner}")

    # Mark the whole-circuit codes of each adc_fast run
    for (corner, codes), marker in zip(fast.items(), itertools.cycle("os^vD")):
        axes.plot(FAST_INPUTS, codes, linestyle="none", marker=marker, markerfacecolor="none",
                  label=f"whole circuit, fast mode, {corner}: {', '.join(str(code) for code in codes)}")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    title = "Codes against input" if fast else "Codes against input (no whole-circuit fast-mode run found)"
    axes.set_title(title, fontsize=9)
    save(figure, path)


def plot_noise(parts, bound, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    width = 0.8 / len(parts)
    positions = np.arange(len(NOISE_PARTS))
    for index, (corner, values) in enumerate(parts.items()):
        heights = [values[name] for name, _ in NOISE_PARTS]
        bars = axes.bar(positions + (index - (len(parts) - 1) / 2) * width, heights, width, label=corner)
        axes.bar_label(bars, fmt="%.1f", fontsize=7)
    axes.axhline(bound, color="tab:red", linestyle="--", linewidth=1, label=f"limit {bound:g} uV")
    axes.set_xticks(positions, [label for _, label in NOISE_PARTS])
    axes.set_ylabel("input-referred noise (uV rms)")
    axes.set_ylim(0, 1.15 * max(bound, max(max(values.values()) for values in parts.values())))
    axes.legend(fontsize=7)
    axes.set_title("Noise per normal-mode conversion", fontsize=9)
    save(figure, path)


def plot_settling(data, path):
    time, x1, start = data["time"], data["x1"], data["start"]
    shown = time >= start
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for (name, spans), color in zip(data["spans"].items(), ("tab:blue", "tab:orange")):
        label = f"{name} high"
        for rise, fall in spans:
            if fall > start:
                axes.axvspan(max(rise, start) * 1e9, fall * 1e9, color=color, alpha=0.15, linewidth=0, label=label)
                label = None
    axes.plot(time[shown] * 1e9, x1[shown] * 1e3, color="black", linewidth=0.8, label="x1")
    axes.legend(fontsize=7, loc="upper left")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("x1, differential (mV)")
    axes.grid(True, linewidth=0.3)
    last = int(round(time[-1] / data["period"])) - 1
    axes.set_title(f"First integrator output, {data['netlist']}, at {SETTLING_CORNER}, "
                   f"cycles {SETTLING_FIRST_CYCLE} to {last}", fontsize=9)
    save(figure, path)


def plot_loop(loops, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    for corner, data in loops.items():
        label = corner
        if "ugf" in data:
            label += f": {data['ugf'] / 1e6:.0f} MHz, {data['margin']:.0f} deg"
        top.semilogx(data["frequency"], data["mag"], linewidth=0.9, label=label)
        bottom.semilogx(data["frequency"], data["ph"], linewidth=0.9)
    top.axhline(0, color="gray", linewidth=0.6)
    bottom.axhline(-180, color="gray", linewidth=0.6)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    top.legend(fontsize=7)
    top.set_title("OTA1 differential loop gain in the first integrator", fontsize=9)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run's spec folder")
    parser.add_argument("spec", nargs="?", type=Path, default=DEFAULT_SPEC,
                        help=f"spec folder of a run (default {DEFAULT_SPEC.relative_to(ROOT)})")
    spec = parser.parse_args().spec
    if not spec.is_dir():
        raise PlotError(f"no spec folder {spec}")
    print(f"plots from {spec}")

    # Read everything first, so a bad folder leaves no half-new set of plots
    models = read_model(spec)
    fast = read_fast(spec)
    noise = read_noise(spec)
    bound = limit("noise")
    settling = read_settling(spec)
    loops = read_loop(spec)

    # Write the plots
    folder = ROOT / "doc"
    plot_linearity(models, folder / "linearity.png")
    plot_transfer(models, fast, folder / "transfer.png")
    plot_noise(noise, bound, folder / "noise.png")
    plot_settling(settling, folder / "settling.png")
    plot_loop(loops, folder / "ota1_loop.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, linearity.LinearityError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
