"""Whole-circuit conversion decoding"""

import math
import os
import sys

import numpy as np

K1 = 1 / 8
K2 = 0.4
R = 2.4
CODE_BITS = 12
OVER_RANGE_RUN = 16

# The controller's scaler gives a code and its valid pulse this many cycles
# after its conversion ends, during the next conversion.
SCALE_LATENCY = 13


class RunError(Exception):
    pass


def read_wrdata(path):
    if not os.path.isfile(path):
        raise RunError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise RunError(f"{path} has no header or no data")
    if any(len(row) != len(header) for row in rows):
        raise RunError(f"{path} rows do not match its {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RunError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RunError(f"{path} rows do not match its {len(header)} columns")
    names = [name.lower() for name in header]
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise RunError(f"the waveform file has no column {name}")


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    return np.interp(at, time, signal)


def denominator(cycles):
    return cycles * (cycles - 1) / 2


def decode(bits):
    """D = sum over j of (N - 1 - j + r) v[j], with v as +1 and -1"""
    cycles = len(bits)
    signs = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    weights = cycles - 1 - np.arange(cycles) + R
    return float(np.dot(weights, signs))


def scaled_code(value, cycles):
    code = math.floor(value * 2048 / denominator(cycles) + 0.5)
    return max(-2048, min(2047, code))


def cycle_table(waves, vdd):
    """Sample each controller cycle at the cclk rising edge that ends it"""
    time = column(waves, "time")
    threshold = vdd / 2
    edges = rising_edges(time, column(waves, "cclk"), threshold)
    if len(edges) < 8:
        raise RunError(f"only {len(edges)} controller clock edges in the run")
    before = edges - 1e-9
    logic = lambda name, at: sample(time, column(waves, name), at) > threshold
    table = {
        "edge": edges,
        "v": logic("v", edges),
        "reset": logic("rsi", before),
        "cal": logic("cali", before),
        "valid": logic("valid", before),
        "code": np.zeros(len(edges), dtype=int),
    }
    for bit in range(CODE_BITS):
        table["code"] += logic(f"code{bit}", before).astype(int) << bit
    table["code"] = np.where(table["code"] >= 2048, table["code"] - 4096, table["code"])
    if "x2" in waves:
        table["x2"] = sample(time, waves["x2"], before)
    return table


def conversions(table):
    """Runs of integration cycles, with their bitstream and calibration flag"""
    found = []
    start = None
    for index, reset in enumerate(table["reset"]):
        if not reset and start is None:
            start = index
        if reset and start is not None:
            found.append(_conversion(table, start, index))
            start = None
    return found


def _conversion(table, start, stop):
    bits = table["v"][start:stop]
    result = {
        "start": table["edge"][start],
        "start_row": start,
        "cycles": stop - start,
        "cal": bool(table["cal"][start]),
        "bits": bits,
        "d": decode(bits),
    }
    if "x2" in table:
        result["x2_end"] = float(table["x2"][stop - 1])
    return result


def valid_codes(table):
    return [int(code) for code, valid in zip(table["code"], table["valid"]) if valid]


def code_row(conv, cycles):
    """Cycle whose valid carries a conversion's code, an over-range stop or not"""
    return conv["start_row"] + cycles + SCALE_LATENCY


def bench_code(conv, calibration, cycles):
    """Code of a conversion; one cut short by the over-range stop is full scale"""
    if conv["cycles"] < cycles:
        return 2047 if conv["bits"][-1] else -2048
    return scaled_code(conv["d"] - calibration["d"], cycles)


def summarize(table, cycles):
    # Keep whole conversions and those the over-range stop cut short (16 equal decisions)
    found = [conv for conv in conversions(table) if OVER_RANGE_RUN <= conv["cycles"] <= cycles]
    calibrations = [conv for conv in found if conv["cal"] and conv["cycles"] == cycles]
    if not calibrations:
        raise RunError(f"no calibration conversion of {cycles} cycles")
    calibration = calibrations[0]
    later = [conv for conv in found if not conv["cal"] and conv["start"] > calibration["start"]]

    # Leave out a conversion whose code is due after the run ends
    rows = len(table["edge"])
    due = [conv for conv in later if code_row(conv, cycles) < rows]
    bench_codes = [bench_code(conv, calibration, cycles) for conv in due]

    # Every valid pulse must sit where a conversion's code is due
    due_rows = {code_row(conv, cycles) for conv in due}
    misplaced = [int(row) for row in np.nonzero(table["valid"])[0] if row not in due_rows]
    return {
        "calibration": calibration,
        "conversions": due,
        "pending": len(later) - len(due),
        "bench_codes": bench_codes,
        "codes": valid_codes(table),
        "misplaced": misplaced,
    }


def report(name, value):
    print(f"{name} = {value}")


MODES = {
    "fast": (32, 3),
    "normal": (256, 1),
    "overrange": (32, 3),
    "ramp": (32, 1),
}


def figures(mode, codes, calibration, cycles):
    """Figures of each bench, from its calibrated codes in order"""
    found = {"offset_uncal_codes": scaled_code(calibration["d"], cycles), "dcal": round(calibration["d"], 1)}
    if mode == "fast":
        found.update(zero_code=codes[0], error_p03=codes[1] - 1024, error_m03=codes[2] + 1024)
    elif mode == "normal":
        found.update(error_p03=codes[0] - 1024)
    elif mode == "overrange":
        found.update(code_before=codes[0], code_over=codes[1], recovery_codes=codes[2] - codes[0])
    return found


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise RunError("usage: python3 -m measure.adc " + "|".join(MODES))
    mode = argv[1]
    cycles, wanted = MODES[mode]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0)
    waves = read_wrdata(os.path.join(folder, "adc.txt"))
    if vdd <= 0:
        vdd = float(np.max(column(waves, "vdd")))
    table = cycle_table(waves, vdd)
    result = summarize(table, cycles)

    # Report each conversion as it is decoded
    calibration = result["calibration"]
    print(f"calibration conversion at {calibration['start'] * 1e6:.3f} us, D = {calibration['d']:.1f}")
    for conv, code in zip(result["conversions"], result["bench_codes"]):
        print(f"conversion at {conv['start'] * 1e6:.3f} us, D = {conv['d']:.1f}, bench code {code}")
    if result["pending"]:
        print(f"{result['pending']} conversion left out, its code due after the run ends")
    print(f"controller codes {result['codes']}")
    if result["misplaced"]:
        print(f"valid pulses away from a due code, at cycles {result['misplaced']}")

    codes = result["codes"]
    if len(codes) < wanted:
        raise RunError(f"{len(codes)} valid codes, {wanted} expected")
    mismatch = sum(1 for a, b in zip(codes, result["bench_codes"]) if a != b)
    mismatch += abs(len(result["bench_codes"]) - len(codes))
    mismatch += len(result["misplaced"])
    report("decode_mismatch", mismatch)
    if "x2_end" in calibration:
        report("cal_residue_mv", round(calibration["x2_end"] * 1e3, 4))
    for name, value in figures(mode, codes, calibration, cycles).items():
        report(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RunError as error:
        print(f"adc decode failed: {error}", file=sys.stderr)
        sys.exit(1)
