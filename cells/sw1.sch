v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {First integrator switches} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} 100 80 0 0 {name=p3 lab=INP}
C {ipin.sym} 100 420 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -200 -40 0 0 {name=p7 lab=vcmi}
C {iopin.sym} -200 -20 0 0 {name=p30 lab=vcm}
C {iopin.sym} 1320 -200 2 0 {name=p8 lab=cip}
C {iopin.sym} 1320 700 2 0 {name=p9 lab=cin}
C {iopin.sym} 1900 -200 2 0 {name=p10 lab=cop}
C {iopin.sym} 1900 700 2 0 {name=p11 lab=con}
C {iopin.sym} 1900 80 2 0 {name=p12 lab=sump}
C {iopin.sym} 1900 420 2 0 {name=p13 lab=sumn}
C {iopin.sym} 2400 120 2 0 {name=p14 lab=outp}
C {iopin.sym} 2400 280 2 0 {name=p15 lab=outn}
C {ipin.sym} -200 0 0 0 {name=p16 lab=p1}
C {ipin.sym} -200 40 0 0 {name=p17 lab=p1b}
C {ipin.sym} -200 80 0 0 {name=p18 lab=p1i}
C {ipin.sym} -200 120 0 0 {name=p19 lab=p1ib}
C {ipin.sym} -200 160 0 0 {name=p20 lab=p1c}
C {ipin.sym} -200 200 0 0 {name=p21 lab=p1cb}
C {ipin.sym} -200 240 0 0 {name=p22 lab=p2}
C {ipin.sym} -200 280 0 0 {name=p23 lab=p2b}
C {ipin.sym} -200 320 0 0 {name=p24 lab=dp}
C {ipin.sym} -200 360 0 0 {name=p25 lab=dpb}
C {ipin.sym} -200 400 0 0 {name=p26 lab=dn}
C {ipin.sym} -200 440 0 0 {name=p27 lab=dnb}
C {ipin.sym} -200 480 0 0 {name=p28 lab=rs}
C {ipin.sym} -200 520 0 0 {name=p29 lab=rsb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MINP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=p1i}
C {lab_pin.sym} 220 0 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 2 1 {name=MIPP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l3 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 360 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MCNP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l5 sig_type=std_logic lab=p1c}
C {lab_pin.sym} 540 0 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 2 1 {name=MCPP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 0 0 0 {name=l7 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 680 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MDNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 0 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 2 1 {name=MDPP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 0 {name=l11 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1160 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 30 2 0 {name=l13 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1160 30 2 0 {name=l14 sig_type=std_logic lab=VREFP}
N 220 -30 220 -200 {lab=cip}
N 360 -30 360 -200 {lab=cip}
N 540 -30 540 -200 {lab=cip}
N 680 -30 680 -200 {lab=cip}
N 1020 -30 1020 -200 {lab=cip}
N 1160 -30 1160 -200 {lab=cip}
N 1240 -170 1240 -200 {lab=cip}
C {lab_pin.sym} 1240 -110 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 220 -200 360 -200 {lab=cip}
N 360 -200 540 -200 {lab=cip}
N 540 -200 680 -200 {lab=cip}
N 680 -200 1020 -200 {lab=cip}
N 1020 -200 1160 -200 {lab=cip}
N 1160 -200 1240 -200 {lab=cip}
N 1240 -200 1320 -200 {lab=cip}
N 220 30 220 80 {lab=INP}
N 360 30 360 80 {lab=INP}
N 100 80 220 80 {lab=INP}
N 220 80 360 80 {lab=INP}
N 540 30 540 80 {lab=vcm}
N 680 30 680 80 {lab=vcm}
N 540 80 680 80 {lab=vcm}
N 680 80 740 80 {lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l16 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1520 0 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 0 0 0 {name=l18 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1660 0 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 30 2 0 {name=l20 sig_type=std_logic lab=vcmi}
N 1520 -30 1520 -200 {lab=cop}
N 1660 -30 1660 -200 {lab=cop}
N 1760 -170 1760 -200 {lab=cop}
C {lab_pin.sym} 1760 -110 2 0 {name=l21 sig_type=std_logic lab=VSS}
N 1520 -200 1660 -200 {lab=cop}
N 1660 -200 1760 -200 {lab=cop}
N 1760 -200 1900 -200 {lab=cop}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 150 0 0 {name=MRSP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 150 0 0 {name=l22 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1800 150 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 180 2 0 {name=l24 sig_type=std_logic lab=vcmi}
N 1660 30 1660 80 {lab=sump}
N 1800 120 1800 80 {lab=sump}
N 1660 80 1800 80 {lab=sump}
N 1800 80 1900 80 {lab=sump}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 2 1 {name=MINN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l25 sig_type=std_logic lab=p1i}
C {lab_pin.sym} 220 500 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 500 0 0 {name=MIPN l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 500 0 0 {name=l27 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 360 500 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 2 1 {name=MCNN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 500 0 0 {name=l29 sig_type=std_logic lab=p1c}
C {lab_pin.sym} 540 500 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 500 0 0 {name=MCPN l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 500 0 0 {name=l31 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 680 500 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 2 1 {name=MDPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l33 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1020 500 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 500 0 0 {name=MDNN l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 500 0 0 {name=l35 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1160 500 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 470 2 0 {name=l37 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1160 470 2 0 {name=l38 sig_type=std_logic lab=VREFP}
N 220 530 220 700 {lab=cin}
N 360 530 360 700 {lab=cin}
N 540 530 540 700 {lab=cin}
N 680 530 680 700 {lab=cin}
N 1020 530 1020 700 {lab=cin}
N 1160 530 1160 700 {lab=cin}
N 1240 670 1240 700 {lab=cin}
C {lab_pin.sym} 1240 610 2 0 {name=l39 sig_type=std_logic lab=VSS}
N 220 700 360 700 {lab=cin}
N 360 700 540 700 {lab=cin}
N 540 700 680 700 {lab=cin}
N 680 700 1020 700 {lab=cin}
N 1020 700 1160 700 {lab=cin}
N 1160 700 1240 700 {lab=cin}
N 1240 700 1320 700 {lab=cin}
N 220 470 220 420 {lab=INN}
N 360 470 360 420 {lab=INN}
N 100 420 220 420 {lab=INN}
N 220 420 360 420 {lab=INN}
N 540 470 540 420 {lab=vcm}
N 680 470 680 420 {lab=vcm}
N 540 420 680 420 {lab=vcm}
N 680 420 740 420 {lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 2 1 {name=MBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l40 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1520 500 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 500 2 1 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 500 0 0 {name=l42 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1660 500 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 470 2 0 {name=l44 sig_type=std_logic lab=vcmi}
N 1520 530 1520 700 {lab=con}
N 1660 530 1660 700 {lab=con}
N 1760 670 1760 700 {lab=con}
C {lab_pin.sym} 1760 610 2 0 {name=l45 sig_type=std_logic lab=VSS}
N 1520 700 1660 700 {lab=con}
N 1660 700 1760 700 {lab=con}
N 1760 700 1900 700 {lab=con}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 350 2 1 {name=MRSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 350 0 0 {name=l46 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1800 350 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 320 2 0 {name=l48 sig_type=std_logic lab=vcmi}
N 1660 470 1660 420 {lab=sumn}
N 1800 380 1800 420 {lab=sumn}
N 1660 420 1800 420 {lab=sumn}
N 1800 420 1900 420 {lab=sumn}
N 740 80 740 160 {lab=vcm}
N 740 160 740 240 {lab=vcm}
N 740 240 740 420 {lab=vcm}
N 740 240 820 240 {lab=vcm}
C {lab_pin.sym} 740 80 2 0 {name=l49 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 820 180 0 0 {name=RDP w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 150 2 0 {name=l50 sig_type=std_logic lab=VREFP}
N 820 210 820 240 {lab=vcm}
C {sg13g2_pr/rppd.sym} 820 300 0 0 {name=RDN w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 820 240 820 270 {lab=vcm}
C {lab_pin.sym} 820 330 2 0 {name=l51 sig_type=std_logic lab=VREFN}
N 820 240 900 240 {lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 900 270 0 0 {name=CVCM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 300 2 0 {name=l52 sig_type=std_logic lab=VSS}
N 660 160 740 160 {lab=vcm}
C {lab_pin.sym} 660 220 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MRN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l54 sig_type=std_logic lab=rs}
C {lab_pin.sym} 2120 200 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 200 2 1 {name=MRP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 200 0 0 {name=l56 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 2280 200 2 0 {name=l57 sig_type=std_logic lab=VDD}
N 2120 170 2120 120 {lab=outp}
N 2120 230 2120 280 {lab=outn}
N 2280 170 2280 120 {lab=outp}
N 2280 230 2280 280 {lab=outn}
N 2120 120 2280 120 {lab=outp}
N 2280 120 2400 120 {lab=outp}
N 2120 280 2280 280 {lab=outn}
N 2280 280 2400 280 {lab=outn}
T {MINP: input TG, 20u each: 2.5 kOhm at 0.6 V, 3.5 kOhm worst at ss_cold, 1.2 ns with the 1 kOhm source} 160 -300 0 0 0.2 0.2 {}
T {MIPP: input TG, 20u each: 2.5 kOhm at 0.6 V, 3.5 kOhm worst at ss_cold, 1.2 ns with the 1 kOhm source} 160 -280 0 0 0.2 0.2 {}
T {MCNP: calibration TG, half the input TG: vcm is a stiff held node and the plate has 28 ns} 480 -260 0 0 0.2 0.2 {}
T {MCPP: calibration TG, half the input TG: vcm is a stiff held node and the plate has 28 ns} 480 -240 0 0 0.2 0.2 {}
T {MDNP: DAC switch to VREFN (0.3 V), NMOS: 0.6 kOhm at ss_cold} 960 -300 0 0 0.2 0.2 {}
T {MDPP: DAC switch to VREFP (0.9 V), PMOS: 0.5 kOhm at ss_cold} 960 -280 0 0 0.2 0.2 {}
T {MBP: bottom-plate switch to vcmi (0.2 V), NMOS only: about 0.3 kOhm, opens first on p1} 1460 -300 0 0 0.2 0.2 {}
T {MSP: summing-node switch at 0.2 V, NMOS only: 0.3 kOhm keeps its pole far above the loop} 1460 -280 0 0 0.2 0.2 {}
T {MRSP: summing node to vcmi in reset, 8u so Cs1 charge drains within one PHI2 at ss_cold} 1460 -260 0 0 0.2 0.2 {}
T {MINN: input TG, 20u each: 2.5 kOhm at 0.6 V, 3.5 kOhm worst at ss_cold, 1.2 ns with the 1 kOhm source} 160 760 0 0 0.2 0.2 {}
T {MIPN: input TG, 20u each: 2.5 kOhm at 0.6 V, 3.5 kOhm worst at ss_cold, 1.2 ns with the 1 kOhm source} 160 780 0 0 0.2 0.2 {}
T {MCNN: calibration TG, half the input TG: vcm is a stiff held node and the plate has 28 ns} 480 800 0 0 0.2 0.2 {}
T {MCPN: calibration TG, half the input TG: vcm is a stiff held node and the plate has 28 ns} 480 820 0 0 0.2 0.2 {}
T {MDPN: DAC switch to VREFN (0.3 V), NMOS: 0.6 kOhm at ss_cold} 960 760 0 0 0.2 0.2 {}
T {MDNN: DAC switch to VREFP (0.9 V), PMOS: 0.5 kOhm at ss_cold} 960 780 0 0 0.2 0.2 {}
T {MBN: bottom-plate switch to vcmi (0.2 V), NMOS only: about 0.3 kOhm, opens first on p1} 1460 760 0 0 0.2 0.2 {}
T {MSN: summing-node switch at 0.2 V, NMOS only: 0.3 kOhm keeps its pole far above the loop} 1460 780 0 0 0.2 0.2 {}
T {MRSN: summing node to vcmi in reset, 8u so Cs1 charge drains within one PHI2 at ss_cold} 1460 800 0 0 0.2 0.2 {}
T {RDP: vcm divider, 2 x 78 kOhm: 3.8 uA from the references} 880 140 0 0 0.2 0.2 {}
T {RDN: vcm divider, 2 x 78 kOhm: 3.8 uA from the references} 880 320 0 0 0.2 0.2 {}
T {CVCM: vcm hold, 0.6 pF: the two plates pull it in opposite directions, so only the mismatch is left} 940 250 0 0 0.2 0.2 {}
T {MRN: reset TG across the outputs, 8u each: 9 kOhm worst at ss_cold, 9 ns with Ci1 in series} 2060 320 0 0 0.2 0.2 {}
T {MRP: reset TG across the outputs, 8u each: 9 kOhm worst at ss_cold, 9 ns with Ci1 in series} 2060 340 0 0 0.2 0.2 {}
