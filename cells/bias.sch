v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -800 -560 0 0 0.4 0.4 {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -800 -320 0 0 {name=p3 lab=vbp}
C {opin.sym} -800 -280 0 0 {name=p4 lab=vbpc}
C {opin.sym} -800 -240 0 0 {name=p5 lab=vbnc}
C {opin.sym} -800 -200 0 0 {name=p6 lab=vbn}
C {opin.sym} -800 -160 0 0 {name=p7 lab=vcmo}
C {opin.sym} -800 -120 0 0 {name=p8 lab=vcmi}
C {opin.sym} -800 -80 0 0 {name=p9 lab=ready}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -230 20 -250 {lab=VDD}
C {lab_pin.sym} 20 -250 2 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 -200 -40 -200 {lab=vbp}
C {lab_pin.sym} -40 -200 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 20 -170 20 -150 {lab=vbnr}
C {lab_pin.sym} 20 -150 2 0 {name=l3 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {MP1: mirror of MP2 into the vbnr diode} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 70 20 50 {lab=vbnr}
C {lab_pin.sym} 20 50 2 0 {name=l5 sig_type=std_logic lab=vbnr}
N -20 100 -40 100 {lab=vbnr}
C {lab_pin.sym} -40 100 0 0 {name=l6 sig_type=std_logic lab=vbnr}
N 20 130 20 150 {lab=VSS}
C {lab_pin.sym} 20 150 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {MN1: vbnr diode, the internal sinks reference} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=MP2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -230 380 -250 {lab=VDD}
C {lab_pin.sym} 380 -250 2 0 {name=l9 sig_type=std_logic lab=VDD}
N 340 -200 320 -200 {lab=vbp}
C {lab_pin.sym} 320 -200 0 0 {name=l10 sig_type=std_logic lab=vbp}
N 380 -170 380 -150 {lab=vbp}
C {lab_pin.sym} 380 -150 2 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -200 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {MP2: vbp diode, the OTA sources reference at Iref} 420 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 70 380 50 {lab=vbp}
C {lab_pin.sym} 380 50 2 0 {name=l13 sig_type=std_logic lab=vbp}
N 340 100 320 100 {lab=vbnr}
C {lab_pin.sym} 320 100 0 0 {name=l14 sig_type=std_logic lab=vbnr}
N 380 130 380 150 {lab=degen}
C {lab_pin.sym} 380 150 2 0 {name=l15 sig_type=std_logic lab=degen}
C {lab_pin.sym} 380 100 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {MN2: K = 4 against MN1} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 300 0 0 {name=R1 w=0.5e-6 l=15.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 360 270 360 250 {lab=degen}
C {lab_pin.sym} 360 250 2 0 {name=l17 sig_type=std_logic lab=degen}
N 360 330 360 350 {lab=VSS}
C {lab_pin.sym} 360 350 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {R1: 15.5 um sets Iref 10.4 uA at tt, 6.9 uA at ss_cold for settling} 420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 70 740 50 {lab=vbp}
C {lab_pin.sym} 740 50 2 0 {name=l19 sig_type=std_logic lab=vbp}
N 700 100 680 100 {lab=kick}
C {lab_pin.sym} 680 100 0 0 {name=l20 sig_type=std_logic lab=kick}
N 740 130 740 150 {lab=VSS}
C {lab_pin.sym} 740 150 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 100 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {MS1: pulls vbp down while the core is off} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MS2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -230 740 -250 {lab=VDD}
C {lab_pin.sym} 740 -250 2 0 {name=l23 sig_type=std_logic lab=VDD}
N 700 -200 680 -200 {lab=VSS}
C {lab_pin.sym} 680 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 740 -170 740 -150 {lab=kick}
C {lab_pin.sym} 740 -150 2 0 {name=l25 sig_type=std_logic lab=kick}
C {lab_pin.sym} 740 -200 2 0 {name=l26 sig_type=std_logic lab=VDD}
T {MS2: weak pull-up, 0.2 to 0.4 uA} 780 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 70 1100 50 {lab=kick}
C {lab_pin.sym} 1100 50 2 0 {name=l27 sig_type=std_logic lab=kick}
N 1060 100 1040 100 {lab=vbnr}
C {lab_pin.sym} 1040 100 0 0 {name=l28 sig_type=std_logic lab=vbnr}
N 1100 130 1100 150 {lab=VSS}
C {lab_pin.sym} 1100 150 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 100 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {MS3: releases the kick once vbnr is up} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=MP10 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 -230 1460 -250 {lab=VDD}
C {lab_pin.sym} 1460 -250 2 0 {name=l31 sig_type=std_logic lab=VDD}
N 1420 -200 1400 -200 {lab=vbp}
C {lab_pin.sym} 1400 -200 0 0 {name=l32 sig_type=std_logic lab=vbp}
N 1460 -170 1460 -150 {lab=vbn}
C {lab_pin.sym} 1460 -150 2 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 -200 2 0 {name=l34 sig_type=std_logic lab=VDD}
T {MP10: half of Iref into the vbn diode} 1500 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 100 0 0 {name=MN13 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 70 1460 50 {lab=vbn}
C {lab_pin.sym} 1460 50 2 0 {name=l35 sig_type=std_logic lab=vbn}
N 1420 100 1400 100 {lab=vbn}
C {lab_pin.sym} 1400 100 0 0 {name=l36 sig_type=std_logic lab=vbn}
N 1460 130 1460 150 {lab=VSS}
C {lab_pin.sym} 1460 150 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 100 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {MN13: vbn diode at Iref/16 per square, the density of the OTA sinks for low Vdsat hot} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RA w=0.5e-6 l=66u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 -230 1800 -250 {lab=VDD}
C {lab_pin.sym} 1800 -250 2 0 {name=l39 sig_type=std_logic lab=VDD}
N 1800 -170 1800 -150 {lab=xk}
C {lab_pin.sym} 1800 -150 2 0 {name=l40 sig_type=std_logic lab=xk}
T {RA: 34 kOhm, sets the CMFB source drop, a tenth of VDD plus a part that rises with Iref R} 1860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 20 0 0 {name=RM w=0.5e-6 l=430u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 -10 1800 -30 {lab=xk}
C {lab_pin.sym} 1800 -30 2 0 {name=l41 sig_type=std_logic lab=xk}
N 1800 50 1800 70 {lab=nb}
C {lab_pin.sym} 1800 70 2 0 {name=l42 sig_type=std_logic lab=nb}
T {RM: 220 kOhm, 3.6 uA string at 1.08 V} 1860 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 240 0 0 {name=RB w=0.5e-6 l=51u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 210 1800 190 {lab=nb}
C {lab_pin.sym} 1800 190 2 0 {name=l43 sig_type=std_logic lab=nb}
N 1800 270 1800 290 {lab=VSS}
C {lab_pin.sym} 1800 290 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {RB: 26 kOhm, sets the fold-node level} 1860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -200 0 0 {name=MP4S l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 -230 2180 -250 {lab=xk}
C {lab_pin.sym} 2180 -250 2 0 {name=l45 sig_type=std_logic lab=xk}
N 2140 -200 2120 -200 {lab=VSS}
C {lab_pin.sym} 2120 -200 0 0 {name=l46 sig_type=std_logic lab=VSS}
N 2180 -170 2180 -150 {lab=xs}
C {lab_pin.sym} 2180 -150 2 0 {name=l47 sig_type=std_logic lab=xs}
C {lab_pin.sym} 2180 -200 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {MP4S: chopper switch replica at OTA1 switch density} 2220 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MP4 l=0.3u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 -30 2180 -50 {lab=xs}
C {lab_pin.sym} 2180 -50 2 0 {name=l49 sig_type=std_logic lab=xs}
N 2140 0 2120 0 {lab=vbpc}
C {lab_pin.sym} 2120 0 0 0 {name=l50 sig_type=std_logic lab=vbpc}
N 2180 30 2180 50 {lab=vbpc}
C {lab_pin.sym} 2180 50 2 0 {name=l51 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2180 0 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {MP4: PMOS cascode replica, near OTA1 MKP density} 2220 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MN4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 170 2180 150 {lab=vbpc}
C {lab_pin.sym} 2180 150 2 0 {name=l53 sig_type=std_logic lab=vbpc}
N 2140 200 2120 200 {lab=vbnr}
C {lab_pin.sym} 2120 200 0 0 {name=l54 sig_type=std_logic lab=vbnr}
N 2180 230 2180 250 {lab=VSS}
C {lab_pin.sym} 2180 250 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 200 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {MN4: Iref/4 branch} 2220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -200 0 0 {name=MP3 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2540 -230 2540 -250 {lab=VDD}
C {lab_pin.sym} 2540 -250 2 0 {name=l57 sig_type=std_logic lab=VDD}
N 2500 -200 2480 -200 {lab=vbp}
C {lab_pin.sym} 2480 -200 0 0 {name=l58 sig_type=std_logic lab=vbp}
N 2540 -170 2540 -150 {lab=vgc}
C {lab_pin.sym} 2540 -150 2 0 {name=l59 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2540 -200 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {MP3: Iref/4 branch} 2580 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 100 0 0 {name=MN3 l=0.3u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2540 70 2540 50 {lab=vgc}
C {lab_pin.sym} 2540 50 2 0 {name=l61 sig_type=std_logic lab=vgc}
N 2500 100 2480 100 {lab=vgc}
C {lab_pin.sym} 2480 100 0 0 {name=l62 sig_type=std_logic lab=vgc}
N 2540 130 2540 150 {lab=nb}
C {lab_pin.sym} 2540 150 2 0 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2540 100 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {MN3: cascode gate one Vgs above nb} 2580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -200 0 0 {name=MP11 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 -230 2900 -250 {lab=VDD}
C {lab_pin.sym} 2900 -250 2 0 {name=l65 sig_type=std_logic lab=VDD}
N 2860 -200 2840 -200 {lab=dr3}
C {lab_pin.sym} 2840 -200 0 0 {name=l66 sig_type=std_logic lab=dr3}
N 2900 -170 2900 -150 {lab=dr3}
C {lab_pin.sym} 2900 -150 2 0 {name=l67 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 2900 -200 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {MP11: takes the replica stack current} 2940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 20 0 0 {name=MN14 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 -10 2900 -30 {lab=dr3}
C {lab_pin.sym} 2900 -30 2 0 {name=l69 sig_type=std_logic lab=dr3}
N 2860 20 2840 20 {lab=vgc}
C {lab_pin.sym} 2840 20 0 0 {name=l70 sig_type=std_logic lab=vgc}
N 2900 50 2900 70 {lab=ycs}
C {lab_pin.sym} 2900 70 2 0 {name=l71 sig_type=std_logic lab=ycs}
C {lab_pin.sym} 2900 20 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {MN14: NMOS cascode replica; its source ycs is the booster level} 2940 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 200 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 170 2900 150 {lab=ycs}
C {lab_pin.sym} 2900 150 2 0 {name=l73 sig_type=std_logic lab=ycs}
N 2860 200 2840 200 {lab=VDD}
C {lab_pin.sym} 2840 200 0 0 {name=l74 sig_type=std_logic lab=VDD}
N 2900 230 2900 250 {lab=yf}
C {lab_pin.sym} 2900 250 2 0 {name=l75 sig_type=std_logic lab=yf}
C {lab_pin.sym} 2900 200 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {MN15: chopper switch replica} 2940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 380 0 0 {name=MN16 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 350 2900 330 {lab=yf}
C {lab_pin.sym} 2900 330 2 0 {name=l77 sig_type=std_logic lab=yf}
N 2860 380 2840 380 {lab=vbn}
C {lab_pin.sym} 2840 380 0 0 {name=l78 sig_type=std_logic lab=vbn}
N 2900 410 2900 430 {lab=VSS}
C {lab_pin.sym} 2900 430 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 380 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {MN16: sink replica at OTA1 sink density, Iref/2} 2940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -200 0 0 {name=MP12 l=1u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3260 -230 3260 -250 {lab=VDD}
C {lab_pin.sym} 3260 -250 2 0 {name=l81 sig_type=std_logic lab=VDD}
N 3220 -200 3200 -200 {lab=vbp}
C {lab_pin.sym} 3200 -200 0 0 {name=l82 sig_type=std_logic lab=vbp}
N 3260 -170 3260 -150 {lab=vbnc}
C {lab_pin.sym} 3260 -150 2 0 {name=l83 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3260 -200 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {MP12: as the OTA1 booster follower current} 3300 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 20 0 0 {name=MP13 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3260 -10 3260 -30 {lab=vbnc}
C {lab_pin.sym} 3260 -30 2 0 {name=l85 sig_type=std_logic lab=vbnc}
N 3220 20 3200 20 {lab=ycs}
C {lab_pin.sym} 3200 20 0 0 {name=l86 sig_type=std_logic lab=ycs}
N 3260 50 3260 70 {lab=VSS}
C {lab_pin.sym} 3260 70 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 20 2 0 {name=l88 sig_type=std_logic lab=vbnc}
T {MP13: replica of the booster follower; vbnc is ycs plus one follower Vgs} 3300 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -200 0 0 {name=R4 w=0.5e-6 l=315u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3600 -230 3600 -250 {lab=VDD}
C {lab_pin.sym} 3600 -250 2 0 {name=l89 sig_type=std_logic lab=VDD}
N 3600 -170 3600 -150 {lab=tail}
C {lab_pin.sym} 3600 -150 2 0 {name=l90 sig_type=std_logic lab=tail}
T {R4: 160 kOhm, tail Vsd 0.2 V at ss_cold} 3660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3620 -30 3620 -50 {lab=tail}
C {lab_pin.sym} 3620 -50 2 0 {name=l91 sig_type=std_logic lab=tail}
N 3580 0 3560 0 {lab=cmref}
C {lab_pin.sym} 3560 0 0 0 {name=l92 sig_type=std_logic lab=cmref}
N 3620 30 3620 50 {lab=cmref}
C {lab_pin.sym} 3620 50 2 0 {name=l93 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 3620 0 2 0 {name=l94 sig_type=std_logic lab=tail}
T {MP5: OTA1 input pair replica, 1.3 uA/um, bulk on source} 3660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MN5 l=1u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 170 3620 150 {lab=cmref}
C {lab_pin.sym} 3620 150 2 0 {name=l95 sig_type=std_logic lab=cmref}
N 3580 200 3560 200 {lab=vbnr}
C {lab_pin.sym} 3560 200 0 0 {name=l96 sig_type=std_logic lab=vbnr}
N 3620 230 3620 250 {lab=VSS}
C {lab_pin.sym} 3620 250 2 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 200 2 0 {name=l98 sig_type=std_logic lab=VSS}
T {MN5: sinks both replica branches, 5 uA} 3660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -200 0 0 {name=MP9 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3980 -230 3980 -250 {lab=VDD}
C {lab_pin.sym} 3980 -250 2 0 {name=l99 sig_type=std_logic lab=VDD}
N 3940 -200 3920 -200 {lab=vbp}
C {lab_pin.sym} 3920 -200 0 0 {name=l100 sig_type=std_logic lab=vbp}
N 3980 -170 3980 -150 {lab=shift}
C {lab_pin.sym} 3980 -150 2 0 {name=l101 sig_type=std_logic lab=shift}
C {lab_pin.sym} 3980 -200 2 0 {name=l102 sig_type=std_logic lab=VDD}
T {MP9: 2.5 uA into the level shift} 4020 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 20 0 0 {name=MN10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3980 -10 3980 -30 {lab=shift}
C {lab_pin.sym} 3980 -30 2 0 {name=l103 sig_type=std_logic lab=shift}
N 3940 20 3920 20 {lab=shift}
C {lab_pin.sym} 3920 20 0 0 {name=l104 sig_type=std_logic lab=shift}
N 3980 50 3980 70 {lab=cmref}
C {lab_pin.sym} 3980 70 2 0 {name=l105 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 3980 20 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {MN10: follower replica, lifts cmref by one Vgs} 4020 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 -200 0 0 {name=MN11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 -230 4340 -250 {lab=VDD}
C {lab_pin.sym} 4340 -250 2 0 {name=l107 sig_type=std_logic lab=VDD}
N 4300 -200 4280 -200 {lab=shift}
C {lab_pin.sym} 4280 -200 0 0 {name=l108 sig_type=std_logic lab=shift}
N 4340 -170 4340 -150 {lab=vcmi}
C {lab_pin.sym} 4340 -150 2 0 {name=l109 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 4340 -200 2 0 {name=l110 sig_type=std_logic lab=VSS}
T {MN11: vcmi follower, same density as MN10} 4380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 200 0 0 {name=MN12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 170 4340 150 {lab=vcmi}
C {lab_pin.sym} 4340 150 2 0 {name=l111 sig_type=std_logic lab=vcmi}
N 4300 200 4280 200 {lab=vbnr}
C {lab_pin.sym} 4280 200 0 0 {name=l112 sig_type=std_logic lab=vbnr}
N 4340 230 4340 250 {lab=VSS}
C {lab_pin.sym} 4340 250 2 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 200 2 0 {name=l114 sig_type=std_logic lab=VSS}
T {MN12: 5 uA follower bias} 4380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4680 200 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 4680 170 4680 150 {lab=vcmi}
C {lab_pin.sym} 4680 150 2 0 {name=l115 sig_type=std_logic lab=vcmi}
N 4680 230 4680 250 {lab=VSS}
C {lab_pin.sym} 4680 250 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {C1: 2 pF holds vcmi against the summing-node switches} 4740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 -200 0 0 {name=R5 w=0.5e-6 l=1000u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5040 -230 5040 -250 {lab=VDD}
C {lab_pin.sym} 5040 -250 2 0 {name=l117 sig_type=std_logic lab=VDD}
N 5040 -170 5040 -150 {lab=vcmo}
C {lab_pin.sym} 5040 -150 2 0 {name=l118 sig_type=std_logic lab=vcmo}
T {R5: 520 kOhm, 1.2 uA divider} 5100 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 100 0 0 {name=R6 w=0.5e-6 l=1000u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5040 70 5040 50 {lab=vcmo}
C {lab_pin.sym} 5040 50 2 0 {name=l119 sig_type=std_logic lab=vcmo}
N 5040 130 5040 150 {lab=VSS}
C {lab_pin.sym} 5040 150 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {R6: matched to R5} 5100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5400 100 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 5400 70 5400 50 {lab=vcmo}
C {lab_pin.sym} 5400 50 2 0 {name=l121 sig_type=std_logic lab=vcmo}
N 5400 130 5400 150 {lab=VSS}
C {lab_pin.sym} 5400 150 2 0 {name=l122 sig_type=std_logic lab=VSS}
T {C2: 2 pF against CMFB charge} 5460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP6 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 670 20 650 {lab=VDD}
C {lab_pin.sym} 20 650 2 0 {name=l123 sig_type=std_logic lab=VDD}
N -20 700 -40 700 {lab=vbp}
C {lab_pin.sym} -40 700 0 0 {name=l124 sig_type=std_logic lab=vbp}
N 20 730 20 750 {lab=sense}
C {lab_pin.sym} 20 750 2 0 {name=l125 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 700 2 0 {name=l126 sig_type=std_logic lab=VDD}
T {MP6: 2.5 uA mirror of Iref} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 870 20 850 {lab=sense}
C {lab_pin.sym} 20 850 2 0 {name=l127 sig_type=std_logic lab=sense}
N -20 900 -40 900 {lab=vbnr}
C {lab_pin.sym} -40 900 0 0 {name=l128 sig_type=std_logic lab=vbnr}
N 20 930 20 950 {lab=dsrc}
C {lab_pin.sym} 20 950 2 0 {name=l129 sig_type=std_logic lab=dsrc}
C {lab_pin.sym} 20 900 2 0 {name=l130 sig_type=std_logic lab=VSS}
T {MN6: MN2 replica at a quarter width} 60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RD w=0.5e-6 l=109u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1070 0 1050 {lab=dsrc}
C {lab_pin.sym} 0 1050 2 0 {name=l131 sig_type=std_logic lab=dsrc}
N 0 1130 0 1150 {lab=VSS}
C {lab_pin.sym} 0 1150 2 0 {name=l132 sig_type=std_logic lab=VSS}
T {RD: 7.0 x R1 at a quarter of Iref} 60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=MN7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 870 380 850 {lab=sense}
C {lab_pin.sym} 380 850 2 0 {name=l133 sig_type=std_logic lab=sense}
N 340 900 320 900 {lab=kick}
C {lab_pin.sym} 320 900 0 0 {name=l134 sig_type=std_logic lab=kick}
N 380 930 380 950 {lab=VSS}
C {lab_pin.sym} 380 950 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 900 2 0 {name=l136 sig_type=std_logic lab=VSS}
T {MN7: holds ready low until the core starts} 420 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 700 0 0 {name=MP7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 670 740 650 {lab=VDD}
C {lab_pin.sym} 740 650 2 0 {name=l137 sig_type=std_logic lab=VDD}
N 700 700 680 700 {lab=sense}
C {lab_pin.sym} 680 700 0 0 {name=l138 sig_type=std_logic lab=sense}
N 740 730 740 750 {lab=senseb}
C {lab_pin.sym} 740 750 2 0 {name=l139 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 740 700 2 0 {name=l140 sig_type=std_logic lab=VDD}
T {MP7: long first inverter, low crowbar} 780 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=MN8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 870 740 850 {lab=senseb}
C {lab_pin.sym} 740 850 2 0 {name=l141 sig_type=std_logic lab=senseb}
N 700 900 680 900 {lab=sense}
C {lab_pin.sym} 680 900 0 0 {name=l142 sig_type=std_logic lab=sense}
N 740 930 740 950 {lab=VSS}
C {lab_pin.sym} 740 950 2 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 900 2 0 {name=l144 sig_type=std_logic lab=VSS}
T {MN8: long first inverter} 780 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 700 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 670 1100 650 {lab=VDD}
C {lab_pin.sym} 1100 650 2 0 {name=l145 sig_type=std_logic lab=VDD}
N 1060 700 1040 700 {lab=senseb}
C {lab_pin.sym} 1040 700 0 0 {name=l146 sig_type=std_logic lab=senseb}
N 1100 730 1100 750 {lab=ready}
C {lab_pin.sym} 1100 750 2 0 {name=l147 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1100 700 2 0 {name=l148 sig_type=std_logic lab=VDD}
T {MP8: output driver} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 900 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 870 1100 850 {lab=ready}
C {lab_pin.sym} 1100 850 2 0 {name=l149 sig_type=std_logic lab=ready}
N 1060 900 1040 900 {lab=senseb}
C {lab_pin.sym} 1040 900 0 0 {name=l150 sig_type=std_logic lab=senseb}
N 1100 930 1100 950 {lab=VSS}
C {lab_pin.sym} 1100 950 2 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 900 2 0 {name=l152 sig_type=std_logic lab=VSS}
T {MN9: output driver} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 1800 770 1800 750 {lab=vbp}
C {lab_pin.sym} 1800 750 2 0 {name=l153 sig_type=std_logic lab=vbp}
N 1800 830 1800 850 {lab=VDD}
C {lab_pin.sym} 1800 850 2 0 {name=l154 sig_type=std_logic lab=VDD}
T {C3: 0.5 pF against kickback} 1860 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 800 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 2160 770 2160 750 {lab=vbn}
C {lab_pin.sym} 2160 750 2 0 {name=l155 sig_type=std_logic lab=vbn}
N 2160 830 2160 850 {lab=VSS}
C {lab_pin.sym} 2160 850 2 0 {name=l156 sig_type=std_logic lab=VSS}
T {C4: 0.5 pF against kickback} 2220 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 800 0 0 {name=C5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 2520 770 2520 750 {lab=vbpc}
C {lab_pin.sym} 2520 750 2 0 {name=l157 sig_type=std_logic lab=vbpc}
N 2520 830 2520 850 {lab=VDD}
C {lab_pin.sym} 2520 850 2 0 {name=l158 sig_type=std_logic lab=VDD}
T {C5: 0.5 pF against kickback} 2580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2880 800 0 0 {name=C6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 2880 770 2880 750 {lab=vbnc}
C {lab_pin.sym} 2880 750 2 0 {name=l159 sig_type=std_logic lab=vbnc}
N 2880 830 2880 850 {lab=VSS}
C {lab_pin.sym} 2880 850 2 0 {name=l160 sig_type=std_logic lab=VSS}
T {C6: 0.5 pF against kickback} 2940 750 0 0 0.2 0.2 {}
