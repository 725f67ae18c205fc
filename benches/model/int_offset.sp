Both integrators at zero input with every switch and chopper running
@INTEG@
.include @ROOT@/benches/lib/clocks.spice
.include @ROOT@/benches/lib/refs.spice
.param tclk={1/fclk}
.param edge={tclk-0.7n}

* Power up from zero with both integrators in reset, release at cycle 40
xref VDD VREFP VREFN 0 refs_ramp tr=0.2u
xclk PHI1 PHI2 0 clocks
vrsi rsi 0 pwl(0 {vdd} {39*tclk+edge} {vdd} {39*tclk+edge+0.2n} 0)
vcali cali 0 0
vfrci frci 0 0

* Chopper bit 1 of the conversion's count, which starts at the release
vchi chi 0 pulse(0 {vdd} {41*tclk+edge+0.2n} 0.2n 0.2n {2*tclk-0.2n} {4*tclk})

* Decisions low, high, high, low and again from the first running cycle, so the DAC is
* balanced every four cycles and x1 swings about zero
vv vdac 0 pulse(0 {vdd} {41*tclk+5n} 0.2n 0.2n {2*tclk-0.2n} {4*tclk})
rv vdac v 200

* Zero input through the source resistance
vinp inps 0 {vcm}
vinn inns 0 {vcm}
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

.control
set num_threads=1
tran 1n @TSTOP@
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata states.txt x1 x2
.endc
.end
