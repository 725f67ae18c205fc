v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Clock phase generator} -300 -800 0 0 0.4 0.4 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 0 0 0 {name=p3 lab=PHI1}
C {ipin.sym} 100 1950 0 0 {name=p4 lab=PHI2}
C {ipin.sym} -300 -560 0 0 {name=p5 lab=v}
C {ipin.sym} 100 3650 0 0 {name=p6 lab=rsi}
C {ipin.sym} -300 -520 0 0 {name=p7 lab=cali}
C {ipin.sym} -300 -480 0 0 {name=p8 lab=frci}
C {opin.sym} 720 -400 0 0 {name=p9 lab=p1}
C {opin.sym} 340 -50 0 0 {name=p10 lab=p1b}
C {opin.sym} 1920 0 0 0 {name=p11 lab=p1d}
C {opin.sym} 1540 -50 0 0 {name=p12 lab=p1db}
C {opin.sym} 2020 480 0 0 {name=p13 lab=p1i}
C {opin.sym} 1640 430 0 0 {name=p14 lab=p1ib}
C {opin.sym} 2020 1060 0 0 {name=p15 lab=p1c}
C {opin.sym} 1640 1010 0 0 {name=p16 lab=p1cb}
C {opin.sym} 720 1550 0 0 {name=p17 lab=p2}
C {opin.sym} 340 1900 0 0 {name=p18 lab=p2b}
C {opin.sym} 1920 1950 0 0 {name=p19 lab=p2d}
C {opin.sym} 1540 1900 0 0 {name=p20 lab=p2db}
C {opin.sym} 2020 2430 0 0 {name=p21 lab=dp}
C {opin.sym} 1640 2380 0 0 {name=p22 lab=dpb}
C {opin.sym} 2020 3010 0 0 {name=p23 lab=dn}
C {opin.sym} 1640 2960 0 0 {name=p24 lab=dnb}
C {opin.sym} 720 3650 0 0 {name=p25 lab=rs}
C {opin.sym} 340 3600 0 0 {name=p26 lab=rsb}
C {opin.sym} 1820 3650 0 0 {name=p27 lab=frc}
C {opin.sym} 420 4150 0 0 {name=p28 lab=cclk}
C {ipin.sym} 100 4650 0 0 {name=p29 lab=chi}
C {opin.sym} 1020 4650 0 0 {name=p30 lab=ch}
C {opin.sym} 1020 5110 0 0 {name=p31 lab=chb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 70 0 0 {name=MNE1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNE1B: early phase, complement first} 180 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -70 0 0 {name=MPE1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPE1B: early phase, complement first} 180 -126 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -330 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNE1: early phase driver, about 20 um of
switch gates and the comparator clock,
sized for 100 to 300 ps edges} 480 -288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -470 0 0 {name=MPE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPE1: early phase driver, about 20 um of
switch gates and the comparator clock,
sized for 100 to 300 ps edges} 480 -554 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 70 0 0 {name=MND1A l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND1A: delay stage, L = 0.8 um sets
about 0.3 ns each} 480 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -70 0 0 {name=MPD1A l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD1A: delay stage, L = 0.8 um sets
about 0.3 ns each} 480 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 70 0 0 {name=MND1B l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND1B: delay stage} 780 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -70 0 0 {name=MPD1B l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD1B: delay stage} 780 -126 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 70 0 0 {name=MND1C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND1C: sharpens the delayed edge for the
NAND gates} 1080 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -70 0 0 {name=MPD1C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD1C: sharpens the delayed edge for the
NAND gates} 1080 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 70 0 0 {name=MNL1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNL1B: delayed complement, Cs2a sampling
TG, 18 um} 1380 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -70 0 0 {name=MPL1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPL1B: delayed complement, Cs2a sampling
TG, 18 um} 1380 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 70 0 0 {name=MNL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNL1: delayed phase, Cs2a sampling TG,
18 um} 1680 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -70 0 0 {name=MPL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPL1: delayed phase, Cs2a sampling TG,
18 um} 1680 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2020 0 0 {name=MNE2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNE2B: early phase, complement first} 180 2062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1880 0 0 {name=MPE2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPE2B: early phase, complement first} 180 1824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1620 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNE2: early phase driver, about 20 um of
switch gates and the comparator clock,
sized for 100 to 300 ps edges} 480 1662 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1480 0 0 {name=MPE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPE2: early phase driver, about 20 um of
switch gates and the comparator clock,
sized for 100 to 300 ps edges} 480 1396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2020 0 0 {name=MND2A l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND2A: delay stage, L = 0.8 um sets
about 0.3 ns each} 480 2062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1880 0 0 {name=MPD2A l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD2A: delay stage, L = 0.8 um sets
about 0.3 ns each} 480 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2020 0 0 {name=MND2B l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND2B: delay stage} 780 2062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1880 0 0 {name=MPD2B l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD2B: delay stage} 780 1824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2020 0 0 {name=MND2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND2C: sharpens the delayed edge for the
NAND gates} 1080 2062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1880 0 0 {name=MPD2C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD2C: sharpens the delayed edge for the
NAND gates} 1080 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2020 0 0 {name=MNL2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNL2B: delayed complement, Cs2a plate
short, 4 um} 1380 2062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1880 0 0 {name=MPL2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPL2B: delayed complement, Cs2a plate
short, 4 um} 1380 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2020 0 0 {name=MNL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNL2: delayed phase, Cs2a plate short, 4
um} 1680 2062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1880 0 0 {name=MPL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPL2: delayed phase, Cs2a plate short, 4
um} 1680 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 730 0 0 {name=MNCAL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCAL: logic load only, minimum inverter} 1080 772 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 590 0 0 {name=MPCAL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCAL: logic load only, minimum inverter} 1080 534 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=MNAIB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNAIB: drives the 40 um
of input-switch PMOS} 1490 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MNBIB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBIB: drives the 40 um of input-switch
PMOS} 1380 702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 420 0 0 {name=MPAIB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPAIB: drives the 40 um of input-
switch PMOS} 1380 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 420 0 0 {name=MPBIB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBIB: drives the 40 um of input-
switch PMOS} 1380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 550 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNI: drives the 40 um of input-switch
NMOS in about 200 ps} 1780 592 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 410 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPI: drives the 40 um of input-switch
NMOS in about 200 ps} 1780 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=MNACB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNACB: drives 20 um of
calibration PMOS} 1490 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1240 0 0 {name=MNBCB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBCB: drives 20 um of calibration PMOS} 1380 1282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPACB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPACB: drives 20 um of calibration
PMOS} 1380 868 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1000 0 0 {name=MPBCB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBCB: drives 20 um of calibration
PMOS} 1380 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1130 0 0 {name=MNC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNC: drives switch gates} 1780 1172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 990 0 0 {name=MPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPC: drives switch gates} 1780 934 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3260 0 0 {name=MNVB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNVB: logic load only, minimum inverter} 1080 3302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3120 0 0 {name=MPVB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPVB: logic load only, minimum inverter} 1080 3064 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2490 0 0 {name=MNADPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNADPB: drives 10 um of
VREFP PMOS} 1490 2475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2610 0 0 {name=MNBDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBDPB: drives 10 um of VREFP PMOS} 1380 2652 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2370 0 0 {name=MPADPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPADPB: drives 10 um of VREFP PMOS} 1380 2266 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2370 0 0 {name=MPBDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBDPB: drives 10 um of VREFP PMOS} 1380 2284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2500 0 0 {name=MNDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNDP: logic load only, minimum inverter} 1780 2542 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2360 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPDP: logic load only, minimum inverter} 1780 2304 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3070 0 0 {name=MNADNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNADNB: drives 10 um of
VREFP PMOS} 1490 3055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3190 0 0 {name=MNBDNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBDNB: drives 10 um of VREFP PMOS} 1380 3232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2950 0 0 {name=MPADNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPADNB: drives 10 um of VREFP PMOS} 1380 2846 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2950 0 0 {name=MPBDNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBDNB: drives 10 um of VREFP PMOS} 1380 2864 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3080 0 0 {name=MNDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNDN: logic load only, minimum inverter} 1780 3122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2940 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPDN: logic load only, minimum inverter} 1780 2884 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3720 0 0 {name=MNRSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNRSB: a few um of gate load} 180 3762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3580 0 0 {name=MPRSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPRSB: a few um of gate load} 180 3524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3720 0 0 {name=MNRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNRS: drives 18 um of reset NMOS} 480 3762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3580 0 0 {name=MPRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPRS: drives 18 um of reset NMOS} 480 3524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3720 0 0 {name=MNFRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNFRB: logic load only,
minimum inverter} 1080 3762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3580 0 0 {name=MPFRB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPFRB: NOR stack, twice the inverter
width} 1190 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3720 0 0 {name=MNFRR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNFRR: forces the comparator
through reset too} 1240 3762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3460 0 0 {name=MPFRR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPFRR: NOR stack, twice the inverter
width} 1080 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3720 0 0 {name=MNFR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNFR: logic load only, minimum inverter} 1580 3762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3580 0 0 {name=MPFR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPFR: logic load only, minimum inverter} 1580 3524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4220 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCK: logic load only, minimum inverter} 180 4262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4080 0 0 {name=MPCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCK: logic load only, minimum inverter} 180 4024 0 0 0.2 0.2 {}
N 180 -70 180 0 {lab=PHI1}
N 180 0 180 70 {lab=PHI1}
N 220 -40 220 0 {lab=p1b}
N 220 0 220 40 {lab=p1b}
N 100 0 180 0 {lab=PHI1}
N 480 -70 480 0 {lab=p1b}
N 480 0 480 70 {lab=p1b}
N 520 -40 520 0 {lab=d1a}
N 520 0 520 40 {lab=d1a}
N 220 0 320 0 {lab=p1b}
N 320 0 370 0 {lab=p1b}
N 370 0 440 0 {lab=p1b}
N 440 0 480 0 {lab=p1b}
N 320 0 320 -50 {lab=p1b}
N 320 -50 340 -50 {lab=p1b}
N 440 0 440 -400 {lab=p1b}
N 440 -400 480 -400 {lab=p1b}
N 480 -470 480 -400 {lab=p1b}
N 480 -400 480 -330 {lab=p1b}
N 520 -440 520 -400 {lab=p1}
N 520 -400 520 -360 {lab=p1}
N 520 -400 630 -400 {lab=p1}
N 630 -400 720 -400 {lab=p1}
N 780 -70 780 0 {lab=d1a}
N 780 0 780 70 {lab=d1a}
N 820 -40 820 0 {lab=d1b}
N 820 0 820 40 {lab=d1b}
N 520 0 700 0 {lab=d1a}
N 700 0 780 0 {lab=d1a}
N 1080 -70 1080 0 {lab=d1b}
N 1080 0 1080 70 {lab=d1b}
N 1120 -40 1120 0 {lab=y1}
N 1120 0 1120 40 {lab=y1}
N 820 0 1000 0 {lab=d1b}
N 1000 0 1080 0 {lab=d1b}
N 1380 -70 1380 0 {lab=y1}
N 1380 0 1380 70 {lab=y1}
N 1420 -40 1420 0 {lab=p1db}
N 1420 0 1420 40 {lab=p1db}
N 1120 0 1240 0 {lab=y1}
N 1240 0 1300 0 {lab=y1}
N 1300 0 1380 0 {lab=y1}
N 1680 -70 1680 0 {lab=p1db}
N 1680 0 1680 70 {lab=p1db}
N 1720 -40 1720 0 {lab=p1d}
N 1720 0 1720 40 {lab=p1d}
N 1420 0 1520 0 {lab=p1db}
N 1520 0 1570 0 {lab=p1db}
N 1570 0 1680 0 {lab=p1db}
N 1520 0 1520 -50 {lab=p1db}
N 1520 -50 1540 -50 {lab=p1db}
N 1720 0 1830 0 {lab=p1d}
N 1830 0 1920 0 {lab=p1d}
N 1080 590 1080 660 {lab=cali}
N 1080 660 1080 730 {lab=cali}
N 1120 620 1120 660 {lab=calb}
N 1120 660 1120 700 {lab=calb}
N 1040 660 1080 660 {lab=cali}
N 1300 0 1300 480 {lab=y1}
N 1300 480 1380 480 {lab=y1}
N 1300 480 1300 1060 {lab=y1}
N 1300 1060 1380 1060 {lab=y1}
N 1380 420 1380 480 {lab=y1}
N 1380 480 1380 540 {lab=y1}
N 1420 450 1420 480 {lab=p1ib}
N 1420 480 1560 480 {lab=p1ib}
N 1560 480 1560 450 {lab=p1ib}
N 1420 510 1420 480 {lab=p1ib}
N 1420 570 1420 600 {lab=nIB}
N 1420 600 1420 630 {lab=nIB}
N 1120 660 1200 660 {lab=calb}
N 1200 660 1340 660 {lab=calb}
N 1340 660 1380 660 {lab=calb}
N 1340 660 1340 360 {lab=calb}
N 1340 360 1500 360 {lab=calb}
N 1500 360 1500 420 {lab=calb}
N 1500 420 1520 420 {lab=calb}
N 1780 410 1780 480 {lab=p1ib}
N 1780 480 1780 550 {lab=p1ib}
N 1820 440 1820 480 {lab=p1i}
N 1820 480 1820 520 {lab=p1i}
N 1560 480 1620 480 {lab=p1ib}
N 1620 480 1670 480 {lab=p1ib}
N 1670 480 1780 480 {lab=p1ib}
N 1620 480 1620 430 {lab=p1ib}
N 1620 430 1640 430 {lab=p1ib}
N 1820 480 1930 480 {lab=p1i}
N 1930 480 2020 480 {lab=p1i}
N 1380 1000 1380 1060 {lab=y1}
N 1380 1060 1380 1120 {lab=y1}
N 1420 1030 1420 1060 {lab=p1cb}
N 1420 1060 1560 1060 {lab=p1cb}
N 1560 1060 1560 1030 {lab=p1cb}
N 1420 1090 1420 1060 {lab=p1cb}
N 1420 1150 1420 1180 {lab=nCB}
N 1420 1180 1420 1210 {lab=nCB}
N 1280 1240 1340 1240 {lab=cali}
N 1340 1240 1380 1240 {lab=cali}
N 1340 1240 1340 940 {lab=cali}
N 1340 940 1500 940 {lab=cali}
N 1500 940 1500 1000 {lab=cali}
N 1500 1000 1520 1000 {lab=cali}
N 1780 990 1780 1060 {lab=p1cb}
N 1780 1060 1780 1130 {lab=p1cb}
N 1820 1020 1820 1060 {lab=p1c}
N 1820 1060 1820 1100 {lab=p1c}
N 1560 1060 1620 1060 {lab=p1cb}
N 1620 1060 1670 1060 {lab=p1cb}
N 1670 1060 1780 1060 {lab=p1cb}
N 1620 1060 1620 1010 {lab=p1cb}
N 1620 1010 1640 1010 {lab=p1cb}
N 1820 1060 1930 1060 {lab=p1c}
N 1930 1060 2020 1060 {lab=p1c}
N 180 1880 180 1950 {lab=PHI2}
N 180 1950 180 2020 {lab=PHI2}
N 220 1910 220 1950 {lab=p2b}
N 220 1950 220 1990 {lab=p2b}
N 100 1950 180 1950 {lab=PHI2}
N 480 1880 480 1950 {lab=p2b}
N 480 1950 480 2020 {lab=p2b}
N 520 1910 520 1950 {lab=d2a}
N 520 1950 520 1990 {lab=d2a}
N 220 1950 320 1950 {lab=p2b}
N 320 1950 370 1950 {lab=p2b}
N 370 1950 440 1950 {lab=p2b}
N 440 1950 480 1950 {lab=p2b}
N 320 1950 320 1900 {lab=p2b}
N 320 1900 340 1900 {lab=p2b}
N 440 1950 440 1550 {lab=p2b}
N 440 1550 480 1550 {lab=p2b}
N 480 1480 480 1550 {lab=p2b}
N 480 1550 480 1620 {lab=p2b}
N 520 1510 520 1550 {lab=p2}
N 520 1550 520 1590 {lab=p2}
N 520 1550 630 1550 {lab=p2}
N 630 1550 720 1550 {lab=p2}
N 780 1880 780 1950 {lab=d2a}
N 780 1950 780 2020 {lab=d2a}
N 820 1910 820 1950 {lab=d2b}
N 820 1950 820 1990 {lab=d2b}
N 520 1950 700 1950 {lab=d2a}
N 700 1950 780 1950 {lab=d2a}
N 1080 1880 1080 1950 {lab=d2b}
N 1080 1950 1080 2020 {lab=d2b}
N 1120 1910 1120 1950 {lab=y2}
N 1120 1950 1120 1990 {lab=y2}
N 820 1950 1000 1950 {lab=d2b}
N 1000 1950 1080 1950 {lab=d2b}
N 1380 1880 1380 1950 {lab=y2}
N 1380 1950 1380 2020 {lab=y2}
N 1420 1910 1420 1950 {lab=p2db}
N 1420 1950 1420 1990 {lab=p2db}
N 1120 1950 1240 1950 {lab=y2}
N 1240 1950 1300 1950 {lab=y2}
N 1300 1950 1380 1950 {lab=y2}
N 1680 1880 1680 1950 {lab=p2db}
N 1680 1950 1680 2020 {lab=p2db}
N 1720 1910 1720 1950 {lab=p2d}
N 1720 1950 1720 1990 {lab=p2d}
N 1420 1950 1520 1950 {lab=p2db}
N 1520 1950 1570 1950 {lab=p2db}
N 1570 1950 1680 1950 {lab=p2db}
N 1520 1950 1520 1900 {lab=p2db}
N 1520 1900 1540 1900 {lab=p2db}
N 1720 1950 1830 1950 {lab=p2d}
N 1830 1950 1920 1950 {lab=p2d}
N 1300 1950 1300 2430 {lab=y2}
N 1300 2430 1380 2430 {lab=y2}
N 1300 2430 1300 3010 {lab=y2}
N 1300 3010 1380 3010 {lab=y2}
N 1380 2370 1380 2430 {lab=y2}
N 1380 2430 1380 2490 {lab=y2}
N 1420 2400 1420 2430 {lab=dpb}
N 1420 2430 1560 2430 {lab=dpb}
N 1560 2430 1560 2400 {lab=dpb}
N 1420 2460 1420 2430 {lab=dpb}
N 1420 2520 1420 2550 {lab=nDPB}
N 1420 2550 1420 2580 {lab=nDPB}
N 1280 2610 1340 2610 {lab=v}
N 1340 2610 1380 2610 {lab=v}
N 1340 2610 1340 2310 {lab=v}
N 1340 2310 1500 2310 {lab=v}
N 1500 2310 1500 2370 {lab=v}
N 1500 2370 1520 2370 {lab=v}
N 1780 2360 1780 2430 {lab=dpb}
N 1780 2430 1780 2500 {lab=dpb}
N 1820 2390 1820 2430 {lab=dp}
N 1820 2430 1820 2470 {lab=dp}
N 1560 2430 1620 2430 {lab=dpb}
N 1620 2430 1670 2430 {lab=dpb}
N 1670 2430 1700 2430 {lab=dpb}
N 1700 2430 1780 2430 {lab=dpb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2300 0 0 {name=MPCDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCDPB: as MPADPB} 1740 2290 0 0 0.2 0.2 {}
N 1700 2330 1700 2430 {lab=dpb}
C {lab_pin.sym} 1660 2300 0 0 {name=l305 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1700 2300 2 0 {name=l306 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 2270 2 0 {name=l307 sig_type=std_logic lab=VDD}
N 1620 2430 1620 2380 {lab=dpb}
N 1620 2380 1640 2380 {lab=dpb}
N 1820 2430 1930 2430 {lab=dp}
N 1930 2430 2020 2430 {lab=dp}
N 1080 3120 1080 3190 {lab=v}
N 1080 3190 1080 3260 {lab=v}
N 1120 3150 1120 3190 {lab=vb}
N 1120 3190 1120 3230 {lab=vb}
N 1040 3190 1080 3190 {lab=v}
N 1380 2950 1380 3010 {lab=y2}
N 1380 3010 1380 3070 {lab=y2}
N 1420 2980 1420 3010 {lab=dnb}
N 1420 3010 1560 3010 {lab=dnb}
N 1560 3010 1560 2980 {lab=dnb}
N 1420 3040 1420 3010 {lab=dnb}
N 1420 3100 1420 3130 {lab=nDNB}
N 1420 3130 1420 3160 {lab=nDNB}
N 1120 3190 1200 3190 {lab=vb}
N 1200 3190 1340 3190 {lab=vb}
N 1340 3190 1380 3190 {lab=vb}
N 1340 3190 1340 2890 {lab=vb}
N 1340 2890 1500 2890 {lab=vb}
N 1500 2890 1500 2950 {lab=vb}
N 1500 2950 1520 2950 {lab=vb}
N 1780 2940 1780 3010 {lab=dnb}
N 1780 3010 1780 3080 {lab=dnb}
N 1820 2970 1820 3010 {lab=dn}
N 1820 3010 1820 3050 {lab=dn}
N 1560 3010 1620 3010 {lab=dnb}
N 1620 3010 1670 3010 {lab=dnb}
N 1670 3010 1700 3010 {lab=dnb}
N 1700 3010 1780 3010 {lab=dnb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2880 0 0 {name=MPCDNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCDNB: as MPADNB} 1740 2870 0 0 0.2 0.2 {}
N 1700 2910 1700 3010 {lab=dnb}
C {lab_pin.sym} 1660 2880 0 0 {name=l312 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1700 2880 2 0 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 2850 2 0 {name=l314 sig_type=std_logic lab=VDD}
N 1620 3010 1620 2960 {lab=dnb}
N 1620 2960 1640 2960 {lab=dnb}
N 1820 3010 1930 3010 {lab=dn}
N 1930 3010 2020 3010 {lab=dn}
N 180 3580 180 3650 {lab=rsi}
N 180 3650 180 3720 {lab=rsi}
N 220 3610 220 3650 {lab=rsb}
N 220 3650 220 3690 {lab=rsb}
N 100 3650 180 3650 {lab=rsi}
N 480 3580 480 3650 {lab=rsb}
N 480 3650 480 3720 {lab=rsb}
N 520 3610 520 3650 {lab=rs}
N 520 3650 520 3690 {lab=rs}
N 220 3650 320 3650 {lab=rsb}
N 320 3650 370 3650 {lab=rsb}
N 370 3650 480 3650 {lab=rsb}
N 320 3650 320 3600 {lab=rsb}
N 320 3600 340 3600 {lab=rsb}
N 520 3650 630 3650 {lab=rs}
N 630 3650 720 3650 {lab=rs}
N 1120 3490 1120 3520 {lab=frcm}
N 1120 3520 1120 3550 {lab=frcm}
N 1080 3580 1080 3650 {lab=frci}
N 1080 3650 1080 3720 {lab=frci}
N 1040 3650 1080 3650 {lab=frci}
N 1120 3610 1120 3650 {lab=frcb}
N 1120 3650 1120 3690 {lab=frcb}
N 1120 3650 1200 3650 {lab=frcb}
N 1200 3650 1280 3650 {lab=frcb}
N 1280 3650 1280 3690 {lab=frcb}
N 1580 3580 1580 3650 {lab=frcb}
N 1580 3650 1580 3720 {lab=frcb}
N 1620 3610 1620 3650 {lab=frc}
N 1620 3650 1620 3690 {lab=frc}
N 1280 3650 1580 3650 {lab=frcb}
N 1620 3650 1730 3650 {lab=frc}
N 1730 3650 1820 3650 {lab=frc}
N 180 4080 180 4150 {lab=PHI2}
N 180 4150 180 4220 {lab=PHI2}
N 220 4110 220 4150 {lab=cclk}
N 220 4150 220 4190 {lab=cclk}
N 100 4150 180 4150 {lab=PHI2}
N 220 4150 330 4150 {lab=cclk}
N 330 4150 420 4150 {lab=cclk}
C {lab_pin.sym} 220 -70 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -100 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 70 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -70 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -100 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 70 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 100 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -470 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -500 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -330 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -300 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -70 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -100 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 70 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 700 0 0 0 {name=l19 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1120 -70 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -100 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 70 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 100 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 0 0 0 {name=l24 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1420 -70 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -100 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 70 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1240 0 0 0 {name=l29 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1720 -70 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -100 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 70 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 100 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 590 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 560 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 730 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 760 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 660 0 0 {name=l40 sig_type=std_logic lab=cali}
C {lab_wire.sym} 1200 660 0 0 {name=l41 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1420 420 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 390 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 420 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 390 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 540 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 660 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 690 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1420 600 0 0 {name=l49 sig_type=std_logic lab=nIB}
C {lab_pin.sym} 1820 410 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 380 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 550 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 580 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1240 0 0 {name=l56 sig_type=std_logic lab=cali}
C {lab_pin.sym} 1420 1000 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 970 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 1000 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 970 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1120 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1240 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1270 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1420 1180 0 0 {name=l64 sig_type=std_logic lab=nCB}
C {lab_pin.sym} 1820 990 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 960 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1130 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1160 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1880 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1850 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2020 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2050 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1880 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1850 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 2020 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2050 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1480 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1450 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1620 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1650 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1880 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1850 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2020 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2050 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 700 1950 0 0 {name=l89 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 1120 1880 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1850 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 2020 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 2050 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 1950 0 0 {name=l94 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 1420 1880 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1850 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2020 2 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2050 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1240 1950 0 0 {name=l99 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1720 1880 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 1850 2 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 2020 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 2050 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2610 0 0 {name=l106 sig_type=std_logic lab=v}
C {lab_pin.sym} 1420 2370 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2340 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 2370 2 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 2340 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2490 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2610 2 0 {name=l112 sig_type=std_logic lab=VSS}
N 1420 2640 1420 2670 {lab=nDPC}
N 1420 2670 1420 2700 {lab=nDPC}
C {lab_wire.sym} 1420 2670 0 0 {name=l301 sig_type=std_logic lab=nDPC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2730 0 0 {name=MNCDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCDPB: rsb, so no DAC charge reaches
the summing nodes in reset} 1460 2712 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 2730 0 0 {name=l302 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1420 2730 2 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2760 2 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1420 2550 0 0 {name=l114 sig_type=std_logic lab=nDPB}
C {lab_pin.sym} 1820 2360 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2330 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2500 2 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2530 2 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 3120 2 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 3090 2 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 3260 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 3290 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 3190 0 0 {name=l125 sig_type=std_logic lab=v}
C {lab_wire.sym} 1200 3190 0 0 {name=l126 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1420 2950 2 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2920 2 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 2950 2 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 2920 2 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3070 2 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3190 2 0 {name=l132 sig_type=std_logic lab=VSS}
N 1420 3220 1420 3250 {lab=nDNC}
N 1420 3250 1420 3280 {lab=nDNC}
C {lab_wire.sym} 1420 3250 0 0 {name=l308 sig_type=std_logic lab=nDNC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3310 0 0 {name=MNCDNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCDNB: rsb, as MNCDPB} 1460 3292 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 3310 0 0 {name=l309 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1420 3310 2 0 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3340 2 0 {name=l311 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1420 3130 0 0 {name=l134 sig_type=std_logic lab=nDNB}
C {lab_pin.sym} 1820 2940 2 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2910 2 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 3080 2 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 3110 2 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3580 2 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3550 2 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3720 2 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3750 2 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 3580 2 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 3550 2 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 3720 2 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 3750 2 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 3460 2 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 3430 2 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 3580 2 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 3720 2 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 3750 2 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 3720 2 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 3750 2 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 3460 0 0 {name=l158 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 1240 3720 0 0 {name=l159 sig_type=std_logic lab=rsi}
C {lab_wire.sym} 1120 3520 0 0 {name=l160 sig_type=std_logic lab=frcm}
C {lab_pin.sym} 1040 3650 0 0 {name=l161 sig_type=std_logic lab=frci}
C {lab_wire.sym} 1200 3650 0 0 {name=l162 sig_type=std_logic lab=frcb}
C {lab_pin.sym} 1620 3580 2 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3550 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3720 2 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 3750 2 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4080 2 0 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 4050 2 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 4220 2 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4250 2 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 4150 0 0 {name=l172 sig_type=std_logic lab=PHI2}
T {Chopper drive} 100 4500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4720 0 0 {name=MNCHI l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCHI: 1.5 um, so its delay into the ch
driver equals the pass gate's into the
chb driver (skew under 10 ps, every corner)} 480 4762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 4580 0 0 {name=MPCHI l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCHI: 3 um, twice MNCHI for
equal rise and fall} 480 4510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4720 0 0 {name=MNCH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCH: drives 150 fF of chopper gates
and the wire, 0.2 ns edges at ss_cold} 780 4762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4580 0 0 {name=MPCH l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCH: drives 150 fF of chopper gates
and the wire, 0.2 ns edges at ss_cold} 780 4510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 5050 0 0 {name=MNCHT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCHT: pass gate, always on, takes the
place of an inverter so chb keeps the
polarity of chi with ch's delay} 300 5220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 5050 0 0 {name=MPCHT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCHT: pass gate, always on} 560 5290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5180 0 0 {name=MNCHB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCHB: same as MNCH, so ch and chb
see the same load and edge} 780 5222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5040 0 0 {name=MPCHB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCHB: same as MPCH} 780 4984 0 0 0.2 0.2 {}
N 100 4650 240 4650 {lab=chi}
N 240 4650 480 4650 {lab=chi}
N 480 4580 480 4650 {lab=chi}
N 480 4650 480 4720 {lab=chi}
N 520 4610 520 4650 {lab=chn}
N 520 4650 520 4690 {lab=chn}
N 520 4650 650 4650 {lab=chn}
N 650 4650 780 4650 {lab=chn}
N 780 4580 780 4650 {lab=chn}
N 780 4650 780 4720 {lab=chn}
N 820 4610 820 4650 {lab=ch}
N 820 4650 820 4690 {lab=ch}
N 820 4650 930 4650 {lab=ch}
N 930 4650 1020 4650 {lab=ch}
N 240 4650 240 4990 {lab=chi}
N 240 4990 480 4990 {lab=chi}
N 480 4990 660 4990 {lab=chi}
N 480 4990 480 5020 {lab=chi}
N 660 4990 660 5020 {lab=chi}
N 480 5080 480 5110 {lab=chd}
N 660 5080 660 5110 {lab=chd}
N 480 5110 660 5110 {lab=chd}
N 660 5110 720 5110 {lab=chd}
N 720 5110 780 5110 {lab=chd}
N 780 5040 780 5110 {lab=chd}
N 780 5110 780 5180 {lab=chd}
N 820 5070 820 5110 {lab=chb}
N 820 5110 820 5150 {lab=chb}
N 820 5110 930 5110 {lab=chb}
N 930 5110 1020 5110 {lab=chb}
C {lab_wire.sym} 650 4650 0 0 {name=l174 sig_type=std_logic lab=chn}
C {lab_wire.sym} 720 5110 0 0 {name=l175 sig_type=std_logic lab=chd}
C {lab_pin.sym} 520 4580 2 0 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 4550 2 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 4720 2 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 4750 2 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 4580 2 0 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 4550 2 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 4720 2 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 4750 2 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 5050 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 5050 2 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 5050 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 5050 2 0 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 5040 2 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 5010 2 0 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 5180 2 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 5210 2 0 {name=l192 sig_type=std_logic lab=VSS}
