* First integrator with a chopped OTA1, schematic names
.subckt ota1 VDD VSS inp inn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ch chb
XMCA ginp chb inp VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMCB ginn chb inn VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMCC ginp ch inn VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMCD ginn ch inp VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMT tail vbp VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12 m=1
XM1 foldn ginp tail tail sg13_lv_pmos w=16u l=0.4u ng=4 m=1
XM2 foldp ginn tail tail sg13_lv_pmos w=16u l=0.4u ng=4 m=1
CWGP ginp VSS 20f
CWGN ginn VSS 30f
CWGX ginp ginn 5f
XCCP outp cmc cap_cmim w=6.32u l=6.32u m=1
XCCN outn cmc cap_cmim w=6.32u l=6.32u m=1
.ends ota1

.subckt integ1 VDD VSS INP INN VREFP VREFN vcmi vcmo vbp vbpc vbnc vbn x1p x1n
+ p1 p1b p1i p1ib p1c p1cb p2 p2b dp dpb dn dnb rs rsb ch chb
xota VDD VSS sump sumn x1p x1n vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ch chb ota1
xcip1 sump x1n cap_cmim w=9.075u l=9.075u
xcin1 sumn x1p cap_cmim w=9.075u l=9.075u
.ends integ1
