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
to the summing nodes, must come next.

With the bias cell drawn as well, the row read 26.71 ns at ss_cold and OTA1's gain at
ff_hot 53.77 dB, which left room between the first and third attempts. R1 was tried at
16, 15.5 and 15 um, each as a drawn bias cell (DRC and LVS clean) in single runs:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - R1
     - settle_integrate, ss_cold
     - OTA1 gain, ff_hot
     - OTA1 gain, ff, 1.08 V, 85 C
   * - 17 um
     - 26.71 ns
     - 53.77 dB
     - 42.1 dB
   * - 16 um
     - 25.56 ns
     - 52.91 dB
     - not run
   * - 15.5 um
     - 24.41 ns
     - 51.96 dB
     - 33.6 dB
   * - 15 um
     - 23.43 ns
     - 50.74 dB
     - 30.9 dB

R1 is now 15.5 um (Iref 10.4 uA at tt, 6.9 uA at ss_cold, 15.6 uA at ff_hot), which
meets both rows with 0.6 ns and 2 dB to spare; the phase margins and start-up did not
move by more than 2 degrees and 0 us. The gain at the fast, hot, low-supply crossing
falls further and stays listed in ``signoff/pending``.

Capacitor ratios of the drawn first integrator
----------------------------------------------

The first agreement run at tt (``agree``, model against the whole circuit in fast mode,
extracted integ1 and bias) gave model codes of 0, 1022 and -1022 at 0, +0.3 and -0.3 V,
and transistor codes of 0, 1022 and -1042, so it missed its row by 20 codes. The model
bench reads the capacitors of the extracted integ1 as a differential half circuit. The
four Cs1 tracks run about 100 um side by side on Metal5, 0.3 um apart, and couple 25 fF
from cop to cip, which adds 10% to Cs1, while the Ci1 wiring adds 49 fF (2.4%) to Ci1.
That gives k1 = 0.1346 in place of 0.125 and a loop r of 2.229, while the decoder keeps
r = 2.4. In the model, +-0.3 V then sits 0.07 mV (ideal OTA) to 0.14 mV (gain of 700)
from a 32-cycle code transition, against 0.64 mV for the planned ratios, so the bin that
the transistors pick at +-0.3 V depends on effects of 0.1%. The earlier whole-circuit
runs showed it as codes of 1042 at tt and 1022 at ss_cold.

The margin depends mainly on r, so Cs2b is now three units of 3.74 um (21.5 fF) a side
in ``spice/integ2.spice``, which restores r = 2.404 with the drawn Cs1/Ci1 at typical
capacitance. The model then gives 0 and +-1014 at tt with 0.85 mV between +-0.3 V and the
nearest transitions. Shielding the Cs1 tracks alone would have given k1 = 0.1226 and
r = 2.447, with +0.3 V within 0.01 mV of a transition, so the layout was left as drawn.

Flicker noise of OTA1
---------------------

The noise bench (``noise``, at 85 C) gave 117 uV rms per normal-mode conversion at tt,
126 uV at ff_hot and 91 uV at ss_cold, against 100 uV, with R1 at 17 um. kT/C of Cs1 is 19 to 20 uV and the
second stage 3 uV. OTA1's part is 89 to 125 uV, almost all of it flicker noise: the
summing-node density is 35 uV/sqrt(Hz) at 1 Hz with its 1/f corner near 1 MHz, and the
decimator passes noise below about fclk/N with unit weight, so each decade from 1 Hz
(the bench's lower limit, a record of about one second) adds about 50 uV rms. In the
10 to 100 Hz band the ngspice noise summary of the schematic OTA1 puts 41% of it on the
CMFB current sources XMUP/XMUN, 26% on the folding sinks XMSP/XMSN, 16% on the booster
loads XMLP/XMLN and 8% on the input pair.

Three sizings were tried by hand on the schematic OTA1 in the noise bench's deck at tt,
85 C (OTA1's part per conversion; the same deck gives 154.5 uV with OTA1 as drawn in the
schematic):

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Change, same W/L so that no current moves
     - OTA1 part
   * - XMLP/XMLN 7.2u/1u (four times the area)
     - 151.7 uV
   * - and XMSP/XMSN 64u/2u
     - 140.6 uV
   * - and XMUP/XMUN 48u/1u
     - 119.2 uV

Four times the area on every current source takes off only a quarter, and the CMFB
gate capacitance it adds would cut the common-mode loop gain. Meeting the row needs a
new OTA1 sizing (current sources and input pair of several times their area, the CMFB
divider rescaled) and a new OTA1 layout, so the row stays in ``signoff/pending``. With R1 at 15.5 um (settling
on the extracted integrator, above) the currents rose and the CI run gives 125 uV at tt,
137 uV at ff_hot and 95 uV at ss_cold.

Planted circuit faults after the bias cell was drawn
----------------------------------------------------

The planted fault that removed the bias cell's start-up no longer applied once
``cells/bias.sch`` was redrawn, and a patch to a drawn cell's schematic would not reach
the simulations, which use its extraction. It is replaced by a slip in the phase
generator (``tests/faults/dac_gate_uses_v.patch``: the VREFN-side DAC gate takes v in
place of vb), caught by ``phase_gating``. Its first run voided ``phases_chk`` instead:
the missing edge failed a measure that the deck already counts as an error, and the
error message read vector elements that ngspice cannot expand. ``tfd`` is now listed in
``may_fail`` and the message uses scalars. The comparator fault first made the model
bench exit on the stuck transfer before any row got a value; the bench now leaves DNL
and INL without a value in that case and reports the rest, so ``int1_swing`` reads
0.665 V against 0.3 V.

Reset residue at ss_cold
------------------------

At ss_cold the integrators kept 1 to 1.5 mV at each reset release. ``int_reset`` (three
releases: from zero, after driving x1 to +0.24 V and x2 to +0.2 V, and after the
opposite state) read x1 at -0.90, -1.28 and -1.44 mV and x2 at -0.65, -1.08 and
-1.43 mV at the end of the last reset PHI2, on the extracted integrator. During the reset
the DAC still moved Cs1 and Cs2b to a reference in every PHI2, as the forced decision set
it, and each transfer threw x1 about 15 mV against the output shorts. The shorts are
transmission gates at vcmo, 7.4 kOhm at ss_cold, and the kick had not decayed by the end
of PHI2, where the reset is released. The phase generator now holds both DAC gates off
while rsi is high (a third input on each DAC NAND, MNCDPB/MPCDPB and MNCDNB/MPCDNB), so
no charge reaches a summing node in reset. The same bench then gave at most 0.033 mV on
x1 and 0.0004 mV on x2 at ss_cold, with 0.017 mV between the three releases, and the
fast-mode code at -0.3 V at ss_cold moved from -1034 to -1014, the model's code.
``phases_chk`` now expects both DAC gates low in its reset cycles.

Headroom of the chopped OTA1
----------------------------

The first replica levels for the cascode gates were bare gate-source differences, and
they rose 1.68 times from ss_cold to ff, 1.08 V, 85 C, which left MKP 67 mV into the
triode region there. A resistor string now gives a tenth of the supply plus a part that
follows Iref R, and the replica stacks sit on it. The old booster, referenced to its own
fold node, let the NMOS cascode sources rise to 0.33 V hot (32 dB). The booster is now a
PMOS follower into an NMOS pair that compares the cascode source with vbnc, a replica
level. Two smaller slips cost runs: the sinks ran 22% high while their fingers were
8 um against 4 um in the reference diode, and the CMFB refresh, still referenced to vbp,
left the outputs off vcmo once MUP's current density changed. The refresh level is now
OTA1's own node vbu, one finger of MUP biased like it.

With R1 of the bias cell at 15.5 um the 50 mV margin over Vdsat was met at every corner
and crossing except ff, 1.08 V, 85 C, where the worst stack kept 9 mV (19 mV with the wcs
passives) and the gain was 56.2 and 57.4 dB. PSP's vdss does not fall below about 4.3
thermal voltages, 0.132 V at 85 C, so two devices and a switch cannot each keep 50 mV in
the 0.39 V that the swing edge leaves, and the margins were balanced instead. R1 then went
to 13 um for settling at ss_cold, which raises every current by about 40% (as 1/R1^2).
The PMOS cascode MKP then keeps -15 mV at ff, 1.08 V, 85 C (-2.6 mV with the wcs
passives) and 49.4 mV at ff_hot, while the gain there is 52.1 dB. The row stays in
``signoff/pending`` with that figure.

Operating points of the block benches
-------------------------------------

``int1_settle``, ``int2_cm`` and ``phases_chk`` now power up from zero. Two of them then
failed for reasons of their own. ``int1_settle`` took its half-supply threshold from the
first sample, which is 0 V after the ramp, and vcmo (a 0.5 us time constant) had not
settled within the old 16-cycle reset. ``int2_cm`` read 51 and 65 mV against 50 mV for the
same reason. Both benches now hold the reset for 40 cycles, as long as the controller's
start-up wait, and take the threshold from the largest supply sample.

Chopper measures in phases_chk
------------------------------

Under the planted chopper fault the chopper-edge measures found nothing, and signoff
voided every row of ``phases_chk``. The measures now have their own names, are listed
in ``may_fail``, and a missing edge counts as an error. ngspice cannot echo vector
elements, so the figures are copied to scalars first.

Operating point of the noise deck
---------------------------------

The noise deck held the summing nodes at vcmi through 1e12 Ohm, and the junction and gate
leakage of the new input chopper lifted them to 0.69 V at the operating point. A smaller
resistor would shunt them below 100 Hz, where the second stage's flicker matters, so an
inductor now holds them at DC alone. The deck's held CMFB also followed vbp, which put
OTA1's outputs 110 mV off vcmo after the refresh level moved to vbu; the model decks now
take the DUT's own refresh level from the netlist.

OTA2 summing-node common mode
-----------------------------

``int2_cm`` read 36 to 39 mV before the benches powered up from zero. With the supply
ramp and a 40-cycle reset it reads 64.0 mV at ff_hot, 55.7 mV at tt and 40.5 mV at
ss_cold against the project row's 50 mV, and the unchopped circuit in the same bench gave
54.8 mV at tt. The summing-node common mode of OTA2 starts 25 mV above vcmi at the reset
release and settles over about 40 cycles to 43 mV below it (ff_hot, sampled at the end of
each PHI2), so the earlier run had stopped before it settled. Three attempts were
simulated at ff_hot, each a single run of the bench:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Attempt
     - sum2_cm
   * - reltol 1e-4 in place of 3e-4, to rule out a numerical drift
     - 64.5 mV
   * - half-size dummy NMOS on sump and sumn, gated by p2b, against the charge of the
       p2 switches (a netlist copy of sw2)
     - 68.7 mV
   * - OTA2's CMFB refreshed from a local level vbu, one MUP finger biased from vbn, as in
       OTA1 (a netlist copy of ota2)
     - 64.6 mV

None moved the settled level. The cause is that Cs2a's input plates were shorted together
in PHI2 and Cs2b's in PHI1 with nothing driving them, so only the plates' parasitics pulled
the summing nodes back to vcmi, a time constant of 25 to 45 cycles, against which the p2
switches' charge held them low. Cs2a's idle plates now go to vcmo in PHI2 and Cs2b's to
vcm (a new port of sw1 and integ1) in PHI1. ``int2_cm`` then reads 11.6 mV at tt,
13.2 mV at ss_cold and 22.3 mV at ff_hot on the schematic (single runs).

Drawn phase generator
---------------------

The first layout ran every net through a channel between the NMOS and PMOS rows, and the
0.8 um delay stages picked up 11 to 13 fF, so the phase gap at ss_cold fell to -0.13 ns.
The rows now abut with gates and drains joined across the gap, the tracks run under the
NMOS row, and the delay chains sit next to the output edge. The extracted gap is then
0.835 ns at ss_cold.

Drawn comparator
----------------

The extracted comparator decided wrongly at +0.5 and +1 mV. The clock first ran beside
one StrongARM node (1.43 fF against 0.37 fF), and moving it above the PMOS row balanced
that. An offset of about +1.2 mV remains, because the di1 strap of the ABBA pair runs
next to the tail strap and the gate pads while di2 does not. A cross-quad pair that maps
di1 onto di2 under the mirror is the next layout, and the row stays in
``signoff/pending``.

Time points of the whole-circuit runs
-------------------------------------

ngspice sets trtol to 1 for the whole circuit when XSPICE devices are present, so the
whole-circuit runs take about 293 time points a cycle against 176 for the analog core.
Shorter bridge delays and slower output edges changed nothing (293 and 290). With
``set xtrtol=7`` the ss_cold fast-mode run took 161 points a cycle and gave the same
codes, but the tt run stopped with a time step too small at 1.25 us, so the option was
not adopted.


Time step at ff_hot in fast mode
--------------------------------

With the second integrator's idle plates driven and the wire estimates gone from the
schematics of OTA2, sw2, the comparator and the phase generator, ``adc_fast`` at ff_hot
stopped at 7.0 us with a time step too small (the clean-clone CI run of e780a57). The
same deck ran through with reltol 3e-4, with reltol 5e-4, and with reltol 1e-3 and an
abstol of 10 pA in place of 1 pA. The last gave 0, 1014 and -1014, the codes of the
other corners, and the bench now runs with it.

Metal5 space under each Cs2b
----------------------------

Under each Cs2b column of the drawn second integrator, a dummy unit's Metal5 plate
(4.8 um wide) faced the first trim unit's (4.94 um) 0.23 um apart over 4.8 um, below
the 0.24 um that M5.e sets beside lines wider than 0.39 um over a run beyond 1 um.
Neither signoff's DRC nor the kit's KLayout deck run through run_drc.py (deep mode,
density rules left out) reported it. The row pitch of the array is now 5.12 um, which leaves 0.25 um; the cell's outline
is unchanged.
