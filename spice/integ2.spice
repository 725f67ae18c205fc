* Second integrator

.subckt integ2 VDD VSS x1p x1n VREFP VREFN vcmi vcmo vcm vbp vbpc vbnc vbn x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rs rsb

* The p-side plates feed the OTA's inverting input: this bottom-plate
* phasing does not invert, so the charge lands on the Ci that faces outp.
xsw VDD VSS x1p x1n VREFP VREFN vcmi vcmo vcm aip ain aop aon bip bin bop bon sumn sump x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rs rsb sw2
xota VDD VSS sump sumn x2p x2n vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ota2

* Cs2a, ten 20 fF units a side
xcap1  aop aip cap_cmim w=3.6u l=3.6u
xcap2  aop aip cap_cmim w=3.6u l=3.6u
xcap3  aop aip cap_cmim w=3.6u l=3.6u
xcap4  aop aip cap_cmim w=3.6u l=3.6u
xcap5  aop aip cap_cmim w=3.6u l=3.6u
xcap6  aop aip cap_cmim w=3.6u l=3.6u
xcap7  aop aip cap_cmim w=3.6u l=3.6u
xcap8  aop aip cap_cmim w=3.6u l=3.6u
xcap9  aop aip cap_cmim w=3.6u l=3.6u
xcap10 aop aip cap_cmim w=3.6u l=3.6u
xcan1  aon ain cap_cmim w=3.6u l=3.6u
xcan2  aon ain cap_cmim w=3.6u l=3.6u
xcan3  aon ain cap_cmim w=3.6u l=3.6u
xcan4  aon ain cap_cmim w=3.6u l=3.6u
xcan5  aon ain cap_cmim w=3.6u l=3.6u
xcan6  aon ain cap_cmim w=3.6u l=3.6u
xcan7  aon ain cap_cmim w=3.6u l=3.6u
xcan8  aon ain cap_cmim w=3.6u l=3.6u
xcan9  aon ain cap_cmim w=3.6u l=3.6u
xcan10 aon ain cap_cmim w=3.6u l=3.6u

* Cs2b, three 21.5 fF units a side. The drawn first integrator's Cs1 tracks add about
* 25 fF to Cs1 (k1 = 0.1346), so Cs2b is scaled to keep r = Cs2b Ci1 / (Cs1 Cs2a) at the
* decoder's 2.4.
xcbp1 bop bip cap_cmim w=3.74u l=3.74u
xcbp2 bop bip cap_cmim w=3.74u l=3.74u
xcbp3 bop bip cap_cmim w=3.74u l=3.74u
xcbn1 bon bin cap_cmim w=3.74u l=3.74u
xcbn2 bon bin cap_cmim w=3.74u l=3.74u
xcbn3 bon bin cap_cmim w=3.74u l=3.74u

* Ci2, twenty-five 20 fF units a side, summing node to the opposite output
xcip1  sump x2n cap_cmim w=3.6u l=3.6u
xcip2  sump x2n cap_cmim w=3.6u l=3.6u
xcip3  sump x2n cap_cmim w=3.6u l=3.6u
xcip4  sump x2n cap_cmim w=3.6u l=3.6u
xcip5  sump x2n cap_cmim w=3.6u l=3.6u
xcip6  sump x2n cap_cmim w=3.6u l=3.6u
xcip7  sump x2n cap_cmim w=3.6u l=3.6u
xcip8  sump x2n cap_cmim w=3.6u l=3.6u
xcip9  sump x2n cap_cmim w=3.6u l=3.6u
xcip10 sump x2n cap_cmim w=3.6u l=3.6u
xcip11 sump x2n cap_cmim w=3.6u l=3.6u
xcip12 sump x2n cap_cmim w=3.6u l=3.6u
xcip13 sump x2n cap_cmim w=3.6u l=3.6u
xcip14 sump x2n cap_cmim w=3.6u l=3.6u
xcip15 sump x2n cap_cmim w=3.6u l=3.6u
xcip16 sump x2n cap_cmim w=3.6u l=3.6u
xcip17 sump x2n cap_cmim w=3.6u l=3.6u
xcip18 sump x2n cap_cmim w=3.6u l=3.6u
xcip19 sump x2n cap_cmim w=3.6u l=3.6u
xcip20 sump x2n cap_cmim w=3.6u l=3.6u
xcip21 sump x2n cap_cmim w=3.6u l=3.6u
xcip22 sump x2n cap_cmim w=3.6u l=3.6u
xcip23 sump x2n cap_cmim w=3.6u l=3.6u
xcip24 sump x2n cap_cmim w=3.6u l=3.6u
xcip25 sump x2n cap_cmim w=3.6u l=3.6u
xcin1  sumn x2p cap_cmim w=3.6u l=3.6u
xcin2  sumn x2p cap_cmim w=3.6u l=3.6u
xcin3  sumn x2p cap_cmim w=3.6u l=3.6u
xcin4  sumn x2p cap_cmim w=3.6u l=3.6u
xcin5  sumn x2p cap_cmim w=3.6u l=3.6u
xcin6  sumn x2p cap_cmim w=3.6u l=3.6u
xcin7  sumn x2p cap_cmim w=3.6u l=3.6u
xcin8  sumn x2p cap_cmim w=3.6u l=3.6u
xcin9  sumn x2p cap_cmim w=3.6u l=3.6u
xcin10 sumn x2p cap_cmim w=3.6u l=3.6u
xcin11 sumn x2p cap_cmim w=3.6u l=3.6u
xcin12 sumn x2p cap_cmim w=3.6u l=3.6u
xcin13 sumn x2p cap_cmim w=3.6u l=3.6u
xcin14 sumn x2p cap_cmim w=3.6u l=3.6u
xcin15 sumn x2p cap_cmim w=3.6u l=3.6u
xcin16 sumn x2p cap_cmim w=3.6u l=3.6u
xcin17 sumn x2p cap_cmim w=3.6u l=3.6u
xcin18 sumn x2p cap_cmim w=3.6u l=3.6u
xcin19 sumn x2p cap_cmim w=3.6u l=3.6u
xcin20 sumn x2p cap_cmim w=3.6u l=3.6u
xcin21 sumn x2p cap_cmim w=3.6u l=3.6u
xcin22 sumn x2p cap_cmim w=3.6u l=3.6u
xcin23 sumn x2p cap_cmim w=3.6u l=3.6u
xcin24 sumn x2p cap_cmim w=3.6u l=3.6u
xcin25 sumn x2p cap_cmim w=3.6u l=3.6u

.ends integ2
