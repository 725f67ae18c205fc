v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First-integrator OTA, chopped} -1400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -1800 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1800 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1800 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -1800 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -1800 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -1800 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -1800 -160 0 0 {name=p7 lab=vbp}
C {ipin.sym} -1800 -120 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -1800 -80 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -1800 -40 0 0 {name=p10 lab=vbn}
C {ipin.sym} -1800 0 0 0 {name=p11 lab=vcmo}
C {ipin.sym} -1800 40 0 0 {name=p12 lab=p1}
C {ipin.sym} -1800 80 0 0 {name=p13 lab=p1b}
C {ipin.sym} -1800 120 0 0 {name=p14 lab=p2}
C {ipin.sym} -1800 160 0 0 {name=p15 lab=p2b}
C {iopin.sym} -1800 200 0 0 {name=p16 lab=cmc}
C {ipin.sym} -1800 240 0 0 {name=p17 lab=ch}
C {ipin.sym} -1800 280 0 0 {name=p18 lab=chb}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -560 0 0 {name=MT l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -590 0 -610 {lab=VDD}
C {lab_pin.sym} 0 -610 2 0 {name=l1 sig_type=std_logic lab=VDD}
N -40 -560 -60 -560 {lab=vbp}
C {lab_pin.sym} -60 -560 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 0 -530 0 -510 {lab=tail}
C {lab_pin.sym} 0 -510 2 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 -560 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {MT: tail, 8 Iref, mirror of the bias vbp diode} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -340 0 0 {name=M1 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -140 -370 -140 -390 {lab=tail}
C {lab_pin.sym} -140 -390 2 0 {name=l5 sig_type=std_logic lab=tail}
N -180 -340 -200 -340 {lab=ginp}
C {lab_pin.sym} -200 -340 0 0 {name=l6 sig_type=std_logic lab=ginp}
N -140 -310 -140 -290 {lab=foldn}
C {lab_pin.sym} -140 -290 2 0 {name=l7 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -140 -340 2 0 {name=l8 sig_type=std_logic lab=tail}
T {M1: input pair, gm 0.6 mS at ss_cold; short, its flicker is chopped, so Cg stays near 0.1 pF} -100 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -340 0 1 {name=M2 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 140 -370 140 -390 {lab=tail}
C {lab_pin.sym} 140 -390 0 0 {name=l9 sig_type=std_logic lab=tail}
N 180 -340 200 -340 {lab=ginn}
C {lab_pin.sym} 200 -340 2 0 {name=l10 sig_type=std_logic lab=ginn}
N 140 -310 140 -290 {lab=foldp}
C {lab_pin.sym} 140 -290 0 0 {name=l11 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 140 -340 0 0 {name=l12 sig_type=std_logic lab=tail}
T {M2: input pair, matched to M1} 100 -390 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -340 0 0 {name=MXI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -540 -370 -540 -390 {lab=inp}
C {lab_pin.sym} -540 -390 2 0 {name=l13 sig_type=std_logic lab=inp}
N -580 -340 -600 -340 {lab=chb}
C {lab_pin.sym} -600 -340 0 0 {name=l14 sig_type=std_logic lab=chb}
N -540 -310 -540 -290 {lab=ginp}
C {lab_pin.sym} -540 -290 2 0 {name=l15 sig_type=std_logic lab=ginp}
C {lab_pin.sym} -540 -340 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {MXI1: input chopper, 0.3 V overdrive at vcmi at ss_cold, 0.35 kOhm against 1.7 kOhm of 1/gm; small for little gate-side C} -500 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -160 0 0 {name=MXI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -540 -190 -540 -210 {lab=inn}
C {lab_pin.sym} -540 -210 2 0 {name=l17 sig_type=std_logic lab=inn}
N -580 -160 -600 -160 {lab=ch}
C {lab_pin.sym} -600 -160 0 0 {name=l18 sig_type=std_logic lab=ch}
N -540 -130 -540 -110 {lab=ginp}
C {lab_pin.sym} -540 -110 2 0 {name=l19 sig_type=std_logic lab=ginp}
C {lab_pin.sym} -540 -160 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {MXI4: crossed, as MXI1} -500 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -340 0 1 {name=MXI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -370 540 -390 {lab=inn}
C {lab_pin.sym} 540 -390 0 0 {name=l21 sig_type=std_logic lab=inn}
N 580 -340 600 -340 {lab=chb}
C {lab_pin.sym} 600 -340 2 0 {name=l22 sig_type=std_logic lab=chb}
N 540 -310 540 -290 {lab=ginn}
C {lab_pin.sym} 540 -290 0 0 {name=l23 sig_type=std_logic lab=ginn}
C {lab_pin.sym} 540 -340 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MXI2: as MXI1} 500 -390 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -160 0 1 {name=MXI3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -190 540 -210 {lab=inp}
C {lab_pin.sym} 540 -210 0 0 {name=l25 sig_type=std_logic lab=inp}
N 580 -160 600 -160 {lab=ch}
C {lab_pin.sym} 600 -160 2 0 {name=l26 sig_type=std_logic lab=ch}
N 540 -130 540 -110 {lab=ginn}
C {lab_pin.sym} 540 -110 0 0 {name=l27 sig_type=std_logic lab=ginn}
C {lab_pin.sym} 540 -160 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MXI3: crossed, as MXI1} 500 -210 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 560 0 0 {name=MSN l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N -540 530 -540 510 {lab=foldn}
C {lab_pin.sym} -540 510 2 0 {name=l29 sig_type=std_logic lab=foldn}
N -580 560 -600 560 {lab=vbn}
C {lab_pin.sym} -600 560 0 0 {name=l30 sig_type=std_logic lab=vbn}
N -540 590 -540 610 {lab=VSS}
C {lab_pin.sym} -540 610 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -540 560 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {MSN: sink, 8 Iref; vbn density Iref/16, so 0.15 V Vdsat at ff, 85 C} -500 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 560 0 1 {name=MSP l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 530 540 510 {lab=foldp}
C {lab_pin.sym} 540 510 0 0 {name=l33 sig_type=std_logic lab=foldp}
N 580 560 600 560 {lab=vbn}
C {lab_pin.sym} 600 560 2 0 {name=l34 sig_type=std_logic lab=vbn}
N 540 590 540 610 {lab=VSS}
C {lab_pin.sym} 540 610 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 560 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {MSP: sink, matched to MSN} 500 510 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 380 0 0 {name=MXN2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -540 350 -540 330 {lab=foldn}
C {lab_pin.sym} -540 330 2 0 {name=l37 sig_type=std_logic lab=foldn}
N -580 380 -600 380 {lab=chb}
C {lab_pin.sym} -600 380 0 0 {name=l38 sig_type=std_logic lab=chb}
N -540 410 -540 430 {lab=csn}
C {lab_pin.sym} -540 430 2 0 {name=l39 sig_type=std_logic lab=csn}
C {lab_pin.sym} -540 380 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {MXN2: output chopper, 0.3 V overdrive at 0.2 V at ss_cold; under 10 mV drop, well below the fold-node impedance} -500 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 380 0 0 {name=MXN4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -900 350 -900 330 {lab=foldn}
C {lab_pin.sym} -900 330 2 0 {name=l41 sig_type=std_logic lab=foldn}
N -940 380 -960 380 {lab=ch}
C {lab_pin.sym} -960 380 0 0 {name=l42 sig_type=std_logic lab=ch}
N -900 410 -900 430 {lab=csp}
C {lab_pin.sym} -900 430 2 0 {name=l43 sig_type=std_logic lab=csp}
C {lab_pin.sym} -900 380 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {MXN4: crossed, as MXN2} -860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 380 0 1 {name=MXN1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 350 540 330 {lab=foldp}
C {lab_pin.sym} 540 330 0 0 {name=l45 sig_type=std_logic lab=foldp}
N 580 380 600 380 {lab=chb}
C {lab_pin.sym} 600 380 2 0 {name=l46 sig_type=std_logic lab=chb}
N 540 410 540 430 {lab=csp}
C {lab_pin.sym} 540 430 0 0 {name=l47 sig_type=std_logic lab=csp}
C {lab_pin.sym} 540 380 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {MXN1: as MXN2} 500 330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 380 0 1 {name=MXN3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 350 900 330 {lab=foldp}
C {lab_pin.sym} 900 330 0 0 {name=l49 sig_type=std_logic lab=foldp}
N 940 380 960 380 {lab=ch}
C {lab_pin.sym} 960 380 2 0 {name=l50 sig_type=std_logic lab=ch}
N 900 410 900 430 {lab=csn}
C {lab_pin.sym} 900 430 0 0 {name=l51 sig_type=std_logic lab=csn}
C {lab_pin.sym} 900 380 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MXN3: crossed, as MXN2} 860 330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 200 0 0 {name=MCN l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -540 170 -540 150 {lab=outn}
C {lab_pin.sym} -540 150 2 0 {name=l53 sig_type=std_logic lab=outn}
N -580 200 -600 200 {lab=gn}
C {lab_pin.sym} -600 200 0 0 {name=l54 sig_type=std_logic lab=gn}
N -540 230 -540 250 {lab=csn}
C {lab_pin.sym} -540 250 2 0 {name=l55 sig_type=std_logic lab=csn}
C {lab_pin.sym} -540 200 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {MCN: NMOS cascode, 4 Iref, low density for 0.15 V Vdsat hot} -500 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 1 {name=MCP l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 170 540 150 {lab=outp}
C {lab_pin.sym} 540 150 0 0 {name=l57 sig_type=std_logic lab=outp}
N 580 200 600 200 {lab=gp}
C {lab_pin.sym} 600 200 2 0 {name=l58 sig_type=std_logic lab=gp}
N 540 230 540 250 {lab=csp}
C {lab_pin.sym} 540 250 0 0 {name=l59 sig_type=std_logic lab=csp}
C {lab_pin.sym} 540 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {MCP: NMOS cascode, matched to MCN} 500 150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -1040 0 0 {name=MUN l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -540 -1070 -540 -1090 {lab=VDD}
C {lab_pin.sym} -540 -1090 2 0 {name=l61 sig_type=std_logic lab=VDD}
N -580 -1040 -600 -1040 {lab=cmc}
C {lab_pin.sym} -600 -1040 0 0 {name=l62 sig_type=std_logic lab=cmc}
N -540 -1010 -540 -990 {lab=upn}
C {lab_pin.sym} -540 -990 2 0 {name=l63 sig_type=std_logic lab=upn}
C {lab_pin.sym} -540 -1040 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {MUN: CMFB-controlled source, 4 Iref at 0.5 uA/sq, so 0.17 V Vdsat hot} -500 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1040 0 1 {name=MUP l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -1070 540 -1090 {lab=VDD}
C {lab_pin.sym} 540 -1090 0 0 {name=l65 sig_type=std_logic lab=VDD}
N 580 -1040 600 -1040 {lab=cmc}
C {lab_pin.sym} 600 -1040 2 0 {name=l66 sig_type=std_logic lab=cmc}
N 540 -1010 540 -990 {lab=upp}
C {lab_pin.sym} 540 -990 0 0 {name=l67 sig_type=std_logic lab=upp}
C {lab_pin.sym} 540 -1040 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {MUP: matched to MUN} 500 -1090 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -860 0 0 {name=MXP2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -540 -890 -540 -910 {lab=upn}
C {lab_pin.sym} -540 -910 2 0 {name=l69 sig_type=std_logic lab=upn}
N -580 -860 -600 -860 {lab=ch}
C {lab_pin.sym} -600 -860 0 0 {name=l70 sig_type=std_logic lab=ch}
N -540 -830 -540 -810 {lab=kn}
C {lab_pin.sym} -540 -810 2 0 {name=l71 sig_type=std_logic lab=kn}
C {lab_pin.sym} -540 -860 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {MXP2: output chopper, 0.3 V overdrive at 0.9 V at ss_cold; under 10 mV drop} -500 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -860 0 0 {name=MXP4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -900 -890 -900 -910 {lab=upn}
C {lab_pin.sym} -900 -910 2 0 {name=l73 sig_type=std_logic lab=upn}
N -940 -860 -960 -860 {lab=chb}
C {lab_pin.sym} -960 -860 0 0 {name=l74 sig_type=std_logic lab=chb}
N -900 -830 -900 -810 {lab=kp}
C {lab_pin.sym} -900 -810 2 0 {name=l75 sig_type=std_logic lab=kp}
C {lab_pin.sym} -900 -860 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {MXP4: crossed, as MXP2} -860 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -860 0 1 {name=MXP1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -890 540 -910 {lab=upp}
C {lab_pin.sym} 540 -910 0 0 {name=l77 sig_type=std_logic lab=upp}
N 580 -860 600 -860 {lab=ch}
C {lab_pin.sym} 600 -860 2 0 {name=l78 sig_type=std_logic lab=ch}
N 540 -830 540 -810 {lab=kp}
C {lab_pin.sym} 540 -810 0 0 {name=l79 sig_type=std_logic lab=kp}
C {lab_pin.sym} 540 -860 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {MXP1: as MXP2} 500 -910 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -860 0 1 {name=MXP3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 -890 900 -910 {lab=upp}
C {lab_pin.sym} 900 -910 0 0 {name=l81 sig_type=std_logic lab=upp}
N 940 -860 960 -860 {lab=chb}
C {lab_pin.sym} 960 -860 2 0 {name=l82 sig_type=std_logic lab=chb}
N 900 -830 900 -810 {lab=kn}
C {lab_pin.sym} 900 -810 0 0 {name=l83 sig_type=std_logic lab=kn}
C {lab_pin.sym} 900 -860 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {MXP3: crossed, as MXP2} 860 -910 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -680 0 0 {name=MKN l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -540 -710 -540 -730 {lab=kn}
C {lab_pin.sym} -540 -730 2 0 {name=l85 sig_type=std_logic lab=kn}
N -580 -680 -600 -680 {lab=vbpc}
C {lab_pin.sym} -600 -680 0 0 {name=l86 sig_type=std_logic lab=vbpc}
N -540 -650 -540 -630 {lab=outn}
C {lab_pin.sym} -540 -630 2 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} -540 -680 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {MKN: PMOS cascode, gate from the bias replica of this density} -500 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -680 0 1 {name=MKP l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -710 540 -730 {lab=kp}
C {lab_pin.sym} 540 -730 0 0 {name=l89 sig_type=std_logic lab=kp}
N 580 -680 600 -680 {lab=vbpc}
C {lab_pin.sym} 600 -680 2 0 {name=l90 sig_type=std_logic lab=vbpc}
N 540 -650 540 -630 {lab=outp}
C {lab_pin.sym} 540 -630 0 0 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 -680 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {MKP: matched to MKN} 500 -730 0 1 0.2 0.2 {}
N -540 -610 -540 -560 {lab=outn}
C {lab_pin.sym} -540 -560 0 0 {name=l93 sig_type=std_logic lab=outn}
N 540 -610 540 -560 {lab=outp}
C {lab_pin.sym} 540 -560 2 0 {name=l94 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1040 0 0 {name=MUR l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -1070 20 -1090 {lab=VDD}
C {lab_pin.sym} 20 -1090 2 0 {name=l95 sig_type=std_logic lab=VDD}
N -20 -1040 -40 -1040 {lab=vbu}
C {lab_pin.sym} -40 -1040 0 0 {name=l96 sig_type=std_logic lab=vbu}
N 20 -1010 20 -990 {lab=vbu}
C {lab_pin.sym} 20 -990 2 0 {name=l97 sig_type=std_logic lab=vbu}
C {lab_pin.sym} 20 -1040 2 0 {name=l98 sig_type=std_logic lab=VDD}
T {MUR: one MUP finger; sets cmc at balance, so the outputs sit at vcmo} 60 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -860 0 0 {name=MNR l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -890 20 -910 {lab=vbu}
C {lab_pin.sym} 20 -910 2 0 {name=l99 sig_type=std_logic lab=vbu}
N -20 -860 -40 -860 {lab=vbn}
C {lab_pin.sym} -40 -860 0 0 {name=l100 sig_type=std_logic lab=vbn}
N 20 -830 20 -810 {lab=VSS}
C {lab_pin.sym} 20 -810 2 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -860 2 0 {name=l102 sig_type=std_logic lab=VSS}
T {MNR: half of Iref, less its drain-voltage gain, one eighth of MUP} 60 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -1040 0 0 {name=CU model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 260 -1070 260 -1090 {lab=VDD}
C {lab_pin.sym} 260 -1090 2 0 {name=l103 sig_type=std_logic lab=VDD}
N 260 -1010 260 -990 {lab=vbu}
C {lab_pin.sym} 260 -990 2 0 {name=l104 sig_type=std_logic lab=vbu}
T {CU: 0.2 pF against refresh kicks} 320 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 200 0 0 {name=MFN l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 170 -1280 150 {lab=ln}
C {lab_pin.sym} -1280 150 2 0 {name=l105 sig_type=std_logic lab=ln}
N -1320 200 -1340 200 {lab=csn}
C {lab_pin.sym} -1340 200 0 0 {name=l106 sig_type=std_logic lab=csn}
N -1280 230 -1280 250 {lab=VSS}
C {lab_pin.sym} -1280 250 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1280 200 2 0 {name=l108 sig_type=std_logic lab=ln}
T {MFN: level shift of the cascode source, bulk on source} -1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 20 0 0 {name=MHN l=1u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1280 -10 -1280 -30 {lab=VDD}
C {lab_pin.sym} -1280 -30 2 0 {name=l109 sig_type=std_logic lab=VDD}
N -1320 20 -1340 20 {lab=vbp}
C {lab_pin.sym} -1340 20 0 0 {name=l110 sig_type=std_logic lab=vbp}
N -1280 50 -1280 70 {lab=ln}
C {lab_pin.sym} -1280 70 2 0 {name=l111 sig_type=std_logic lab=ln}
C {lab_pin.sym} -1280 20 2 0 {name=l112 sig_type=std_logic lab=VDD}
T {MHN: follower current, about 1 Iref; long for flicker} -1240 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1660 380 0 0 {name=MBN l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1640 350 -1640 330 {lab=gn}
C {lab_pin.sym} -1640 330 2 0 {name=l113 sig_type=std_logic lab=gn}
N -1680 380 -1700 380 {lab=ln}
C {lab_pin.sym} -1700 380 0 0 {name=l114 sig_type=std_logic lab=ln}
N -1640 410 -1640 430 {lab=tbn}
C {lab_pin.sym} -1640 430 2 0 {name=l115 sig_type=std_logic lab=tbn}
C {lab_pin.sym} -1640 380 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {MBN: booster pair, senses the shifted cascode source} -1600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 380 0 0 {name=MRN l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2000 350 -2000 330 {lab=drn}
C {lab_pin.sym} -2000 330 2 0 {name=l117 sig_type=std_logic lab=drn}
N -2040 380 -2060 380 {lab=vbnc}
C {lab_pin.sym} -2060 380 0 0 {name=l118 sig_type=std_logic lab=vbnc}
N -2000 410 -2000 430 {lab=tbn}
C {lab_pin.sym} -2000 430 2 0 {name=l119 sig_type=std_logic lab=tbn}
C {lab_pin.sym} -2000 380 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {MRN: booster pair, reference vbnc from the bias replica stack} -1960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 560 0 0 {name=MTBN l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1820 530 -1820 510 {lab=tbn}
C {lab_pin.sym} -1820 510 2 0 {name=l121 sig_type=std_logic lab=tbn}
N -1860 560 -1880 560 {lab=vbn}
C {lab_pin.sym} -1880 560 0 0 {name=l122 sig_type=std_logic lab=vbn}
N -1820 590 -1820 610 {lab=VSS}
C {lab_pin.sym} -1820 610 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1820 560 2 0 {name=l124 sig_type=std_logic lab=VSS}
T {MTBN: booster tail, 1.5 Iref} -1780 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1660 200 0 0 {name=MLN l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1640 170 -1640 150 {lab=VDD}
C {lab_pin.sym} -1640 150 2 0 {name=l125 sig_type=std_logic lab=VDD}
N -1680 200 -1700 200 {lab=drn}
C {lab_pin.sym} -1700 200 0 0 {name=l126 sig_type=std_logic lab=drn}
N -1640 230 -1640 250 {lab=gn}
C {lab_pin.sym} -1640 250 2 0 {name=l127 sig_type=std_logic lab=gn}
C {lab_pin.sym} -1640 200 2 0 {name=l128 sig_type=std_logic lab=VDD}
T {MLN: booster load, area for its flicker outside the chopper} -1600 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2020 200 0 0 {name=MDN l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -2000 170 -2000 150 {lab=VDD}
C {lab_pin.sym} -2000 150 2 0 {name=l129 sig_type=std_logic lab=VDD}
N -2040 200 -2060 200 {lab=drn}
C {lab_pin.sym} -2060 200 0 0 {name=l130 sig_type=std_logic lab=drn}
N -2000 230 -2000 250 {lab=drn}
C {lab_pin.sym} -2000 250 2 0 {name=l131 sig_type=std_logic lab=drn}
C {lab_pin.sym} -2000 200 2 0 {name=l132 sig_type=std_logic lab=VDD}
T {MDN: mirror diode, as MLN} -1960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 1 {name=MFP l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 170 1280 150 {lab=lp}
C {lab_pin.sym} 1280 150 0 0 {name=l133 sig_type=std_logic lab=lp}
N 1320 200 1340 200 {lab=csp}
C {lab_pin.sym} 1340 200 2 0 {name=l134 sig_type=std_logic lab=csp}
N 1280 230 1280 250 {lab=VSS}
C {lab_pin.sym} 1280 250 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l136 sig_type=std_logic lab=lp}
T {MFP: level shift of the cascode source, bulk on source} 1240 150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 20 0 1 {name=MHP l=1u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 -10 1280 -30 {lab=VDD}
C {lab_pin.sym} 1280 -30 0 0 {name=l137 sig_type=std_logic lab=VDD}
N 1320 20 1340 20 {lab=vbp}
C {lab_pin.sym} 1340 20 2 0 {name=l138 sig_type=std_logic lab=vbp}
N 1280 50 1280 70 {lab=lp}
C {lab_pin.sym} 1280 70 0 0 {name=l139 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1280 20 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {MHP: follower current, about 1 Iref; long for flicker} 1240 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 380 0 1 {name=MBP l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 350 1640 330 {lab=gp}
C {lab_pin.sym} 1640 330 0 0 {name=l141 sig_type=std_logic lab=gp}
N 1680 380 1700 380 {lab=lp}
C {lab_pin.sym} 1700 380 2 0 {name=l142 sig_type=std_logic lab=lp}
N 1640 410 1640 430 {lab=tbp}
C {lab_pin.sym} 1640 430 0 0 {name=l143 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 1640 380 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {MBP: booster pair, senses the shifted cascode source} 1600 330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 380 0 1 {name=MRP l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 350 2000 330 {lab=drp}
C {lab_pin.sym} 2000 330 0 0 {name=l145 sig_type=std_logic lab=drp}
N 2040 380 2060 380 {lab=vbnc}
C {lab_pin.sym} 2060 380 2 0 {name=l146 sig_type=std_logic lab=vbnc}
N 2000 410 2000 430 {lab=tbp}
C {lab_pin.sym} 2000 430 0 0 {name=l147 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 2000 380 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {MRP: booster pair, reference vbnc from the bias replica stack} 1960 330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 560 0 1 {name=MTBP l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 530 1820 510 {lab=tbp}
C {lab_pin.sym} 1820 510 0 0 {name=l149 sig_type=std_logic lab=tbp}
N 1860 560 1880 560 {lab=vbn}
C {lab_pin.sym} 1880 560 2 0 {name=l150 sig_type=std_logic lab=vbn}
N 1820 590 1820 610 {lab=VSS}
C {lab_pin.sym} 1820 610 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 560 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {MTBP: booster tail, 1.5 Iref} 1780 510 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 200 0 1 {name=MLP l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1640 170 1640 150 {lab=VDD}
C {lab_pin.sym} 1640 150 0 0 {name=l153 sig_type=std_logic lab=VDD}
N 1680 200 1700 200 {lab=drp}
C {lab_pin.sym} 1700 200 2 0 {name=l154 sig_type=std_logic lab=drp}
N 1640 230 1640 250 {lab=gp}
C {lab_pin.sym} 1640 250 0 0 {name=l155 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1640 200 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {MLP: booster load, area for its flicker outside the chopper} 1600 150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 1 {name=MDP l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 170 2000 150 {lab=VDD}
C {lab_pin.sym} 2000 150 0 0 {name=l157 sig_type=std_logic lab=VDD}
N 2040 200 2060 200 {lab=drp}
C {lab_pin.sym} 2060 200 2 0 {name=l158 sig_type=std_logic lab=drp}
N 2000 230 2000 250 {lab=drp}
C {lab_pin.sym} 2000 250 0 0 {name=l159 sig_type=std_logic lab=drp}
C {lab_pin.sym} 2000 200 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {MDP: mirror diode, as MLP} 1960 150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 1 {name=MNSA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 730 280 710 {lab=sp}
C {lab_pin.sym} 280 710 0 0 {name=l161 sig_type=std_logic lab=sp}
N 320 760 340 760 {lab=p2}
C {lab_pin.sym} 340 760 2 0 {name=l162 sig_type=std_logic lab=p2}
N 280 790 280 810 {lab=vcmo}
C {lab_pin.sym} 280 810 0 0 {name=l163 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 760 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {MNSA1P: CMFB switch, sense on PHI1, refresh on PHI2} 240 710 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 940 0 1 {name=MPSA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 910 280 890 {lab=vcmo}
C {lab_pin.sym} 280 890 0 0 {name=l165 sig_type=std_logic lab=vcmo}
N 320 940 340 940 {lab=p2b}
C {lab_pin.sym} 340 940 2 0 {name=l166 sig_type=std_logic lab=p2b}
N 280 970 280 990 {lab=sp}
C {lab_pin.sym} 280 990 0 0 {name=l167 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 940 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {MPSA1P: CMFB switch, sense on PHI1, refresh on PHI2} 240 890 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 760 0 1 {name=MNSB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 730 640 710 {lab=rp}
C {lab_pin.sym} 640 710 0 0 {name=l169 sig_type=std_logic lab=rp}
N 680 760 700 760 {lab=p2}
C {lab_pin.sym} 700 760 2 0 {name=l170 sig_type=std_logic lab=p2}
N 640 790 640 810 {lab=vbu}
C {lab_pin.sym} 640 810 0 0 {name=l171 sig_type=std_logic lab=vbu}
C {lab_pin.sym} 640 760 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {MNSB1P: CMFB switch, sense on PHI1, refresh on PHI2} 600 710 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 940 0 1 {name=MPSB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 910 640 890 {lab=vbu}
C {lab_pin.sym} 640 890 0 0 {name=l173 sig_type=std_logic lab=vbu}
N 680 940 700 940 {lab=p2b}
C {lab_pin.sym} 700 940 2 0 {name=l174 sig_type=std_logic lab=p2b}
N 640 970 640 990 {lab=rp}
C {lab_pin.sym} 640 990 0 0 {name=l175 sig_type=std_logic lab=rp}
C {lab_pin.sym} 640 940 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {MPSB1P: CMFB switch, sense on PHI1, refresh on PHI2} 600 890 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 760 0 1 {name=MNSA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 730 1000 710 {lab=sp}
C {lab_pin.sym} 1000 710 0 0 {name=l177 sig_type=std_logic lab=sp}
N 1040 760 1060 760 {lab=p1}
C {lab_pin.sym} 1060 760 2 0 {name=l178 sig_type=std_logic lab=p1}
N 1000 790 1000 810 {lab=outp}
C {lab_pin.sym} 1000 810 0 0 {name=l179 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 760 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {MNSA2P: CMFB switch, sense on PHI1, refresh on PHI2} 960 710 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 940 0 1 {name=MPSA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 910 1000 890 {lab=outp}
C {lab_pin.sym} 1000 890 0 0 {name=l181 sig_type=std_logic lab=outp}
N 1040 940 1060 940 {lab=p1b}
C {lab_pin.sym} 1060 940 2 0 {name=l182 sig_type=std_logic lab=p1b}
N 1000 970 1000 990 {lab=sp}
C {lab_pin.sym} 1000 990 0 0 {name=l183 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1000 940 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {MPSA2P: CMFB switch, sense on PHI1, refresh on PHI2} 960 890 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 760 0 1 {name=MNSB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 730 1360 710 {lab=rp}
C {lab_pin.sym} 1360 710 0 0 {name=l185 sig_type=std_logic lab=rp}
N 1400 760 1420 760 {lab=p1}
C {lab_pin.sym} 1420 760 2 0 {name=l186 sig_type=std_logic lab=p1}
N 1360 790 1360 810 {lab=cmc}
C {lab_pin.sym} 1360 810 0 0 {name=l187 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1360 760 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {MNSB2P: CMFB switch, sense on PHI1, refresh on PHI2} 1320 710 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 940 0 1 {name=MPSB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1360 910 1360 890 {lab=cmc}
C {lab_pin.sym} 1360 890 0 0 {name=l189 sig_type=std_logic lab=cmc}
N 1400 940 1420 940 {lab=p1b}
C {lab_pin.sym} 1420 940 2 0 {name=l190 sig_type=std_logic lab=p1b}
N 1360 970 1360 990 {lab=rp}
C {lab_pin.sym} 1360 990 0 0 {name=l191 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1360 940 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {MPSB2P: CMFB switch, sense on PHI1, refresh on PHI2} 1320 890 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 760 0 1 {name=CCP model=cap_cmim w=6.32u l=6.32u m=1 spiceprefix=X}
N 1740 730 1740 710 {lab=outp}
C {lab_pin.sym} 1740 710 0 0 {name=l193 sig_type=std_logic lab=outp}
N 1740 790 1740 810 {lab=cmc}
C {lab_pin.sym} 1740 810 0 0 {name=l194 sig_type=std_logic lab=cmc}
T {CCP: CMFB sense, well under a quarter of the load, 60 fF} 1680 710 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 940 0 1 {name=CSP model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
N 1740 910 1740 890 {lab=sp}
C {lab_pin.sym} 1740 890 0 0 {name=l195 sig_type=std_logic lab=sp}
N 1740 970 1740 990 {lab=rp}
C {lab_pin.sym} 1740 990 0 0 {name=l196 sig_type=std_logic lab=rp}
T {CSP: CMFB refresh, half of sense, 30 fF} 1680 890 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 760 0 0 {name=MNSA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 730 -280 710 {lab=sn}
C {lab_pin.sym} -280 710 2 0 {name=l197 sig_type=std_logic lab=sn}
N -320 760 -340 760 {lab=p2}
C {lab_pin.sym} -340 760 0 0 {name=l198 sig_type=std_logic lab=p2}
N -280 790 -280 810 {lab=vcmo}
C {lab_pin.sym} -280 810 2 0 {name=l199 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -280 760 2 0 {name=l200 sig_type=std_logic lab=VSS}
T {MNSA1N: CMFB switch, sense on PHI1, refresh on PHI2} -240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 940 0 0 {name=MPSA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 910 -280 890 {lab=vcmo}
C {lab_pin.sym} -280 890 2 0 {name=l201 sig_type=std_logic lab=vcmo}
N -320 940 -340 940 {lab=p2b}
C {lab_pin.sym} -340 940 0 0 {name=l202 sig_type=std_logic lab=p2b}
N -280 970 -280 990 {lab=sn}
C {lab_pin.sym} -280 990 2 0 {name=l203 sig_type=std_logic lab=sn}
C {lab_pin.sym} -280 940 2 0 {name=l204 sig_type=std_logic lab=VDD}
T {MPSA1N: CMFB switch, sense on PHI1, refresh on PHI2} -240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 760 0 0 {name=MNSB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -640 730 -640 710 {lab=rn}
C {lab_pin.sym} -640 710 2 0 {name=l205 sig_type=std_logic lab=rn}
N -680 760 -700 760 {lab=p2}
C {lab_pin.sym} -700 760 0 0 {name=l206 sig_type=std_logic lab=p2}
N -640 790 -640 810 {lab=vbu}
C {lab_pin.sym} -640 810 2 0 {name=l207 sig_type=std_logic lab=vbu}
C {lab_pin.sym} -640 760 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {MNSB1N: CMFB switch, sense on PHI1, refresh on PHI2} -600 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 940 0 0 {name=MPSB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -640 910 -640 890 {lab=vbu}
C {lab_pin.sym} -640 890 2 0 {name=l209 sig_type=std_logic lab=vbu}
N -680 940 -700 940 {lab=p2b}
C {lab_pin.sym} -700 940 0 0 {name=l210 sig_type=std_logic lab=p2b}
N -640 970 -640 990 {lab=rn}
C {lab_pin.sym} -640 990 2 0 {name=l211 sig_type=std_logic lab=rn}
C {lab_pin.sym} -640 940 2 0 {name=l212 sig_type=std_logic lab=VDD}
T {MPSB1N: CMFB switch, sense on PHI1, refresh on PHI2} -600 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 760 0 0 {name=MNSA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1000 730 -1000 710 {lab=sn}
C {lab_pin.sym} -1000 710 2 0 {name=l213 sig_type=std_logic lab=sn}
N -1040 760 -1060 760 {lab=p1}
C {lab_pin.sym} -1060 760 0 0 {name=l214 sig_type=std_logic lab=p1}
N -1000 790 -1000 810 {lab=outn}
C {lab_pin.sym} -1000 810 2 0 {name=l215 sig_type=std_logic lab=outn}
C {lab_pin.sym} -1000 760 2 0 {name=l216 sig_type=std_logic lab=VSS}
T {MNSA2N: CMFB switch, sense on PHI1, refresh on PHI2} -960 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 940 0 0 {name=MPSA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1000 910 -1000 890 {lab=outn}
C {lab_pin.sym} -1000 890 2 0 {name=l217 sig_type=std_logic lab=outn}
N -1040 940 -1060 940 {lab=p1b}
C {lab_pin.sym} -1060 940 0 0 {name=l218 sig_type=std_logic lab=p1b}
N -1000 970 -1000 990 {lab=sn}
C {lab_pin.sym} -1000 990 2 0 {name=l219 sig_type=std_logic lab=sn}
C {lab_pin.sym} -1000 940 2 0 {name=l220 sig_type=std_logic lab=VDD}
T {MPSA2N: CMFB switch, sense on PHI1, refresh on PHI2} -960 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 760 0 0 {name=MNSB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1360 730 -1360 710 {lab=rn}
C {lab_pin.sym} -1360 710 2 0 {name=l221 sig_type=std_logic lab=rn}
N -1400 760 -1420 760 {lab=p1}
C {lab_pin.sym} -1420 760 0 0 {name=l222 sig_type=std_logic lab=p1}
N -1360 790 -1360 810 {lab=cmc}
C {lab_pin.sym} -1360 810 2 0 {name=l223 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -1360 760 2 0 {name=l224 sig_type=std_logic lab=VSS}
T {MNSB2N: CMFB switch, sense on PHI1, refresh on PHI2} -1320 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1380 940 0 0 {name=MPSB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1360 910 -1360 890 {lab=cmc}
C {lab_pin.sym} -1360 890 2 0 {name=l225 sig_type=std_logic lab=cmc}
N -1400 940 -1420 940 {lab=p1b}
C {lab_pin.sym} -1420 940 0 0 {name=l226 sig_type=std_logic lab=p1b}
N -1360 970 -1360 990 {lab=rn}
C {lab_pin.sym} -1360 990 2 0 {name=l227 sig_type=std_logic lab=rn}
C {lab_pin.sym} -1360 940 2 0 {name=l228 sig_type=std_logic lab=VDD}
T {MPSB2N: CMFB switch, sense on PHI1, refresh on PHI2} -1320 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1740 760 0 0 {name=CCN model=cap_cmim w=6.32u l=6.32u m=1 spiceprefix=X}
N -1740 730 -1740 710 {lab=outn}
C {lab_pin.sym} -1740 710 2 0 {name=l229 sig_type=std_logic lab=outn}
N -1740 790 -1740 810 {lab=cmc}
C {lab_pin.sym} -1740 810 2 0 {name=l230 sig_type=std_logic lab=cmc}
T {CCN: CMFB sense, well under a quarter of the load, 60 fF} -1680 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1740 940 0 0 {name=CSN model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
N -1740 910 -1740 890 {lab=sn}
C {lab_pin.sym} -1740 890 2 0 {name=l231 sig_type=std_logic lab=sn}
N -1740 970 -1740 990 {lab=rn}
C {lab_pin.sym} -1740 990 2 0 {name=l232 sig_type=std_logic lab=rn}
T {CSN: CMFB refresh, half of sense, 30 fF} -1680 890 0 0 0.2 0.2 {}
