"""Static linearity from a fine DC sweep

The code widths come from code density: with inputs on a uniform grid of step h, code k
is W[k] = h * (number of inputs that gave k) wide. Transition levels follow as
T[k] = T[first] + sum of the widths below k. DNL is each width against the mean width,
and INL is the straight line through the first and last transitions (endpoint fit) less
each transition, both in LSB of that mean width, so a transfer that is bowed upwards has
a positive INL. The outermost codes seen are cut off by
the sweep and are left out.
"""

import os

import numpy as np


class LinearityError(Exception):
    pass


def read_transfer(path):
    """Input (V) and code columns of a sweep file, with one header line"""
    if not os.path.isfile(path):
        raise LinearityError(f"no sweep file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise LinearityError(f"{path} holds no sweep")
    header, rows = lines[0], lines[1:]
    if header != ["input_v", "code"]:
        raise LinearityError(f"{path} does not start with the header 'input_v code'")
    if any(len(row) != 2 for row in rows):
        raise LinearityError(f"{path} has a line without exactly two columns")
    try:
        inputs = np.array([float(row[0]) for row in rows])
        codes = np.array([int(row[1]) for row in rows])
    except ValueError as error:
        raise LinearityError(f"{path} holds a line that is not numbers: {error}") from None
    return inputs, codes


def write_transfer(path, inputs, codes):
    with open(path, "w") as handle:
        handle.write("input_v code\n")
        for value, code in zip(inputs, codes):
            handle.write(f"{value:.9f} {int(code)}\n")


def transitions(inputs, codes):
    """Widths and lower transition levels of the codes inside the sweep"""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if inputs.size < 16 or inputs.size != codes.size:
        raise LinearityError("the sweep is too short or its columns differ in length")
    steps = np.diff(inputs)
    step = steps.mean()
    if step <= 0 or np.any(np.abs(steps - step) > 1e-3 * step):
        raise LinearityError("the sweep inputs are not a uniform rising grid")

    if codes.min() == codes.max():
        raise LinearityError(f"every input of the sweep gave code {codes[0]}")

    # A converter whose code falls as the input rises has a swapped sign
    slope = np.polyfit(inputs, codes, 1)[0]
    if slope <= 0:
        raise LinearityError(f"the codes fall as the input rises (slope {slope:.4g} per V)")

    first, last = codes.min(), codes.max()
    inside = np.arange(first + 1, last)
    if inside.size < 3:
        raise LinearityError("the sweep covers fewer than three whole codes")
    widths = np.bincount(codes - first, minlength=last - first + 1)[1:-1] * step

    # Lower edge of the first whole code, above the inputs that gave the cut-off code
    start = inputs[0] + step * (np.count_nonzero(codes == first) - 0.5)
    levels = start + np.concatenate(([0.0], np.cumsum(widths)))
    return inside, widths, levels


def dnl_inl(inputs, codes):
    """DNL and INL in LSB for each whole code, and the mean code width in volts"""
    inside, widths, levels = transitions(inputs, codes)
    lsb = widths.mean()
    dnl = widths / lsb - 1

    # INL of each code's lower transition, against the endpoint line; a code that comes
    # early (its transition below the line) counts positive, as a transfer bowed upwards
    line = levels[0] + (levels[-1] - levels[0]) * np.arange(levels.size) / (levels.size - 1)
    inl = (line - levels)[:-1] / lsb
    return {"codes": inside, "dnl": dnl, "inl": inl, "lsb": lsb}


def worst(result):
    """Lowest DNL and largest INL magnitude"""
    return float(result["dnl"].min()), float(np.abs(result["inl"]).max())
