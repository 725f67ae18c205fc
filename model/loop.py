"""Second-order incremental modulator and its decimator, cycle by cycle

Voltages are differential, in volts. With u the input, v the decision and VREF the
differential reference, the ideal loop is

    v[n]    = sign(x2[n])                      (v[0] = +1, forced)
    x1[n+1] = x1[n] + k1 (u - v[n] VREF)
    x2[n+1] = x2[n] + k2 x1[n] - r k1 k2 v[n] VREF

with k1 = Cs1/Ci1, k2 = Cs2a/Ci2 and r = Cs2b Ci1 / (Cs1 Cs2a). The model adds the
circuit effects below, each with the capacitors of the netlist as built.

Finite OTA gain. An OTA holds its output x with a differential input e(x), the inverse
of its DC transfer curve (e is about x/A at the centre and grows at the swing edges).
Charge on the summing node of the first integrator, whose parasitic to ground is Cp1,
is conserved from the end of PHI1 to the end of PHI2:

    Ci1 x1' + (Ci1 + Cp1 + Cs1) e1(x1') = Ci1 x1 + (Ci1 + Cp1) e1(x1) + Cs1 (u + w1 - v VREF + Vos1)

where w1 is the input-referred noise sample and Vos1 the OTA offset. The second
integrator has the same form with Cs2a x1 - Cs2b v VREF on the right. The left side
rises monotonically with x', so x' is found by inverting a table of it. Beyond the
ends of the OTA's transfer curve x' is held at them, which is the clipping at each
OTA's output range.

Chopping. OTA1's offset is inside its choppers, so its summing node sits at
s = e1(x1) - c[n] Vos1, where c[n] is the chopper state in cycle n: +1 when bit b of the
controller's cycle count is 0, and the count starts at 0 with the first of the four
reset cycles. The finite-gain term is not chopped, because Ci1 closes the loop outside
both choppers. The chopper takes its new state at the start of PHI1, when Cs1 is off the
summing node, and at a swap the gate-side capacitance Cg carries its voltage to the
other summing node. Charge on the summing node in PHI1 gives x1m, the output that Cs2a
samples:

    Ci1 x1m + H e1(x1m) = Ci1 x1 + H e1(x1) + H (c[n] - c[n-1]) Vos1 + q[n]
    q[n] = -2 Cg (e1(x1) - c[n-1] Vos1)   at a swap (c[n] = -c[n-1]), else 0

with H = Ci1 + Cp1 + Cg. The reset holds the summing nodes at vcmi, which counts as
c[-1] = 0. PHI2 then moves x1m to x1' by the balance above with Cs1 c[n] Vos1 in place
of Cs1 Vos1. Without chopping c[n] = 1 and Cg = 0, and the model is the one above.

Incomplete settling. The output moves by dx = x' - x in PHI2 and keeps the error

    eps = exp(-T/tau)                                  for |dx| <= SR tau
    eps = (SR tau / |dx|) exp(-(T - t_s)/tau),  t_s = (|dx| - SR tau)/SR   (slewing first)
    eps = 1 - SR T / |dx|                              when slewing takes all of T

so the integrator ends at x + (1 - eps) dx. T is the settling time of the phase, tau
the closed-loop time constant and SR the slew rate, all from block benches.

Residual offsets. Charge that no OTA offset explains (unbalanced switch charge, the
chopper's swaps as drawn) enters as two constants: Vr1, added to the input in Cs1's
charge, and Vr2, added to x1 in Cs2a's charge. A block bench of both integrators at zero
input, with the decisions alternating and every switch and chopper running, gives both.

Comparator. v[n] = P sign(x2[n] + Vos_c), with the first decision forced to +1. Its
polarity P is +1 when the cell is wired as the loop needs.

Reset residue. The reset leaves x1[0] = a_res + b_res u, because the reset switches'
charge depends on the input on the plates when they open. Calibration removes a_res
and leaves the gain error b_res.

Noise. w1[n] is drawn from a seeded normal generator of rms sigma1 (kT/C of Cs1 in both
phases and OTA1's sampled noise, referred to the input). w2[n], at the input of the
second integrator, has rms sigma2.

Decimator. D = sum over j of (N - 1 - j + r_d) v[j], with the decoder's r_d = 2.4, and
code = round((D - Dcal) 2048 / (N (N - 1)/2)), saturated to 12 bits. Sixteen equal
decisions in a row stop the conversion at full scale.
"""

from dataclasses import dataclass, field, replace

import numpy as np

from measure.noise import RESET_CYCLES, chop_states

DECODER_R = 2.4
OVER_RANGE_RUN = 16

# Bit of the controller's cycle count that drives the chopper (fclk/4)
CHOP_BIT = 1


@dataclass
class Ota:
    """DC transfer of one OTA: differential input e needed for each output x"""

    output: np.ndarray = field(default_factory=lambda: np.array([-10.0, 10.0]))
    error: np.ndarray = field(default_factory=lambda: np.zeros(2))
    offset: float = 0.0
    tau: float = 0.0
    slew: float = np.inf

    def gain_at(self, x):
        slope = np.gradient(self.error, self.output)
        return 1 / np.interp(x, self.output, slope)


@dataclass
class Params:
    """Everything the loop needs, in volts, farads and seconds"""

    vref: float = 0.6
    cs1: float = 250e-15
    ci1: float = 2e-12
    cp1: float = 0.0
    cs2a: float = 200e-15
    cs2b: float = 60e-15
    ci2: float = 500e-15
    cp2: float = 0.0
    ota1: Ota = field(default_factory=Ota)
    ota2: Ota = field(default_factory=Ota)
    settle_time: float = 28e-9
    cmp_offset: float = 0.0
    cmp_polarity: int = 1
    reset_offset: float = 0.0
    reset_gain: float = 0.0
    sigma1: float = 0.0
    sigma2: float = 0.0
    cg: float = 0.0
    chop_bit: int = None
    residual1: float = 0.0
    residual2: float = 0.0

    @property
    def k1(self):
        return self.cs1 / self.ci1

    @property
    def k2(self):
        return self.cs2a / self.ci2

    @property
    def r(self):
        return self.cs2b * self.ci1 / (self.cs1 * self.cs2a)

    def noiseless(self):
        return replace(self, sigma1=0.0, sigma2=0.0)


def ideal():
    """Capacitor ratios of the plan, ideal OTAs and comparator"""
    return Params()


def settle_error(step, tau, slew, time):
    """Fraction of an output step left at the end of the phase"""
    size = np.abs(step)
    if tau <= 0:
        return np.zeros_like(size)
    linear = slew * tau
    with np.errstate(divide="ignore", invalid="ignore"):
        slewing = np.maximum(size - linear, 0) / slew
        error = np.where(size <= linear, np.exp(-time / tau),
                         linear / size * np.exp(-(time - slewing) / tau))
        error = np.where(slewing >= time, 1 - slew * time / size, error)
    return np.where(size > 0, error, 0.0)


class Integrator:
    """One switched-capacitor integrator solved through its charge balance"""

    def __init__(self, ota, cs, ci, cp, settle_time, cg=0.0):
        self.ota = ota
        self.cs = cs
        self.ci = ci
        self.cg = cg
        self.hold = ci + cp + cg
        self.total = self.hold + cs
        self.settle_time = settle_time
        self.table_x = ota.output
        self.table_q = ci * ota.output + self.total * ota.error
        self.table_hold = ci * ota.output + self.hold * ota.error
        if np.any(np.diff(self.table_q) <= 0) or np.any(np.diff(self.table_hold) <= 0):
            raise ValueError("the OTA transfer curve is not monotonic")

    def chop(self, x, state, previous):
        """Output after PHI1, in which the chopper goes from `previous` to `state`"""
        if state == previous:
            return x
        error = np.interp(x, self.ota.output, self.ota.error)
        charge = self.hold * (state - previous) * self.ota.offset
        if state * previous < 0:
            charge = charge - 2 * self.cg * (error - previous * self.ota.offset)
        balance = self.ci * x + self.hold * error + charge
        return np.interp(balance, self.table_hold, self.table_x)

    def step(self, x, charge, state=1.0):
        """New output after PHI2, for the charge delivered by the sampling capacitors"""
        error = np.interp(x, self.ota.output, self.ota.error)
        balance = self.ci * x + self.hold * error + charge + self.cs * state * self.ota.offset
        final = np.interp(balance, self.table_q, self.table_x)
        moved = final - x
        return x + (1 - settle_error(moved, self.ota.tau, self.ota.slew, self.settle_time)) * moved


def convert(params, inputs, cycles, seed=None, trace=False, decisions=None):
    """Decisions of one conversion for each input; returns D and, on request, states

    decisions, when given, replaces the comparator with a fixed sequence of +-1.
    """
    u = np.atleast_1d(np.asarray(inputs, dtype=float))
    first = Integrator(params.ota1, params.cs1, params.ci1, params.cp1, params.settle_time, params.cg)
    second = Integrator(params.ota2, params.cs2a, params.ci2, params.cp2, params.settle_time)
    rng = np.random.default_rng(seed)

    # Chopper states of the integration cycles; the reset holds the summing nodes at vcmi
    if params.chop_bit is None:
        states, previous = np.ones(cycles), 1.0
    else:
        states, previous = chop_states(cycles, params.chop_bit)[RESET_CYCLES:], 0.0

    x1 = params.reset_offset + params.reset_gain * u
    x2 = np.zeros_like(u)
    d = np.zeros_like(u)
    run = np.zeros_like(u)
    last = np.zeros_like(u)
    stopped = np.zeros(u.shape, dtype=bool)
    peak1 = np.abs(x1)
    peak2 = np.zeros_like(u)
    bits, sampled, held, second_held = [], [], [], []

    for n in range(cycles):
        # decide, the first decision forced
        if decisions is not None:
            v = np.full_like(u, decisions[n])
        elif n == 0:
            v = np.ones_like(u)
        else:
            v = params.cmp_polarity * np.where(x2 + params.cmp_offset >= 0, 1.0, -1.0)
        d += np.where(stopped, 0.0, (cycles - 1 - n + DECODER_R) * v)
        run = np.where(v == last, run + 1, 1)
        last = v
        stopped |= run >= OVER_RANGE_RUN
        if trace:
            bits.append(v.copy())

        # set the chopper in PHI1, where Cs2a samples x1
        x1 = first.chop(x1, states[n], previous)
        previous = states[n]
        peak1 = np.maximum(peak1, np.abs(x1))

        # integrate both stages in PHI2
        w1 = rng.normal(0.0, params.sigma1, u.shape) if params.sigma1 > 0 else 0.0
        w2 = rng.normal(0.0, params.sigma2, u.shape) if params.sigma2 > 0 else 0.0
        charge1 = params.cs1 * (u + w1 + params.residual1 - v * params.vref)
        charge2 = params.cs2a * (x1 + w2 + params.residual2) - params.cs2b * v * params.vref
        if trace:
            sampled.append(x1.copy())
            second_held.append(x2.copy())
        x1, x2 = first.step(x1, charge1, states[n]), second.step(x2, charge2)
        peak1 = np.maximum(peak1, np.abs(x1))
        peak2 = np.maximum(peak2, np.abs(x2))
        if trace:
            held.append(x1.copy())

    # Over-range stop: full scale in the direction of the last decision
    full = denominator(cycles) * 2047 / 2048
    d = np.where(stopped, np.sign(last) * full, d)
    result = {"d": d, "peak_x1": peak1, "peak_x2": peak2, "stopped": stopped}
    if trace:
        result["bits"] = np.array(bits)
        result["x1_phi1"] = np.array(sampled)
        result["x1_phi2"] = np.array(held)
        result["x2_phi1"] = np.array(second_held)
    return result


def denominator(cycles):
    return cycles * (cycles - 1) / 2


def codes(params, inputs, cycles, seed=None):
    """Calibrated 12-bit codes, after a calibration conversion at zero input"""
    calibration = convert(params, [0.0], cycles, seed=seed)["d"][0]
    found = convert(params, inputs, cycles, seed=None if seed is None else seed + 1)
    scaled = np.floor((found["d"] - calibration) * 2048 / denominator(cycles) + 0.5)
    scaled = np.where(found["stopped"], np.where(found["d"] > 0, 2047, -2048), scaled)
    return np.clip(scaled, -2048, 2047).astype(int), found, calibration
