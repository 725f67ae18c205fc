v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 120 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 160 0 0 {name=p5 lab=VREFP}
C {ipin.sym} 0 200 0 0 {name=p6 lab=VREFN}
C {ipin.sym} 0 240 0 0 {name=p7 lab=vcmi}
C {iopin.sym} 0 280 0 0 {name=p8 lab=cip}
C {iopin.sym} 0 320 0 0 {name=p9 lab=cin}
C {iopin.sym} 0 360 0 0 {name=p10 lab=cop}
C {iopin.sym} 0 400 0 0 {name=p11 lab=con}
C {iopin.sym} 0 440 0 0 {name=p12 lab=sump}
C {iopin.sym} 0 480 0 0 {name=p13 lab=sumn}
C {iopin.sym} 0 520 0 0 {name=p14 lab=outp}
C {iopin.sym} 0 560 0 0 {name=p15 lab=outn}
C {ipin.sym} 0 600 0 0 {name=p16 lab=p1}
C {ipin.sym} 0 640 0 0 {name=p17 lab=p1b}
C {ipin.sym} 0 680 0 0 {name=p18 lab=p1i}
C {ipin.sym} 0 720 0 0 {name=p19 lab=p1ib}
C {ipin.sym} 0 760 0 0 {name=p20 lab=p1c}
C {ipin.sym} 0 800 0 0 {name=p21 lab=p1cb}
C {ipin.sym} 0 840 0 0 {name=p22 lab=p2}
C {ipin.sym} 0 880 0 0 {name=p23 lab=p2b}
C {ipin.sym} 0 920 0 0 {name=p24 lab=dp}
C {ipin.sym} 0 960 0 0 {name=p25 lab=dpb}
C {ipin.sym} 0 1000 0 0 {name=p26 lab=dn}
C {ipin.sym} 0 1040 0 0 {name=p27 lab=dnb}
C {ipin.sym} 0 1080 0 0 {name=p28 lab=rs}
C {ipin.sym} 0 1120 0 0 {name=p29 lab=rsb}
T {First integrator switches} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MINP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=cip}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=p1i}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input TG, 20u each: 2.5 kOhm at 0.6 V, 3.5 kOhm worst at ss_cold, 1.2 ns with the 1 kOhm source} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MIPP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l5 sig_type=std_logic lab=cip}
C {lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 680 -30 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {input TG, 20u each: 2.5 kOhm at 0.6 V, 3.5 kOhm worst at ss_cold, 1.2 ns with the 1 kOhm source} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=MINN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=cin}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=p1i}
C {lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {input TG, 20u each: 2.5 kOhm at 0.6 V, 3.5 kOhm worst at ss_cold, 1.2 ns with the 1 kOhm source} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=MIPN l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 30 0 0 {name=l13 sig_type=std_logic lab=cin}
C {lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=p1ib}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {input TG, 20u each: 2.5 kOhm at 0.6 V, 3.5 kOhm worst at ss_cold, 1.2 ns with the 1 kOhm source} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MCNP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=cip}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=p1c}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {calibration TG, half the input TG: vcm is a stiff held node and the plate has 28 ns} 1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MCPP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=cip}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 1720 -30 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {calibration TG, half the input TG: vcm is a stiff held node and the plate has 28 ns} 1660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=MCNN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 0 {name=l25 sig_type=std_logic lab=cin}
C {lab_pin.sym} 1940 0 0 0 {name=l26 sig_type=std_logic lab=p1c}
C {lab_pin.sym} 1980 30 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1980 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {calibration TG, half the input TG: vcm is a stiff held node and the plate has 28 ns} 1920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 0 0 0 {name=MCPN l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 30 0 0 {name=l29 sig_type=std_logic lab=cin}
C {lab_pin.sym} 2200 0 0 0 {name=l30 sig_type=std_logic lab=p1cb}
C {lab_pin.sym} 2240 -30 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2240 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {calibration TG, half the input TG: vcm is a stiff held node and the plate has 28 ns} 2180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RDP w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l33 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 400 230 0 0 {name=l34 sig_type=std_logic lab=vcm}
T {vcm divider, 2 x 78 kOhm: 3.8 uA from the references} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 200 0 0 {name=RDN w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 170 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 660 230 0 0 {name=l36 sig_type=std_logic lab=VREFN}
T {vcm divider, 2 x 78 kOhm: 3.8 uA from the references} 620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 200 0 0 {name=CVCM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {vcm hold, 0.6 pF: the two plates pull it in opposite directions, so only the mismatch is left} 880 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=MBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l39 sig_type=std_logic lab=cop}
C {lab_pin.sym} 1160 200 0 0 {name=l40 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1200 230 0 0 {name=l41 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1200 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {bottom-plate switch to vcmi (0.2 V), NMOS only: about 0.3 kOhm, opens first on p1} 1140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l43 sig_type=std_logic lab=con}
C {lab_pin.sym} 1420 200 0 0 {name=l44 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1460 230 0 0 {name=l45 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1460 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {bottom-plate switch to vcmi (0.2 V), NMOS only: about 0.3 kOhm, opens first on p1} 1400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l47 sig_type=std_logic lab=cop}
C {lab_pin.sym} 1680 200 0 0 {name=l48 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 230 0 0 {name=l49 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1720 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {summing-node switch at 0.2 V, NMOS only: 0.3 kOhm keeps its pole far above the loop} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 200 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 170 0 0 {name=l51 sig_type=std_logic lab=con}
C {lab_pin.sym} 1940 200 0 0 {name=l52 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1980 230 0 0 {name=l53 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1980 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {summing-node switch at 0.2 V, NMOS only: 0.3 kOhm keeps its pole far above the loop} 1920 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 200 0 0 {name=MDPP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 230 0 0 {name=l55 sig_type=std_logic lab=cip}
C {lab_pin.sym} 2200 200 0 0 {name=l56 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 2240 170 0 0 {name=l57 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2240 200 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {DAC switch to VREFP (0.9 V), PMOS: 0.5 kOhm at ss_cold} 2180 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MDPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l59 sig_type=std_logic lab=cin}
C {lab_pin.sym} 380 400 0 0 {name=l60 sig_type=std_logic lab=dp}
C {lab_pin.sym} 420 430 0 0 {name=l61 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 420 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {DAC switch to VREFN (0.3 V), NMOS: 0.6 kOhm at ss_cold} 360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=MDNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l63 sig_type=std_logic lab=cip}
C {lab_pin.sym} 640 400 0 0 {name=l64 sig_type=std_logic lab=dn}
C {lab_pin.sym} 680 430 0 0 {name=l65 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 680 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {DAC switch to VREFN (0.3 V), NMOS: 0.6 kOhm at ss_cold} 620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 400 0 0 {name=MDNN l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 430 0 0 {name=l67 sig_type=std_logic lab=cin}
C {lab_pin.sym} 900 400 0 0 {name=l68 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 940 370 0 0 {name=l69 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 940 400 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {DAC switch to VREFP (0.9 V), PMOS: 0.5 kOhm at ss_cold} 880 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 400 0 0 {name=MRN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1160 400 0 0 {name=l72 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1200 430 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {reset TG across the outputs, 8u each: 9 kOhm worst at ss_cold, 9 ns with Ci1 in series} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MRP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 400 0 0 {name=l76 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1460 370 0 0 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 400 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {reset TG across the outputs, 8u each: 9 kOhm worst at ss_cold, 9 ns with Ci1 in series} 1400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MRSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l79 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1680 400 0 0 {name=l80 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1720 430 0 0 {name=l81 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1720 400 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {summing node to vcmi in reset, NMOS} 1660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 400 0 0 {name=MRSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 370 0 0 {name=l83 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1940 400 0 0 {name=l84 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1980 430 0 0 {name=l85 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1980 400 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {summing node to vcmi in reset, NMOS} 1920 460 0 0 0.2 0.2 {}
C {capa.sym} 2220 400 0 0 {name=CW0 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2220 370 0 0 {name=l87 sig_type=std_logic lab=cip}
C {lab_pin.sym} 2220 430 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {wire estimate} 2180 460 0 0 0.2 0.2 {}
C {capa.sym} 400 600 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 570 0 0 {name=l89 sig_type=std_logic lab=cin}
C {lab_pin.sym} 400 630 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire estimate} 360 660 0 0 0.2 0.2 {}
C {capa.sym} 660 600 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 660 570 0 0 {name=l91 sig_type=std_logic lab=cop}
C {lab_pin.sym} 660 630 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire estimate} 620 660 0 0 0.2 0.2 {}
C {capa.sym} 920 600 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 570 0 0 {name=l93 sig_type=std_logic lab=con}
C {lab_pin.sym} 920 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire estimate} 880 660 0 0 0.2 0.2 {}
C {capa.sym} 1180 600 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1180 570 0 0 {name=l95 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 630 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire estimate} 1140 660 0 0 0.2 0.2 {}
