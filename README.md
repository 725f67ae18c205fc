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

## Results

Every figure below is from the schematic: the xschem netlists of the leaf cells with
estimated wire loads, the hand-written levels above them, and the controller in d_cosim.
They were made by `signoff run signoff/incadc.toml` (the CI run), whose full table is
left in `build/signoff/incadc/spec/table.md`. Nothing is drawn or extracted yet.

| Row | Specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA1 DC gain over +-0.3 V output (ota1_dc) | >= 50 dB | GAIN_TT | GAIN_SS | GAIN_FF |
| First integrator settling, integration phase (int1_settle) | <= 25 ns | SETI_TT | SETI_SS | SETI_FF |
| First integrator settling, sampling phase (int1_settle) | <= 25 ns | SETS_TT | SETS_SS | SETS_FF |
| OTA1 differential / common-mode phase margin (ota1_loop) | >= 60 / 45 deg | PM1_TT | PM1_SS | PM1_FF |
| OTA2 differential / common-mode phase margin (ota2_loop) | >= 60 / 45 deg | PM2_TT | PM2_SS | PM2_FF |
| Bias start-up after 1 us and 100 us ramps (bias_start) | <= 5 us | START_TT | START_SS | START_FF |
| Fast mode, calibrated code at 0 V (adc_fast) | -1 to +1 | ZERO_TT | ZERO_SS | ZERO_FF |
| Fast mode, code at 0 V, two mismatch samples (adc_fast) | -1 to +1 | ZEROMM | | |
| Fast mode, code at +0.3 V less 1024 (adc_fast) | -32 to +32 | P03_TT | P03_SS | P03_FF |
| Fast mode, code at -0.3 V plus 1024 (adc_fast) | -32 to +32 | M03_TT | M03_SS | M03_FF |
| Fast mode, offset before calibration (adc_fast) | reported | OFF_TT | OFF_SS | OFF_FF |
| Normal mode, code at +0.3 V less 1024 (adc_normal) | -12 to +12 | NORM_TT | | |
| Analog power at 1.2 V, 16 MHz (adc_normal) | <= 1.0 mW | POWER_TT | | |

The converter's remaining rows (DNL, INL, levels, first-integrator swing, noise, and the
model's agreement with the transistors) are judged on the behavioural model, which is
not built yet, and stand in `signoff/pending` with the controller's flow rows and the
drawn first integrator.

The project's own rows cover the review's findings: the sampling time constant
(`sw_res`, at most 2.5 ns), comparator decisions at +-0.5 mV (`cmp_dec`), the phase
generator's gating and gaps (`phases_chk`), and the summing-node common mode of both
integrators over 64 running cycles (`int2_cm`, within 50 mV of vcmi).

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
