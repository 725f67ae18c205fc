* Whole-circuit bench core

* Step the input at every conversion boundary, because the code of a conversion
* comes out during the next one. A bench-side three-bit counter of the rising
* edges of rsi, held at zero while rst_n is low, gives 0 or 1 (calibration and
* the first conversion, level0), 2 (level1), 3 (level2) and then 0 V. rsi rises
* at the end of every conversion, or once at its over-range stop, so every
* conversion integrates one constant input. It is stimulus only.
.subckt adc_stim rsi rst_n INP INN VSS level0=0 level1=0 level2=0
abridge [rsi rst_n] [drsi drstn] stim_in
aclear drstn dclear stim_not
atff0 dhigh drsi dzero dclear q0 q0b stim_tff
atff1 dhigh q0b dzero dclear q1 q1b stim_tff
atff2 dhigh q1b dzero dclear q2 q2b stim_tff
adhigh dhigh stim_one
adzero dzero stim_zero
aq [q0 q1 q2] [aq0 aq1 aq2] stim_out
.model stim_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=10p fall_delay=10p)
.model stim_not d_inverter(rise_delay=100p fall_delay=100p)
.model stim_tff d_tff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
.model stim_one d_pullup(load=0)
.model stim_zero d_pulldown(load=0)
.model stim_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bdiff vdiff VSS v={(1-v(aq2))*(level0*(1-v(aq1)) + v(aq1)*(level1*(1-v(aq0)) + level2*v(aq0)))}
binp inps VSS v={vcm} + v(vdiff)/2
binn inns VSS v={vcm} - v(vdiff)/2
rinp inps INP 1k
rinn inns INN 1k
.ends adc_stim

* Whole converter with its controller, references, clocks and stimulus
.subckt adc_bench VDD cclk v rsi cali valid ready code0 code1 code2 code3
+ code4 code5 code6 code7 code8 code9 code10 code11
+ level0=0 level1=0 level2=0 fastlevel=1 tr=0.2u

* Power up from zero: a DC operating point with the bridges in the loop does not converge
xref VDD VREFP VREFN 0 refs_ramp tr={tr}
xclk PHI1 PHI2 0 clocks
xstim rsi rst_n INP INN 0 adc_stim level0={level0} level1={level1} level2={level2}

* Release rst_n 0.1 us after the supply ramp
vrstn rstns 0 pwl(0 0 {tr+0.1u} 0 {tr+0.102u} {vdd})
rrstn rstns rst_n 100
vfast fast 0 {fastlevel*vdd}

xdut VDD 0 INP INN VREFP VREFN PHI1 PHI2 rsi cali frci v ready cclk chi incadc
xctl cclk rst_n fast v ready rsi cali frci valid code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 code10 code11 chi ctrl
.ends adc_bench
