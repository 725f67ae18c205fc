"""Conversion decoding tests"""

import numpy as np
import pytest

from measure import adc

CASES = "tests/cases"


def ideal_bits(u, cycles):
    x1 = x2 = 0.0
    bits = []
    for n in range(cycles):
        v = 1 if n == 0 or x2 >= 0 else -1
        bits.append(v)
        x1, x2 = x1 + adc.K1 * (u - v), x2 + adc.K2 * x1 - adc.R * adc.K1 * adc.K2 * v
    return bits


def cycle_waves(bits_per_conversion, cal_flags, codes, cycles=32, latency=adc.SCALE_LATENCY, tail=None,
                vdd=1.2, period=62.5e-9):
    """Logic of a run, cycle by cycle: 4 reset cycles and `cycles` more for each conversion, reset
    held after an over-range stop, and each calibrated code valid `latency` cycles after its end"""
    rows = []
    due = {}
    for bits, cal, result in zip(bits_per_conversion, cal_flags, codes):
        for index in range(4 + cycles):
            running = 4 <= index < 4 + len(bits)
            rows.append({"v": running and bits[index - 4] > 0, "rsi": not running, "cali": cal,
                         "valid": False, "code": 0})
        if not cal:
            due[len(rows) + latency] = result

    # The next conversion starts after the last one; `tail` cycles of it end the run
    tail = latency + 2 if tail is None else tail
    for index in range(tail):
        rows.append({"v": index % 2 == 0, "rsi": index < 4, "cali": False, "valid": False, "code": 0})
    code = 0
    for index, row in enumerate(rows):
        if index in due:
            code = due[index]
            row["valid"] = True
        row["code"] = code

    # Clock edges at (m + 1/2) periods end cycle m; levels change a quarter period later
    time = np.arange(0, (len(rows) + 0.5) * period, period / 16)
    index = np.clip(np.floor(time / period + 0.25).astype(int), 0, len(rows) - 1)
    waves = {"time": time, "cclk": vdd * (np.floor(time / period + 0.5) > np.floor(time / period))}
    for name in ("v", "rsi", "cali", "valid"):
        waves[name] = vdd * np.array([float(rows[i][name]) for i in index])
    for bit in range(12):
        waves[f"code{bit}"] = vdd * np.array([float((rows[i]["code"] & 0xFFF) >> bit & 1) for i in index])
    return waves


def test_decode_ideal_loop_gives_input():
    print("decoding ideal bitstreams at four inputs")
    for u, cycles in ((0.5, 32), (-0.5, 32), (0.5, 256), (0.123, 256)):
        code = adc.scaled_code(adc.decode(ideal_bits(u, cycles)), cycles)
        # the residue x2[N] stays within 0.3 of the reference, so the error is bounded by it
        bound = 1 + 0.3 / (adc.K1 * adc.K2) * 2048 / adc.denominator(cycles)
        assert abs(code - u * 2048) <= bound, (u, cycles, code)
    assert adc.scaled_code(adc.decode(ideal_bits(0.5, 256)), 256) in (1023, 1024, 1025)


def test_decode_sign_swap_is_caught():
    bits = ideal_bits(0.5, 256)
    code = adc.scaled_code(adc.decode(bits), 256)
    swapped = adc.scaled_code(adc.decode([-b for b in bits]), 256)
    assert code > 1000
    assert swapped < -1000


def test_decode_weights_not_reversed():
    # a single +1 at the first cycle carries the largest weight, N - 1 + r
    first = [1] + [-1, 1] * 15 + [-1]
    last = [-1, 1] * 15 + [-1] + [1]
    assert adc.decode(first) - adc.decode(last) > 0


def test_scaled_code_saturates_and_rounds():
    assert adc.scaled_code(1e9, 32) == 2047
    assert adc.scaled_code(-1e9, 32) == -2048
    assert adc.scaled_code(496 / 2048 * 0.5, 32) == 1
    assert adc.scaled_code(-496 / 2048 * 0.4, 32) == 0


def test_run_table_recovers_codes():
    print("decoding a synthetic fast-mode run")
    cal_bits = ideal_bits(0.0, 32)
    plus_bits = ideal_bits(0.5, 32)
    minus_bits = ideal_bits(-0.25, 32)
    d_cal = adc.decode(cal_bits)
    plus = adc.scaled_code(adc.decode(plus_bits) - d_cal, 32)
    minus = adc.scaled_code(adc.decode(minus_bits) - d_cal, 32)
    waves = cycle_waves([cal_bits, plus_bits, minus_bits], [True, False, False], [0, plus, minus])
    table = adc.cycle_table(waves, 1.2)
    result = adc.summarize(table, 32)
    assert result["bench_codes"] == [plus, minus]
    assert result["codes"] == [plus, minus]
    assert result["misplaced"] == [] and result["pending"] == 0
    assert plus > 1000 and minus < -400


def test_code_comes_after_the_scaling_latency():
    print("decoding runs that end before and after the last code is due")
    cal_bits = ideal_bits(0.0, 32)
    plus_bits = ideal_bits(0.5, 32)
    minus_bits = ideal_bits(-0.25, 32)
    d_cal = adc.decode(cal_bits)
    plus = adc.scaled_code(adc.decode(plus_bits) - d_cal, 32)
    minus = adc.scaled_code(adc.decode(minus_bits) - d_cal, 32)
    conversions = ([cal_bits, plus_bits, minus_bits], [True, False, False], [0, plus, minus])

    # The run stops one cycle before the last code: that conversion is left out
    waves = cycle_waves(*conversions, tail=adc.SCALE_LATENCY)
    result = adc.summarize(adc.cycle_table(waves, 1.2), 32)
    assert result["bench_codes"] == [plus] and result["codes"] == [plus]
    assert result["pending"] == 1 and result["misplaced"] == []

    # The code of a conversion comes out during the next one, SCALE_LATENCY cycles in
    table = adc.cycle_table(cycle_waves(*conversions), 1.2)
    rows = list(np.nonzero(table["valid"])[0])
    starts = [conv["start_row"] for conv in adc.conversions(table)]
    assert rows == [start + 32 + adc.SCALE_LATENCY for start in starts[1:3]]


def test_valid_at_the_conversion_end_is_misplaced():
    print("decoding a run whose valid pulses come without the scaling latency")
    cal_bits = ideal_bits(0.0, 32)
    plus_bits = ideal_bits(0.5, 32)
    plus = adc.scaled_code(adc.decode(plus_bits) - adc.decode(cal_bits), 32)
    waves = cycle_waves([cal_bits, plus_bits], [True, False], [0, plus], latency=0, tail=adc.SCALE_LATENCY + 2)
    result = adc.summarize(adc.cycle_table(waves, 1.2), 32)
    assert result["codes"] == [plus] and result["bench_codes"] == [plus]
    assert len(result["misplaced"]) == 1


def test_run_without_calibration_fails():
    bits = ideal_bits(0.5, 32)
    waves = cycle_waves([bits, bits], [False, False], [0, 0])
    with pytest.raises(adc.RunError):
        adc.summarize(adc.cycle_table(waves, 1.2), 32)


def test_missing_file_fails(tmp_path):
    with pytest.raises(adc.RunError):
        adc.read_wrdata(str(tmp_path / "absent.txt"))


def test_garbled_file_fails():
    with pytest.raises(adc.RunError):
        adc.read_wrdata(f"{CASES}/adc_garbled.txt")
    with pytest.raises(adc.RunError):
        adc.read_wrdata(f"{CASES}/adc_short_row.txt")


def test_missing_column_fails():
    waves = {"time": np.linspace(0, 1e-6, 10), "cclk": np.zeros(10)}
    with pytest.raises(adc.RunError):
        adc.cycle_table(waves, 1.2)


def test_figures_name_each_code():
    calibration = {"d": 10.0}
    fast = adc.figures("fast", [1, 1030, -1020], calibration, 32)
    assert (fast["zero_code"], fast["error_p03"], fast["error_m03"]) == (1, 6, 4)
    over = adc.figures("overrange", [2, 2047, 5], calibration, 32)
    assert (over["code_over"], over["recovery_codes"]) == (2047, 3)
    assert adc.figures("normal", [1000], calibration, 256)["error_p03"] == -24


def test_stopped_conversion_reads_full_scale():
    print("decoding a run with an over-range stop")
    cal_bits = ideal_bits(0.0, 32)
    zero_bits = ideal_bits(0.0, 32)
    stopped = [1, -1] + [1] * 16
    waves = cycle_waves([cal_bits, stopped, zero_bits], [True, False, False], [0, 2047, 0])
    result = adc.summarize(adc.cycle_table(waves, 1.2), 32)
    assert result["bench_codes"] == [2047, 0]
    negative = [1, -1, 1] + [-1] * 16
    waves = cycle_waves([cal_bits, negative], [True, False], [0, -2048])
    assert adc.summarize(adc.cycle_table(waves, 1.2), 32)["bench_codes"] == [-2048]
