Behavioural model
=================

The model in ``model/loop.py`` runs the modulator and the decimator cycle by cycle, for
many inputs at once. It uses the symbols of the README: u is the differential input,
v the decision, x1 and x2 the differential integrator outputs and VREF the differential
reference, all in volts. Its parameters come from block simulations that the model
bench (``python3 -m model.bench``) makes at the corner that signoff sets, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the drawn cells are simulated from their
extraction. No parameter is typed in.

Loop
----

Without circuit effects one cycle is::

    v[n]    = sign(x2[n])                      (v[0] = +1, forced)
    x1[n+1] = x1[n] + k1 (u - v[n] VREF)
    x2[n+1] = x2[n] + k2 x1[n] - r k1 k2 v[n] VREF

with k1 = Cs1/Ci1, k2 = Cs2a/Ci2 and r = Cs2b Ci1 / (Cs1 Cs2a), each from the capacitors as
built. The decoder keeps r = 2.4, so a loop whose r differs from it has a small gain
error.

Finite gain and clipping
~~~~~~~~~~~~~~~~~~~~~~~~

Each OTA holds its output x with a differential input e(x), the inverse of its DC
transfer. Charge on the first summing node (parasitic Cp1 to ground) is conserved
between the end of PHI1 and the end of PHI2::

    Ci1 x1' + (Ci1 + Cp1 + Cs1) e1(x1') = Ci1 x1 + (Ci1 + Cp1) e1(x1) + Cs1 (u + w1 - v VREF + Vos1)

The second integrator has the same form, with Cs2a x1 - Cs2b v VREF as its charge. The
left side rises monotonically with x', so x' comes from a table of it. The table ends
where the OTA's incremental gain falls to a tenth of its centre value, and x' is held
there, which is the clipping at each OTA's output range.

Settling
~~~~~~~~

In PHI2 the output moves by dx = x' - x and keeps the fraction::

    eps = exp(-T/tau)                                    |dx| <= SR tau
    eps = (SR tau/|dx|) exp(-(T - ts)/tau),  ts = (|dx| - SR tau)/SR
    eps = 1 - SR T/|dx|                                  slewing for all of T

T is PHI2 less its gap, edges and the delayed phase (28.05 ns at 16 MHz). tau comes from
the tail of a small step and SR from the steepest part of the largest step (1.05 V on
the sampling plates) in the settling bench.

Chopping
~~~~~~~~

OTA1 is chopped by bit b of the controller's cycle count (b = 1, ch changes every two
cycles). With c[n] = +1 when bit b of n + 4 is 0 (the four reset cycles come first),
c[-1] = 0 for the reset, which holds the summing nodes at vcmi, and H = Ci1 + Cp1 + Cg,
the swap at the start of PHI1 and the transfer in PHI2 are::

    PHI1:  Ci1 x1m + H e1(x1m) = Ci1 x1 + H e1(x1) + H (c[n] - c[n-1]) Vos1 + q[n]
           q[n] = -2 Cg (e1(x1) - c[n-1] Vos1) at a swap, 0 otherwise
    PHI2:  Ci1 x1' + (H + Cs1) e1(x1') = Ci1 x1m + H e1(x1m) + Cs1 (u + w1 - v VREF + c[n] Vos1)

Cg is the capacitance on the gate side of OTA1's input chopper, read from the netlist
with the devices' operating-point capacitances. Cs2a samples x1m, so x1 carries a square
wave of about 2 Vos1 at b = 1, which cancels in x2 over a conversion, and the x1 peak
includes it. Without a chopper (c = 1, Cg = 0) the equations reduce to the unchopped
ones above.

Comparator, reset and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~

v[n] = P sign(x2[n] + Vos_c), where the comparator bench gives the polarity P and the
offset Vos_c from a slow ramp. The reset leaves x1[0] = a + b u; the present model bench
does not simulate the reset and sets a = b = 0. w1 and w2 are seeded normal samples of
rms sigma1 (kT/C of Cs1 in both phases and OTA1's summing-node noise) and sigma2 (the
second stage, referred to x1). The model bench runs without them; the noise bench uses
them as a check of its weighting.

Decimator
~~~~~~~~~

D = sum over j of (N - 1 - j + 2.4) v[j], and the code is
round((D - Dcal) 2048 / (N (N - 1)/2)), saturated to 12 bits, with Dcal from a
conversion at zero input. Sixteen equal decisions in a row give full scale.

Block benches
-------------

============  ======================================================================
Deck          What it gives
============  ======================================================================
netlist       Cs1, Ci1, Cp1 and the output load of the extracted integ1 (wiring
              included, read as a differential half circuit), Cs2a, Cs2b, Ci2 and Cp2
              of ``spice/integ2.spice``, with the corner's cap_cmim area capacitance
ota_dc        OTA1 and OTA2 DC transfer, open loop, with the output common mode held
              where the switched-capacitor CMFB settles
ota_step      tau and SR of each OTA with its capacitors, the DAC plates driven
              through 300 Ohm
cmp_offset    comparator polarity and offset under a slow ramp at fclk
ota_noise     summing-node noise spectrum in PHI2, OTA1 with ch held at 0 (noise bench)
gate_cap      operating-point capacitances on OTA1's input-chopper gate nets
bias_noise    integrated noise on vcmo against kT/C, proof that rppd makes noise
============  ======================================================================

Figures
-------

The model bench sweeps normal mode over +-0.45 V in steps of 0.05 LSB, so each code
transition is placed within 0.05 LSB, and takes DNL and INL from code density
(``measure/linearity.py``: DNL against the mean code width, INL against the endpoint
line). It counts the distinct decoded values across +-VREF in steps of LSB/32, reports
the largest x1 of the sweep, and gives the fast-mode codes at 0 and +-0.3 V.

Known gaps
----------

- The reset residue is not simulated, so a and b are zero. The DAC is held off in reset,
  and ``int_reset`` gives at most 0.0076 mV on x1 at release at every corner (single runs of
  844e783's tree), which moves no code.
- The offset Vos1 is the nominal OTA's, which is a few microvolts, so the chopping terms
  are small in the model bench. Mismatch enters only the whole-circuit samples.
- The settling of OTA1 in PHI1, when Cs2a samples x1 and the chopper swaps, is not
  modelled.
- Charge injection of the switches and the junction capacitance of the switches on the
  summing nodes are not in the capacitor reading.
- The CMFB is its DC steady state in the OTA benches, so its own dynamics and noise are
  left out.
