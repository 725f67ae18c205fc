Whole analog core, 20 clock cycles of the running loop, for CPU time
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/incadc.spice
.include $ROOT/benches/lib/clocks.spice
.include $ROOT/benches/lib/refs.spice

.param tclk={1/fclk}

xref VDD VREFP VREFN 0 refs
xclk PHI1 PHI2 0 clocks

* Reset for 4 cycles, force the first decision, then 20 cycles at +0.3 V
vrsi rsi 0 pwl(0 {vdd} {4*tclk-0.7n} {vdd} {4*tclk-0.5n} 0)
vfrci frci 0 pwl(0 0 {4*tclk-0.7n} 0 {4*tclk-0.5n} {vdd} {5*tclk-0.7n} {vdd} {5*tclk-0.5n} 0)
vcali cali 0 0

* Chopper bit 1 of the count, with the first running cycle at count 4
vchi chi 0 pulse(0 {vdd} {2*tclk-0.5n} 0.2n 0.2n {2*tclk-0.2n} {4*tclk})
vinp inps 0 {vcm+0.15}
vinn inns 0 {vcm-0.15}
rinp inps INP 1k
rinn inns INN 1k

xdut VDD 0 INP INN VREFP VREFN PHI1 PHI2 rsi cali frci v ready cclk chi incadc

.save v(v) v(xdut.x1p) v(xdut.x1n)
.tran 1n {24*tclk}

.control
run
meas tran vmean avg v(v) from=0.25u to=1.5u
.endc
.end
