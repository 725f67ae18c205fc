v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=PHI1}
C {ipin.sym} 0 120 0 0 {name=p4 lab=PHI2}
C {ipin.sym} 0 160 0 0 {name=p5 lab=v}
C {ipin.sym} 0 200 0 0 {name=p6 lab=rsi}
C {ipin.sym} 0 240 0 0 {name=p7 lab=cali}
C {ipin.sym} 0 280 0 0 {name=p8 lab=frci}
C {opin.sym} 0 320 0 0 {name=p9 lab=p1}
C {opin.sym} 0 360 0 0 {name=p10 lab=p1b}
C {opin.sym} 0 400 0 0 {name=p11 lab=p1d}
C {opin.sym} 0 440 0 0 {name=p12 lab=p1db}
C {opin.sym} 0 480 0 0 {name=p13 lab=p1i}
C {opin.sym} 0 520 0 0 {name=p14 lab=p1ib}
C {opin.sym} 0 560 0 0 {name=p15 lab=p1c}
C {opin.sym} 0 600 0 0 {name=p16 lab=p1cb}
C {opin.sym} 0 640 0 0 {name=p17 lab=p2}
C {opin.sym} 0 680 0 0 {name=p18 lab=p2b}
C {opin.sym} 0 720 0 0 {name=p19 lab=p2d}
C {opin.sym} 0 760 0 0 {name=p20 lab=p2db}
C {opin.sym} 0 800 0 0 {name=p21 lab=dp}
C {opin.sym} 0 840 0 0 {name=p22 lab=dpb}
C {opin.sym} 0 880 0 0 {name=p23 lab=dn}
C {opin.sym} 0 920 0 0 {name=p24 lab=dnb}
C {opin.sym} 0 960 0 0 {name=p25 lab=rs}
C {opin.sym} 0 1000 0 0 {name=p26 lab=rsb}
C {opin.sym} 0 1040 0 0 {name=p27 lab=frc}
C {opin.sym} 0 1080 0 0 {name=p28 lab=cclk}
T {Clock phase generator} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNE1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {early phase, complement first} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MPE1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l5 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 680 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {early phase, complement first} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=p1}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {early phase driver, about 20 um of switch gates and the comparator clock, sized for 100 to 300 ps edges} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=MPE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 30 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {early phase driver, about 20 um of switch gates and the comparator clock, sized for 100 to 300 ps edges} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MND1A l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {delay stage, L = 0.8 um sets about 0.3 ns each} 1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPD1A l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1720 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {delay stage, L = 0.8 um sets about 0.3 ns each} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=MND1B l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 0 {name=l25 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1940 0 0 0 {name=l26 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1980 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {delay stage} 1920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 0 0 0 {name=MPD1B l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 30 0 0 {name=l29 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2200 0 0 0 {name=l30 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 2240 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {delay stage} 2180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MND1C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 sig_type=std_logic lab=y1}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 420 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {sharpens the delayed edge for the NAND gates} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 200 0 0 {name=MPD1C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 0 {name=l37 sig_type=std_logic lab=y1}
C {lab_pin.sym} 640 200 0 0 {name=l38 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 680 170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {sharpens the delayed edge for the NAND gates} 620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MNL1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l41 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 900 200 0 0 {name=l42 sig_type=std_logic lab=y1}
C {lab_pin.sym} 940 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {delayed complement, Cs2a sampling TG, 18 um} 880 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 200 0 0 {name=MPL1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l45 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1160 200 0 0 {name=l46 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1200 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {delayed complement, Cs2a sampling TG, 18 um} 1140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MNL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l49 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1420 200 0 0 {name=l50 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1460 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {delayed phase, Cs2a sampling TG, 18 um} 1400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MPL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l53 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1680 200 0 0 {name=l54 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1720 170 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {delayed phase, Cs2a sampling TG, 18 um} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 200 0 0 {name=MNE2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 170 0 0 {name=l57 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1940 200 0 0 {name=l58 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1980 230 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {early phase, complement first} 1920 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 200 0 0 {name=MPE2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 230 0 0 {name=l61 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2200 200 0 0 {name=l62 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2240 170 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 200 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {early phase, complement first} 2180 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l65 sig_type=std_logic lab=p2}
C {lab_pin.sym} 380 400 0 0 {name=l66 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 420 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {early phase driver, about 20 um of switch gates and the comparator clock, sized for 100 to 300 ps edges} 360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 400 0 0 {name=MPE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 430 0 0 {name=l69 sig_type=std_logic lab=p2}
C {lab_pin.sym} 640 400 0 0 {name=l70 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 680 370 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {early phase driver, about 20 um of switch gates and the comparator clock, sized for 100 to 300 ps edges} 620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=MND2A l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l73 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 900 400 0 0 {name=l74 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 940 430 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {delay stage, L = 0.8 um sets about 0.3 ns each} 880 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 400 0 0 {name=MPD2A l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 430 0 0 {name=l77 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 1160 400 0 0 {name=l78 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1200 370 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 400 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {delay stage, L = 0.8 um sets about 0.3 ns each} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MND2B l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l81 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 1420 400 0 0 {name=l82 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 1460 430 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 400 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {delay stage} 1400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MPD2B l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l85 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 1680 400 0 0 {name=l86 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 1720 370 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 400 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {delay stage} 1660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 400 0 0 {name=MND2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 370 0 0 {name=l89 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1940 400 0 0 {name=l90 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 1980 430 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {sharpens the delayed edge for the NAND gates} 1920 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 400 0 0 {name=MPD2C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 430 0 0 {name=l93 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2200 400 0 0 {name=l94 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 2240 370 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 400 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {sharpens the delayed edge for the NAND gates} 2180 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNL2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l97 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 380 600 0 0 {name=l98 sig_type=std_logic lab=y2}
C {lab_pin.sym} 420 630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {delayed complement, Cs2a plate short, 4 um} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=MPL2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 630 0 0 {name=l101 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 640 600 0 0 {name=l102 sig_type=std_logic lab=y2}
C {lab_pin.sym} 680 570 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 600 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {delayed complement, Cs2a plate short, 4 um} 620 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 600 0 0 {name=MNL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 570 0 0 {name=l105 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 900 600 0 0 {name=l106 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 940 630 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 600 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {delayed phase, Cs2a plate short, 4 um} 880 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 600 0 0 {name=MPL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l109 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1160 600 0 0 {name=l110 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 1200 570 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 600 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {delayed phase, Cs2a plate short, 4 um} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MNCAL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l113 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1420 600 0 0 {name=l114 sig_type=std_logic lab=cali}
C {lab_pin.sym} 1460 630 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 600 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {logic load only, minimum inverter} 1400 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MPCAL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 0 {name=l117 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1680 600 0 0 {name=l118 sig_type=std_logic lab=cali}
C {lab_pin.sym} 1720 570 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 600 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {logic load only, minimum inverter} 1660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 600 0 0 {name=MNAIB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 570 0 0 {name=l121 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 1940 600 0 0 {name=l122 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1980 630 0 0 {name=l123 sig_type=std_logic lab=nIB}
C {lab_pin.sym} 1980 600 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {drives the 40 um of input-switch PMOS} 1920 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 600 0 0 {name=MNBIB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 570 0 0 {name=l125 sig_type=std_logic lab=nIB}
C {lab_pin.sym} 2200 600 0 0 {name=l126 sig_type=std_logic lab=calb}
C {lab_pin.sym} 2240 630 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 600 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {drives the 40 um of input-switch PMOS} 2180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPAIB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l129 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 380 800 0 0 {name=l130 sig_type=std_logic lab=y1}
C {lab_pin.sym} 420 770 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {drives the 40 um of input-switch PMOS} 360 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 800 0 0 {name=MPBIB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 830 0 0 {name=l133 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 640 800 0 0 {name=l134 sig_type=std_logic lab=calb}
C {lab_pin.sym} 680 770 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 800 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {drives the 40 um of input-switch PMOS} 620 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 800 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 770 0 0 {name=l137 sig_type=std_logic lab=p1i}
C {lab_pin.sym} 900 800 0 0 {name=l138 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 940 830 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 800 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {drives the 40 um of input-switch NMOS in about 200 ps} 880 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 800 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 830 0 0 {name=l141 sig_type=std_logic lab=p1i}
C {lab_pin.sym} 1160 800 0 0 {name=l142 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 1200 770 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 800 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {drives the 40 um of input-switch NMOS in about 200 ps} 1140 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNACB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l145 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 1420 800 0 0 {name=l146 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1460 830 0 0 {name=l147 sig_type=std_logic lab=nCB}
C {lab_pin.sym} 1460 800 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {drives 20 um of calibration PMOS} 1400 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=MNBCB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 0 {name=l149 sig_type=std_logic lab=nCB}
C {lab_pin.sym} 1680 800 0 0 {name=l150 sig_type=std_logic lab=cali}
C {lab_pin.sym} 1720 830 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 800 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {drives 20 um of calibration PMOS} 1660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 800 0 0 {name=MPACB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 830 0 0 {name=l153 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 1940 800 0 0 {name=l154 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1980 770 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 800 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {drives 20 um of calibration PMOS} 1920 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 800 0 0 {name=MPBCB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 830 0 0 {name=l157 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 2200 800 0 0 {name=l158 sig_type=std_logic lab=cali}
C {lab_pin.sym} 2240 770 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 800 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {drives 20 um of calibration PMOS} 2180 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l161 sig_type=std_logic lab=p1c}
C {lab_pin.sym} 380 1000 0 0 {name=l162 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 420 1030 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {drives switch gates} 360 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1000 0 0 {name=MPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1030 0 0 {name=l165 sig_type=std_logic lab=p1c}
C {lab_pin.sym} 640 1000 0 0 {name=l166 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 680 970 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1000 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {drives switch gates} 620 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1000 0 0 {name=MNVB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 970 0 0 {name=l169 sig_type=std_logic lab=vb}
C {lab_pin.sym} 900 1000 0 0 {name=l170 sig_type=std_logic lab=v}
C {lab_pin.sym} 940 1030 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1000 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {logic load only, minimum inverter} 880 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1000 0 0 {name=MPVB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1030 0 0 {name=l173 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1160 1000 0 0 {name=l174 sig_type=std_logic lab=v}
C {lab_pin.sym} 1200 970 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1000 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {logic load only, minimum inverter} 1140 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MNADPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l177 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1420 1000 0 0 {name=l178 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1460 1030 0 0 {name=l179 sig_type=std_logic lab=nDPB}
C {lab_pin.sym} 1460 1000 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {drives 10 um of VREFP PMOS} 1400 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=MNBDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 0 {name=l181 sig_type=std_logic lab=nDPB}
C {lab_pin.sym} 1680 1000 0 0 {name=l182 sig_type=std_logic lab=v}
C {lab_pin.sym} 1720 1030 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1000 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {drives 10 um of VREFP PMOS} 1660 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1000 0 0 {name=MPADPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1030 0 0 {name=l185 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1940 1000 0 0 {name=l186 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1980 970 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1000 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {drives 10 um of VREFP PMOS} 1920 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1000 0 0 {name=MPBDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1030 0 0 {name=l189 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 2200 1000 0 0 {name=l190 sig_type=std_logic lab=v}
C {lab_pin.sym} 2240 970 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 1000 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {drives 10 um of VREFP PMOS} 2180 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l193 sig_type=std_logic lab=dp}
C {lab_pin.sym} 380 1200 0 0 {name=l194 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 420 1230 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {logic load only, minimum inverter} 360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1200 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1230 0 0 {name=l197 sig_type=std_logic lab=dp}
C {lab_pin.sym} 640 1200 0 0 {name=l198 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 680 1170 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1200 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {logic load only, minimum inverter} 620 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1200 0 0 {name=MNADNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1170 0 0 {name=l201 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 900 1200 0 0 {name=l202 sig_type=std_logic lab=y2}
C {lab_pin.sym} 940 1230 0 0 {name=l203 sig_type=std_logic lab=nDNB}
C {lab_pin.sym} 940 1200 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {drives 10 um of VREFP PMOS} 880 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1200 0 0 {name=MNBDNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l205 sig_type=std_logic lab=nDNB}
C {lab_pin.sym} 1160 1200 0 0 {name=l206 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1200 1230 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 1200 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {drives 10 um of VREFP PMOS} 1140 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MPADNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 0 {name=l209 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1420 1200 0 0 {name=l210 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1460 1170 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 1200 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {drives 10 um of VREFP PMOS} 1400 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=MPBDNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 0 {name=l213 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1680 1200 0 0 {name=l214 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1720 1170 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 1200 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {drives 10 um of VREFP PMOS} 1660 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1200 0 0 {name=MNDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1170 0 0 {name=l217 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1940 1200 0 0 {name=l218 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1980 1230 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1200 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {logic load only, minimum inverter} 1920 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1200 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1230 0 0 {name=l221 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2200 1200 0 0 {name=l222 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2240 1170 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 1200 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {logic load only, minimum inverter} 2180 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNRSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l225 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 380 1400 0 0 {name=l226 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 420 1430 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {a few um of gate load} 360 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1400 0 0 {name=MPRSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1430 0 0 {name=l229 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 640 1400 0 0 {name=l230 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 680 1370 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1400 0 0 {name=l232 sig_type=std_logic lab=VDD}
T {a few um of gate load} 620 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1400 0 0 {name=MNRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1370 0 0 {name=l233 sig_type=std_logic lab=rs}
C {lab_pin.sym} 900 1400 0 0 {name=l234 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 940 1430 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1400 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {drives 18 um of reset NMOS} 880 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1400 0 0 {name=MPRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1430 0 0 {name=l237 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1160 1400 0 0 {name=l238 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1200 1370 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1400 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {drives 18 um of reset NMOS} 1140 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=MNFRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l241 sig_type=std_logic lab=frcb}
C {lab_pin.sym} 1420 1400 0 0 {name=l242 sig_type=std_logic lab=frci}
C {lab_pin.sym} 1460 1430 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1400 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {logic load only, minimum inverter} 1400 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1400 0 0 {name=MPFRB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1430 0 0 {name=l245 sig_type=std_logic lab=frcb}
C {lab_pin.sym} 1680 1400 0 0 {name=l246 sig_type=std_logic lab=frci}
C {lab_pin.sym} 1720 1370 0 0 {name=l247 sig_type=std_logic lab=frcm}
C {lab_pin.sym} 1720 1400 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {NOR stack, twice the inverter width} 1660 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1400 0 0 {name=MNFRR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 0 {name=l257 sig_type=std_logic lab=frcb}
C {lab_pin.sym} 2480 1400 0 0 {name=l258 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 2520 1430 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1400 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {forces the comparator through reset too} 2440 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 1400 0 0 {name=MPFRR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1430 0 0 {name=l261 sig_type=std_logic lab=frcm}
C {lab_pin.sym} 2740 1400 0 0 {name=l262 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 2780 1370 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 1400 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {NOR stack, twice the inverter width} 2720 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1400 0 0 {name=MNFR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1370 0 0 {name=l249 sig_type=std_logic lab=frc}
C {lab_pin.sym} 1940 1400 0 0 {name=l250 sig_type=std_logic lab=frcb}
C {lab_pin.sym} 1980 1430 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1400 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {logic load only, minimum inverter} 1920 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1400 0 0 {name=MPFR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1430 0 0 {name=l253 sig_type=std_logic lab=frc}
C {lab_pin.sym} 2200 1400 0 0 {name=l254 sig_type=std_logic lab=frcb}
C {lab_pin.sym} 2240 1370 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 1400 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {logic load only, minimum inverter} 2180 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l257 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 380 1600 0 0 {name=l258 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 420 1630 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {logic load only, minimum inverter} 360 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1600 0 0 {name=MPCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1630 0 0 {name=l261 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 640 1600 0 0 {name=l262 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 680 1570 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1600 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {logic load only, minimum inverter} 620 1660 0 0 0.2 0.2 {}
C {capa.sym} 920 1600 0 0 {name=CW0 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 1570 0 0 {name=l265 sig_type=std_logic lab=p1}
C {lab_pin.sym} 920 1630 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {wire estimate} 880 1660 0 0 0.2 0.2 {}
C {capa.sym} 1180 1600 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1180 1570 0 0 {name=l267 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1180 1630 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {wire estimate} 1140 1660 0 0 0.2 0.2 {}
C {capa.sym} 1440 1600 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1570 0 0 {name=l269 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1440 1630 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {wire estimate} 1400 1660 0 0 0.2 0.2 {}
C {capa.sym} 1700 1600 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1700 1570 0 0 {name=l271 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1700 1630 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {wire estimate} 1660 1660 0 0 0.2 0.2 {}
C {capa.sym} 1960 1600 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1960 1570 0 0 {name=l273 sig_type=std_logic lab=p1i}
C {lab_pin.sym} 1960 1630 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {wire estimate} 1920 1660 0 0 0.2 0.2 {}
C {capa.sym} 2220 1600 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2220 1570 0 0 {name=l275 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 2220 1630 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {wire estimate} 2180 1660 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 1770 0 0 {name=l277 sig_type=std_logic lab=p1c}
C {lab_pin.sym} 400 1830 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {wire estimate} 360 1860 0 0 0.2 0.2 {}
C {capa.sym} 660 1800 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 660 1770 0 0 {name=l279 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 660 1830 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {wire estimate} 620 1860 0 0 0.2 0.2 {}
C {capa.sym} 920 1800 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 1770 0 0 {name=l281 sig_type=std_logic lab=p2}
C {lab_pin.sym} 920 1830 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {wire estimate} 880 1860 0 0 0.2 0.2 {}
C {capa.sym} 1180 1800 0 0 {name=CW9 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1180 1770 0 0 {name=l283 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1180 1830 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {wire estimate} 1140 1860 0 0 0.2 0.2 {}
C {capa.sym} 1440 1800 0 0 {name=CW10 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1770 0 0 {name=l285 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1440 1830 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {wire estimate} 1400 1860 0 0 0.2 0.2 {}
C {capa.sym} 1700 1800 0 0 {name=CW11 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1700 1770 0 0 {name=l287 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 1700 1830 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {wire estimate} 1660 1860 0 0 0.2 0.2 {}
C {capa.sym} 1960 1800 0 0 {name=CW12 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1960 1770 0 0 {name=l289 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1960 1830 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {wire estimate} 1920 1860 0 0 0.2 0.2 {}
C {capa.sym} 2220 1800 0 0 {name=CW13 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2220 1770 0 0 {name=l291 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 2220 1830 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {wire estimate} 2180 1860 0 0 0.2 0.2 {}
C {capa.sym} 400 2000 0 0 {name=CW14 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 1970 0 0 {name=l293 sig_type=std_logic lab=dn}
C {lab_pin.sym} 400 2030 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {wire estimate} 360 2060 0 0 0.2 0.2 {}
C {capa.sym} 660 2000 0 0 {name=CW15 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 660 1970 0 0 {name=l295 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 660 2030 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {wire estimate} 620 2060 0 0 0.2 0.2 {}
C {capa.sym} 920 2000 0 0 {name=CW16 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 1970 0 0 {name=l297 sig_type=std_logic lab=rs}
C {lab_pin.sym} 920 2030 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {wire estimate} 880 2060 0 0 0.2 0.2 {}
C {capa.sym} 1180 2000 0 0 {name=CW17 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1180 1970 0 0 {name=l299 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1180 2030 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {wire estimate} 1140 2060 0 0 0.2 0.2 {}
C {capa.sym} 1440 2000 0 0 {name=CW18 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1970 0 0 {name=l301 sig_type=std_logic lab=frc}
C {lab_pin.sym} 1440 2030 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {wire estimate} 1400 2060 0 0 0.2 0.2 {}
C {capa.sym} 1700 2000 0 0 {name=CW19 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1700 1970 0 0 {name=l303 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 1700 2030 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {wire estimate} 1660 2060 0 0 0.2 0.2 {}
