Integrator reset from zero and from both extreme states
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/benches/lib/clocks.spice
.include $ROOT/benches/lib/refs.spice

.param tclk={1/fclk}
.param edge={tclk-0.7n}
.param vdrive=0.3

* Power up from zero with both integrators in reset
xref VDD VREFP VREFN 0 refs_ramp tr=0.2u
xclk PHI1 PHI2 0 clocks

* Release at cycle 40, drive up for two cycles, reset for four, drive down for two,
* reset for four; each reset and drive is one short conversion of six cycles
vrsi rsi 0 pwl(0 {vdd} {39*tclk+edge} {vdd} {39*tclk+edge+0.2n} 0
+ {41*tclk+edge} 0 {41*tclk+edge+0.2n} {vdd} {45*tclk+edge} {vdd} {45*tclk+edge+0.2n} 0
+ {47*tclk+edge} 0 {47*tclk+edge+0.2n} {vdd} {51*tclk+edge} {vdd} {51*tclk+edge+0.2n} 0)
vcali cali 0 0
vfrci frci 0 0

* Chopper bit 1 of each conversion's count, as the controller gives it
vchi chi 0 pulse(0 {vdd} {37*tclk+edge+0.2n} 0.2n 0.2n {2*tclk-0.2n} {6*tclk})

* Decision low while driving up and high otherwise, as the forced decision holds it in reset
vv vdac 0 pwl(0 {vdd} {39*tclk+edge} {vdd} {39*tclk+edge+0.2n} 0
+ {41*tclk+edge} 0 {41*tclk+edge+0.2n} {vdd})
rv vdac v 200

* Input +0.3 V while driving up, -0.3 V while driving down and 0 V in reset
vind ind 0 pwl(0 0 {39*tclk+edge} 0 {39*tclk+edge+0.2n} {vdrive}
+ {41*tclk+edge} {vdrive} {41*tclk+edge+0.2n} 0 {45*tclk+edge} 0 {45*tclk+edge+0.2n} {-vdrive}
+ {47*tclk+edge} {-vdrive} {47*tclk+edge+0.2n} 0)
binp inps 0 v={vcm} + v(ind)/2
binn inns 0 v={vcm} - v(ind)/2
rinp inps INP 1k
rinn inns INN 1k

xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias
xph VDD 0 PHI1 PHI2 v rsi cali frci p1 p1b p1d p1db p1i p1ib p1c p1cb
+ p2 p2b p2d p2db dp dpb dn dnb rs rsb frc cclk chi ch chb phases
xi1 VDD 0 INP INN VREFP VREFN vcmi vcmo vcm vbp vbpc vbnc vbn x1p x1n
+ p1 p1b p1i p1ib p1c p1cb p2 p2b dp dpb dn dnb rs rsb ch chb integ1
xi2 VDD 0 x1p x1n VREFP VREFN vcmi vcmo vcm vbp vbpc vbnc vbn x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rs rsb integ2
xcmp VDD 0 x2p x2n p1 frc vq vqb cmp

.options method=gear reltol=1e-4
.save v(x1p) v(x1n) v(x2p) v(x2n)
.tran 1n {53*tclk}

.control
run
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata reset.txt x1 x2

* Sample the driven states before each reset
let tc = 62.5e-9
let t = 42*tc - 1.5e-9
meas tran x1up find x1 at=$&t
meas tran x2up find x2 at=$&t
let t = 48*tc - 1.5e-9
meas tran x1down find x1 at=$&t
meas tran x2down find x2 at=$&t
echo "driven states: x1 $&x1up and $&x1down V, x2 $&x2up and $&x2down V"

* Sample each release at the end of its last PHI2
let t = 40*tc - 1.5e-9
meas tran x1zero find x1 at=$&t
meas tran x2zero find x2 at=$&t
let t = 46*tc - 1.5e-9
meas tran x1fromup find x1 at=$&t
meas tran x2fromup find x2 at=$&t
let t = 52*tc - 1.5e-9
meas tran x1fromdown find x1 at=$&t
meas tran x2fromdown find x2 at=$&t

* Largest residue, and its spread against the reset from zero
let x1zero_mv = 1e3*x1zero
let x1fromup_mv = 1e3*x1fromup
let x1fromdown_mv = 1e3*x1fromdown
let x2zero_mv = 1e3*x2zero
let x2fromup_mv = 1e3*x2fromup
let x2fromdown_mv = 1e3*x2fromdown
echo "at release, mV: x1 $&x1zero_mv $&x1fromup_mv $&x1fromdown_mv, x2 $&x2zero_mv $&x2fromup_mv $&x2fromdown_mv"
let reset_x1_mv = max(abs(x1zero_mv), max(abs(x1fromup_mv), abs(x1fromdown_mv)))
let reset_x2_mv = max(abs(x2zero_mv), max(abs(x2fromup_mv), abs(x2fromdown_mv)))
let reset_x1_memory_mv = max(abs(x1fromup_mv - x1zero_mv), abs(x1fromdown_mv - x1zero_mv))
let reset_x2_memory_mv = max(abs(x2fromup_mv - x2zero_mv), abs(x2fromdown_mv - x2zero_mv))
echo "reset_x1_mv = $&reset_x1_mv"
echo "reset_x2_mv = $&reset_x2_mv"
echo "reset_x1_memory_mv = $&reset_x1_memory_mv"
echo "reset_x2_memory_mv = $&reset_x2_memory_mv"
.endc
.end
