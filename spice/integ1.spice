* First integrator

.subckt integ1 VDD VSS INP INN VREFP VREFN vcmi vcmo vcm vbp vbpc vbnc vbn x1p x1n
+ p1 p1b p1i p1ib p1c p1cb p2 p2b dp dpb dn dnb rs rsb ch chb

* The p-side plates feed the OTA's inverting input: this bottom-plate
* phasing does not invert, so the charge lands on the Ci that faces outp.
xsw VDD VSS INP INN VREFP VREFN vcmi vcm cip cin cop con sumn sump x1p x1n
+ p1 p1b p1i p1ib p1c p1cb p2 p2b dp dpb dn dnb rs rsb sw1
xota VDD VSS sump sumn x1p x1n vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ch chb ota1

* Cs1, two 125 fF units a side; top plate on the OTA side
xcsp1 cop cip cap_cmim w=9.075u l=9.075u
xcsp2 cop cip cap_cmim w=9.075u l=9.075u
xcsn1 con cin cap_cmim w=9.075u l=9.075u
xcsn2 con cin cap_cmim w=9.075u l=9.075u

* Ci1, sixteen 125 fF units a side, summing node to the opposite output
xcip1  sump x1n cap_cmim w=9.075u l=9.075u
xcip2  sump x1n cap_cmim w=9.075u l=9.075u
xcip3  sump x1n cap_cmim w=9.075u l=9.075u
xcip4  sump x1n cap_cmim w=9.075u l=9.075u
xcip5  sump x1n cap_cmim w=9.075u l=9.075u
xcip6  sump x1n cap_cmim w=9.075u l=9.075u
xcip7  sump x1n cap_cmim w=9.075u l=9.075u
xcip8  sump x1n cap_cmim w=9.075u l=9.075u
xcip9  sump x1n cap_cmim w=9.075u l=9.075u
xcip10 sump x1n cap_cmim w=9.075u l=9.075u
xcip11 sump x1n cap_cmim w=9.075u l=9.075u
xcip12 sump x1n cap_cmim w=9.075u l=9.075u
xcip13 sump x1n cap_cmim w=9.075u l=9.075u
xcip14 sump x1n cap_cmim w=9.075u l=9.075u
xcip15 sump x1n cap_cmim w=9.075u l=9.075u
xcip16 sump x1n cap_cmim w=9.075u l=9.075u
xcin1  sumn x1p cap_cmim w=9.075u l=9.075u
xcin2  sumn x1p cap_cmim w=9.075u l=9.075u
xcin3  sumn x1p cap_cmim w=9.075u l=9.075u
xcin4  sumn x1p cap_cmim w=9.075u l=9.075u
xcin5  sumn x1p cap_cmim w=9.075u l=9.075u
xcin6  sumn x1p cap_cmim w=9.075u l=9.075u
xcin7  sumn x1p cap_cmim w=9.075u l=9.075u
xcin8  sumn x1p cap_cmim w=9.075u l=9.075u
xcin9  sumn x1p cap_cmim w=9.075u l=9.075u
xcin10 sumn x1p cap_cmim w=9.075u l=9.075u
xcin11 sumn x1p cap_cmim w=9.075u l=9.075u
xcin12 sumn x1p cap_cmim w=9.075u l=9.075u
xcin13 sumn x1p cap_cmim w=9.075u l=9.075u
xcin14 sumn x1p cap_cmim w=9.075u l=9.075u
xcin15 sumn x1p cap_cmim w=9.075u l=9.075u
xcin16 sumn x1p cap_cmim w=9.075u l=9.075u

.ends integ1
