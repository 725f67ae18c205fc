"""Residual offsets and transition distances of the model bench"""

from dataclasses import replace

import numpy as np
import pytest

from model import bench, blocks, loop


def drawn_params():
    ota = loop.Ota(output=np.linspace(-1.0, 1.0, 201), error=np.linspace(-1.0, 1.0, 201) / 3000.0)
    return replace(loop.ideal(), cs1=0.27e-12, ota1=ota, ota2=ota, chop_bit=loop.CHOP_BIT)


def states_of(params):
    decisions = blocks.alternating_decisions(blocks.STATE_CYCLES + 1)
    found = loop.convert(params, [0.0], len(decisions), trace=True, decisions=decisions)
    return {"x1": found["x1_phi1"][:, 0], "x2": found["x2_phi1"][:, 0]}


@pytest.mark.parametrize("first, second", [(-0.9e-3, 0.4e-3), (0.4e-3, -0.9e-3), (0.0, 0.0)])
def test_residuals_recovered(first, second):
    print(f"residual offsets {first * 1e6:.0f} and {second * 1e6:.0f} uV found again from the drifts")
    params = drawn_params()
    states = states_of(replace(params, residual1=first, residual2=second))
    found1, found2 = bench.residual_offsets(params, states)
    assert found1 == pytest.approx(first, abs=2e-6)
    assert found2 == pytest.approx(second, abs=2e-6)


def test_residual_sign():
    print("a positive input-side residual moves x1 up, as a positive input does")
    params = drawn_params()
    plain = states_of(params)
    moved = states_of(replace(params, residual1=1e-3))
    drift = (moved["x1"][-1] - moved["x1"][0]) - (plain["x1"][-1] - plain["x1"][0])
    assert drift == pytest.approx(blocks.STATE_CYCLES * params.k1 * 1e-3, rel=0.01)


def test_forced_decisions_balance_x1():
    print("decisions -1, +1, +1, -1 at zero input bring an ideal x1 back to zero every second cycle")
    states = states_of(loop.ideal())
    assert np.allclose(states["x1"][::2], states["x1"][0], atol=1e-6)
    assert abs(states["x1"][1] - states["x1"][0]) > 0.05


def test_transition_distance():
    print("fast-mode transition next to +0.3 V in the ideal loop: 0.64 mV")
    codes, distances = bench.transition_distance(loop.ideal(), [0.3, -0.3], bench.FAST)
    assert list(codes) == [1014, -1014]
    assert distances[0] == pytest.approx(0.645e-3, abs=0.01e-3)
    assert distances[1] == pytest.approx(0.645e-3, abs=0.01e-3)
