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
 PHI1, PHI2 --[ phases ]-- switch phases, DAC gating by v              |
 rst_n, fast --[ controller: start-up wait, reset, forced first decision, CoI decimator,
                calibration, scaling, over-range stop ]-- code[11:0], valid
 bias: beta multiplier with start-up, vcmo, vcmi replica, ready
```

## Design

The modulator is a second-order chain of delaying switched-capacitor integrators with
distributed feedback and a 1-bit quantizer. With u the input and v the decision, both in
units of the differential reference,

    v[n]    = sign(x2[n])                      (v[0] = +1, forced)
    x1[n+1] = x1[n] + k1 (u - v[n])
    x2[n+1] = x2[n] + k2 x1[n] - r k1 k2 v[n]

with k1 = Cs1/Ci1 = 1/8, k2 = Cs2a/Ci2 = 0.4 and r = 2.4. The input and the reference share
Cs1, and r is set by counts of unit capacitors (125 fF in the first integrator, 20 fF in
the second), so the loop and the decoder share one r. The controller decodes
D = y2 + 1.4 y1 with two accumulators (y1 = sum v[j], y2 = sum (N - j) v[j]) and gives
code = round((D - Dcal) 2048 / (N (N - 1) / 2)), where Dcal comes from a conversion with
the reference midpoint on Cs1's input plates in place of the input. With bottom-plate
sampling that stored code holds every offset behind the plate.

| Cell | View | Content |
|---|---|---|
| bias | xschem | Beta multiplier with start-up, Iref 10 uA, OTA bias levels, vcmo, vcmi replica, ready |
| ota1 | xschem | Fully differential folded cascode, PMOS input, switched-capacitor CMFB |
| ota2 | xschem | ota1's topology at half the current |
| sw1, sw2 | xschem | Sampling, calibration, DAC and reset switches of each integrator |
| cmp | xschem | StrongARM comparator, NAND SR latch with a forcing set input |
| phases | xschem | Early, delayed and gated switch phases, controller clock |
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
| valid | out | One cycle wide after each calibrated conversion |

## Layout

The first integrator (integ1) is drawn in Magic from the kit's device generators by
three short scripts, `layout/ota1.tcl`, `layout/sw1.tcl` and `layout/integ1.tcl`, which
place and wire every device by explicit coordinates. `make layout` builds them into
`build/layout/`. The switches sit at the left, the capacitor array in the middle and
OTA1 at the right, so the input enters at the left edge and x1 leaves at the right.

| Cell | Size | Content |
|---|---|---|
| integ1 | 462.2 x 114.3 um (52,834 um2 in signoff's figure) | sw1, the Cs1/Ci1 array and OTA1 |
| ota1 | 72.0 x 45.6 um | Input pair interdigitated in finger pairs (D AA BB BB AA D) with a dummy at each end, every other pair mirrored about the cell's axis |
| sw1 | 170.0 x 81.0 um | Switch halves mirrored about the axis, the two 150 um rppd divider resistors along the bottom |
| array | 36 units of 125 fF in a 6 x 6 common-centroid core inside a ring of 28 dummy units | Cs1 in the centre square on the diagonals, the Ci1 halves mirrored about the centre line, top plates on TopMetal1 fingers and bottom plates on Metal4 under them |

The n-side wiring of the array is the p-side wiring turned by 180 degrees, so every
track has a twin of the same length and layer. `doc/integ1_layout.png` is made from the
GDS by `layout/plot.py` (`make doc/integ1_layout.png`).

![First integrator](doc/integ1_layout.png)

## Results

The figures below are from the CI run of `.ci/run` on a clean clone (28.5 min on eight
cores). The first integrator (OTA1, its switches and the Cs1/Ci1 array) is simulated
from its capacitance-only extraction in every bench that holds it. The bias cell, the
second integrator, the comparator and the phases are schematics with estimated wire
loads, and the controller runs in d_cosim. The full table is left in
`build/signoff/incadc/spec/table.md`.

| Row | Specification | Worst | Where |
|---|---|---|---|
| OTA1 DC gain over +-0.3 V output, extracted OTA1 | >= 50 dB | 54.7 dB | ff_hot |
| First integrator settling, sampling phase, extracted | <= 25 ns | 23.5 ns | ss_cold |
| First integrator settling, integration phase, extracted | <= 25 ns | 26.96 ns, missed | ss_cold |
| OTA1 differential / common-mode phase margin | >= 60 / 45 deg | 88.2 / 92.3 deg | ff_hot / tt |
| OTA2 differential / common-mode phase margin | >= 60 / 45 deg | 92.2 / 91.5 deg | ss_cold / ff_hot |
| Bias start-up after 1 us and 100 us ramps | <= 5 us | 0 us | every corner |
| Fast mode, calibrated code at 0 V, and two mismatch samples | -1 to +1 | 0 | every corner |
| Fast mode, code at +0.3 V less 1024 / at -0.3 V plus 1024 | -32 to +32 | +18 / -18 | ff_hot / tt |
| Normal mode, code at +0.3 V less 1024 | -12 to +12 | +1 | tt |
| Analog power at 1.2 V, 16 MHz | <= 1.0 mW | 0.375 mW | tt |
| Controller testbench failures, unknown outputs after reset (Icarus) | 0, 0 | 0, 0 | |

The integration-phase settling at ss_cold misses its row on the extracted layout: the
array wiring adds about 0.2 pF to each summing node and output. It stands in
`signoff/pending` with its three attempts in `doc/design_notes.rst`. The fast-mode codes
at +-0.3 V move by whole 32-cycle bins with the capacitor ratios, and the extracted
wiring in parallel with Ci1 changes k1 by about 2.5%.

The converter's model rows (DNL, INL, levels, first-integrator swing, noise, and the
model's agreement with the transistors) and the controller's flow rows are not built
yet and stand in `signoff/pending`. In `signoff/integ1.toml` DRC and LVS pass for
integ1, ota1 and sw1, the planted layout fault (one Ci1 unit drawn on the wrong side)
is caught by LVS, and OTA1's gain row reads "bias has no layout yet" because its bench
takes its bias from the schematic bias cell.

## CPU time

Each run uses one ngspice thread. The whole-circuit decks use a 1 ns step (R4 of
`doc/design_review.rst`).

| Run | Time | Conditions |
|---|---|---|
| `adc_timing`, 24 cycles of the analog core, schematic | 47.5 s (73.1 s at a 0.1 ns step) | tt, reltol 1e-4 |
| `adc_fast`, one corner, extracted integrator | about 11 min | reltol 3e-4, other runs on the cores |
| `.ci/run` on a clean clone | 28.5 min | eight cores, crossing runs beside it on two |

## Running it

You need the tools of this machine: ngspice 45 with XSPICE and ivlng, xschem, Icarus
Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
that judges every figure against the locked limits in `signoff/incadc.limits.toml`. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make sim     # netlist the cells, build the controller, convert at typical and print the codes
    make test    # pytest, then signoff run on every configuration in signoff/ (what CI runs)

`make sweeps` runs the long records that stay outside CI (over-range recovery, supply
ramps, CPU timing), and `make ctrl-sim` runs the controller's Icarus testbench.
