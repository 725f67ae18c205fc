v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second-integrator OTA} -1400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -1400 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -170 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} 170 -60 2 0 {name=p4 lab=inn}
C {opin.sym} 1300 -80 0 0 {name=p5 lab=outp}
C {opin.sym} -1300 -80 2 0 {name=p6 lab=outn}
C {ipin.sym} -1400 -280 0 0 {name=p7 lab=vbp}
C {ipin.sym} -1400 -240 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -1400 -200 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -1400 -160 0 0 {name=p10 lab=vbn}
C {ipin.sym} -1400 -120 0 0 {name=p11 lab=vcmo}
C {ipin.sym} -1400 -80 0 0 {name=p12 lab=p1}
C {ipin.sym} -1400 -40 0 0 {name=p13 lab=p1b}
C {ipin.sym} -1400 0 0 0 {name=p14 lab=p2}
C {ipin.sym} -1400 40 0 0 {name=p15 lab=p2b}
C {iopin.sym} -1400 80 0 0 {name=p16 lab=cmc}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -260 0 0 {name=MT l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MT: tail, 80 uA at 0.2 V drop} -90 -300 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=M1 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: input pair, 40 uA, gm 0.46 mS at ss_cold} -100 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 1 {name=M2 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2: input pair, 40 uA, gm 0.46 mS at ss_cold} 100 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 190 0 1 {name=MSP l=1u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSP: sink, 4 Iref at the vbn density of OTA1} 320 210 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 190 0 0 {name=MSN l=1u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSN: sink, 4 Iref at the vbn density of OTA1} -320 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MFP l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MFP: level shift, cancels booster Vgs over corners} 635 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 200 0 1 {name=MFN l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MFN: level shift, cancels booster Vgs over corners} -635 190 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 80 0 0 {name=MHP l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MHP: level-shift current, 4 uA} 635 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 80 0 1 {name=MHN l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MHN: level-shift current, 4 uA} -635 70 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=MBP l=3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBP: booster, holds fold node near 0.2 V} 1035 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 120 0 1 {name=MBN l=3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBN: booster, holds fold node near 0.2 V} -1035 110 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -10 0 0 {name=MLP l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MLP: booster load, 6 uA} 1035 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -10 0 1 {name=MLN l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MLN: booster load, 6 uA} -1035 -20 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 30 0 1 {name=MCP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCP: NMOS cascode, gate from booster} 345 20 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 30 0 0 {name=MCN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCN: NMOS cascode, gate from booster} -345 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -260 0 1 {name=MUP l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MUP: CMFB-controlled source, 40 uA} 530 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -260 0 0 {name=MUN l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MUN: CMFB-controlled source, 40 uA} -530 -270 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -140 0 1 {name=MKP l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MKP: PMOS cascode, OTA1 MKP density, so vbpc fits} 530 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -140 0 0 {name=MKN l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MKN: PMOS cascode, OTA1 MKN density, so vbpc fits} -530 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 620 0 0 {name=MNSA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSA1P: CMFB switch, sense on PHI1, refresh on PHI2} 940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 620 2 0 {name=MPSA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSA1P: CMFB switch, sense on PHI1, refresh on PHI2} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=MNSB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSB1P: CMFB switch, sense on PHI1, refresh on PHI2} 80 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 620 2 0 {name=MPSB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSB1P: CMFB switch, sense on PHI1, refresh on PHI2} 80 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 2 1 {name=MNSA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSA2P: CMFB switch, sense on PHI1, refresh on PHI2} 940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 480 0 1 {name=MPSA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSA2P: CMFB switch, sense on PHI1, refresh on PHI2} 940 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 2 1 {name=MNSB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSB2P: CMFB switch, sense on PHI1, refresh on PHI2} 80 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 480 0 1 {name=MPSB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSB2P: CMFB switch, sense on PHI1, refresh on PHI2} 80 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 620 0 1 {name=MNSA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSA1N: CMFB switch, sense on PHI1, refresh on PHI2} -940 780 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 620 2 1 {name=MPSA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSA1N: CMFB switch, sense on PHI1, refresh on PHI2} -940 800 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 620 0 1 {name=MNSB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSB1N: CMFB switch, sense on PHI1, refresh on PHI2} -80 780 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 620 2 1 {name=MPSB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSB1N: CMFB switch, sense on PHI1, refresh on PHI2} -80 800 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 480 2 0 {name=MNSA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSA2N: CMFB switch, sense on PHI1, refresh on PHI2} -940 740 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 480 0 0 {name=MPSA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSA2N: CMFB switch, sense on PHI1, refresh on PHI2} -940 760 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 480 2 0 {name=MNSB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSB2N: CMFB switch, sense on PHI1, refresh on PHI2} -80 740 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 480 0 0 {name=MPSB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSB2N: CMFB switch, sense on PHI1, refresh on PHI2} -80 760 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 420 0 0 {name=CCP model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
T {CCP: CMFB sense, well under a quarter of the load, 15 fF} 440 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -780 420 0 1 {name=CCN model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
T {CCN: CMFB sense, well under a quarter of the load, 15 fF} -440 395 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 560 0 0 {name=CSP model=cap_cmim w=2.24u l=2.24u m=1 spiceprefix=X}
T {CSP: CMFB refresh, half of sense, 7.5 fF} 440 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -780 560 0 1 {name=CSN model=cap_cmim w=2.24u l=2.24u m=1 spiceprefix=X}
T {CSN: CMFB refresh, half of sense, 7.5 fF} -440 535 0 1 0.2 0.2 {}
N -440 -340 -420 -340 {lab=VDD}
N -420 -340 0 -340 {lab=VDD}
N 0 -340 420 -340 {lab=VDD}
N -1000 300 -980 300 {lab=VSS}
N -980 300 -580 300 {lab=VSS}
N -580 300 -420 300 {lab=VSS}
N -420 300 420 300 {lab=VSS}
N 420 300 580 300 {lab=VSS}
N 580 300 980 300 {lab=VSS}
N 0 -290 0 -340 {lab=VDD}
N 0 -230 0 -200 {lab=tail}
N 0 -200 0 -180 {lab=tail}
N 0 -180 0 -150 {lab=tail}
N -80 -150 0 -150 {lab=tail}
N 0 -150 80 -150 {lab=tail}
N 80 -90 80 -120 {lab=tail}
N 80 -120 80 -150 {lab=tail}
N 80 -60 60 -60 {lab=tail}
N 60 -60 60 -120 {lab=tail}
N 60 -120 80 -120 {lab=tail}
N 120 -60 170 -60 {lab=inn}
N 80 -30 80 90 {lab=foldp}
N 80 90 200 90 {lab=foldp}
N 200 90 250 90 {lab=foldp}
N 250 90 420 90 {lab=foldp}
N 420 -290 420 -340 {lab=VDD}
N 420 -230 420 -215 {lab=upp}
N 420 -215 420 -200 {lab=upp}
N 420 -200 420 -170 {lab=upp}
N 420 -110 420 -80 {lab=outp}
N 420 -80 420 0 {lab=outp}
N 420 -80 1200 -80 {lab=outp}
N 1200 -80 1300 -80 {lab=outp}
N 420 60 420 90 {lab=foldp}
N 420 90 420 130 {lab=foldp}
N 420 130 420 160 {lab=foldp}
N 420 220 420 300 {lab=VSS}
N 580 110 580 120 {lab=lp}
N 580 120 580 140 {lab=lp}
N 580 140 580 150 {lab=lp}
N 580 150 580 170 {lab=lp}
N 580 200 600 200 {lab=lp}
N 600 200 600 140 {lab=lp}
N 600 140 580 140 {lab=lp}
N 580 230 580 300 {lab=VSS}
N 420 130 520 130 {lab=foldp}
N 520 130 520 200 {lab=foldp}
N 520 200 540 200 {lab=foldp}
N 980 20 980 30 {lab=gp}
N 980 30 980 90 {lab=gp}
N 980 150 980 300 {lab=VSS}
N 580 120 940 120 {lab=lp}
N 460 30 860 30 {lab=gp}
N 860 30 880 30 {lab=gp}
N 880 30 980 30 {lab=gp}
N 120 510 190 510 {lab=rp}
N 190 510 260 510 {lab=rp}
N 120 650 190 650 {lab=vbp}
N 190 650 260 650 {lab=vbp}
N 190 510 190 570 {lab=rp}
N 190 570 190 590 {lab=rp}
N 190 650 190 690 {lab=vbp}
N 980 510 1050 510 {lab=sp}
N 1050 510 1120 510 {lab=sp}
N 980 650 1050 650 {lab=vcmo}
N 1050 650 1120 650 {lab=vcmo}
N 1050 510 1050 530 {lab=sp}
N 1050 530 1050 570 {lab=sp}
N 1050 570 1050 590 {lab=sp}
N 1050 650 1050 690 {lab=vcmo}
N 120 450 260 450 {lab=cmc}
N 260 450 780 450 {lab=cmc}
N 120 590 190 590 {lab=rp}
N 190 590 260 590 {lab=rp}
N 260 590 780 590 {lab=rp}
N 980 450 1050 450 {lab=outp}
N 1050 450 1120 450 {lab=outp}
N 980 590 1050 590 {lab=sp}
N 1050 590 1120 590 {lab=sp}
N 780 390 1050 390 {lab=outp}
N 1050 390 1050 450 {lab=outp}
N 1050 390 1090 390 {lab=outp}
N 780 530 1050 530 {lab=sp}
N 1050 690 1090 690 {lab=vcmo}
N 190 690 0 690 {lab=vbp}
N -80 -90 -80 -120 {lab=tail}
N -80 -120 -80 -150 {lab=tail}
N -80 -60 -60 -60 {lab=tail}
N -60 -60 -60 -120 {lab=tail}
N -60 -120 -80 -120 {lab=tail}
N -120 -60 -170 -60 {lab=inp}
N -80 -30 -80 90 {lab=foldn}
N -80 90 -200 90 {lab=foldn}
N -200 90 -250 90 {lab=foldn}
N -250 90 -420 90 {lab=foldn}
N -420 -290 -420 -340 {lab=VDD}
N -420 -230 -420 -215 {lab=upn}
N -420 -215 -420 -200 {lab=upn}
N -420 -200 -420 -170 {lab=upn}
N -420 -110 -420 -80 {lab=outn}
N -420 -80 -420 0 {lab=outn}
N -420 -80 -1200 -80 {lab=outn}
N -1200 -80 -1300 -80 {lab=outn}
N -420 60 -420 90 {lab=foldn}
N -420 90 -420 130 {lab=foldn}
N -420 130 -420 160 {lab=foldn}
N -420 220 -420 300 {lab=VSS}
N -580 110 -580 120 {lab=ln}
N -580 120 -580 140 {lab=ln}
N -580 140 -580 150 {lab=ln}
N -580 150 -580 170 {lab=ln}
N -580 200 -600 200 {lab=ln}
N -600 200 -600 140 {lab=ln}
N -600 140 -580 140 {lab=ln}
N -580 230 -580 300 {lab=VSS}
N -420 130 -520 130 {lab=foldn}
N -520 130 -520 200 {lab=foldn}
N -520 200 -540 200 {lab=foldn}
N -980 20 -980 30 {lab=gn}
N -980 30 -980 90 {lab=gn}
N -980 150 -980 300 {lab=VSS}
N -580 120 -940 120 {lab=ln}
N -460 30 -860 30 {lab=gn}
N -860 30 -880 30 {lab=gn}
N -880 30 -980 30 {lab=gn}
N -120 510 -190 510 {lab=rn}
N -190 510 -260 510 {lab=rn}
N -120 650 -190 650 {lab=vbp}
N -190 650 -260 650 {lab=vbp}
N -190 510 -190 570 {lab=rn}
N -190 570 -190 590 {lab=rn}
N -190 650 -190 690 {lab=vbp}
N -980 510 -1050 510 {lab=sn}
N -1050 510 -1120 510 {lab=sn}
N -980 650 -1050 650 {lab=vcmo}
N -1050 650 -1120 650 {lab=vcmo}
N -1050 510 -1050 530 {lab=sn}
N -1050 530 -1050 570 {lab=sn}
N -1050 570 -1050 590 {lab=sn}
N -1050 650 -1050 690 {lab=vcmo}
N -120 450 -260 450 {lab=cmc}
N -260 450 -780 450 {lab=cmc}
N -120 590 -190 590 {lab=rn}
N -190 590 -260 590 {lab=rn}
N -260 590 -780 590 {lab=rn}
N -980 450 -1050 450 {lab=outn}
N -1050 450 -1120 450 {lab=outn}
N -980 590 -1050 590 {lab=sn}
N -1050 590 -1120 590 {lab=sn}
N -780 390 -1050 390 {lab=outn}
N -1050 390 -1050 450 {lab=outn}
N -1050 390 -1090 390 {lab=outn}
N -780 530 -1050 530 {lab=sn}
N -1050 690 -1090 690 {lab=vcmo}
N -190 690 0 690 {lab=vbp}
N -120 450 0 450 {lab=cmc}
N 0 450 60 450 {lab=cmc}
N 60 450 120 450 {lab=cmc}
C {lab_pin.sym} -440 -340 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1000 300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -260 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 -260 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 0 -180 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_wire.sym} 250 90 0 0 {name=l7 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 460 -260 2 0 {name=l9 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 420 -260 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -140 2 0 {name=l11 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 -140 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 420 -200 0 0 {name=l13 sig_type=std_logic lab=upp}
C {lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 190 2 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 190 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 50 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 80 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 80 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 580 150 0 0 {name=l22 sig_type=std_logic lab=lp}
C {lab_pin.sym} 980 -40 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -10 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -10 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 120 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 860 30 0 0 {name=l27 sig_type=std_logic lab=gp}
C {lab_pin.sym} 80 480 0 0 {name=l29 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 480 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 480 2 0 {name=l31 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 260 480 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 620 0 0 {name=l33 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 620 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 620 2 0 {name=l35 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 260 620 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 190 570 0 0 {name=l37 sig_type=std_logic lab=rp}
C {lab_pin.sym} 940 480 0 0 {name=l38 sig_type=std_logic lab=p1}
C {lab_pin.sym} 980 480 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 480 2 0 {name=l40 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1120 480 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 620 0 0 {name=l42 sig_type=std_logic lab=p2}
C {lab_pin.sym} 980 620 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 620 2 0 {name=l44 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1120 620 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1050 570 0 0 {name=l46 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1090 390 2 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1090 690 2 0 {name=l48 sig_type=std_logic lab=vcmo}
C {lab_wire.sym} -250 90 0 0 {name=l49 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -460 -260 0 0 {name=l51 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -420 -260 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -460 -140 0 0 {name=l53 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -420 -140 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -420 -200 0 0 {name=l55 sig_type=std_logic lab=upn}
C {lab_pin.sym} -420 30 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 190 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -420 190 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 50 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -540 80 2 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -580 80 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -580 150 0 0 {name=l64 sig_type=std_logic lab=ln}
C {lab_pin.sym} -980 -40 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -940 -10 2 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -980 -10 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 120 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -860 30 0 0 {name=l69 sig_type=std_logic lab=gn}
C {lab_pin.sym} -80 480 2 0 {name=l71 sig_type=std_logic lab=p1}
C {lab_pin.sym} -120 480 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 480 0 0 {name=l73 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -260 480 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 620 2 0 {name=l75 sig_type=std_logic lab=p2}
C {lab_pin.sym} -120 620 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 620 0 0 {name=l77 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -260 620 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -190 570 0 0 {name=l79 sig_type=std_logic lab=rn}
C {lab_pin.sym} -940 480 2 0 {name=l80 sig_type=std_logic lab=p1}
C {lab_pin.sym} -980 480 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1160 480 0 0 {name=l82 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -1120 480 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -940 620 2 0 {name=l84 sig_type=std_logic lab=p2}
C {lab_pin.sym} -980 620 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1160 620 0 0 {name=l86 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -1120 620 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -1050 570 0 0 {name=l88 sig_type=std_logic lab=sn}
C {lab_pin.sym} -1090 390 0 0 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} -1090 690 0 0 {name=l90 sig_type=std_logic lab=vcmo}
C {lab_wire.sym} 60 450 0 0 {name=l91 sig_type=std_logic lab=cmc}
C {lab_wire.sym} 0 690 0 0 {name=l92 sig_type=std_logic lab=vbp}
