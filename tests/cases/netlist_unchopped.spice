* First integrator with an OTA1 that has no chopper
.subckt ota1 VDD VSS inp inn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc
XMT tail vbp VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12 m=1
XM1 foldn inp tail tail sg13_lv_pmos w=16u l=0.4u ng=4 m=1
XM2 foldp inn tail tail sg13_lv_pmos w=16u l=0.4u ng=4 m=1
XCCP outp cmc cap_cmim w=6.32u l=6.32u m=1
.ends ota1

.subckt integ1 VDD VSS INP INN VREFP VREFN vcmi vcmo vbp vbpc vbnc vbn x1p x1n
+ p1 p1b p1i p1ib p1c p1cb p2 p2b dp dpb dn dnb rs rsb
xota VDD VSS sump sumn x1p x1n vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ota1
xcip1 sump x1n cap_cmim w=9.075u l=9.075u
.ends integ1

.subckt ota2 VDD VSS inp inn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ch
XMT tail vbp VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6 m=1
.ends ota2
