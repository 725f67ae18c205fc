"""Noise integration tests"""

import numpy as np
import pytest

from measure import noise
from model import blocks, netlist

CASES = "tests/cases"


def white(density=10e-9, high=1e10):
    frequency = np.geomspace(1.0, high, 3001)
    return frequency, np.full_like(frequency, density)


def test_white_spectrum_rms():
    print("10 nV/rtHz from 1 Hz to 10 GHz")
    assert noise.rms(*white()) == pytest.approx(1e-3, rel=1e-6)
    assert noise.rms(*white(), low=1e3, high=1e9) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e3), rel=1e-6)


def test_weights_of_256_cycles():
    print("decimator weights")
    assert noise.white_gain(256) == pytest.approx(np.sqrt(255 * 256 * 511 / 6) / 32640, rel=1e-9)
    assert noise.second_stage_gain(256, 1 / 8) == pytest.approx(16 * 8 / 32640, rel=1e-9)


def test_sampled_white_noise_per_conversion():
    print("white spectrum through the decimator")
    frequency, density = white()
    expected = noise.rms(frequency, density) * noise.white_gain(256)
    assert noise.decimated_rms(frequency, density, 16e6, 256) == pytest.approx(expected, rel=0.01)


def test_low_frequency_noise_passes_whole():
    print("noise confined below 1 kHz passes with unit weight")
    frequency = np.geomspace(1.0, 1e10, 3001)
    density = np.where(frequency < 1e3, 1e-6, 0.0)
    inband = noise.rms(frequency, density, 1.0, 1e3)
    assert noise.decimated_rms(frequency, density, 16e6, 256) == pytest.approx(inband, rel=0.05)


def test_ktc():
    print("kT/C of 1 pF at 27 C")
    assert noise.ktc_rms(1e-12, 27) == pytest.approx(64.4e-6, rel=0.01)


def test_short_spectrum_fails():
    print("spectrum that stops at 1 MHz")
    frequency, density = white(high=1e6)
    with pytest.raises(noise.NoiseError, match="10 fclk"):
        noise.decimated_rms(frequency, density, 16e6, 256)


@pytest.mark.parametrize("name, message", [
    ("spectrum_garbled.txt", "not a number"),
    ("spectrum_truncated.txt", "two columns"),
    ("spectrum_missing.txt", "no spectrum file"),
])
def test_bad_files_fail(name, message):
    print(f"reading {name}")
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_spectrum(f"{CASES}/{name}")


# Chopped estimate

FCLK = 16e6
K1 = 0.1346


def flicker(corner=1e3, level=1e-6):
    """1/f density, level at 1 Hz, confined below `corner`, on a spectrum to 10 GHz"""
    frequency = np.geomspace(1.0, 1e10, 4001)
    return frequency, np.where(frequency <= corner, level / np.sqrt(frequency), 0.0)


def phase_average(cycles, period):
    """rms weight of noise constant over a conversion, square wave of `period` cycles at any phase"""
    weights = noise.input_weights(cycles)
    index = np.arange(cycles)
    powers = [(weights @ np.where((index + shift) % period < period // 2, 1.0, -1.0) / weights.sum()) ** 2
              for shift in range(period)]
    return np.sqrt(np.mean(powers))


def test_chop_states_start_straight():
    print("chopper states from the first reset cycle")
    assert list(noise.chop_states(4, 0)) == [1, -1, 1, -1, 1, -1, 1, -1]
    assert list(noise.chop_states(4, 1)) == [1, 1, -1, -1, 1, 1, -1, -1]
    for bit in (0, 1):
        assert noise.chop_states(256, bit)[noise.RESET_CYCLES] == 1
    assert noise.chop_frequency(FCLK, 0) == 8e6
    assert noise.chop_frequency(FCLK, 1) == 4e6


def test_swap_cycles():
    print("swaps at every cycle at bit 0, at even cycles at bit 1")
    assert np.all(noise.swap_cycles(256, 0))
    swapped = noise.swap_cycles(256, 1)
    assert np.count_nonzero(swapped) == 128
    assert np.all(swapped[0::2]) and not np.any(swapped[1::2])


@pytest.mark.parametrize("divisor", [2, 4, 6])
def test_white_density_unchanged_by_chopping(divisor):
    print(f"white spectrum chopped at fclk/{divisor}")
    frequency, density = white()
    fch = FCLK / divisor
    at = np.geomspace(1e3, 1e9, 61)
    chopped = noise.chopped_density(frequency, density, fch, at)
    assert np.all(np.abs(chopped / 10e-9 - 1) < 0.02)


@pytest.mark.parametrize("divisor", [2, 4, 6])
def test_white_rms_unchanged_by_chopping(divisor):
    print(f"white spectrum through the decimator, chopped at fclk/{divisor}")
    frequency, density = white()
    plain = noise.decimated_rms(frequency, density, FCLK, 256)
    chopped = noise.decimated_rms(frequency, density, FCLK, 256, chop=FCLK / divisor)
    assert chopped == pytest.approx(plain, rel=0.02)


def test_chopped_density_moves_flicker_to_odd_harmonics():
    print("1/f below 1 kHz, chopped at 4 MHz")
    frequency, density = flicker()
    fch = 4e6
    at = np.array([fch - 100, fch + 100, 3 * fch + 100, 2 * fch + 100, 100.0])
    found = noise.chopped_density(frequency, density, fch, at) ** 2
    base = 1e-12 / 100
    assert found[0] == pytest.approx(4 / np.pi ** 2 * base, rel=0.01)
    assert found[1] == pytest.approx(4 / np.pi ** 2 * base, rel=0.01)
    assert found[2] == pytest.approx(4 / (9 * np.pi ** 2) * base, rel=0.01)
    assert found[3] == 0 and found[4] == 0


@pytest.mark.parametrize("divisor", [2, 4, 6, 8])
def test_flicker_drops_by_the_phase_average(divisor):
    print(f"1/f below 1 kHz, chopped at fclk/{divisor}, against the square wave at any phase")
    frequency, density = flicker()
    plain = noise.decimated_rms(frequency, density, FCLK, 256)
    chopped = noise.decimated_rms(frequency, density, FCLK, 256, chop=FCLK / divisor)
    assert plain == pytest.approx(noise.rms(frequency, density, 1.0, 1e3), rel=0.02)
    assert chopped / plain == pytest.approx(phase_average(256, divisor), rel=0.02)


def test_flicker_closed_forms_at_both_bits():
    print("1/f below 1 kHz: 1/(N - 1) at bit 0, sqrt(2)/(N - 1) at bit 1")
    frequency, density = flicker()
    plain = noise.decimated_rms(frequency, density, FCLK, 256)
    bit0 = noise.decimated_rms(frequency, density, FCLK, 256, chop=noise.chop_frequency(FCLK, 0))
    bit1 = noise.decimated_rms(frequency, density, FCLK, 256, chop=noise.chop_frequency(FCLK, 1))
    assert bit0 / plain == pytest.approx(1 / 255, rel=0.02)
    assert bit1 / plain == pytest.approx(np.sqrt(2) / 255, rel=0.02)


@pytest.mark.xfail(strict=True, reason="S_ch is the square wave at a random phase; the chopper starts "
                   "every conversion at +1, which at bit 1 leaves 2/(N - 1) of a constant, not sqrt(2)/(N - 1)")
def test_flicker_with_the_conversion_phase_at_bit_1():
    print("1/f below 1 kHz at bit 1, against the sequence that starts at +1")
    frequency, density = flicker()
    plain = noise.decimated_rms(frequency, density, FCLK, 256)
    chopped = noise.decimated_rms(frequency, density, FCLK, 256, chop=noise.chop_frequency(FCLK, 1))
    weights = noise.input_weights(256)
    states = noise.chop_states(256, 1)[noise.RESET_CYCLES:]
    assert chopped / plain == pytest.approx(abs(weights @ states) / weights.sum(), rel=0.02)


@pytest.mark.parametrize("divisor", [2, 4, 6])
def test_chopped_rms_matches_the_chopped_density(divisor):
    print(f"noise between 100 and 300 kHz chopped at fclk/{divisor}: response side against S_ch")
    frequency = np.geomspace(1.0, 1e10, 4001)
    density = np.where((frequency > 1e5) & (frequency < 3e5), 1e-7, 0.0)
    fch, harmonics = FCLK / divisor, 39
    found = noise.decimated_rms(frequency, density, FCLK, 256, chop=fch, harmonics=harmonics)

    # Integral of S_ch |H|^2 over everything that the kept harmonics reach
    grid = np.arange(1.0, (harmonics + 1) * fch + 4e5, 500.0)
    chopped = noise.chopped_density(frequency, density, fch, grid, harmonics) ** 2
    weights = noise.input_weights(256)
    plain = noise.response(weights, weights.sum(), 8192)
    periodic = np.interp(grid, np.arange(8192) * FCLK / 8192, plain, period=FCLK)
    assert found == pytest.approx(np.sqrt(np.trapezoid(chopped * periodic, grid)), rel=0.01)


@pytest.mark.parametrize("cycles", [256, 32])
def test_second_stage_flicker_weight(cycles):
    print(f"second-stage 1/f below 1 kHz at {cycles} cycles")
    frequency, density = flicker()
    found = noise.second_stage_rms(frequency, density, FCLK, cycles, K1)
    inband = noise.rms(frequency, density, 1.0, 1e3)
    assert found == pytest.approx(inband * 2 / (K1 * (cycles - 1)), rel=0.02)


def test_second_stage_white_weight():
    print("second-stage white spectrum keeps the white weight")
    frequency, density = white()
    found = noise.second_stage_rms(frequency, density, FCLK, 256, K1)
    assert found == pytest.approx(noise.rms(frequency, density) * noise.second_stage_gain(256, K1), rel=0.01)


def test_swap_term():
    print("swap term: size, proportional to Cg, half the power at bit 1")
    gate, cs1 = 0.13e-12, 0.275e-12
    per_swap = 2 * np.sqrt(2 * noise.BOLTZMANN * 358.15 * gate) / cs1
    bit0 = noise.swap_rms(gate, cs1, 85, 256, 0)
    assert bit0 == pytest.approx(per_swap * noise.white_gain(256), rel=1e-9)
    assert (noise.swap_rms(2 * gate, cs1, 85, 256, 0) / bit0) ** 2 == pytest.approx(2, rel=1e-9)
    bit1 = noise.swap_rms(gate, cs1, 85, 256, 1)
    assert (bit1 / bit0) ** 2 == pytest.approx(257 / 511, rel=1e-9)


def test_cut_spectrum_fails():
    print("reading a spectrum that stops at 1 MHz")
    frequency, density = noise.read_spectrum(f"{CASES}/spectrum_cut.txt")
    with pytest.raises(noise.NoiseError, match="10 fclk"):
        noise.decimated_rms(frequency, density, FCLK, 256, chop=4e6)
    with pytest.raises(noise.NoiseError, match="10 fclk"):
        noise.second_stage_rms(frequency, density, FCLK, 256, K1)


def test_spectrum_without_header_fails():
    print("reading a spectrum without its header")
    with pytest.raises(noise.NoiseError, match="header"):
        noise.read_spectrum(f"{CASES}/spectrum_no_header.txt")


# Gate-side capacitance of the input chopper, read from a netlist

def read_case(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


def test_gate_side_schematic():
    print("gate-side nets inside ota1, ginn the larger")
    found = netlist.gate_side(read_case("netlist_chopper_schematic.spice"))
    assert found["ginp"]["wiring"] == pytest.approx(25e-15, rel=1e-9)
    assert found["ginn"]["wiring"] == pytest.approx(35e-15, rel=1e-9)
    assert sorted(found["ginp"]["devices"]) == [("xota.xm1", "sg13_lv_pmos", "g"),
                                                ("xota.xmca", "sg13_lv_nmos", "d"),
                                                ("xota.xmcc", "sg13_lv_nmos", "d")]
    assert sorted(found["ginn"]["devices"]) == [("xota.xm2", "sg13_lv_pmos", "g"),
                                                ("xota.xmcb", "sg13_lv_nmos", "d"),
                                                ("xota.xmcd", "sg13_lv_nmos", "d")]


def test_gate_side_flat():
    print("gate-side nets of a flat extraction, ginp the larger")
    found = netlist.gate_side(read_case("netlist_chopper_flat.spice"))
    assert found["ginp"]["net"] == "xota_ginp"
    assert found["ginp"]["wiring"] == pytest.approx(37e-15, rel=1e-9)
    assert found["ginn"]["wiring"] == pytest.approx(17e-15, rel=1e-9)
    assert sorted(found["ginp"]["devices"]) == [("x0", "sg13_lv_nmos", "d"), ("x1", "sg13_lv_nmos", "s"),
                                                ("x4", "sg13_lv_pmos", "g"), ("x5", "sg13_lv_pmos", "g")]
    assert sorted(path for path, _, _ in found["ginn"]["devices"]) == ["x2", "x3", "x6", "x7"]


def test_unchopped_netlist():
    print("an OTA1 without a chopper")
    text = read_case("netlist_unchopped.spice")
    assert not netlist.chopped(text, "ota1")
    assert netlist.chopped(read_case("netlist_chopper_schematic.spice"), "ota1")
    with pytest.raises(netlist.NetlistError, match="no chopper"):
        netlist.gate_side(text)
    with pytest.raises(netlist.NetlistError, match="neither"):
        netlist.chopped(text, "ota2")


def test_terminal_capacitance():
    print("capacitance of each terminal from operating-point values")
    values = {"cgg": 30e-15, "cgsol": 7e-15, "cgdol": 6e-15, "cdd": 1e-15, "cjd": 3e-15, "css": 20e-15, "cjs": 4e-15}
    assert blocks.terminal_capacitance(values, "g") == pytest.approx(43e-15, rel=1e-9)
    assert blocks.terminal_capacitance(values, "d") == pytest.approx(10e-15, rel=1e-9)
    assert blocks.terminal_capacitance(values, "s") == pytest.approx(31e-15, rel=1e-9)
    assert blocks.terminal_capacitance(values, "dgsb") == 0
    with pytest.raises(blocks.BlockError, match="not handled"):
        blocks.terminal_capacitance(values, "gd")


def test_integrator_ports():
    print("integ1 ports in the capacitance deck")
    ports = netlist.header(read_case("netlist_chopper_schematic.spice"), "integ1")
    nodes = dict(zip(ports, blocks.integrator_ports(ports)))
    assert nodes["VSS"] == "0" and nodes["rs"] == "VDD" and nodes["ch"] == "0" and nodes["chb"] == "VDD"
    assert nodes["p2"] == "0" and nodes["x1p"] == "x1p"
    with pytest.raises(blocks.BlockError, match="no drive"):
        blocks.integrator_ports(ports + ["spare"])
