Design notes
============

Each entry records a failure met while designing, its cause and its fix.

Integrator sign
---------------

The first run of ``int1_settle`` drove x1 negative for a positive input. The
bottom-plate integrator, which samples on PHI1 against vcmi and transfers on PHI2, is
non-inverting. The charge from the p-side plates therefore raises the output on the far
side of the Ci that it reaches, so the p-side plates of Cs1, Cs2a and Cs2b must feed the
OTA's inverting input (inn), whose Ci faces outp. The switch instances in
``integ1.spice`` and ``integ2.spice`` now take the summing nodes in that order.

Folded-cascode gain
-------------------

A plain folded cascode reached only about 45 dB at every corner, because the NMOS
gm/gds of sg13_lv is below 35 at the 0.26 V drain-source voltage that the 1.08 V stack
leaves, even at L = 3 um. Each NMOS cascode gate of both OTAs is now driven by a local
booster: a PMOS follower that shifts the fold node up, into an NMOS common-source stage.
A booster without the follower held the fold node at 0.32 V at ss_cold, too high for the
output swing. The follower cancels that drift across corners. The ``vbnc`` bias port is
now unused in both OTAs.

CMFB phase
----------

With the switched-capacitor CMFB sensing in PHI2, its kick at the start of integration
left a slow common-mode tail that leaked into the differential output and stretched the
settling of the largest step to 22.5 ns. The refresh capacitors now connect to the
outputs in PHI1, where the kick disturbs the held x1 by 1.5 to 8 mV and re-settles
within the phase.

Comparator offset from the latch load
-------------------------------------

The comparator decided wrongly at +-0.5 mV. The NAND latch loaded the two StrongARM
outputs differently according to its state, which acted as an offset of about 1 mV.
Matched two-inverter buffers now stand between the StrongARM and the latch.

Floating plates at the operating point
--------------------------------------

With every switch open, the capacitor plate nodes have no DC path, and the ss_cold
operating point stopped with "timestep too small". Every simulation now runs with
``rshunt=1e12``, which leaks 0.3 pA from a 0.3 V node, far below any charge that
matters in a 62.5 ns cycle.

Operating point with the controller in the loop
-----------------------------------------------

The whole-circuit benches first started from a DC operating point. It failed, and the
transient then stopped with "too many analog/event-driven solution alternations" at the
controller's input bridges. The whole-circuit benches now power up from zero over
0.2 us and release rst_n afterwards, as the part is used.

Controller clocked twice a cycle
--------------------------------

An input bridge outputs an unknown state between its thresholds, and d_cosim counted
0, X, 1 as two rising edges, so the controller ran at twice the rate. The cosimulation
wrapper maps an unknown input to 0.

vcmi under load
---------------

vcmi moved 35 mV under the switched load of the summing-node switches, because the
75 kOhm drop resistor of the replica was in its output path. An NMOS level shift and a
source follower now drive vcmi, which moves 6 mV.

Start-up device
---------------

Without the start-up device MS1, the beta multiplier started from leakage in 13 us at
tt and never at ss_cold. The planted fault ``tests/faults/bias_no_startup.patch`` keeps
that case, and ``bias_start`` catches it.

Environment variable PDK
------------------------

The shell's environment sets ``PDK`` to another kit, so xschem read the wrong rc file
and every kit device came out missing from the netlists. The Makefile sets
``PDK := ihp-sg13g2`` so that the environment cannot override it.

CPU time of the whole circuit
-----------------------------

A time step capped at 20 ps cost 7.8 s a cycle in ``int1_settle``. The whole circuit
takes about 600 time points a cycle whatever the cap, because the clock edges force
them, at about 6.5 ms a point for its 250 devices at reltol 1e-4. reltol 1e-3 halved
the CPU time and gave the same codes at tt and ss_cold, but at ff_hot the run stopped
with "timestep too small" in the first cycle of the calibration conversion. The
whole-circuit decks use reltol 3e-4, which passed at ff_hot with the same codes as tt.

Inductor as a DC path
---------------------

A 1 GH inductor that let the CMFB node settle in ``ota1_dc`` stalled the first time step
("timestep too small" on vbp) once ``rshunt`` was set. A 1 GOhm resistor takes its
place. It is 500 times the switched-capacitor CMFB's own resistance, so it sets only
the starting level.

Comparator running through reset
--------------------------------

At ss_cold the fast-mode code for zero input came out at -33 after calibration. The
comparator went on deciding through the reset cycles, so each reset PHI2 drove the DAC
plates by a decision that depended on the history, and the weak reset switches at
ss_cold left x2 at +-3.9 mV after each one. The calibration conversion and the later
conversions therefore started from different states (x2 of -64 against -80 mV after
cycle 0), and their bitstreams parted at the first tie. The phases cell now forces the
comparator whenever rsi is high as well as during the controller's forced cycle
(frc = frci OR rsi), so every conversion starts from the same residue and the
calibration cancels it.

Decoding a stopped conversion
-----------------------------

The first over-range run reported two decoding mismatches. The bench's decoder dropped
the conversion that the over-range stop had cut short, so its codes no longer lined up
with the controller's. A conversion of 16 or more integration cycles but fewer than N
now reads full scale with the sign of its last decision, as the controller gives it.

Operating points of the core benches
------------------------------------

In the CI run, ``int1_settle`` and ``int2_cm`` reached their operating points only
through ngspice's transient fallback, which signoff reports. Both benches hold the
integrators in reset for 16 cycles (1 us) before anything is measured, which is longer
than the bias cell's settling in ``bias_start`` (under 0.9 us at every corner). Powering these benches up from zero, as the
whole-circuit benches do, would remove the fallback.


Reset residue in fast mode
--------------------------

At ss_cold the calibrated fast-mode codes at +0.3 and -0.3 V were 1022 and -1042, where
the ideal loop gives 1014 and -1014. A core bench of two conversions from reset (no
controller, 1 kOhm source, same phases) gave the same codes and the same uncalibrated
offset (-17 codes), so the controller and the decimator were ruled out. Driving the ideal
recursion with the transistor bits showed a constant x1 error from the first cycle, and
the effective initial state was x1[0] = -12 mV + 20 mV/V times the input.

During reset the input is still sampled on Cs1 and moved to the summing node in every
PHI2, and the 2 um summing-node reset switches did not drain that charge within the
phase at ss_cold. The residue at release therefore followed the input. Calibration
removes the constant part, but the input-dependent part acts on fast-mode conversions
as about 3 mV at +-0.3 V, enough to cross a transition. The reset switches MRSP and MRSN
are now 8 um (two fingers). The same core bench then gave x1[0] = -1.6 mV, codes of 1014
and -1014, and an uncalibrated offset of 0 at ss_cold on the schematic. The sampling
phase at ss_cold settles 1.5 ns later with the larger switches.

Settling on the extracted integrator
------------------------------------

With the drawn integrator extracted, the integration-phase settling at ss_cold grew from
21.6 ns on the schematic to 27.1 ns, over the 25 ns limit (tt 12.3 to 19.5 ns). The
extraction gives each summing node about 190 fF and each output about 215 fF, against
the 6 and 12 fF wire estimates of the schematic, and with only OTA1 and sw1 extracted the
tt figure was 14.0 ns. The array wiring therefore costs most of it. Three attempts are
recorded:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - int1_settle_integrate at ss_cold
     - Verdict
   * - Array channels of 7 um, sump and sumn fingers 1.74 um apart (59 fF between them)
     - 27.08 ns
     - missed
   * - Channels of 12 um with the fingers at opposite sides (40 fF between them)
     - 27.12 ns
     - missed, kept for its lower coupling
   * - Reference current raised by shortening the beta-multiplier resistor R1 from
       17 um to 14 um (Iref 12.7 uA at tt)
     - 22.6 ns
     - met, but OTA1's gain at ff_hot fell to 49.2 dB (limit 50 dB), so not kept. R1 of
       12 um gave 18.3 ns and 37.8 dB.

The attempts were single runs of ``int1_settle`` with the extracted integrator, the
third through a bias netlist copy with the shorter resistor. The current spread of the
bias cell over corners (OTA1 draws 97 uA at ss_cold and 275 uA at ff_hot) is what leaves
no room: a reference that holds the OTA's current over corners, or shorter array wiring
to the summing nodes, must come next. The row stays in ``signoff/pending`` at 27.1 ns.
