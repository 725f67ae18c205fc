"""Datasheet figures table from a sign-off run's values"""

import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START = "<!-- figures: written by doc/figures.py from the sign-off run's values.csv -->"
END = "<!-- end of figures -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]
MODEL_BENCHES = ("model", "noise")


def limits(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["spec"]


def values(path):
    if not os.path.isfile(path):
        raise SystemExit(f"figures: no values file {path}")
    found = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            if set(line) != {"row", "where", "value", "unit", "netlist"}:
                raise SystemExit(f"figures: {path} has unexpected columns {sorted(line)}")
            found.setdefault(line["row"], []).append(line)
    return found


def limit_text(row):
    if "min" not in row and "max" not in row:
        return "reported"
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}"
    return f">= {row['min']}" if "min" in row else f"<= {row['max']}"


def source(row, entries):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in ("ctrl_sim", "ctrl_flow"):
        return "logic"
    kinds = {entry["netlist"] for entry in entries}
    if "schematic" in kinds:
        return "schematic"
    if kinds <= {"configured", "layout"}:
        return "extracted"
    raise SystemExit(f"figures: unknown netlist kind in {sorted(kinds)}")


def corner_value(entries, corner):
    picked = [entry["value"] for entry in entries if entry["where"].split()[0] == corner]
    if not picked:
        return "-"
    numbers = sorted(float(value) for value in picked)
    text = lambda number: f"{number:.4g}"
    return text(numbers[0]) if len(set(numbers)) == 1 else f"{text(numbers[0])} .. {text(numbers[-1])}"


def table(spec_rows, found, run):
    lines = [START, "", f"Run: {run}.", "",
             "| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |",
             "|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        entries = found.get(row["name"], [])
        about = row.get("about", row["name"])
        if row.get("stretch"):
            about += " (stretch)"
        cells = [corner_value(entries, corner) if entries else "not run" for corner in CORNERS]
        lines.append(f"| {about} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source(row, entries) if entries else 'not run'} |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff")
    run = argv[2] if len(argv) > 2 else "the last sign-off run"
    sheet = os.path.join(ROOT, "doc", "datasheet.md")
    spec_rows = limits(os.path.join(ROOT, "signoff", "incadc.limits.toml"))
    with open(os.path.join(ROOT, "signoff", "incadc.toml"), "rb") as handle:
        spec_rows += tomllib.load(handle).get("spec", [])
    spec_rows += limits(os.path.join(ROOT, "signoff", "integ1.limits.toml"))
    found = values(os.path.join(folder, "incadc", "spec", "values.csv"))
    drawn = values(os.path.join(folder, "integ1", "spec", "values.csv"))
    found["ota1_gain_drawn"] = drawn.get("ota1_gain", [])
    spec_rows[-1] = dict(spec_rows[-1], name="ota1_gain_drawn")
    print(f"figures: {len(spec_rows)} rows from {folder}")

    with open(sheet) as handle:
        text = handle.read()
    if START not in text or END not in text:
        raise SystemExit(f"figures: {sheet} has no figures markers")
    head, rest = text.split(START, 1)
    tail = rest.split(END, 1)[1]
    text = head + table(spec_rows, found, run) + tail
    with open(sheet, "w") as handle:
        handle.write(text)
    print(f"figures: wrote the table into {sheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
