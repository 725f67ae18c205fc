Whole converter, fast mode, calibrated codes at 0, +0.3 and -0.3 V
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/incadc.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/benches/lib/clocks.spice
.include $ROOT/benches/lib/refs.spice
.include $ROOT/benches/lib/adc_top.spice

xb VDD cclk v rsi cali valid ready code0 code1 code2 code3 code4 code5 code6 code7 code8
+ code9 code10 code11 adc_bench level0=0 level1=0.3 level2=-0.3 fastlevel=1

* Run at reltol 1e-3: against 3e-4 it gave the same codes at every corner in 0.7 of the
* CPU time. trap at 1e-3 stopped at ss_cold with a time step too small, and so did gear
* at ff_hot at 7 us with the default abstol of 1 pA
.options method=gear reltol=1e-3 abstol=1e-11
.save v(VDD) v(cclk) v(v) v(rsi) v(cali) v(valid) v(ready) v(xb.xdut.x2p) v(xb.xdut.x2n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(code9) v(code10) v(code11)
* Stop 0.3 us after the third code's valid pulse (12.31 us at every corner)
.tran 1n 12.6u

.control
run
let x2 = v(xb.xdut.x2p) - v(xb.xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata adc.txt v(VDD) v(cclk) v(v) v(rsi) v(cali) v(valid) x2 v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
meas tran tready when v(ready)=0.5 rise=1
let ready_us = tready*1e6
echo "ready_us = $&ready_us"
.endc
.end
