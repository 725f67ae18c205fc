Design review
=============

The converter plan was reviewed before any circuit was designed, by reading and by
arithmetic on the loop equations. Single ngspice operating points of sg13_lv devices
checked the switch resistance and the thresholds (at L = 0.13 um the threshold is
0.45 V at tt, 27 C, and 0.54 V NMOS and -0.56 V PMOS at ss, -20 C). A second reading of
the plan later added two cases (R1 and R2), and the first whole-circuit runs at the
corners added a third (R3). No limit of the specification was eased.

Each row gives the failing case, its severity, what the plan does about it, and the
bench or run that covers it. Benches named in ``signoff/incadc.toml`` run in CI. The
others are make targets, and their results are recorded in the last section.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, -20 C and 1.08 V a mid-rail transmission gate has an NMOS that is off and a
       PMOS with about 45 mV of overdrive. A calibration multiplexer in series with the
       input switch doubled the resistance (time constant 1.7 ns against a 1 ns aim).
     - serious
     - The calibration switch sits on Cs1's input plate beside the input switch, so one
       switch is in series with the source. About 3 kOhm with 20 um devices, and a
       sampling time constant of at most 2.5 ns.
     - ``sw_res`` at ss_cold, ``adc_fast`` at ss_cold
   * - 2
     - Cs2b was cleared in PHI1 and driven to a reference in PHI2, so it pushed 18 fC of
       one-signed common-mode charge into OTA2's summing node every cycle.
     - serious
     - Cs2b's input plates are shorted together in PHI1 and its OTA-side plates go to
       vcmi. Every input plate keeps a 0.6 V common mode in both phases.
     - ``int2_cm`` (64 cycles, summing-node common mode), ``adc_fast`` at every corner
   * - 3
     - A calibration started by a fixed count could run before the bias had started
       (64 cycles is 4 us against a 5 us start-up limit).
     - serious
     - The controller holds both integrators in reset until the bias cell's ready output
       has been high for 32 cycles. The reset ties the summing nodes to vcmi.
     - ``adc_ramp`` (1 us and 100 us supply ramps against a start from DC)
   * - 4
     - With the DAC feedthrough, the largest step settled in 25.5 ns at ss_cold with a
       0.26 mS input pair, and the 60 MHz bandwidth floor gave 28 to 30 ns.
     - serious
     - At least 0.40 mS per input device at ss_cold, loop crossover of at least 75 MHz
       with the real load, 160 uA in OTA1, input pair L at most 0.5 um.
     - ``int1_settle`` from the largest step at every corner
   * - 5
     - During the feedthrough both output stacks of OTA1 leave saturation at 1.08 V.
     - serious
     - The recovery is budgeted inside the 25 ns.
     - ``int1_settle`` at ss_cold
   * - 6
     - OTA1's PMOS tail kept 0.09 V at ss_cold with vcmi at 0.3 V.
     - serious
     - vcmi is a replica level from the bias cell (about 0.2 V at ss_cold) that leaves the
       tail about 0.2 V.
     - ``ota1_dc`` and ``ota1_loop`` print ``tail_vds_v``
   * - 7
     - An over-range input clipped the integrators and left common-mode charge that a
       differential reset would keep into the next conversion.
     - serious
     - The reset ties both summing nodes to vcmi. After 16 equal decisions the conversion
       gives full scale.
     - ``adc_overrange`` (+0.7 V then 0 V, against 0 V then 0 V)
   * - 8
     - The CPU budget of the whole-circuit runs had no margin.
     - serious
     - At most 2.5 s a clock cycle for the whole circuit at typical on one thread. The
       start-up wait follows ready instead of a fixed count. Extraction is capacitance
       only, and only measured nodes are saved.
     - ``adc_timing`` (20 cycles), CPU times in the README
   * - 9
     - Inputs from +0.54 to +0.67 V gave plausible codes below full scale.
     - minor
     - The over-range stop forces +2047 or -2048.
     - Controller testbench (``make ctrl-sim``)
   * - 10
     - The calibration level was vcmo (VDD/2, 0.54 to 0.66 V), not the input common mode.
     - minor
     - vcm is the midpoint of VREFP and VREFN through a high-value rppd divider in sw1.
     - ``adc_fast`` at ss_cold and ff_hot
   * - 11
     - The gain was said to be set by the reference whatever the capacitor ratios, but
       the decoder's r is Cs2b Ci1 / (Cs1 Cs2a), and a 1.4% error in r moves the fast-mode
       code at +0.3 V by a whole bin.
     - minor
     - Both integrators are built from unit capacitors (125 fF and 20 fF), so r = 2.4 by
       count. The model takes k1, k2 and r from a charge-transfer bench.
     - ``agree`` row (model against transistors), not built yet
   * - 12
     - The settling budget mixed the OTA's bandwidth with the loop crossover.
     - minor
     - Restated as the loop crossover with worst-case capacitors.
     - ``ota1_loop`` prints ``ugf_mhz``, ``int1_settle`` at ss_cold
   * - R1
     - The over-range stop ended a conversion early, so the next conversion started
       early and later codes mixed two neighbouring inputs (an input of 0.1 V after
       0.55 V read 36 LSB high).
     - serious
     - After 16 equal decisions the result is full scale and the integrators stay in
       reset, but the cycle counter runs on, so valid keeps its 260-cycle (fast mode:
       36-cycle) spacing.
     - Controller testbench checks the spacing of valid after an over-range conversion
   * - R2
     - The settling band was 0.1% of the 0.525 V step on Cs1, eight times the step at
       the integrator output, so a 50 MHz crossover passed a row it should fail.
     - serious
     - The band is 0.1% of the largest output change: 131 uV differential around the
       final value, in both phases. The 0.525 V step is the stimulus only.
     - ``int1_settle``
   * - R3
     - Found in simulation: the comparator went on deciding through the reset cycles,
       so the DAC plates moved by a history-dependent decision and each conversion
       started from another residue (x2 of +-3.9 mV at ss_cold). The calibration
       conversion then differed from a zero-input conversion by 33 codes.
     - serious
     - The phases cell forces the comparator while rsi is high, as well as in the first
       integration cycle, so every conversion starts from the same state.
     - ``adc_fast`` at ss_cold; ``phases_chk`` checks frc against frci and rsi

   * - R4
     - Every transient deck printed at 0.1 ns with no maximum step, so ngspice capped its
       step at 0.1 ns (841 points a cycle in ``adc_timing``) and the whole-circuit runs
       took 36.5 min (normal) and 15.5 min a corner (fast) in CI.
     - serious
     - The whole-circuit decks and ``int2_cm`` run at ``.tran 1n`` (0.65 of the CPU
       time, x1 within 1.6 uV and x2 within 9.5 uV of the 0.1 ns run over 20 cycles at
       tt, same decisions; 2 ns gave 48 uV and trap 74 uV). ``int1_settle`` keeps a
       0.2 ns step, which moved its ss_cold figures by under 0.1 ns (0.5 ns moved them by
       0.6 ns). The OTA benches settle at 1 ns. ``int2_cm`` moved by under 0.2 mV.
     - ``adc_timing`` variants at tt, ``int1_settle`` and ``int2_cm`` at each corner,
       CPU table in the README
   * - R5
     - ``ota1_dc``, ``ota1_loop`` and ``ota2_loop`` biased the OTAs from ideal 10 uA
       sources, while the bias cell gives 6.5 uA at ss_cold.
     - serious
     - The three benches take their bias from the bias cell. On the schematic OTA1 then
       draws 97 uA at ss_cold and 275 uA at ff_hot. Its gain is 57.5, 58.3 and 53.8 dB
       (tt, ss_cold, ff_hot), and every phase margin stays above 88 deg.
     - ``ota1_dc``, ``ota1_loop``, ``ota2_loop`` at every corner
   * - R6
     - At ss_cold the calibrated fast-mode codes at +0.3 and -0.3 V were 1022 and -1042
       against the ideal loop's 1014 and -1014.
     - serious
     - Cause: the 2 um summing-node reset switches left Cs1's last reset transfer
       undrained, so x1 started each conversion at -12 mV + 20 mV/V times the input.
       Calibration removes the constant part only, and the input-dependent part moves
       the +-0.3 V conversions across fast-mode transitions. The switches are now 8 um,
       which gave 1014 and -1014 with an uncalibrated offset of 0 on the schematic core.
     - Core bench of two conversions at ss_cold (recorded below), ``adc_fast`` at
       ss_cold
   * - R7
     - The schematics were grids of devices joined only by net labels.
     - minor
     - ``sw1`` is redrawn with wires, each switch beside the plate it serves. Its netlist
       is unchanged device for device and net for net (sorted diff). ``ota1`` is not
       redrawn yet.
     - Sorted netlist diff of ``sw1``

Chopped first integrator
------------------------

The noise estimate of the built circuit showed that the plan had counted only OTA1's
thermal noise, so the plan was revised: OTA1 is chopped, its headroom is budgeted through
replica-biased cascodes instead of its current, and the reset must clear both integrators
at every corner. The revision was read against the requirements in the same way, and a
whole-circuit run at ss_cold added the last case. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Noise at 85 C was 125 uV at tt and 137 uV at ff_hot against 100 uV. OTA1's current
       sources have a flicker corner near 1 MHz, and the decimator passes everything below
       about fclk/N with unit weight. Four times the area took off a quarter.
     - serious
     - OTA1 is chopped at bit 1 of the cycle count (fclk/4): an NMOS input chopper before
       the pair's gates, and output choppers at the fold nodes and at the CMFB sources.
     - ``noise`` at every corner, 85 C, with each term printed: 32.1, 30.9 and 33.5 uV
       at tt, ss_cold and ff_hot, of which OTA1 22.1 to 22.7 uV (59.4 to 59.8 uV unchopped),
       kT/C 18.6 to 20.3 uV, swap 8.0 to 9.9 uV and OTA2 9.0 to 9.7 uV (estimate, single
       ``signoff sim`` runs of 844e783's tree)
   * - 14
     - An output chopper in series with x1 sits at mid-rail, where a transmission gate at
       ss, -20 C, 1.08 V needs 100 + 100 um for 500 Ohm, halves the loop crossover and
       shares charge with x1 at each swap.
     - serious
     - The output chopper is inside OTA1 at its low-impedance nodes, NMOS at about 0.2 V
       and PMOS at about 0.9 V. Nothing is in series with x1.
     - ``sw_res`` prints the chopper switches' resistance at ss_cold with back bias
       (0.35, 0.09 and 0.27 kOhm on the schematic); ``int1_settle`` toggles ch as the
       controller does; ``ota1_dc`` and ``ota1_loop`` report the worse chopper state: integration settling
       13.4, 20.9 and 11.8 ns and sampling 9.2, 18.1 and 8.0 ns at tt, ss_cold and ff_hot on
       the extracted integrator (single ``signoff sim`` runs of 844e783's tree)
   * - 15
     - A budget of +-30% on OTA1's current cannot hold: a beta multiplier follows
       1/(mu R^2), and OTA1 drew 97 uA at ss_cold and 275 uA at ff_hot, which left
       42.1 dB of gain at ff, 1.08 V, 85 C.
     - serious
     - Cascode gates and booster levels come from replica stacks at OTA1's own density on a
       resistor string, the booster compares the cascode source with a replica level, and
       the output stacks are sized for the current at ff, 85 C.
     - ``make sweep-headroom`` (Vds - Vdsat of every stack at the corners and crossings)
       and ``make sweep-crossings``: on 6628ebf the
       worst stack keeps 75.9, 59.0 and 49.4 mV at tt, ss_cold and ff_hot, 55.7 to 62.4 mV
       at ss_cold_bcs and ff_hot_wcs, and -15.1 and -2.6 mV at ff, 1.08 V, 85 C with bcs and
       wcs passives (schematic OTA1, listed in ``signoff/pending``); OTA1's gain there is
       52.1 and 54.6 dB on the extracted OTA1
   * - 16
     - The chopped noise estimate missed the swap noise (Cg carries its sampled voltage to
       the other summing node at every swap) and OTA2's flicker, which takes the weight
       2/(k1 (N - 1)) at DC.
     - minor
     - Both terms are in the estimate, Cg is read from the netlist, and ch is bit 1 of the
       count, which halves the swap noise against bit 0.
     - pytest cases for the chopped spectrum, the swap term and the second-stage weight;
       the ``noise`` bench prints both bits: 12.5 and 8.9 uV at
       bits 0 and 1 at tt, 14.0 and 9.9 uV at ff_hot (single runs of 844e783's tree)
   * - 17
     - The ideal x1 peak of 0.244 V assumed k1 = 1/8; the drawn array gives k1 = 0.1346
       and 0.263 V.
     - minor
     - The model carries the drawn k1, OTA1's offset entering as c[n] e, the swap charge
       2 e Cg and the square wave on x1.
     - ``int1_swing`` (model): 0.262, 0.261 and 0.265 V at tt, ss_cold
       and ff_hot (single ``model`` runs of 844e783's tree)
   * - 18
     - At ss, -20 C, 1.08 V the reset left x1 and x2 at millivolts at each release, so the
       fast-mode codes there differed from the model's (1006 and -1034 against +-1014).
     - serious
     - The DAC is held off while the integrators are in reset, so no charge reaches a
       summing node while the mid-rail output shorts, 7.4 kOhm at ss_cold, clear the
       integrators (design notes, "Reset residue at ss_cold").
     - ``int_reset`` at every corner (project rows at 0.5 mV and 0.1 mV): at most 0.0076 mV
       on x1 and 0.0004 mV on x2 at release, and 0.0067 mV between releases, at ss_cold
       (single runs of 844e783's tree). Fast-mode codes at +-0.3 V: the model gives 1014
       and -1014 at every corner; the transistors give the same at tt (``adc_fast`` on
       9d1e3dd's tree) and 1026 and -1014 at ss_cold (6628ebf), so ss_cold still differs
   * - 19
     - The drawn Cs2 array couples Cs2a's and Cs2b's OTA-side plates to Cs2b's input
       plates, adding to Cs2b, so r exceeds 2.4 and fast-mode codes leave the model's.
     - serious
     - Open; whole-circuit runs keep the hand-written second integrator.
     - ``core_extracted`` in ``signoff/pending``

The loop as built was also traced against the difference equations (signs, delays, and
which x1 the second integrator samples), and the decoder D = y2 + 1.4 y1 and the ideal
loop figures of the plan were recomputed. A zero input stays at code 0 whichever way the
comparator breaks the exact ties of x2 at cycles 4, 8 and so on. The controller samples v
at the falling edge of PHI2 with about 2 ns of hold. kT/C noise came to 20 to 21 uV and
OTA1 noise to 13 to 15 uV.

Recorded runs
-------------

These runs are make targets outside CI. Each was run once on the schematic at tt. The
over-range and ramp runs used reltol 1e-3, before the whole-circuit decks moved to 3e-4.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Target
     - Result
     - Verdict
   * - ``make sweep-timing``
     - 81.8 s for 24 cycles of the analog core (``adc_timing``, no controller), 3.41 s a
       cycle at reltol 1e-4, with five other ngspice runs sharing the eight cores
     - misses the 2.5 s budget of finding 8
   * - ``make sweep-overrange``
     - Fast mode after calibration: 0 V gives code 0, +0.7 V stops at full scale
       (2047), and 0 V after it gives 0 again, so the recovery error is 0 codes. The
       bench's own decoding agrees with the controller's four codes.
     - holds
   * - ``make sweep-ramp``
     - Supply and references ramped over 1 us and 100 us, rst_n released 0.1 us after
       the ramp. ready rose 0.65 us and 41.7 us into the run. Both calibrations gave
       Dcal = 0 with a residue x2 of 0.39 and 0.38 mV, as did the 0.2 us power-up of
       ``adc_fast`` at tt in the CI run (Dcal = 0, 0.39 mV). A DC start with the
       controller's bridges does not converge, so the 0.2 us power-up is the reference.
     - holds
   * - ``make -k -j2 sweep-crossings``
     - Every block bench at ss_cold_lv (ss, 1.08 V, -20 C, wcs), ff_hot_lv (ff, 1.08 V,
       85 C, bcs), ss_cold_bcs, ff_hot_wcs and ff_hot_lv_wcs, on 6628ebf with the drawn
       integrator and bias extracted. Every row met except OTA2's summing-node common mode
       at ff_hot_wcs, 63.3 mV (limit 50). OTA1 gain 52.1 to 63.8 dB, settling 9.1 to
       21.1 ns, phase margins 68.2 deg or more, phase gap 1.04 ns or more, comparator,
       chopper drive and bias start-up without error.
     - The common-mode miss is the one that driving Cs2a's and Cs2b's idle plates removes
       (design notes, "OTA2 summing-node common mode"); the sweep was not rerun after it.
