"""Linearity extraction tests"""

import numpy as np
import pytest

from measure import linearity

LSB = 1.2 / 4096
CASES = "tests/cases"


def sweep(shape=lambda x: 0.0, step=0.05):
    """Codes of a converter whose transfer is x/LSB plus a shape in LSB"""
    inputs = np.arange(-0.45 + 0.013 * LSB, 0.45, step * LSB)
    codes = np.floor(inputs / LSB + 0.5 + shape(inputs)).astype(int)
    return inputs, codes


def bow(peak):
    return lambda x: peak * (1 - (x / 0.45) ** 2)


def test_ideal_ramp_is_linear():
    print("ideal ramp")
    result = linearity.dnl_inl(*sweep())
    dnl, inl = linearity.worst(result)
    assert abs(result["lsb"] / LSB - 1) < 1e-3
    assert dnl > -0.06 and inl < 0.06


def test_bow_found_at_mid_scale():
    print("bowed ramp, 1.5 LSB at mid-scale")
    result = linearity.dnl_inl(*sweep(bow(1.5)))
    _, inl = linearity.worst(result)
    assert inl == pytest.approx(1.5, abs=0.05)
    assert result["inl"][list(result["codes"]).index(0)] == pytest.approx(1.5, abs=0.05)
    assert result["inl"][list(result["codes"]).index(1000)] == pytest.approx(1.5 * (1 - (1000 * LSB / 0.45) ** 2), abs=0.05)


def test_negative_bow_keeps_its_size():
    print("bowed ramp, -1.5 LSB at mid-scale")
    result = linearity.dnl_inl(*sweep(bow(-1.5)))
    assert linearity.worst(result)[1] == pytest.approx(1.5, abs=0.05)
    assert result["inl"].min() == pytest.approx(-1.5, abs=0.05)


def test_missing_code():
    print("code 100 never given")
    inputs, codes = sweep()
    codes = np.where(codes == 100, 101, codes)
    result = linearity.dnl_inl(inputs, codes)
    index = list(result["codes"]).index(100)
    assert result["dnl"][index] == pytest.approx(-1.0, abs=1e-9)
    assert result["dnl"][index + 1] == pytest.approx(1.0, abs=0.06)
    assert linearity.worst(result)[0] == pytest.approx(-1.0, abs=1e-9)


def from_widths(widths, step=0.05):
    """Codes of a sweep across codes of the given widths in LSB, from code 0"""
    edges = np.concatenate(([0.0], np.cumsum(widths))) * LSB
    inputs = np.arange(-0.5 * LSB, edges[-1] + 0.5 * LSB, step * LSB)
    return inputs, np.searchsorted(edges, inputs, side="right")


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_lowest_dnl_in_both_orders(first, second):
    print(f"narrow codes of {first} and {second} LSB")
    widths = np.ones(1000)
    widths[300], widths[700] = first, second
    widths[301] += 1 - first
    widths[701] += 1 - second
    result = linearity.dnl_inl(*from_widths(widths))
    dnl, _ = linearity.worst(result)
    assert dnl == pytest.approx(-0.7, abs=0.06)


def wave(low, high):
    """INL of low at a quarter of the range and high at three quarters"""
    return lambda x: np.where(x < 0, low, high) * np.sin(np.pi * np.abs(x) / 0.45)


@pytest.mark.parametrize("low, high", [(1.2, -1.6), (-1.6, 1.2)])
def test_largest_inl_in_both_orders(low, high):
    print(f"INL of {low} and {high} LSB")
    _, inl = linearity.worst(linearity.dnl_inl(*sweep(wave(low, high))))
    assert inl == pytest.approx(1.6, abs=0.06)


def test_swapped_sign_is_caught():
    print("codes falling with the input")
    inputs, codes = sweep()
    with pytest.raises(linearity.LinearityError, match="fall"):
        linearity.dnl_inl(inputs, -codes)


def test_stuck_code_is_caught():
    print("one code over the whole sweep")
    inputs, codes = sweep()
    with pytest.raises(linearity.LinearityError, match="every input"):
        linearity.dnl_inl(inputs, np.full_like(codes, 2047))


def test_transfer_file_round_trip(tmp_path):
    print("sweep written and read back")
    inputs, codes = sweep(bow(1.5))
    path = tmp_path / "transfer.txt"
    linearity.write_transfer(path, inputs, codes)
    read_inputs, read_codes = linearity.read_transfer(str(path))
    assert np.array_equal(read_codes, codes)
    assert np.allclose(read_inputs, inputs, atol=1e-9)


@pytest.mark.parametrize("name, message", [
    ("transfer_garbled.txt", "not numbers"),
    ("transfer_truncated.txt", "two columns"),
    ("transfer_missing.txt", "no sweep file"),
])
def test_bad_files_fail(name, message):
    print(f"reading {name}")
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.read_transfer(f"{CASES}/{name}")
