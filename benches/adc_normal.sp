Whole converter, normal mode, calibrated code at +0.3 V and analog power
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/incadc.spice
.include $ROOT/spice/ctrl.spice
.include $ROOT/benches/lib/clocks.spice
.include $ROOT/benches/lib/refs.spice
.include $ROOT/benches/lib/adc_top.spice

xb VDD cclk v rsi cali valid ready code0 code1 code2 code3 code4 code5 code6 code7 code8
+ code9 code10 code11 adc_bench level0=0.3 level1=0.3 level2=0.3 fastlevel=0

* Run at reltol 1e-3, which gave the same code as 3e-4 at tt in two thirds of the time.
* The fast-mode decks keep 3e-4, because 1e-3 stalled at ff_hot.
.options method=gear reltol=1e-3
.save v(VDD) v(cclk) v(v) v(rsi) v(cali) v(valid) v(ready) v(xb.xdut.x2p) v(xb.xdut.x2n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(code9) v(code10) v(code11)
+ i(v.xb.xref.vsup) i(v.xb.xref.vrp) i(v.xb.xref.vrn) v(xb.xref.vdds) v(xb.xref.vrps) v(xb.xref.vrns)
* Stop 0.3 us after the code's valid pulse (35.81 us)
.tran 1n 36.1u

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

* Average analog power over the 256 integration cycles before valid (controller excluded)
* Take the conversion's own 256 cycles: its valid pulse comes 13 cycles after it ends
meas tran tvalid when v(valid)=0.5 rise=1
let tend = tvalid - 13*62.5e-9
let tstart = tend - 256*62.5e-9
meas tran isup avg i(v.xb.xref.vsup) from=$&tstart to=$&tend
meas tran irp avg i(v.xb.xref.vrp) from=$&tstart to=$&tend
meas tran irn avg i(v.xb.xref.vrn) from=$&tstart to=$&tend
meas tran vddv find v(xb.xref.vdds) at=$&tend
meas tran vrpv find v(xb.xref.vrps) at=$&tend
meas tran vrnv find v(xb.xref.vrns) at=$&tend
let power_mw = -(isup*vddv + irp*vrpv + irn*vrnv)*1e3
echo "power_mw = $&power_mw"
.endc
.end
