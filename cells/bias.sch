v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -320 0 0 {name=p3 lab=vbp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=vbpc}
C {opin.sym} -600 -240 0 0 {name=p5 lab=vbnc}
C {opin.sym} -600 -200 0 0 {name=p6 lab=vbn}
C {opin.sym} -600 -160 0 0 {name=p7 lab=vcmo}
C {opin.sym} -600 -120 0 0 {name=p8 lab=vcmi}
C {opin.sym} -600 -80 0 0 {name=p9 lab=ready}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {mirror of MP2 into the vbn diode} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {vbn diode, the OTA sinks' reference at 10 uA} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {vbp diode, the OTA sources' reference at 10 uA} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=degen}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {K = 4 against MN1} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=0.5e-6 l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=degen}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
T {8.9 kOhm sets Iref 10 uA at tt} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=kick}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=VSS}
T {pulls vbp down while the core is off} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MS2 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l23 lab=kick}
C {lab_pin.sym} 2380 0 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=VDD}
T {weak pull-up, 0.2 to 0.4 uA} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MS3 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l27 lab=kick}
C {lab_pin.sym} 2780 0 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l30 lab=VSS}
T {releases the kick once vbn is up} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP3 w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=vbnc}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=VDD}
T {2.5 uA branch} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=vbnc}
C {lab_pin.sym} 380 300 0 0 {name=l36 lab=vbnc}
C {lab_pin.sym} 420 330 0 0 {name=l37 lab=nsrc}
C {lab_pin.sym} 420 300 0 0 {name=l38 lab=VSS}
T {cascode replica, 5 uA/um at L 0.5u} 340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R2 w=0.5e-6 l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l39 lab=nsrc}
C {lab_pin.sym} 800 330 0 0 {name=l40 lab=VSS}
T {80 kOhm, sink Vds about 0.2 V} 740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP4 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l41 lab=vbpc}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=VDD}
T {half of the OTA's 2u/1u reference at half current} 1140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l45 lab=vbpc}
C {lab_pin.sym} 1580 300 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1620 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l48 lab=VSS}
T {5 uA branch} 1540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R4 w=0.5e-6 l=315u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2000 330 0 0 {name=l50 lab=tail}
T {160 kOhm, tail Vsd 0.2 V at ss_cold} 1940 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MP5 w=1u l=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l51 lab=cmref}
C {lab_pin.sym} 2380 300 0 0 {name=l52 lab=cmref}
C {lab_pin.sym} 2420 270 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 2420 300 0 0 {name=l54 lab=tail}
T {OTA1 input pair replica, 2.5 uA/um, bulk on source} 2340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MN5 w=2.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l55 lab=cmref}
C {lab_pin.sym} 2780 300 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 2820 330 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l58 lab=VSS}
T {sinks both replica branches, 5 uA} 2740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP9 w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=shift}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l62 lab=VDD}
T {2.5 uA into the level shift} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN10 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=shift}
C {lab_pin.sym} 380 600 0 0 {name=l64 lab=shift}
C {lab_pin.sym} 420 630 0 0 {name=l65 lab=cmref}
C {lab_pin.sym} 420 600 0 0 {name=l66 lab=VSS}
T {follower replica, lifts cmref by one Vgs} 340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN11 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l68 lab=shift}
C {lab_pin.sym} 820 630 0 0 {name=l69 lab=vcmi}
C {lab_pin.sym} 820 600 0 0 {name=l70 lab=VSS}
T {vcmi follower, same density as MN10} 740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN12 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l71 lab=vcmi}
C {lab_pin.sym} 1180 600 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 1220 630 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l74 lab=VSS}
T {5 uA follower bias} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l75 lab=vcmi}
C {lab_pin.sym} 1600 630 0 0 {name=l76 lab=VSS}
T {2 pF holds vcmi against the summing-node switches} 1540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R5 w=0.5e-6 l=1000u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2000 630 0 0 {name=l78 lab=vcmo}
T {520 kOhm, 1.2 uA divider} 1940 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R6 w=0.5e-6 l=1000u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l79 lab=vcmo}
C {lab_pin.sym} 2400 630 0 0 {name=l80 lab=VSS}
T {matched to R5} 2340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l81 lab=vcmo}
C {lab_pin.sym} 2800 630 0 0 {name=l82 lab=VSS}
T {2 pF against CMFB charge} 2740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP6 w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l83 lab=sense}
C {lab_pin.sym} -20 900 0 0 {name=l84 lab=vbp}
C {lab_pin.sym} 20 870 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l86 lab=VDD}
T {2.5 uA mirror of Iref} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MN6 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l87 lab=sense}
C {lab_pin.sym} 380 900 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 420 930 0 0 {name=l89 lab=dsrc}
C {lab_pin.sym} 420 900 0 0 {name=l90 lab=VSS}
T {MN2 replica at a quarter width} 340 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RD w=0.5e-6 l=109u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l91 lab=dsrc}
C {lab_pin.sym} 800 930 0 0 {name=l92 lab=VSS}
T {6.3 x R1 at a quarter of Iref, trips near half of Iref} 740 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN7 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l93 lab=sense}
C {lab_pin.sym} 1180 900 0 0 {name=l94 lab=kick}
C {lab_pin.sym} 1220 930 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l96 lab=VSS}
T {holds ready low until the core starts} 1140 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MP7 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l97 lab=senseb}
C {lab_pin.sym} 1580 900 0 0 {name=l98 lab=sense}
C {lab_pin.sym} 1620 870 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1620 900 0 0 {name=l100 lab=VDD}
T {long first inverter, low crowbar} 1540 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN8 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l101 lab=senseb}
C {lab_pin.sym} 1980 900 0 0 {name=l102 lab=sense}
C {lab_pin.sym} 2020 930 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l104 lab=VSS}
T {long first inverter} 1940 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MP8 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l105 lab=ready}
C {lab_pin.sym} 2380 900 0 0 {name=l106 lab=senseb}
C {lab_pin.sym} 2420 870 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2420 900 0 0 {name=l108 lab=VDD}
T {output driver} 2340 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MN9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l109 lab=ready}
C {lab_pin.sym} 2780 900 0 0 {name=l110 lab=senseb}
C {lab_pin.sym} 2820 930 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l112 lab=VSS}
T {output driver} 2740 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 0 1230 0 0 {name=l114 lab=VDD}
T {0.5 pF against kickback} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l115 lab=vbn}
C {lab_pin.sym} 400 1230 0 0 {name=l116 lab=VSS}
T {0.5 pF against kickback} 340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l117 lab=vbpc}
C {lab_pin.sym} 800 1230 0 0 {name=l118 lab=VDD}
T {0.5 pF against kickback} 740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l119 lab=vbnc}
C {lab_pin.sym} 1200 1230 0 0 {name=l120 lab=VSS}
T {0.5 pF against kickback} 1140 1260 0 0 0.2 0.2 {}
C {capa.sym} 1600 1200 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1600 1170 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 1600 1230 0 0 {name=l122 lab=VSS}
T {wire estimate} 1540 1260 0 0 0.2 0.2 {}
C {capa.sym} 2000 1200 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 2000 1170 0 0 {name=l123 lab=vbn}
C {lab_pin.sym} 2000 1230 0 0 {name=l124 lab=VSS}
T {wire estimate} 1940 1260 0 0 0.2 0.2 {}
C {capa.sym} 2400 1200 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 2400 1170 0 0 {name=l125 lab=vbpc}
C {lab_pin.sym} 2400 1230 0 0 {name=l126 lab=VSS}
T {wire estimate} 2340 1260 0 0 0.2 0.2 {}
C {capa.sym} 2800 1200 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 2800 1170 0 0 {name=l127 lab=vbnc}
C {lab_pin.sym} 2800 1230 0 0 {name=l128 lab=VSS}
T {wire estimate} 2740 1260 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 0 1470 0 0 {name=l129 lab=vcmo}
C {lab_pin.sym} 0 1530 0 0 {name=l130 lab=VSS}
T {wire estimate} -60 1560 0 0 0.2 0.2 {}
C {capa.sym} 400 1500 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 400 1470 0 0 {name=l131 lab=vcmi}
C {lab_pin.sym} 400 1530 0 0 {name=l132 lab=VSS}
T {wire estimate} 340 1560 0 0 0.2 0.2 {}
C {capa.sym} 800 1500 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 800 1470 0 0 {name=l133 lab=ready}
C {lab_pin.sym} 800 1530 0 0 {name=l134 lab=VSS}
T {wire estimate} 740 1560 0 0 0.2 0.2 {}
C {capa.sym} 1200 1500 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1200 1470 0 0 {name=l135 lab=degen}
C {lab_pin.sym} 1200 1530 0 0 {name=l136 lab=VSS}
T {wire estimate} 1140 1560 0 0 0.2 0.2 {}
C {capa.sym} 1600 1500 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 1600 1470 0 0 {name=l137 lab=kick}
C {lab_pin.sym} 1600 1530 0 0 {name=l138 lab=VSS}
T {wire estimate} 1540 1560 0 0 0.2 0.2 {}
C {capa.sym} 2000 1500 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 2000 1470 0 0 {name=l139 lab=nsrc}
C {lab_pin.sym} 2000 1530 0 0 {name=l140 lab=VSS}
T {wire estimate} 1940 1560 0 0 0.2 0.2 {}
C {capa.sym} 2400 1500 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 2400 1470 0 0 {name=l141 lab=tail}
C {lab_pin.sym} 2400 1530 0 0 {name=l142 lab=VSS}
T {wire estimate} 2340 1560 0 0 0.2 0.2 {}
C {capa.sym} 2800 1500 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 2800 1470 0 0 {name=l143 lab=cmref}
C {lab_pin.sym} 2800 1530 0 0 {name=l144 lab=VSS}
T {wire estimate} 2740 1560 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 0 1770 0 0 {name=l145 lab=shift}
C {lab_pin.sym} 0 1830 0 0 {name=l146 lab=VSS}
T {wire estimate} -60 1860 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 400 1770 0 0 {name=l147 lab=sense}
C {lab_pin.sym} 400 1830 0 0 {name=l148 lab=VSS}
T {wire estimate} 340 1860 0 0 0.2 0.2 {}
C {capa.sym} 800 1800 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 800 1770 0 0 {name=l149 lab=senseb}
C {lab_pin.sym} 800 1830 0 0 {name=l150 lab=VSS}
T {wire estimate} 740 1860 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 1200 1770 0 0 {name=l151 lab=dsrc}
C {lab_pin.sym} 1200 1830 0 0 {name=l152 lab=VSS}
T {wire estimate} 1140 1860 0 0 0.2 0.2 {}
