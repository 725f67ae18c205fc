* Incremental ADC analog core

.subckt incadc VDD VSS INP INN VREFP VREFN PHI1 PHI2 rsi cali frci v ready cclk chi

xbias VDD VSS vbp vbpc vbnc vbn vcmo vcmi ready bias
xph VDD VSS PHI1 PHI2 v rsi cali frci p1 p1b p1d p1db p1i p1ib p1c p1cb
+ p2 p2b p2d p2db dp dpb dn dnb rs rsb frc cclk chi ch chb phases
xi1 VDD VSS INP INN VREFP VREFN vcmi vcmo vcm vbp vbpc vbnc vbn x1p x1n
+ p1 p1b p1i p1ib p1c p1cb p2 p2b dp dpb dn dnb rs rsb ch chb integ1
xi2 VDD VSS x1p x1n VREFP VREFN vcmi vcmo vcm vbp vbpc vbnc vbn x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rs rsb integ2
xcmp VDD VSS x2p x2n p1 frc v vb cmp

* Wire estimates between blocks, until the core is drawn
cwx2p x2p VSS 6f
cwx2n x2n VSS 6f
cwv v VSS 4f
cwvcmi vcmi VSS 20f
cwvcmo vcmo VSS 20f
cwvcm vcm VSS 20f
.ends incadc
