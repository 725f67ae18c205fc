v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First-integrator OTA, chopped} -2000 -1260 0 0 0.4 0.4 {}
C {iopin.sym} -2000 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2000 -1060 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -800 0 0 {name=p3 lab=inp}
C {ipin.sym} 460 -780 2 0 {name=p4 lab=inn}
C {opin.sym} 1720 -710 0 0 {name=p5 lab=outp}
C {opin.sym} -1720 -710 2 0 {name=p6 lab=outn}
C {ipin.sym} -2000 -1020 0 0 {name=p7 lab=vbp}
C {ipin.sym} -2000 -980 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -2000 -940 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -2000 -900 0 0 {name=p10 lab=vbn}
C {ipin.sym} -2000 -860 0 0 {name=p11 lab=vcmo}
C {ipin.sym} -2000 -820 0 0 {name=p12 lab=p1}
C {ipin.sym} -2000 -780 0 0 {name=p13 lab=p1b}
C {ipin.sym} -2000 -740 0 0 {name=p14 lab=p2}
C {ipin.sym} -2000 -700 0 0 {name=p15 lab=p2b}
C {iopin.sym} -2000 -660 0 0 {name=p16 lab=cmc}
C {ipin.sym} -2000 -620 0 0 {name=p17 lab=ch}
C {ipin.sym} -2000 -580 0 0 {name=p18 lab=chb}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -1060 0 0 {name=MT l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MT: tail, 8 Iref, mirror of
the bias vbp diode} 100 -1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -680 0 0 {name=M1 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: input pair, gm 0.6 mS
at ss_cold; short, its
flicker is chopped, so Cg
stays near 0.1 pF} -110 -585 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -680 0 1 {name=M2 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2: input pair, matched to
M1} 110 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -730 0 0 {name=MXI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXI1: input chopper,
0.3 V overdrive at vcmi
at ss_cold, 0.35 kOhm
against 1.7 kOhm of
1/gm; small for little
gate-side C} -420 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -730 0 0 {name=MXI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXI4: crossed, as
MXI1} -250 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -730 0 1 {name=MXI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXI2: as MXI1} 420 -665 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -730 0 1 {name=MXI3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXI3: crossed, as
MXI1} 250 -665 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -200 0 0 {name=MSN l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSN: sink, 8 Iref; vbn
density Iref/16, so 0.15 V
Vdsat at ff, 85 C} -700 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 1 {name=MSP l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSP: sink, matched to MSN} 700 -225 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -360 2 1 {name=MXN2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXN2: output chopper, 0.3
V overdrive at 0.2 V at
ss_cold; under 10 mV drop,
well below the fold-node
impedance} -700 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -360 2 1 {name=MXN4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXN4: crossed, as MXN2} -295 -366 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -360 2 0 {name=MXN1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXN1: as MXN2} 700 -385 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -360 2 0 {name=MXN3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXN3: crossed, as MXN2} 295 -366 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -520 0 0 {name=MCN l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCN: NMOS cascode, 4 Iref,
low density for 0.15 V
Vdsat hot} -700 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -520 0 1 {name=MCP l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCP: NMOS cascode, matched
to MCN} 700 -545 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -1060 0 0 {name=MUN l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MUN: CMFB-controlled
source, 4 Iref at 0.5
uA/sq, so 0.17 V Vdsat hot} -700 -1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1060 0 1 {name=MUP l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MUP: matched to MUN} 700 -1085 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -920 0 0 {name=MXP2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MXP2: output chopper, 0.3
V overdrive at 0.9 V at
ss_cold; under 10 mV drop} -700 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -920 0 0 {name=MXP4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MXP4: crossed, as MXP2} -275 -926 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -920 0 1 {name=MXP1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MXP1: as MXP2} 700 -945 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -920 0 1 {name=MXP3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MXP3: crossed, as MXP2} 275 -926 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -760 0 0 {name=MKN l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MKN: PMOS cascode, gate
from the bias replica of
this density} -700 -785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -760 0 1 {name=MKP l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MKP: matched to MKN} 700 -785 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 600 0 0 {name=MUR l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MUR: one MUP finger; sets cmc
at balance, so the outputs sit
at vcmo} 100 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 740 0 0 {name=MNR l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNR: half of Iref, less its
drain-voltage gain, one eighth
of MUP} 100 715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 480 0 1 {name=CU model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {CU: 0.2 pF against
refresh kicks} -40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -400 0 1 {name=MFN l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MFN: level shift of the
cascode source, bulk on
source} -1050 -360 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -640 0 1 {name=MHN l=1u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MHN: follower current,
about 1 Iref; long for
flicker} -1050 -600 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 -480 0 1 {name=MBN l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBN: booster pair, senses
the shifted cascode source} -1310 -440 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 -480 0 0 {name=MRN l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRN: booster pair,
reference vbnc from the
bias replica stack} -1610 -440 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1470 -300 0 0 {name=MTBN l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTBN: booster tail, 1.5
Iref} -1460 -260 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -640 0 0 {name=MLN l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MLN: booster load, area
for its flicker outside
the chopper} -1310 -600 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1580 -640 0 1 {name=MDN l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MDN: mirror diode, as MLN} -1610 -600 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -400 0 0 {name=MFP l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MFP: level shift of the
cascode source, bulk on
source} 1050 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -640 0 0 {name=MHP l=1u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MHP: follower current,
about 1 Iref; long for
flicker} 1050 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -480 0 0 {name=MBP l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBP: booster pair, senses
the shifted cascode source} 1310 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -480 0 1 {name=MRP l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRP: booster pair,
reference vbnc from the
bias replica stack} 1610 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 -300 0 1 {name=MTBP l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTBP: booster tail, 1.5
Iref} 1460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -640 0 1 {name=MLP l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MLP: booster load, area
for its flicker outside
the chopper} 1310 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -640 0 0 {name=MDP l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MDP: mirror diode, as MLP} 1610 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 350 0 1 {name=MNSA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSA1P: CMFB switch, sense on
PHI1, refresh on PHI2} 1350 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 350 2 1 {name=MPSA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSA1P: CMFB switch, sense on
PHI1, refresh on PHI2} 1330 408 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 560 0 1 {name=MNSB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSB1P: CMFB switch, sense on
PHI1, refresh on PHI2} 510 618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 560 2 1 {name=MPSB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSB1P: CMFB switch, sense on
PHI1, refresh on PHI2} 490 618 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 140 2 0 {name=MNSA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSA2P: CMFB switch, sense on
PHI1, refresh on PHI2} 1350 198 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 140 0 0 {name=MPSA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSA2P: CMFB switch, sense on
PHI1, refresh on PHI2} 1330 198 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 350 2 0 {name=MNSB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSB2P: CMFB switch, sense on
PHI1, refresh on PHI2} 510 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 350 0 0 {name=MPSB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSB2P: CMFB switch, sense on
PHI1, refresh on PHI2} 490 408 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 155 0 1 {name=CCP model=cap_cmim w=6.32u l=6.32u m=1 spiceprefix=X}
T {CCP: CMFB sense,
well under a quarter
of the load, 60 fF} 180 130 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 375 0 1 {name=CSP model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
T {CSP: CMFB refresh,
half of sense, 30
fF} 815 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1460 350 0 0 {name=MNSA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSA1N: CMFB switch, sense on
PHI1, refresh on PHI2} -1350 408 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 350 2 0 {name=MPSA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSA1N: CMFB switch, sense on
PHI1, refresh on PHI2} -1330 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 560 0 0 {name=MNSB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSB1N: CMFB switch, sense on
PHI1, refresh on PHI2} -510 618 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 560 2 0 {name=MPSB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSB1N: CMFB switch, sense on
PHI1, refresh on PHI2} -490 618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1460 140 2 1 {name=MNSA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSA2N: CMFB switch, sense on
PHI1, refresh on PHI2} -1350 198 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 140 0 1 {name=MPSA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSA2N: CMFB switch, sense on
PHI1, refresh on PHI2} -1330 198 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 350 2 1 {name=MNSB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSB2N: CMFB switch, sense on
PHI1, refresh on PHI2} -510 408 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 350 0 1 {name=MPSB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSB2N: CMFB switch, sense on
PHI1, refresh on PHI2} -490 408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -280 155 0 0 {name=CCN model=cap_cmim w=6.32u l=6.32u m=1 spiceprefix=X}
T {CCN: CMFB sense,
well under a quarter
of the load, 60 fF} -180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 375 0 0 {name=CSN model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
T {CSN: CMFB refresh,
half of sense, 30
fF} -815 410 0 1 0.2 0.2 {}
N -800 -1140 -800 -1090 {lab=VDD}
N -800 -1030 -800 -950 {lab=upn}
N -800 -890 -800 -790 {lab=kn}
N -800 -730 -800 -550 {lab=outn}
N -800 -710 -1720 -710 {lab=outn}
N -800 -490 -800 -390 {lab=csn}
N -800 -330 -800 -230 {lab=foldn}
N -800 -170 -800 -120 {lab=VSS}
N -800 -990 -180 -990 {lab=upn}
N -180 -990 -180 -950 {lab=upn}
N -200 -330 -200 -280 {lab=foldn}
N -400 -700 -400 -680 {lab=ginp}
N -400 -680 -140 -680 {lab=ginp}
N -260 -700 -260 -680 {lab=ginp}
N -100 -740 -100 -710 {lab=tail}
N -100 -680 -80 -680 {lab=tail}
N -80 -680 -80 -725 {lab=tail}
N -80 -725 -100 -725 {lab=tail}
N -100 -650 -100 -280 {lab=foldn}
N -100 -280 -800 -280 {lab=foldn}
N -1000 -400 -800 -400 {lab=csn}
N -1040 -610 -1040 -430 {lab=ln}
N -1040 -400 -1060 -400 {lab=ln}
N -1060 -400 -1060 -480 {lab=ln}
N -1040 -370 -1040 -120 {lab=VSS}
N -1040 -480 -1260 -480 {lab=ln}
N -1560 -640 -1340 -640 {lab=drn}
N -1040 -670 -1040 -680 {lab=VDD}
N -1300 -670 -1300 -680 {lab=VDD}
N -1600 -670 -1600 -680 {lab=VDD}
N -1040 -680 -1640 -680 {lab=VDD}
N -1300 -610 -1300 -510 {lab=gn}
N -1300 -520 -840 -520 {lab=gn}
N -1600 -610 -1600 -510 {lab=drn}
N -1600 -590 -1540 -590 {lab=drn}
N -1540 -590 -1540 -640 {lab=drn}
N -1600 -450 -1600 -370 {lab=tbn}
N -1600 -370 -1300 -370 {lab=tbn}
N -1300 -370 -1300 -450 {lab=tbn}
N -1450 -330 -1450 -370 {lab=tbn}
N -1450 -270 -1450 -120 {lab=VSS}
N -1440 110 -1440 90 {lab=outn}
N -1440 90 -1240 90 {lab=outn}
N -1240 90 -1240 110 {lab=outn}
N -1440 170 -1440 190 {lab=sn}
N -1440 190 -1240 190 {lab=sn}
N -1240 190 -1240 170 {lab=sn}
N -1440 320 -1440 300 {lab=sn}
N -1440 300 -1240 300 {lab=sn}
N -1240 300 -1240 320 {lab=sn}
N -1440 380 -1440 400 {lab=vcmo}
N -1440 400 -1240 400 {lab=vcmo}
N -1240 400 -1240 380 {lab=vcmo}
N -600 320 -600 300 {lab=cmc}
N -600 300 -400 300 {lab=cmc}
N -400 300 -400 320 {lab=cmc}
N -600 380 -600 400 {lab=rn}
N -600 400 -400 400 {lab=rn}
N -400 400 -400 380 {lab=rn}
N -600 530 -600 510 {lab=rn}
N -600 510 -400 510 {lab=rn}
N -400 510 -400 530 {lab=rn}
N -600 590 -600 610 {lab=vbu}
N -600 610 -400 610 {lab=vbu}
N -400 610 -400 590 {lab=vbu}
N -1340 90 -1340 60 {lab=outn}
N -1340 190 -1340 250 {lab=sn}
N -1340 250 -1340 300 {lab=sn}
N -1340 400 -1340 460 {lab=vcmo}
N -1340 250 -800 250 {lab=sn}
N -800 250 -800 345 {lab=sn}
N -800 405 -800 460 {lab=rn}
N -800 460 -500 460 {lab=rn}
N -500 400 -500 460 {lab=rn}
N -500 460 -500 510 {lab=rn}
N -500 610 -500 670 {lab=vbu}
N -500 670 0 670 {lab=vbu}
N -1340 60 -280 60 {lab=outn}
N -280 60 -280 125 {lab=outn}
N -280 185 -280 250 {lab=cmc}
N -500 300 -500 250 {lab=cmc}
N -500 250 0 250 {lab=cmc}
N 800 -1140 800 -1090 {lab=VDD}
N 800 -1030 800 -950 {lab=upp}
N 800 -890 800 -790 {lab=kp}
N 800 -730 800 -550 {lab=outp}
N 800 -710 1720 -710 {lab=outp}
N 800 -490 800 -390 {lab=csp}
N 800 -330 800 -230 {lab=foldp}
N 800 -170 800 -120 {lab=VSS}
N 800 -990 180 -990 {lab=upp}
N 180 -990 180 -950 {lab=upp}
N 200 -330 200 -280 {lab=foldp}
N 400 -700 400 -680 {lab=ginn}
N 400 -680 140 -680 {lab=ginn}
N 260 -700 260 -680 {lab=ginn}
N 100 -740 100 -710 {lab=tail}
N 100 -680 80 -680 {lab=tail}
N 80 -680 80 -725 {lab=tail}
N 80 -725 100 -725 {lab=tail}
N 100 -650 100 -280 {lab=foldp}
N 100 -280 800 -280 {lab=foldp}
N 1000 -400 800 -400 {lab=csp}
N 1040 -610 1040 -430 {lab=lp}
N 1040 -400 1060 -400 {lab=lp}
N 1060 -400 1060 -480 {lab=lp}
N 1040 -370 1040 -120 {lab=VSS}
N 1040 -480 1260 -480 {lab=lp}
N 1560 -640 1340 -640 {lab=drp}
N 1040 -670 1040 -680 {lab=VDD}
N 1300 -670 1300 -680 {lab=VDD}
N 1600 -670 1600 -680 {lab=VDD}
N 1040 -680 1640 -680 {lab=VDD}
N 1300 -610 1300 -510 {lab=gp}
N 1300 -520 840 -520 {lab=gp}
N 1600 -610 1600 -510 {lab=drp}
N 1600 -590 1540 -590 {lab=drp}
N 1540 -590 1540 -640 {lab=drp}
N 1600 -450 1600 -370 {lab=tbp}
N 1600 -370 1300 -370 {lab=tbp}
N 1300 -370 1300 -450 {lab=tbp}
N 1450 -330 1450 -370 {lab=tbp}
N 1450 -270 1450 -120 {lab=VSS}
N 1440 110 1440 90 {lab=outp}
N 1440 90 1240 90 {lab=outp}
N 1240 90 1240 110 {lab=outp}
N 1440 170 1440 190 {lab=sp}
N 1440 190 1240 190 {lab=sp}
N 1240 190 1240 170 {lab=sp}
N 1440 320 1440 300 {lab=sp}
N 1440 300 1240 300 {lab=sp}
N 1240 300 1240 320 {lab=sp}
N 1440 380 1440 400 {lab=vcmo}
N 1440 400 1240 400 {lab=vcmo}
N 1240 400 1240 380 {lab=vcmo}
N 600 320 600 300 {lab=cmc}
N 600 300 400 300 {lab=cmc}
N 400 300 400 320 {lab=cmc}
N 600 380 600 400 {lab=rp}
N 600 400 400 400 {lab=rp}
N 400 400 400 380 {lab=rp}
N 600 530 600 510 {lab=rp}
N 600 510 400 510 {lab=rp}
N 400 510 400 530 {lab=rp}
N 600 590 600 610 {lab=vbu}
N 600 610 400 610 {lab=vbu}
N 400 610 400 590 {lab=vbu}
N 1340 90 1340 60 {lab=outp}
N 1340 190 1340 250 {lab=sp}
N 1340 250 1340 300 {lab=sp}
N 1340 400 1340 460 {lab=vcmo}
N 1340 250 800 250 {lab=sp}
N 800 250 800 345 {lab=sp}
N 800 405 800 460 {lab=rp}
N 800 460 500 460 {lab=rp}
N 500 400 500 460 {lab=rp}
N 500 460 500 510 {lab=rp}
N 500 610 500 670 {lab=vbu}
N 500 670 0 670 {lab=vbu}
N 1340 60 280 60 {lab=outp}
N 280 60 280 125 {lab=outp}
N 280 185 280 250 {lab=cmc}
N 500 300 500 250 {lab=cmc}
N 500 250 0 250 {lab=cmc}
N -1720 -1140 1720 -1140 {lab=VDD}
N -1720 -120 1720 -120 {lab=VSS}
N 0 -1140 0 -1090 {lab=VDD}
N 0 -1030 0 -740 {lab=tail}
N -100 -740 100 -740 {lab=tail}
N -180 -890 -180 -860 {lab=kp}
N -180 -860 800 -860 {lab=kp}
N 180 -890 180 -840 {lab=kn}
N 180 -840 -800 -840 {lab=kn}
N -200 -390 -200 -470 {lab=csp}
N -200 -470 800 -470 {lab=csp}
N 200 -390 200 -450 {lab=csn}
N 200 -450 -800 -450 {lab=csn}
N -460 -800 260 -800 {lab=inp}
N -400 -800 -400 -760 {lab=inp}
N 260 -800 260 -760 {lab=inp}
N 460 -780 -260 -780 {lab=inn}
N 400 -780 400 -760 {lab=inn}
N -260 -780 -260 -760 {lab=inn}
N 0 570 0 550 {lab=VDD}
N 0 630 0 710 {lab=vbu}
N 0 650 -40 650 {lab=vbu}
N -40 650 -40 600 {lab=vbu}
N 0 770 0 790 {lab=VSS}
N -150 450 -150 430 {lab=VDD}
N -150 510 -150 670 {lab=vbu}
C {lab_pin.sym} -840 -1060 0 0 {name=l1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -800 -1060 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -840 -920 0 0 {name=l3 sig_type=std_logic lab=ch}
C {lab_pin.sym} -800 -920 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -800 -1005 0 0 {name=l5 sig_type=std_logic lab=upn}
C {lab_pin.sym} -840 -760 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -800 -760 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -800 -805 0 0 {name=l8 sig_type=std_logic lab=kn}
C {lab_pin.sym} -800 -520 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -840 -360 0 0 {name=l10 sig_type=std_logic lab=chb}
C {lab_pin.sym} -800 -360 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -800 -405 0 0 {name=l12 sig_type=std_logic lab=csn}
C {lab_pin.sym} -840 -200 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -800 -200 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -800 -245 0 0 {name=l15 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -220 -920 0 0 {name=l16 sig_type=std_logic lab=chb}
C {lab_pin.sym} -180 -920 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 -360 0 0 {name=l18 sig_type=std_logic lab=ch}
C {lab_pin.sym} -200 -360 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 -730 0 0 {name=l20 sig_type=std_logic lab=chb}
C {lab_pin.sym} -400 -730 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 -730 0 0 {name=l22 sig_type=std_logic lab=ch}
C {lab_pin.sym} -260 -730 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -160 -680 0 0 {name=l24 sig_type=std_logic lab=ginp}
C {lab_pin.sym} -1000 -640 2 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1040 -640 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -1150 -480 0 0 {name=l27 sig_type=std_logic lab=ln}
C {lab_pin.sym} -1300 -640 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1600 -640 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1640 -680 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1300 -480 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1600 -480 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1640 -480 0 0 {name=l33 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} -920 -520 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_wire.sym} -1550 -590 0 0 {name=l35 sig_type=std_logic lab=drn}
C {lab_pin.sym} -1490 -300 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1450 -300 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -1380 -370 0 0 {name=l38 sig_type=std_logic lab=tbn}
C {lab_pin.sym} -1480 140 0 0 {name=l39 sig_type=std_logic lab=p1}
C {lab_pin.sym} -1200 140 2 0 {name=l40 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -1440 140 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1240 140 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1480 350 0 0 {name=l43 sig_type=std_logic lab=p2}
C {lab_pin.sym} -1200 350 2 0 {name=l44 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -1440 350 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1240 350 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -640 350 0 0 {name=l47 sig_type=std_logic lab=p1}
C {lab_pin.sym} -360 350 2 0 {name=l48 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -600 350 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 350 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -640 560 0 0 {name=l51 sig_type=std_logic lab=p2}
C {lab_pin.sym} -360 560 2 0 {name=l52 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -600 560 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 560 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1340 460 0 0 {name=l55 sig_type=std_logic lab=vcmo}
C {lab_wire.sym} -880 250 0 0 {name=l56 sig_type=std_logic lab=sn}
C {lab_wire.sym} -680 460 0 0 {name=l57 sig_type=std_logic lab=rn}
C {lab_pin.sym} -1340 60 0 0 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 840 -1060 2 0 {name=l59 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 800 -1060 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -920 2 0 {name=l61 sig_type=std_logic lab=ch}
C {lab_pin.sym} 800 -920 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 800 -1005 0 0 {name=l63 sig_type=std_logic lab=upp}
C {lab_pin.sym} 840 -760 2 0 {name=l64 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 800 -760 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 800 -805 0 0 {name=l66 sig_type=std_logic lab=kp}
C {lab_pin.sym} 800 -520 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -360 2 0 {name=l68 sig_type=std_logic lab=chb}
C {lab_pin.sym} 800 -360 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 800 -405 0 0 {name=l70 sig_type=std_logic lab=csp}
C {lab_pin.sym} 840 -200 2 0 {name=l71 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 -200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 800 -245 0 0 {name=l73 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 220 -920 2 0 {name=l74 sig_type=std_logic lab=chb}
C {lab_pin.sym} 180 -920 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -360 2 0 {name=l76 sig_type=std_logic lab=ch}
C {lab_pin.sym} 200 -360 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -730 2 0 {name=l78 sig_type=std_logic lab=chb}
C {lab_pin.sym} 400 -730 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -730 2 0 {name=l80 sig_type=std_logic lab=ch}
C {lab_pin.sym} 260 -730 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 220 -680 0 0 {name=l82 sig_type=std_logic lab=ginn}
C {lab_pin.sym} 1000 -640 0 0 {name=l83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 -640 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1150 -480 0 0 {name=l85 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1300 -640 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 -640 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -680 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -480 2 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -480 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 -480 2 0 {name=l91 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 920 -520 0 0 {name=l92 sig_type=std_logic lab=gp}
C {lab_wire.sym} 1590 -590 0 0 {name=l93 sig_type=std_logic lab=drp}
C {lab_pin.sym} 1490 -300 2 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1450 -300 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1380 -370 0 0 {name=l96 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 1480 140 2 0 {name=l97 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1200 140 0 0 {name=l98 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1440 140 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 140 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 350 2 0 {name=l101 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1200 350 0 0 {name=l102 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1440 350 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 350 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 350 2 0 {name=l105 sig_type=std_logic lab=p1}
C {lab_pin.sym} 360 350 0 0 {name=l106 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 600 350 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 350 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 560 2 0 {name=l109 sig_type=std_logic lab=p2}
C {lab_pin.sym} 360 560 0 0 {name=l110 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 600 560 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 560 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 460 2 0 {name=l113 sig_type=std_logic lab=vcmo}
C {lab_wire.sym} 880 250 0 0 {name=l114 sig_type=std_logic lab=sp}
C {lab_wire.sym} 680 460 0 0 {name=l115 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1340 60 2 0 {name=l116 sig_type=std_logic lab=outp}
C {lab_pin.sym} -1720 -1140 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1720 -120 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -1060 0 0 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 -1060 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 0 -950 0 0 {name=l121 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 550 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 600 2 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 740 0 0 {name=l124 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 790 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 740 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 430 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -260 670 0 0 {name=l128 sig_type=std_logic lab=vbu}
C {lab_wire.sym} -160 250 0 0 {name=l129 sig_type=std_logic lab=cmc}
