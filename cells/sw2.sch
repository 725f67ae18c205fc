v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Second integrator switches} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 80 0 0 {name=p3 lab=x1p}
C {ipin.sym} 100 420 0 0 {name=p4 lab=x1n}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -200 -240 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -200 -200 0 0 {name=p7 lab=vcmi}
C {ipin.sym} -200 -180 0 0 {name=p34 lab=vcmo}
C {iopin.sym} -200 -220 0 0 {name=p35 lab=vcm}
C {iopin.sym} 700 -200 0 0 {name=p8 lab=aip}
C {iopin.sym} 700 700 0 0 {name=p9 lab=ain}
C {iopin.sym} 900 -200 2 0 {name=p10 lab=aop}
C {iopin.sym} 900 700 2 0 {name=p11 lab=aon}
C {iopin.sym} 1760 -200 0 0 {name=p12 lab=bip}
C {iopin.sym} 1760 700 0 0 {name=p13 lab=bin}
C {iopin.sym} 1960 -200 2 0 {name=p14 lab=bop}
C {iopin.sym} 1960 700 2 0 {name=p15 lab=bon}
C {iopin.sym} 2400 120 0 0 {name=p16 lab=sump}
C {iopin.sym} 2400 380 0 0 {name=p17 lab=sumn}
C {iopin.sym} 2760 160 0 0 {name=p18 lab=outp}
C {iopin.sym} 2760 340 0 0 {name=p19 lab=outn}
C {ipin.sym} -200 -160 0 0 {name=p20 lab=p1}
C {ipin.sym} -200 -120 0 0 {name=p21 lab=p1b}
C {ipin.sym} -200 -80 0 0 {name=p22 lab=p1d}
C {ipin.sym} -200 -40 0 0 {name=p23 lab=p1db}
C {ipin.sym} -200 0 0 0 {name=p24 lab=p2}
C {ipin.sym} -200 40 0 0 {name=p25 lab=p2b}
C {ipin.sym} -200 80 0 0 {name=p26 lab=p2d}
C {ipin.sym} -200 120 0 0 {name=p27 lab=p2db}
C {ipin.sym} -200 160 0 0 {name=p28 lab=dp}
C {ipin.sym} -200 200 0 0 {name=p29 lab=dpb}
C {ipin.sym} -200 240 0 0 {name=p30 lab=dn}
C {ipin.sym} -200 280 0 0 {name=p31 lab=dnb}
C {ipin.sym} -200 320 0 0 {name=p32 lab=rs}
C {ipin.sym} -200 360 0 0 {name=p33 lab=rsb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MANP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MANP: Cs2a sampling TG, 8u each: 9 kOhm worst at ss_cold, 1.9 ns with 200 fF} 160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 2 1 {name=MAPP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MAPP: Cs2a sampling TG, 8u each: 9 kOhm worst at ss_cold, 1.9 ns with 200 fF} 160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 2 1 {name=MANN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MANN: Cs2a sampling TG, 8u each: 9 kOhm worst at ss_cold, 1.9 ns with 200 fF} 160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 500 0 0 {name=MAPN l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MAPN: Cs2a sampling TG, 8u each: 9 kOhm worst at ss_cold, 1.9 ns with 200 fF} 160 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MAMNP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 200 0 0 {name=MAMPP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MAMNP: Cs2a plate to vcmo in PHI2, 8u each as the sampling TG: 9 kOhm worst at ss_cold, 1.9 ns with 200 fF} 760 195 0 0 0.2 0.2 {}
T {MAMPP: Cs2a plate to vcmo in PHI2, 8u each as the sampling TG: 9 kOhm worst at ss_cold, 1.9 ns with 200 fF} 760 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MAMNN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 320 0 0 {name=MAMPN l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MAMNN: Cs2a plate to vcmo in PHI2, 8u each as the sampling TG: 9 kOhm worst at ss_cold, 1.9 ns with 200 fF} 760 315 0 0 0.2 0.2 {}
T {MAMPN: Cs2a plate to vcmo in PHI2, 8u each as the sampling TG: 9 kOhm worst at ss_cold, 1.9 ns with 200 fF} 760 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=MBMNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MBMPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MBMNP: Cs2b plate to vcm in PHI1, 4u each: about 19 kOhm at ss_cold, 1.3 ns with 66 fF} 1780 195 0 0 0.2 0.2 {}
T {MBMPP: Cs2b plate to vcm in PHI1, 4u each: about 19 kOhm at ss_cold, 1.3 ns with 66 fF} 1780 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=MBMNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=MBMPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MBMNN: Cs2b plate to vcm in PHI1, 4u each: about 19 kOhm at ss_cold, 1.3 ns with 66 fF} 1780 315 0 0 0.2 0.2 {}
T {MBMPN: Cs2b plate to vcm in PHI1, 4u each: about 19 kOhm at ss_cold, 1.3 ns with 66 fF} 1780 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=MAVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MAVP: bottom-plate switch to vcmi, NMOS, opens first on p1} 880 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 500 2 1 {name=MAVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MAVN: bottom-plate switch to vcmi, NMOS, opens first on p1} 880 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MBVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBVP: bottom-plate switch to vcmi, NMOS, opens first on p1} 1940 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 500 2 1 {name=MBVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBVN: bottom-plate switch to vcmi, NMOS, opens first on p1} 1940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=MASUP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MASUP: summing-node switch at 0.2 V, NMOS} 880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 500 2 1 {name=MASUN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MASUN: summing-node switch at 0.2 V, NMOS} 880 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=MBSUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBSUP: summing-node switch at 0.2 V, NMOS} 1940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 500 2 1 {name=MBSUN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBSUN: summing-node switch at 0.2 V, NMOS} 1940 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 2 1 {name=MDPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MDPP: DAC switch to VREFP, PMOS, 60 fF load} 1300 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 500 2 1 {name=MDPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MDPN: DAC switch to VREFN, NMOS, 60 fF load} 1300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MDNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MDNP: DAC switch to VREFN, NMOS, 60 fF load} 1300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 500 0 0 {name=MDNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MDNN: DAC switch to VREFP, PMOS, 60 fF load} 1300 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 250 0 0 {name=MRN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRN: reset TG across the outputs, 4u each for the 500 fF Ci2} 2740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 250 2 1 {name=MRP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MRP: reset TG across the outputs, 4u each for the 500 fF Ci2} 2740 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 2 1 {name=MRSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRSP: summing node to vcmi in reset, NMOS} 2300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 500 0 0 {name=MRSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRSN: summing node to vcmi in reset, NMOS} 2300 740 0 0 0.2 0.2 {}
N 100 80 220 80 {lab=x1p}
N 220 80 360 80 {lab=x1p}
N 220 30 220 80 {lab=x1p}
N 360 30 360 80 {lab=x1p}
N 220 -30 220 -200 {lab=aip}
N 220 -200 360 -200 {lab=aip}
N 360 -200 460 -200 {lab=aip}
N 460 -200 610 -200 {lab=aip}
N 610 -200 700 -200 {lab=aip}
N 360 -30 360 -200 {lab=aip}
N 900 -200 940 -200 {lab=aop}
N 940 -200 1000 -200 {lab=aop}
N 1000 -200 1080 -200 {lab=aop}
N 940 -30 940 -200 {lab=aop}
N 1080 -30 1080 -200 {lab=aop}
N 940 30 940 60 {lab=vcmi}
N 1080 30 1080 120 {lab=sump}
N 1080 120 2140 120 {lab=sump}
N 2140 120 2300 120 {lab=sump}
N 2300 120 2400 120 {lab=sump}
N 1340 -30 1340 -200 {lab=bip}
N 1340 -200 1400 -200 {lab=bip}
N 1400 -200 1480 -200 {lab=bip}
N 1480 -200 1630 -200 {lab=bip}
N 1630 -200 1760 -200 {lab=bip}
N 1480 -30 1480 -200 {lab=bip}
N 1340 30 1340 60 {lab=VREFP}
N 1480 30 1480 60 {lab=VREFN}
N 1960 -200 2000 -200 {lab=bop}
N 2000 -200 2060 -200 {lab=bop}
N 2060 -200 2140 -200 {lab=bop}
N 2000 -30 2000 -200 {lab=bop}
N 2140 -30 2140 -200 {lab=bop}
N 2000 30 2000 60 {lab=vcmi}
N 2140 30 2140 120 {lab=sump}
N 2300 30 2300 120 {lab=sump}
N 2300 -30 2300 -60 {lab=vcmi}
N 100 420 220 420 {lab=x1n}
N 220 420 360 420 {lab=x1n}
N 220 470 220 420 {lab=x1n}
N 360 470 360 420 {lab=x1n}
N 220 530 220 700 {lab=ain}
N 220 700 360 700 {lab=ain}
N 360 700 460 700 {lab=ain}
N 460 700 610 700 {lab=ain}
N 610 700 700 700 {lab=ain}
N 360 530 360 700 {lab=ain}
N 900 700 940 700 {lab=aon}
N 940 700 1000 700 {lab=aon}
N 1000 700 1080 700 {lab=aon}
N 940 530 940 700 {lab=aon}
N 1080 530 1080 700 {lab=aon}
N 940 470 940 440 {lab=vcmi}
N 1080 470 1080 380 {lab=sumn}
N 1080 380 2140 380 {lab=sumn}
N 2140 380 2300 380 {lab=sumn}
N 2300 380 2400 380 {lab=sumn}
N 1340 530 1340 700 {lab=bin}
N 1340 700 1400 700 {lab=bin}
N 1400 700 1480 700 {lab=bin}
N 1480 700 1630 700 {lab=bin}
N 1630 700 1760 700 {lab=bin}
N 1480 530 1480 700 {lab=bin}
N 1340 470 1340 440 {lab=VREFP}
N 1480 470 1480 440 {lab=VREFN}
N 1960 700 2000 700 {lab=bon}
N 2000 700 2060 700 {lab=bon}
N 2060 700 2140 700 {lab=bon}
N 2000 530 2000 700 {lab=bon}
N 2140 530 2140 700 {lab=bon}
N 2000 470 2000 440 {lab=vcmi}
N 2140 470 2140 380 {lab=sumn}
N 2300 470 2300 380 {lab=sumn}
N 2300 530 2300 560 {lab=vcmi}
N 2520 220 2590 220 {lab=outp}
N 2590 220 2660 220 {lab=outp}
N 2520 280 2590 280 {lab=outn}
N 2590 280 2660 280 {lab=outn}
N 2590 220 2590 160 {lab=outp}
N 2590 160 2760 160 {lab=outp}
N 2590 280 2590 340 {lab=outn}
N 2590 340 2760 340 {lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 220 0 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l3 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 360 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 0 0 0 {name=l6 sig_type=std_logic lab=p1}
C {lab_pin.sym} 940 0 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 0 0 0 {name=l8 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1080 0 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 60 0 0 {name=l10 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1300 0 0 0 {name=l12 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1340 0 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1480 0 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 60 0 0 {name=l16 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1480 60 0 0 {name=l17 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1960 0 0 0 {name=l19 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2000 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 0 0 0 {name=l21 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2140 0 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 60 0 0 {name=l23 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2260 0 0 0 {name=l25 sig_type=std_logic lab=rs}
C {lab_pin.sym} 2300 0 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -60 0 0 {name=l27 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 180 500 0 0 {name=l28 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 220 500 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l30 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 360 500 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 500 0 0 {name=l33 sig_type=std_logic lab=p1}
C {lab_pin.sym} 940 500 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 500 0 0 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1080 500 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 440 0 0 {name=l37 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1300 500 0 0 {name=l39 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1340 500 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 500 0 0 {name=l41 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1480 500 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 440 0 0 {name=l43 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1480 440 0 0 {name=l44 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1960 500 0 0 {name=l46 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2000 500 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 500 0 0 {name=l48 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2140 500 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 440 0 0 {name=l50 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2260 500 0 0 {name=l52 sig_type=std_logic lab=rs}
C {lab_pin.sym} 2300 500 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 560 0 0 {name=l54 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2480 250 0 0 {name=l63 sig_type=std_logic lab=rs}
C {lab_pin.sym} 2520 250 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 250 0 0 {name=l65 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 2660 250 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 170 2 0 {name=l100 sig_type=std_logic lab=aip}
C {lab_pin.sym} 540 230 2 0 {name=l101 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 500 200 0 0 {name=l102 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 540 200 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 170 2 0 {name=l104 sig_type=std_logic lab=aip}
C {lab_pin.sym} 680 230 2 0 {name=l105 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 640 200 0 0 {name=l106 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 680 200 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 290 2 0 {name=l108 sig_type=std_logic lab=ain}
C {lab_pin.sym} 540 350 2 0 {name=l109 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 500 320 0 0 {name=l110 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 540 320 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 290 2 0 {name=l112 sig_type=std_logic lab=ain}
C {lab_pin.sym} 680 350 2 0 {name=l113 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 640 320 0 0 {name=l114 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 680 320 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 170 2 0 {name=l116 sig_type=std_logic lab=bip}
C {lab_pin.sym} 1560 230 2 0 {name=l117 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 200 0 0 {name=l118 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1560 200 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 170 2 0 {name=l120 sig_type=std_logic lab=bip}
C {lab_pin.sym} 1700 230 2 0 {name=l121 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1660 200 0 0 {name=l122 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1700 200 2 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 290 2 0 {name=l124 sig_type=std_logic lab=bin}
C {lab_pin.sym} 1560 350 2 0 {name=l125 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 320 0 0 {name=l126 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1560 320 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 290 2 0 {name=l128 sig_type=std_logic lab=bin}
C {lab_pin.sym} 1700 350 2 0 {name=l129 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1660 320 0 0 {name=l130 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1700 320 2 0 {name=l131 sig_type=std_logic lab=VDD}
