* Whole-circuit bench core

* Step the input after each valid pulse: a bench-side two-bit counter of valid
* selects level0, level1, level2 and then 0 V. It is stimulus only.
.subckt adc_stim valid INP INN VSS level0=0 level1=0 level2=0
avalid [valid] [dvalid] stim_in
atff0 dhigh dvalid dzero dzero q0 q0b stim_tff
atff1 dhigh q0b dzero dzero q1 q1b stim_tff
adhigh dhigh stim_one
adzero dzero stim_zero
aq [q0 q1] [aq0 aq1] stim_out
.model stim_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=10p fall_delay=10p)
.model stim_tff d_tff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
.model stim_one d_pullup(load=0)
.model stim_zero d_pulldown(load=0)
.model stim_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bdiff vdiff VSS v={level0*(1-v(aq0))*(1-v(aq1)) + level1*v(aq0)*(1-v(aq1)) + level2*(1-v(aq0))*v(aq1)}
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
xstim valid INP INN 0 adc_stim level0={level0} level1={level1} level2={level2}

* Release rst_n 0.1 us after the supply ramp
vrstn rstns 0 pwl(0 0 {tr+0.1u} 0 {tr+0.102u} {vdd})
rrstn rstns rst_n 100
vfast fast 0 {fastlevel*vdd}

xdut VDD 0 INP INN VREFP VREFN PHI1 PHI2 rsi cali frci v ready cclk incadc
xctl cclk rst_n fast v ready rsi cali frci valid code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 code10 code11 ctrl
.ends adc_bench
