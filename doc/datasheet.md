# cellcolumn-incadc datasheet

cellcolumn-incadc is a 12-bit incremental delta-sigma ADC hard macro for one column of an
image or sensor chip on IHP SG13G2. It converts a differential input of +-0.45 V against a
0.6 V differential reference in 260 cycles of a 16 MHz two-phase clock (61.5 kS/s), or in
36 cycles at lower resolution when `fast` is high. It runs from one 1.08 to 1.32 V supply
over -20 to 85 C.

## Design

The modulator is a second-order chain of switched-capacitor integrators with a 1-bit
quantizer, reset before every conversion, and a cascade-of-integrators decimator in the
controller decodes the decisions. Three choices set it apart:

- The input and the 1-bit reference are sampled on the same capacitor Cs1 with
  bottom-plate switches, so the first-order coefficient is exact and set by the reference
  alone.
- The second-order weight r = Cs2b Ci1 / (Cs1 Cs2a) is fixed by capacitor sizes, and the
  decoder uses r = 2.4 (D = y2 + 1.4 y1). In the drawn first integrator the Cs1 wiring
  adds about 10% to Cs1, so in the hand-written second integrator that the whole-circuit
  runs use, Cs2b is scaled to keep r at 2.4. The drawn second integrator's wiring couples
  the OTA-side plates of Cs2a and Cs2b to Cs2b's input plates and so adds to Cs2b: with
  that layout r is above 2.4, and the offset before calibration and the fast-mode codes
  at +-0.3 V move and no longer agree with the behavioural model.
- A calibration conversion after start-up places the reference midpoint on Cs1's input
  plates in place of the input. Its result holds every offset behind those plates and is
  subtracted from every later code.

After each reset the controller forces the first decision to +1, so the bitstream, and
with it the behavioural model, does not depend on the comparator's offset at x2 = 0.

OTA1 is chopped at a quarter of the clock (bit 1 of the controller's cycle count), with
an input chopper before the pair's gates and the output chopper at the OTA's fold nodes
and CMFB sources, so nothing is in series with x1. Each conversion starts in the same
chopper state, so OTA1's offset and flicker noise leave only a constant that the
calibration removes. The cascode and booster levels come from replica stacks at OTA1's
own current density. The DAC is held off while the integrators are in reset.

The second integrator's idle input plates are driven, Cs2a's to vcmo in PHI2 and Cs2b's
to the reference midpoint vcm in PHI1, so its summing nodes keep their common mode.

Every analog cell is drawn in Magic. The first integrator (OTA1, the Cs1/Ci1 array and
its switches) and the bias generator are simulated from their capacitance-only extraction
in every bench. The second integrator, the comparator and the phase generator are drawn
and checked in their own sign-off configurations, but the whole-circuit benches still
simulate them as schematics without wire loads. The controller is synthesisable SystemVerilog that runs inside ngspice through
d_cosim and goes through the kit's OpenROAD flow.

![First integrator layout](integ1_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | Differential input, common mode 0.6 V, +-0.45 V full range |
| VREFP, VREFN | analog in | 0.9 V and 0.3 V |
| PHI1, PHI2 | clock in | Non-overlapping two-phase clock, 16 MHz, at least 2 ns apart |
| rst_n | in | Asynchronous reset of the controller, released synchronously |
| fast | in | 1 selects 32 integration cycles |
| code[11:0] | out | Calibrated code, two's complement |
| valid | out | High for one cycle when a new calibrated code is out, 13 cycles after its conversion ends |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Clock | 16 MHz, PHI1 and PHI2 non-overlapping |
| Input source | 1 kOhm differential or lower; Cs1 is 250 fF a side |
| Reference | VREFP - VREFN = 0.6 V, midpoint 0.6 V, able to recharge Cs1 each cycle |

## Operation

A cycle starts with PHI1. During PHI1 Cs1 samples the input and the comparator decides
on the rising edge. During PHI2 Cs1's plates move to VREFP or VREFN by the decision and
the charge moves into Ci1. The controller is clocked on the falling edge of PHI2, and its
outputs change there.

| Mode | Reset cycles | Integration cycles | Conversion | Code step | Resolution |
|---|---|---|---|---|---|
| normal (`fast` = 0) | 4 | 256 | 16.25 us | 293 uV | 12 bits |
| fast (`fast` = 1) | 4 | 32 | 2.25 us | about 4 codes | about 9 bits |

The code is round((D - Dcal) 2048 / (N (N - 1)/2)), saturated to -2048 and 2047. Sixteen
equal decisions in a row, which does not happen within +-0.45 V, stop the conversion and
give full scale of that sign.

### Start-up and calibration

1. Hold rst_n low until VDD is within its range. The integrators are held in reset.
2. After rst_n rises the controller waits until the bias cell's `ready` output has been
   high for 32 cycles (2 us).
3. It then runs one calibration conversion with the reference midpoint on Cs1 and stores
   its decoded value Dcal. No code is given for it.
4. Every later conversion gives a code with Dcal subtracted.

`fast` is sampled at each conversion boundary. A change of mode starts with a new
calibration conversion in the new mode, so the first code after a change comes one
conversion later.

The stored value Dcal holds at the supply and temperature where it was taken, and a zero
input can leave the +-1 code window once either moves, so recalibrate (pulse rst_n) after
a change of supply or temperature.

### Timing of valid and code

The controller scales each conversion's value by a restoring division, a bit a cycle,
over the next conversion's first 13 cycles. code[11:0] and valid therefore change on the
controller clock edge 13 cycles (0.81 us) after a conversion's last cycle. valid is high
for exactly one cycle, and code holds its value until the next valid. valid stays low
until a calibrated code exists, so the first valid comes two conversions and 13 cycles
after the wait on `ready`: 2 us + 2 x 16.25 us + 0.81 us in normal mode, or
2 us + 2 x 2.25 us + 0.81 us in fast mode.

## Figures

Every row of the specification is below with its limit and its value at each corner. The
source column says whether it comes from the behavioural model, the logic, or a netlist
("extracted" where every cell of the bench is drawn, "schematic" where at least one cell
of the bench is still a schematic, as for every whole-circuit row, whose first integrator
and bias cell are still extracted). tt is 1.2 V and 27 C, ss_cold 1.08 V and -20 C,
ff_hot 1.32 V and 85 C. The noise rows are taken at 85 C at each corner, and a range is
given where a row has several runs at one corner (supply ramps, mismatch samples).

<!-- figures: written by doc/figures.py from the sign-off run's values.csv -->

Run: the CI run of .ci/run on a clean clone of a5254ac (60.1 min on eight cores, 249 CPU min, exit 0; incadc, integ1, integ2 and phases SIGNOFF PASS, cmp SIGNOFF OPEN with its decision row in signoff/pending).

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| First-integrator OTA DC gain, lowest over +-0.3 V differential output | >= 50 | dB | 61.21 | 63.82 | 57.07 | extracted |
| First integrator settling to 0.1% of its largest step, sampling phase | <= 25 | ns | 9.237 | 18.07 | 7.979 | schematic |
| First integrator settling to 0.1% of its largest step, integration phase | <= 25 | ns | 13.43 | 20.91 | 11.82 | schematic |
| First integrator differential loop phase margin | >= 60 | deg | 73.46 | 71.79 | 74.01 | extracted |
| First integrator common-mode loop phase margin | >= 45 | deg | 91.82 | 92.59 | 92.21 | extracted |
| Second integrator differential loop phase margin | >= 60 | deg | 90.36 | 88.99 | 88.91 | schematic |
| Second integrator common-mode loop phase margin | >= 45 | deg | 92.52 | 95.71 | 92.22 | schematic |
| Beta-multiplier reference current within 10% of final value after the supply ramp | <= 5 | us | 0 | 0 | 0 | extracted |
| Fast mode, after calibration, code for zero input | -1 to 1 | codes | 0 | 0 | 0 | schematic |
| Fast mode, after calibration, code for zero input, fixed-seed mismatch samples at typical | -1 to 1 | codes | 0 | - | - | schematic |
| Fast mode, calibrated code for +0.3 V less the ideal code 1024 | -32 to 32 | codes | -10 | 2 | -10 | schematic |
| Fast mode, calibrated code for -0.3 V less the ideal code -1024 | -32 to 32 | codes | 10 | 10 | 10 | schematic |
| Fast mode offset before calibration, reported and not binding (stretch) | reported | codes | 0 | 0 | 0 | schematic |
| Normal mode, calibrated code for +0.3 V less the ideal code 1024 | -12 to 12 | codes | 0 | - | - | schematic |
| Analog power without the controller, typical, 1.2 V, 16 MHz | <= 1.0 | mW | 0.5711 | - | - | schematic |
| DNL over +-0.45 V, lowest, model | >= -0.9 | LSB | -0.25 | -0.2 | -0.2 | model |
| INL magnitude over +-0.45 V, model | <= 2 | LSB | 0.29 | 0.328 | 0.362 | model |
| INL magnitude over +-0.45 V, model, stretch (stretch) | <= 1 | LSB | 0.29 | 0.328 | 0.362 | model |
| Distinct output levels across +-VREF at 256 cycles, model | >= 8192 | levels | 3.469e+04 | 3.47e+04 | 3.472e+04 | model |
| First integrator peak differential output over +-0.45 V input, model | <= 0.3 | V | 0.2621 | 0.2606 | 0.2645 | model |
| Input-referred noise per conversion at 85 C, estimate from .noise and sampled kT/C | <= 100 | uV | 32.1 | 30.86 | 33.52 | model |
| Input-referred noise per conversion at 85 C, stretch (stretch) | <= 60 | uV | 32.1 | 30.86 | 33.52 | model |
| Fast mode, model against transistors at -0.3, 0 and +0.3 V | <= 1 | codes | 0 | - | - | schematic |
| Controller self-checking testbench against the model | <= 0 | failures | 0 | - | - | logic |
| Controller outputs unknown after reset, Icarus | <= 0 | outputs | 0 | - | - | logic |
| Controller routed with the kit's OpenROAD flow | <= 0 | violations | 0 | - | - | logic |
| Controller setup slack, slow corner, 5% derate | >= 0 | ns | 0.79 | - | - | logic |
| Controller hold slack, slow corner, 5% derate | >= 0 | ns | 0.377 | - | - | logic |
| Controller setup slack, fast corner, 5% derate | >= 0 | ns | 1.432 | - | - | logic |
| Controller hold slack, fast corner, 5% derate | >= 0 | ns | 0.094 | - | - | logic |
| Fast mode, calibrated code for +0.3 V, model (reported) (stretch) | reported | codes | 1014 | 1014 | 1014 | model |
| Fast mode, calibrated code for -0.3 V, model (reported) (stretch) | reported | codes | -1014 | -1014 | -1014 | model |
| Input sampling time constant, 1 kOhm source, input switch and Cs1 | <= 2.5 | ns | 0.483 | 1.267 | 0.3908 | schematic |
| Comparator decisions at +-0.5 and +-1 mV and under the forced set | <= 0 | errors | 0 | 0 | 0 | schematic |
| Phase generator gating of the DAC and calibration phases | <= 0 | errors | 0 | 0 | 0 | schematic |
| Smallest gap between the delayed phase of one clock and the other clock | >= 0.5 | ns | 1.256 | 1.045 | 1.341 | schematic |
| Chopper drive: ch follows chi and chb is its complement, each within 1 ns of chi, at most 0.1 ns apart, with edges of at most 0.5 ns | <= 0 | errors | 0 | 0 | 0 | schematic |
| First integrator output at reset release, largest of three releases | <= 0.5 | mV | 0.0002636 | 0.007556 | 0.0001076 | schematic |
| Second integrator output at reset release, largest of three releases | <= 0.5 | mV | 3.622e-09 | 0.0004409 | 3.466e-09 | schematic |
| First integrator output at release after a reset from +-0.24 V, against a reset from zero | <= 0.1 | mV | 3.517e-05 | 0.006708 | 2.26e-06 | schematic |
| Second integrator output at release after a reset from +-0.2 V, against a reset from zero | <= 0.1 | mV | 6.783e-09 | 0.0003541 | 7.874e-10 | schematic |
| OTA2 summing-node common mode against vcmi, largest over 64 running cycles | <= 50 | mV | 12.36 | 14.65 | 24.34 | schematic |
| OTA1 summing-node common mode against vcmi, largest over 64 running cycles | <= 50 | mV | 23.38 | 27.06 | 22.75 | schematic |
| First-integrator OTA DC gain on the extracted layout, lowest over +-0.3 V differential output | >= 50 | dB | 61.21 | 63.82 | 57.07 | extracted |

<!-- end of figures -->

Rows that are not met, and figures to read with care:

- The drawn comparator has about +1.2 mV of offset from the unequal wiring of its input
  pair, so it misses its own decision row at +-0.5 and +-1 mV. The whole-circuit runs
  still hold the comparator, OTA2, sw2 and the phase generator as schematics, and the
  second integrator as hand-written SPICE, so no whole-circuit figure includes their
  layout yet.
- Noise is an estimate, built from OTA .noise spectra (OTA1 with its choppers held in one
  state, then modulated by the chopping sequence), the swap charge of the input chopper
  and the sampled kT/C, because ngspice has no periodic noise analysis.
- At ss_cold the transistors give 1026 at +0.3 V in fast mode where the model gives 1014,
  0.746 mV from the nearest transition (both from the run named above). The residual
  offsets that the model takes from its integrator-state bench do not move that code. With the transistors' own
  decisions forced into the model, x2 drifts apart by about -0.5 mV a cycle at +0.3 V
  and +0.14 mV a cycle at -0.3 V, which points at an effective r about 0.8% above the
  capacitor ratio that the model uses. The agreement row is at tt, where both give 0
  and +-1014.
- OTA1's headroom misses the plan's 50 mV over Vdsat at ff, 1.08 V, 85 C (the PMOS
  cascode keeps -15 mV there, 49.4 mV at ff_hot), while the gain there is 52.1 dB. That
  crossing is outside the specification's corners.

## Curves

The curves are drawn by `doc/plots.py` from the same run's folders.

![Model DNL and INL](linearity.png)

![Transfer and fast-mode codes](transfer.png)

![Noise per conversion](noise.png)

![First-integrator settling at ss_cold](settling.png)

![OTA1 loop gain and phase](ota1_loop.png)

## What was not run

- No periodic steady-state or transient noise simulation. The noise rows are estimates.
- Mismatch only in the two fixed-seed samples of the fast-mode rows at tt.
- Normal-mode conversions of the whole circuit only at tt. DNL, INL and levels come from
  the model at each corner.
- No resistance extraction. The second integrator, comparator and phase generator are
  drawn and extracted in their own sign-off configurations only: no whole-circuit run
  holds their extraction. No layout of the whole macro: the drawn cells and the
  controller's routed block are not assembled.
- The crossing corners (slow and cold, fast and hot at 1.08 V, each with both passive
  extremes) ran the block benches once, outside the sign-off, on the drawn integrator and
  bias cell (`make sweep-crossings`); the whole circuit was not run there.
