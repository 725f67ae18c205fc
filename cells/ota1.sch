v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First-integrator OTA} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbn}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vcmo}
C {ipin.sym} -400 440 0 0 {name=p12 lab=p1}
C {ipin.sym} -400 480 0 0 {name=p13 lab=p1b}
C {ipin.sym} -400 520 0 0 {name=p14 lab=p2}
C {ipin.sym} -400 560 0 0 {name=p15 lab=p2b}
C {iopin.sym} -400 600 0 0 {name=p16 lab=cmc}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT
l=0.5u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {tail, 80 uA at 0.2 V drop} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M1
l=0.4u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 30 0 0 {name=l5 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=tail}
T {input pair, 40 uA, gm 0.46 mS at ss_cold} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2
l=0.4u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {input pair, 40 uA, gm 0.46 mS at ss_cold} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MSP
l=1u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 0 {name=l13 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1080 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {sink, 80 uA, long for output resistance} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MSN
l=1u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l17 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1380 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {sink, 80 uA, long for output resistance} 1340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MFP
l=0.5u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1720 -30 0 0 {name=l23 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=lp}
T {level shift, cancels booster Vgs over corners} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MFN
l=0.5u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 220 170 0 0 {name=l27 sig_type=std_logic lab=ln}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=ln}
T {level shift, cancels booster Vgs over corners} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MHP
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 230 0 0 {name=l29 sig_type=std_logic lab=lp}
C {lab_pin.sym} 480 200 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {level-shift current, 4 uA} 440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MHN
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=ln}
C {lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {level-shift current, 4 uA} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MBP
l=3u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 0 {name=l37 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1080 200 0 0 {name=l38 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1120 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {booster, holds fold node near 0.2 V} 1040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MBN
l=3u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 0 {name=l41 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1380 200 0 0 {name=l42 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1420 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {booster, holds fold node near 0.2 V} 1340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MLP
l=0.5u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 230 0 0 {name=l45 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1680 200 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {booster load, 6 uA} 1640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MLN
l=0.5u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 0 {name=l49 sig_type=std_logic lab=gn}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {booster load, 6 uA} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MCP
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 400 0 0 {name=l54 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 430 0 0 {name=l55 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 520 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {NMOS cascode, gate from booster} 440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MCN
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=gn}
C {lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {NMOS cascode, gate from booster} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MUP
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 430 0 0 {name=l61 sig_type=std_logic lab=upp}
C {lab_pin.sym} 1080 400 0 0 {name=l62 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1120 370 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {CMFB-controlled source, 40 uA} 1040 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MUN
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 430 0 0 {name=l65 sig_type=std_logic lab=upn}
C {lab_pin.sym} 1380 400 0 0 {name=l66 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1420 370 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {CMFB-controlled source, 40 uA} 1340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MKP
l=0.4u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 430 0 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1680 400 0 0 {name=l70 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1720 370 0 0 {name=l71 sig_type=std_logic lab=upp}
C {lab_pin.sym} 1720 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {PMOS cascode, low Vdsat for swing} 1640 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MKN
l=0.4u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 570 0 0 {name=l75 sig_type=std_logic lab=upn}
C {lab_pin.sym} 220 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {PMOS cascode, low Vdsat for swing} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNSA1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 570 0 0 {name=l77 sig_type=std_logic lab=sp}
C {lab_pin.sym} 480 600 0 0 {name=l78 sig_type=std_logic lab=p2}
C {lab_pin.sym} 520 630 0 0 {name=l79 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 520 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {CMFB switch, sense on PHI1, refresh on PHI2} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPSA1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l81 sig_type=std_logic lab=sp}
C {lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 820 570 0 0 {name=l83 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {CMFB switch, sense on PHI1, refresh on PHI2} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MNSB1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 570 0 0 {name=l85 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1080 600 0 0 {name=l86 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 630 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {CMFB switch, sense on PHI1, refresh on PHI2} 1040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPSB1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 630 0 0 {name=l89 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 600 0 0 {name=l90 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1420 570 0 0 {name=l91 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {CMFB switch, sense on PHI1, refresh on PHI2} 1340 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MNSA2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 570 0 0 {name=l93 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1680 600 0 0 {name=l94 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1720 630 0 0 {name=l95 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1720 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {CMFB switch, sense on PHI1, refresh on PHI2} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPSA2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 830 0 0 {name=l97 sig_type=std_logic lab=sp}
C {lab_pin.sym} 180 800 0 0 {name=l98 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 220 770 0 0 {name=l99 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {CMFB switch, sense on PHI1, refresh on PHI2} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNSB2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 770 0 0 {name=l101 sig_type=std_logic lab=rp}
C {lab_pin.sym} 480 800 0 0 {name=l102 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 830 0 0 {name=l103 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 520 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {CMFB switch, sense on PHI1, refresh on PHI2} 440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPSB2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 830 0 0 {name=l105 sig_type=std_logic lab=rp}
C {lab_pin.sym} 780 800 0 0 {name=l106 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 820 770 0 0 {name=l107 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 820 800 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {CMFB switch, sense on PHI1, refresh on PHI2} 740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MNSA1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 770 0 0 {name=l109 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1080 800 0 0 {name=l110 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 830 0 0 {name=l111 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1120 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {CMFB switch, sense on PHI1, refresh on PHI2} 1040 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPSA1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 830 0 0 {name=l113 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1380 800 0 0 {name=l114 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1420 770 0 0 {name=l115 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1420 800 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {CMFB switch, sense on PHI1, refresh on PHI2} 1340 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=MNSB1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 770 0 0 {name=l117 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1680 800 0 0 {name=l118 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 830 0 0 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {CMFB switch, sense on PHI1, refresh on PHI2} 1640 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPSB1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1030 0 0 {name=l121 sig_type=std_logic lab=rn}
C {lab_pin.sym} 180 1000 0 0 {name=l122 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 220 970 0 0 {name=l123 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 1000 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {CMFB switch, sense on PHI1, refresh on PHI2} 140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MNSA2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 970 0 0 {name=l125 sig_type=std_logic lab=sn}
C {lab_pin.sym} 480 1000 0 0 {name=l126 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 1030 0 0 {name=l127 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {CMFB switch, sense on PHI1, refresh on PHI2} 440 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPSA2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1030 0 0 {name=l129 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 1000 0 0 {name=l130 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 820 970 0 0 {name=l131 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 1000 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {CMFB switch, sense on PHI1, refresh on PHI2} 740 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MNSB2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 970 0 0 {name=l133 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1080 1000 0 0 {name=l134 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1120 1030 0 0 {name=l135 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1120 1000 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {CMFB switch, sense on PHI1, refresh on PHI2} 1040 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPSB2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1030 0 0 {name=l137 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1380 1000 0 0 {name=l138 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1420 970 0 0 {name=l139 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1420 1000 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {CMFB switch, sense on PHI1, refresh on PHI2} 1340 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CCP
model=cap_cmim
w=6.32u
l=6.32u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 1170 0 0 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 1230 0 0 {name=l142 sig_type=std_logic lab=cmc}
T {CMFB sense, well under a quarter of the load, 60 fF} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1200 0 0 {name=CCN
model=cap_cmim
w=6.32u
l=6.32u
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 1170 0 0 {name=l143 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 1230 0 0 {name=l144 sig_type=std_logic lab=cmc}
T {CMFB sense, well under a quarter of the load, 60 fF} 440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CSP
model=cap_cmim
w=4.47u
l=4.47u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 1170 0 0 {name=l145 sig_type=std_logic lab=sp}
C {lab_pin.sym} 800 1230 0 0 {name=l146 sig_type=std_logic lab=rp}
T {CMFB refresh, half of sense, 30 fF} 740 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1200 0 0 {name=CSN
model=cap_cmim
w=4.47u
l=4.47u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 1170 0 0 {name=l147 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1100 1230 0 0 {name=l148 sig_type=std_logic lab=rn}
T {CMFB refresh, half of sense, 30 fF} 1040 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1370 0 0 {name=l149 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 1430 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {wire estimate} 160 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1370 0 0 {name=l151 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 400 1430 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {wire estimate} 360 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1370 0 0 {name=l153 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 600 1430 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {wire estimate} 560 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1370 0 0 {name=l155 sig_type=std_logic lab=upp}
C {lab_pin.sym} 800 1430 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {wire estimate} 760 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1370 0 0 {name=l157 sig_type=std_logic lab=upn}
C {lab_pin.sym} 1000 1430 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {wire estimate} 960 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1370 0 0 {name=l159 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 1430 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {wire estimate} 1160 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1370 0 0 {name=l161 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 1430 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {wire estimate} 1360 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1370 0 0 {name=l163 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1600 1430 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {wire estimate} 1560 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1370 0 0 {name=l165 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1800 1430 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {wire estimate} 1760 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1370 0 0 {name=l167 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2000 1430 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {wire estimate} 1960 1445 0 0 0.2 0.2 {}
