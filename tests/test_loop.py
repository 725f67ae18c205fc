"""Chopping in the loop model"""

from dataclasses import replace

import numpy as np
import pytest

from model import loop

CI1, CP1, CS1, CG = 2e-12, 0.2e-12, 0.27e-12, 0.1e-12
OFFSET = 1e-3


def linear_ota(gain=1000.0, offset=OFFSET):
    output = np.linspace(-1.0, 1.0, 201)
    return loop.Ota(output=output, error=output / gain, offset=offset)


def test_phi1_swap_step():
    print("PHI1 swap: offset step of 2 (Ci1 + Cp1) Vos, Cg's charge 2 Cg e")
    gain = 1000.0
    first = loop.Integrator(linear_ota(gain), CS1, CI1, CP1, 28e-9, CG)
    hold = CI1 + CP1 + CG
    x = 0.1
    expected = x - (2 * (CI1 + CP1) * OFFSET + 2 * CG * x / gain) / (CI1 + hold / gain)
    assert first.chop(x, -1.0, 1.0) == pytest.approx(expected, rel=1e-9)
    expected = x + (2 * (CI1 + CP1) * OFFSET - 2 * CG * x / gain) / (CI1 + hold / gain)
    assert first.chop(x, 1.0, -1.0) == pytest.approx(expected, rel=1e-9)
    assert first.chop(x, 1.0, 1.0) == x


def test_phi1_reset_release():
    print("PHI1 after the reset: the summing node leaves vcmi, no charge from Cg")
    first = loop.Integrator(linear_ota(gain=1e9), CS1, CI1, CP1, 28e-9, CG)
    assert first.chop(0.0, 1.0, 0.0) == pytest.approx((CI1 + CP1 + CG) * OFFSET / CI1, rel=1e-6)


def test_phi2_offset_follows_chopper():
    print("PHI2: Cs1 c[n] Vos")
    first = loop.Integrator(linear_ota(gain=1e9), CS1, CI1, CP1, 28e-9, CG)
    for state in (1.0, -1.0):
        assert first.step(0.0, 0.0, state) == pytest.approx(state * CS1 * OFFSET / CI1, rel=1e-6)


@pytest.mark.parametrize("bit", [0, 1])
def test_x1_square_wave(bit):
    print(f"x1 with the decisions held at +1 and u = VREF, chopped by bit {bit}")
    params = replace(loop.ideal(), ci1=CI1, cs1=CS1, cp1=0.0, cg=CG, chop_bit=bit,
                     ota1=loop.Ota(offset=OFFSET), cmp_offset=10.0)
    found = loop.convert(params, [params.vref], 16, trace=True)
    states = loop.chop_states(16, bit)[loop.RESET_CYCLES:]
    k1, share = CS1 / CI1, CG / CI1

    # Closed form with an ideal OTA: the summing node follows -c[n] Vos
    x, previous, phi1, phi2 = 0.0, 0.0, [], []
    for state in states:
        if state != previous:
            x += (1 + share) * (state - previous) * OFFSET
            if state * previous < 0:
                x -= 2 * share * state * OFFSET
        previous = state
        phi1.append(x)
        x += k1 * state * OFFSET
        phi2.append(x)
    assert found["x1_phi1"][:, 0] == pytest.approx(phi1, abs=1e-12)
    assert found["x1_phi2"][:, 0] == pytest.approx(phi2, abs=1e-12)
    swing = {0: 2 - k1, 1: 2.0}[bit] * OFFSET
    assert np.ptp(found["x1_phi1"][:, 0]) == pytest.approx(swing, rel=1e-6)
    assert found["peak_x1"][0] == pytest.approx(np.max(np.abs(phi1 + phi2)), rel=1e-9)


def test_chopping_without_offset_changes_nothing():
    print("chopped and unchopped models agree when OTA1 has no offset and Cg is zero")
    inputs = np.linspace(-0.45, 0.45, 61) + 0.0013
    plain = loop.convert(loop.ideal(), inputs, 256)
    for bit in (0, 1):
        chopped = loop.convert(replace(loop.ideal(), chop_bit=bit), inputs, 256)
        assert np.array_equal(plain["d"], chopped["d"])


def test_chopped_offset_leaves_little():
    print("1 mV of OTA1 offset: whole in D without chopping, under 1/(N - 1) of it chopped")
    inputs = np.linspace(-0.45, 0.45, 181) + 0.0013
    base = loop.ideal()
    shifted = replace(base, ota1=loop.Ota(offset=OFFSET))
    whole = OFFSET / base.vref * loop.denominator(256)
    plain = np.mean(loop.convert(shifted, inputs, 256)["d"] - loop.convert(base, inputs, 256)["d"])
    assert plain == pytest.approx(whole, rel=0.05)
    for bit in (0, 1):
        chopped = replace(shifted, chop_bit=bit, cg=CG)
        left = np.mean(loop.convert(chopped, inputs, 256)["d"] - loop.convert(replace(base, chop_bit=bit, cg=CG),
                                                                            inputs, 256)["d"])
        assert abs(left) < whole / 50
