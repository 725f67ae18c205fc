# cellcolumn-incadc

cellcolumn-incadc is a 12-bit incremental delta-sigma ADC hard macro for the column
read-out of an image or sensor chip on IHP SG13G2. It converts a differential input of
+-0.45 V against a 0.6 V differential reference in 260 cycles of a 16 MHz two-phase clock
(4 reset cycles and 256 integration cycles, 61.5 kS/s), and it cancels its own offset with
a calibration conversion at start-up. The `fast` pin selects 32 integration cycles at
lower resolution. One LSB is 2 VREF / 4096, or 293 uV. The macro runs from 1.08 to 1.32 V
over -20 to 85 C, and is built from sg13_lv MOS devices and cap_cmim capacitors.

```
             Cs1 250 fF          Ci1 2 pF         Cs2a 200 fF     Ci2 500 fF
 INP/INN ---/ -+--||--+--[ OTA1 ]--+----/ --||--+--[ OTA2 ]--+---[ StrongARM ]--- v
 vcm ------/  |       |   x1       |            |    x2      |     + SR latch
 VREFP/N -----+ 1-bit DAC          | VREFP/N --||-- Cs2b 60 fF          |
                                                                       |
 PHI1, PHI2 --[ phases ]-- switch phases, DAC gating by v and reset, ch/chb to OTA1
 rst_n, fast --[ controller: start-up wait, reset, forced first decision, CoI decimator,
                calibration, sequential scaling, over-range stop, ch ]-- code[11:0], valid
 bias: beta multiplier with start-up, replica cascode levels, vcmo, vcmi replica, ready
```

## Design

The modulator is a second-order chain of delaying switched-capacitor integrators with
distributed feedback and a 1-bit quantizer. With u the input and v the decision, both in
units of the differential reference,

    v[n]    = sign(x2[n])                      (v[0] = +1, forced)
    x1[n+1] = x1[n] + k1 (u - v[n])
    x2[n+1] = x2[n] + k2 x1[n] - r k1 k2 v[n]

with k1 = Cs1/Ci1 = 1/8, k2 = Cs2a/Ci2 = 0.4 and r = Cs2b Ci1 / (Cs1 Cs2a) = 2.4. The input
and the reference share Cs1, and r is set by counts of unit capacitors (125 fF in the first
integrator, 20 fF in the second). In the hand-written second integrator that the
whole-circuit runs use, Cs2b is scaled for the wiring of the drawn first integrator, so
the loop and the decoder share r = 2.4. The drawn second integrator's wiring couples the
OTA-side plates of Cs2a and Cs2b to Cs2b's input plates, which in PHI2 carries DAC charge
into the summing nodes as Cs2b does, so it adds to Cs2b: with that layout r is above 2.4,
and the offset before calibration and the fast-mode codes at +-0.3 V move and no longer
agree with the model. The controller decodes
D = y2 + 1.4 y1 with two accumulators (y1 = sum v[j], y2 = sum (N - j) v[j]) and gives
code = round((D - Dcal) 2048 / (N (N - 1) / 2)), where Dcal comes from a conversion with
the reference midpoint on Cs1's input plates in place of the input. With bottom-plate
sampling that stored code holds every offset behind the plate.

OTA1 is chopped, because the flicker noise of its current sources would otherwise pass
the decimator below about fclk/N with unit weight. An NMOS input chopper sits between the
summing nodes and the gates of the input pair, and the output chopper sits inside OTA1 at
its low-impedance nodes (NMOS switches between the fold nodes and the NMOS cascodes, PMOS
switches between the CMFB current sources and the PMOS cascodes), so nothing is in series
with x1 and Ci1 closes the loop outside both choppers. The chopper bit ch is bit 1 of the
controller's cycle count (fclk/4). It changes at the falling edge of PHI2, is 0 while the
controller waits, and starts every conversion at 0, so OTA1's offset and flicker cancel
over each conversion and what is left is a constant that the calibration removes. The
cascode gates and the booster level come from replica stacks in the bias cell at OTA1's
own current density, so the stacks keep their headroom as the current moves over the
corners. The DAC is held off while the integrators are in reset, so the output shorts
clear both integrators at every corner.

| Cell | View | Content |
|---|---|---|
| bias | xschem | Beta multiplier with start-up, replica stacks for the cascode and booster levels, vcmo, vcmi replica, ready |
| ota1 | xschem | Chopped fully differential folded cascode, PMOS input, differential boosters, switched-capacitor CMFB |
| ota2 | xschem | ota1's topology at half the current, not chopped |
| sw1, sw2 | xschem | Sampling, calibration, DAC and reset switches of each integrator |
| cmp | xschem | StrongARM comparator, NAND SR latch with a forcing set input |
| phases | xschem | Early, delayed and gated switch phases, chopper levels, controller clock |
| integ1, integ2, incadc | SPICE | Integrators with their cap_cmim arrays, and the analog core |
| incadc_ctrl | SystemVerilog | Controller, run inside ngspice through d_cosim on Icarus |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | Differential input, common mode 0.6 V |
| VREFP, VREFN | analog in | 0.9 V and 0.3 V |
| PHI1, PHI2 | clock in | Non-overlapping two-phase clock, 16 MHz |
| rst_n | in | Asynchronous reset of the controller, released synchronously |
| fast | in | 1 selects 32 integration cycles |
| code[11:0] | out | Calibrated code, two's complement |
| valid | out | One cycle wide, 13 cycles after the end of each calibrated conversion, while the scaling runs over the next conversion's first cycles |

## Layout

Every analog cell is drawn in Magic from the kit's device generators by a short script
under `layout/` (ota1, sw1, integ1, ota2, sw2, integ2, cmp, phases and bias), which
places and wires every device by explicit coordinates, with the drawing procedures they
share in `layout/draw.tcl`, `layout/devices.tcl` and `layout/switches.tcl`. `make layout`
builds them into `build/layout/`, and `layout/rppd_marks.py` adds the EXTBlock layer that
Magic leaves off the rppd resistors. The switches sit at the left, the capacitor array in
the middle and OTA1 at the right, so the input enters at the left edge and x1 leaves
under OTA1.

| Cell | Size | Content |
|---|---|---|
| integ1 | 466.5 x 114.3 um (53,326 um2 in signoff's figure) | sw1, the Cs1/Ci1 array and OTA1 |
| ota1 | 76.0 x 67.0 um (5,092 um2) | Halves mirrored about the cell's axis. Input pair common-centroid in one diffusion (D AA BB BB AA AA BB BB AA D). Each chopper is a 2 x 2 quad on the axis beside the devices it serves (the input chopper beside the pair, the NMOS one between the sinks, the PMOS one between the PMOS cascodes), with ch and chb on mirrored Metal4 lines. MUR drawn as one finger between MUP and MUN |
| bias | 81.0 x 124.5 um (10,084 um2) | MN1/MN2 interdigitated with dummies (D MN2 MN2 MN1 MN2 MN2 D), MP1/MP2 as four units each (ABBAABBA) with MP10 split about their centre, the string RA/RM/RB in three tiers with a common centroid, the vcmo divider R5/R6 interleaved segment by segment, the six cap_cmim over the resistors |
| sw1 | 170.0 x 81.0 um | Switch halves mirrored about the axis, the two 150 um rppd divider resistors along the bottom |
| array | 36 units of 125 fF in a 6 x 6 common-centroid core inside a ring of 28 dummy units | Cs1 in the centre square on the diagonals, the Ci1 halves mirrored about the centre line, top plates on TopMetal1 fingers and bottom plates on Metal4 under them |
| integ2 | 248.6 x 91.3 um (22,697 um2) | sw2, the Cs2a/Cs2b/Ci2 array and OTA2 in the order of integ1 |
| ota2 | 46.0 x 47.2 um (2,171 um2) | OTA1's halves without choppers, input pair in one diffusion (D AA BB BB AA D) |
| sw2 | 80.0 x 81.0 um (6,480 um2) | Switch halves mirrored about the axis, drawn with sw1's procedures |
| Cs2 array | 76 units in 16 columns inside a dummy ring | One capacitor side a column, ordered Ap An Cp Cn Cn Cp Cp Bp Bn Cn Cn Cp Cn Cp An Ap, so the halves of each capacitor share a centroid along the row |
| cmp | 28.6 x 17.6 um (503 um2) | Input pair A B B A with the tail split outside it, StrongARM and latch halves mirrored, inputs under a grounded Metal3 shield. About +1.2 mV of offset from the unequal wiring of the pair's drains (see below) |
| phases | 85.0 x 29.9 um (2,542 um2) | One NMOS and one PMOS row joined across the gap, 24 tracks under the NMOS row, switch phases at the left edge, ch and chb on adjacent tracks of one length |

The areas in brackets are signoff's layout figures in the CI run of a5254ac named under
Results. The n-side wiring of the array is the p-side wiring turned by 180 degrees, so
every track has a twin of the same length and layer. `doc/integ1_layout.png` is made from the
GDS by `layout/plot.py` (`make doc/integ1_layout.png`).

![First integrator](doc/integ1_layout.png)

## Model, noise and controller flow

`model/loop.py` is the behavioural model of the loop and the decimator, with finite OTA
gain and clipping from each OTA's DC transfer, linear and slewing settling, comparator
offset and polarity, OTA1's chopping with its swap charge, and seeded kT/C and OTA noise
(equations in `doc/model.rst`). Its
parameters come from block benches that the command bench `model` runs at each corner
through signoff's header and netlist, so the first integrator and the bias cell are
simulated extracted, and from the capacitors of that netlist. The bench sweeps normal
mode over +-0.45 V in steps of 0.05 LSB and takes DNL and INL from code density
(`measure/linearity.py`).

The bench `noise` estimates the input-referred noise of a conversion at 85 C, because
ngspice has no periodic noise analysis (`measure/noise.py`). OTA1's summing-node .noise
spectrum, taken with the choppers held in one state, is modulated by the chopping
sequence and weighted by the decimator. The swap term is the sampled voltage that the
capacitance on the gate side of the input chopper (Cg, read from the netlist with the
devices' operating-point capacitances) carries to the other summing node at each swap.
OTA2's spectrum takes the weight 2/(k1 (N - 1)) at low frequency, and the sampled kT/C of
Cs1 and Cs2 the decimator's white weight. The bench prints each term, the terms at the
other chopping bit, and the unchopped OTA1 term, and checks that the bias cell's rppd
resistors make noise in .noise. The bench `agree` runs the whole circuit in fast mode at tt and the
model with that corner's block parameters, and compares their codes.

`make ctrl-flow` takes the controller through the kit's stock OpenROAD flow
(`$FLOW_HOME`, platform ihp-sg13g2, `flow/config.mk` and `flow/constraint.sdc`), timed at
the slow and fast corners with a 5% derate, and the bench `ctrl_flow` reports its route
violations and slacks. The 12-bit scaling is a restoring division by the constant
denominator, a quotient bit a cycle over the next conversion's first 13 cycles, so the
routed controller is 2,491 cells on a 308 um square at 40% utilization (6,068 cells and
438 um with the earlier constant multipliers). The flow took 4:57 on two cores in one run
outside CI.

The datasheet is `doc/datasheet.md`.

## Results

The figures below are from the CI run of `.ci/run` on a clean clone of a5254ac (60.1 min
on eight cores, 249 CPU min, exit 0; incadc, integ1, integ2 and phases SIGNOFF PASS, cmp
SIGNOFF OPEN). `doc/datasheet.md` lists every row at every corner. The first integrator
(OTA1, its switches and the Cs1/Ci1 array) and the bias cell are simulated from their
capacitance-only extraction in every bench that holds them. OTA2, sw2, the comparator and
the phases are schematics without wire loads, the second integrator is hand-written
SPICE, and the controller runs in d_cosim. DNL, INL, levels, swing and noise come from
the behavioural model and its block benches. The full table is left in
`build/signoff/incadc/spec/table.md`.

| Row | Specification | Worst | Where | Source |
|---|---|---|---|---|
| OTA1 DC gain over +-0.3 V output, extracted OTA1 and bias | >= 50 dB | 57.07 dB | ff_hot | extracted |
| First integrator settling, sampling phase | <= 25 ns | 18.07 ns | ss_cold | schematic |
| First integrator settling, integration phase | <= 25 ns | 20.91 ns | ss_cold | schematic |
| OTA1 differential / common-mode phase margin | >= 60 / 45 deg | 71.8 / 91.8 deg | ss_cold / tt | extracted |
| OTA2 differential / common-mode phase margin | >= 60 / 45 deg | 88.9 / 92.2 deg | ff_hot | schematic |
| Bias start-up after 1 us and 100 us ramps | <= 5 us | 0 us | every corner | extracted |
| Fast mode, calibrated code at 0 V, and two mismatch samples | -1 to +1 | 0 | every corner | schematic |
| Fast mode, code at +0.3 V less 1024 / at -0.3 V plus 1024 | -32 to +32 | -10 / +10 | tt, ff_hot / every corner | schematic |
| Normal mode, code at +0.3 V less 1024 | -12 to +12 | 0 | tt | schematic |
| Analog power at 1.2 V, 16 MHz | <= 1.0 mW | 0.571 mW | tt | schematic |
| DNL / INL over +-0.45 V, model | >= -0.9 / <= 2 LSB | -0.25 / 0.362 LSB | tt / ff_hot | model |
| Distinct levels across +-VREF, model | >= 8192 | 34,694 | tt | model |
| First-integrator peak output, model | <= 0.3 V | 0.2645 V | ff_hot | model |
| Input-referred noise at 85 C, estimate | <= 100 uV | 33.5 uV | ff_hot | model |
| Model against transistors, fast mode at tt | <= 1 code | 0 | tt | model and schematic |
| Integrator outputs at reset release, x1 / x2 | <= 0.5 mV | 0.0076 / 0.0004 mV | ss_cold | schematic |
| Summing-node common mode against vcmi, OTA1 / OTA2 | <= 50 mV | 27.1 / 24.3 mV | ss_cold / ff_hot | schematic |
| Controller testbench failures, unknown outputs after reset (Icarus) | 0, 0 | 0, 0 | | logic |
| Controller route violations, setup / hold slack at slow and fast | 0, >= 0 ns | 0, 0.790 / 0.094 ns | slow / fast | logic |

The fast-mode codes at +-0.3 V are 1014 and -1014 at tt and ff_hot, and 1026 and -1014 at
ss_cold, where the model gives 1014 and -1014 (`doc/datasheet.md`, figures to read with
care). At tt the transistors and the model give the same fast-mode codes with the
hand-written second integrator, whose Cs2b keeps r at 2.4 (see Design); the drawn one's
wiring would move them. The model's capacitor reader (`model/netlist.py`) books a
coupling from one capacitor's OTA-side plate to another capacitor's input plate as
parasitic to ground, so it would not see that share of Cs2b either.

In the drawn cells' own configurations of the same run, DRC, LVS and extraction pass for
every cell. `signoff/integ1.toml` meets OTA1's gain on the extracted OTA1 and bias and
catches its planted layout fault; `signoff/integ2.toml` gives OTA2 a differential phase
margin of 88.96 deg or more extracted; `signoff/phases.toml` gives an extracted phase gap
of 0.776 ns or more (limit 0.5 ns) and no gating error. `signoff/cmp.toml` is open: the
extracted comparator's decision bench counts 6 errors at tt and ff_hot (4 wrong decisions
and 2 edges that never settle, so signoff takes no value there) and 2 at ss_cold, and its
row stands in `signoff/pending`.

## CPU time

Each run uses one ngspice thread. The whole-circuit decks use a 1 ns step (R4 of
`doc/design_review.rst`). The times are wall times of the run folders in the CI run above
on a clean clone of a5254ac, with every core busy, taken from the folders' file times.

| Run | Time | Conditions |
|---|---|---|
| `adc_fast`, one corner or mismatch sample, extracted integrator and bias | 12.0 to 13.4 min | reltol 1e-3 |
| `adc_normal`, tt, extracted integrator and bias | 36.8 min | reltol 1e-3 |
| `agree` (its own `adc_fast` run and the model's block benches) | 20.1 min | tt |
| `model`, one corner | 7.5 to 8.3 min | block benches and the model |
| `noise`, one corner | 2.5 to 2.7 min | 85 C |
| `int1_settle`, `int2_cm`, `int_reset`, one corner each | 6.0, 4.9 to 5.6, 4.0 to 4.1 min | |
| `ctrl_flow`, synthesis to routed controller | 6.1 min | the kit's OpenROAD flow |
| incadc's planted faults, four | 16.7 min | |
| `.ci/run` on a clean clone of a5254ac | 60.1 min, 249 CPU min (14,828 s user, 110 s system) | eight cores |

`.ci/run` misses its aims of 30 min on eight cores and 150 CPU min: `adc_normal` alone
takes 36.8 min, and the fast-mode runs, `agree` and the planted faults run beside it. It
stays within the 120 min limit on eight cores, but 249 CPU min on two cores would take at
least 125 min, over that limit; a two-core machine was not tried. The time of 24 cycles
of the analog core alone is a make target outside CI (`make sweep-timing`, recorded in
`doc/design_review.rst`).

## Running it

You need the tools of this machine: ngspice 45 with XSPICE and ivlng, xschem, Magic,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
that judges every figure against the locked limits in `signoff/incadc.limits.toml`. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make sim     # netlist the cells, build the controller, convert at typical and print the codes
    make test    # pytest, then signoff run on every configuration in signoff/ (what CI runs)

`make sweeps` runs the long records that stay outside CI (over-range recovery, supply
ramps, CPU timing), `make ctrl-sim` runs the controller's Icarus testbench, `make
ctrl-flow` its OpenROAD flow, and `make plots` redraws the datasheet's curves from the
last sign-off run.
