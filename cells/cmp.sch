v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 120 0 0 {name=p4 lab=inn}
C {ipin.sym} 0 160 0 0 {name=p5 lab=clk}
C {ipin.sym} 0 200 0 0 {name=p6 lab=frc}
C {opin.sym} 0 240 0 0 {name=p7 lab=v}
C {opin.sym} 0 280 0 0 {name=p8 lab=vb}
T {StrongARM comparator} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail switch} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=di1}
C {lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 680 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {NMOS pair: vcmo is VDD/2, so both types see VDD/2 of gate drive and NMOS is the faster} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=di2}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NMOS pair: vcmo is VDD/2, so both types see VDD/2 of gate drive and NMOS is the faster} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=an}
C {lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1200 30 0 0 {name=l15 sig_type=std_logic lab=di1}
C {lab_pin.sym} 1200 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=an}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=di2}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS} 1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1720 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 30 0 0 {name=l25 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1940 0 0 0 {name=l26 sig_type=std_logic lab=an}
C {lab_pin.sym} 1980 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS} 1920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 30 0 0 {name=l29 sig_type=std_logic lab=an}
C {lab_pin.sym} 2200 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2240 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {precharge while clk is low, every node up to clear the last decision} 2180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l33 sig_type=std_logic lab=ap}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {precharge while clk is low, every node up to clear the last decision} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 0 {name=l37 sig_type=std_logic lab=di1}
C {lab_pin.sym} 640 200 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 680 170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {precharge while clk is low, every node up to clear the last decision} 620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l41 sig_type=std_logic lab=di2}
C {lab_pin.sym} 900 200 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {precharge while clk is low, every node up to clear the last decision} 880 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l45 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1160 200 0 0 {name=l46 sig_type=std_logic lab=an}
C {lab_pin.sym} 1200 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {buffers isolate an and ap from the latch, whose state-dependent load gave a 1 mV offset} 1140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l49 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1420 200 0 0 {name=l50 sig_type=std_logic lab=an}
C {lab_pin.sym} 1460 170 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 200 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {buffers isolate an and ap from the latch, whose state-dependent load gave a 1 mV offset} 1400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l53 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1680 200 0 0 {name=l54 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1720 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {buffers isolate an and ap from the latch, whose state-dependent load gave a 1 mV offset} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 200 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 230 0 0 {name=l57 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1940 200 0 0 {name=l58 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1980 170 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {buffers isolate an and ap from the latch, whose state-dependent load gave a 1 mV offset} 1920 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 200 0 0 {name=MB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 170 0 0 {name=l61 sig_type=std_logic lab=anb}
C {lab_pin.sym} 2200 200 0 0 {name=l62 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2240 230 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 200 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {second buffer, drives one latch input} 2180 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l65 sig_type=std_logic lab=anb}
C {lab_pin.sym} 380 400 0 0 {name=l66 sig_type=std_logic lab=sn}
C {lab_pin.sym} 420 370 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {second buffer, drives one latch input} 360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=MB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l69 sig_type=std_logic lab=apb}
C {lab_pin.sym} 640 400 0 0 {name=l70 sig_type=std_logic lab=sp}
C {lab_pin.sym} 680 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {second buffer, drives one latch input} 620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 400 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 430 0 0 {name=l73 sig_type=std_logic lab=apb}
C {lab_pin.sym} 900 400 0 0 {name=l74 sig_type=std_logic lab=sp}
C {lab_pin.sym} 940 370 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {second buffer, drives one latch input} 880 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 400 0 0 {name=ML1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 430 0 0 {name=l77 sig_type=std_logic lab=v}
C {lab_pin.sym} 1160 400 0 0 {name=l78 sig_type=std_logic lab=anb}
C {lab_pin.sym} 1200 370 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 400 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {set and reset inputs low-active} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=ML2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l81 sig_type=std_logic lab=v}
C {lab_pin.sym} 1420 400 0 0 {name=l82 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1460 370 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 400 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {latch feedback, minimum} 1400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l85 sig_type=std_logic lab=v}
C {lab_pin.sym} 1680 400 0 0 {name=l86 sig_type=std_logic lab=anb}
C {lab_pin.sym} 1720 430 0 0 {name=l87 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1720 400 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {set and reset inputs low-active} 1660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 400 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 370 0 0 {name=l89 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1940 400 0 0 {name=l90 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1980 430 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {latch feedback, minimum} 1920 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 400 0 0 {name=ML5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 370 0 0 {name=l93 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2200 400 0 0 {name=l94 sig_type=std_logic lab=apb}
C {lab_pin.sym} 2240 430 0 0 {name=l95 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2240 400 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {set and reset inputs low-active} 2180 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=ML6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l97 sig_type=std_logic lab=nf}
C {lab_pin.sym} 380 600 0 0 {name=l98 sig_type=std_logic lab=v}
C {lab_pin.sym} 420 630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {latch feedback, minimum} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=ML7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l101 sig_type=std_logic lab=vb}
C {lab_pin.sym} 640 600 0 0 {name=l102 sig_type=std_logic lab=frc}
C {lab_pin.sym} 680 630 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 600 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {force pulls vb low, which sets v} 620 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 600 0 0 {name=ML8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 630 0 0 {name=l105 sig_type=std_logic lab=nr}
C {lab_pin.sym} 900 600 0 0 {name=l106 sig_type=std_logic lab=frc}
C {lab_pin.sym} 940 570 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 600 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {force cuts the vb pull-up} 880 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 600 0 0 {name=ML9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l109 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1160 600 0 0 {name=l110 sig_type=std_logic lab=apb}
C {lab_pin.sym} 1200 570 0 0 {name=l111 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1200 600 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {same load on apb as on anb} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l113 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1420 600 0 0 {name=l114 sig_type=std_logic lab=v}
C {lab_pin.sym} 1460 570 0 0 {name=l115 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1460 600 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {latch feedback, minimum} 1400 660 0 0 0.2 0.2 {}
C {capa.sym} 1700 600 0 0 {name=CW0 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1700 570 0 0 {name=l117 sig_type=std_logic lab=an}
C {lab_pin.sym} 1700 630 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {wire estimate} 1660 660 0 0 0.2 0.2 {}
C {capa.sym} 1960 600 0 0 {name=CW1 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1960 570 0 0 {name=l119 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1960 630 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {wire estimate} 1920 660 0 0 0.2 0.2 {}
C {capa.sym} 2220 600 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2220 570 0 0 {name=l121 sig_type=std_logic lab=di1}
C {lab_pin.sym} 2220 630 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {wire estimate} 2180 660 0 0 0.2 0.2 {}
C {capa.sym} 400 800 0 0 {name=CW3 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 770 0 0 {name=l123 sig_type=std_logic lab=di2}
C {lab_pin.sym} 400 830 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {wire estimate} 360 860 0 0 0.2 0.2 {}
C {capa.sym} 660 800 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 660 770 0 0 {name=l125 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 830 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {wire estimate} 620 860 0 0 0.2 0.2 {}
C {capa.sym} 920 800 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 770 0 0 {name=l127 sig_type=std_logic lab=sn}
C {lab_pin.sym} 920 830 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire estimate} 880 860 0 0 0.2 0.2 {}
C {capa.sym} 1180 800 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1180 770 0 0 {name=l129 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1180 830 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire estimate} 1140 860 0 0 0.2 0.2 {}
C {capa.sym} 1440 800 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 770 0 0 {name=l131 sig_type=std_logic lab=anb}
C {lab_pin.sym} 1440 830 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire estimate} 1400 860 0 0 0.2 0.2 {}
C {capa.sym} 1700 800 0 0 {name=CW8 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1700 770 0 0 {name=l133 sig_type=std_logic lab=apb}
C {lab_pin.sym} 1700 830 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {wire estimate} 1660 860 0 0 0.2 0.2 {}
C {capa.sym} 1960 800 0 0 {name=CW9 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1960 770 0 0 {name=l135 sig_type=std_logic lab=v}
C {lab_pin.sym} 1960 830 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {wire estimate} 1920 860 0 0 0.2 0.2 {}
C {capa.sym} 2220 800 0 0 {name=CW10 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2220 770 0 0 {name=l137 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2220 830 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {wire estimate} 2180 860 0 0 0.2 0.2 {}
