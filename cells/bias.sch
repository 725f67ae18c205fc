v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 2 0 {name=p1 lab=VDD}
C {iopin.sym} -400 400 2 0 {name=p2 lab=VSS}
C {opin.sym} -400 -250 2 0 {name=p3 lab=vbp}
C {opin.sym} 3520 -60 0 0 {name=p4 lab=vbpc}
C {opin.sym} 3120 -100 0 0 {name=p5 lab=vbnc}
C {opin.sym} -400 0 2 0 {name=p6 lab=vbn}
C {opin.sym} 4100 0 0 0 {name=p7 lab=vcmo}
C {opin.sym} 5620 30 0 0 {name=p8 lab=vcmi}
C {opin.sym} 2820 0 0 0 {name=p9 lab=ready}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 1 {name=MP1 w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1: mirror of MP2 into the vbn diode} 25 -210 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 1 {name=MN1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: vbn diode, the OTA sinks' reference at 10 uA} 80 145 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2: vbp diode, the OTA sources' reference at 10 uA} 375 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: K = 4 against MN1} 375 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=R1 w=0.5e-6 l=15.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1: 15.5 um sets Iref 10.4 uA at tt, with 0.6 ns of settling margin at ss_cold} 450 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MS1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS1: pulls vbp down while the core is off} 1375 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MS2 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MS2: weak pull-up, 0.2 to 0.4 uA} 1075 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MS3 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS3: releases the kick once vbn is up} 980 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MP3 w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP3: 2.5 uA branch} 3075 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MN3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN3: cascode replica, 5 uA/um at L 0.5u} 3075 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 300 0 0 {name=R2 w=0.5e-6 l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R2: 80 kOhm, sink Vds about 0.2 V} 3150 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -200 0 0 {name=MP4 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP4: half of the OTA's 2u/1u reference at half current} 3475 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=MN4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN4: 5 uA branch} 3475 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4620 -230 0 1 {name=R4 w=0.5e-6 l=315u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R4: 160 kOhm, tail Vsd 0.2 V at ss_cold} 4750 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -120 0 0 {name=MP5 w=1u l=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP5: OTA1 input pair replica, 2.5 uA/um, bulk on source} 4675 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 150 0 0 {name=MN5 w=2.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN5: sinks both replica branches, 5 uA} 4675 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -200 0 0 {name=MP9 w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP9: 2.5 uA into the level shift} 5075 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -60 0 0 {name=MN10 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN10: follower replica, lifts cmref by one Vgs} 5075 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -60 0 0 {name=MN11 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN11: vcmi follower, same density as MN10} 5475 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 150 0 0 {name=MN12 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN12: 5 uA follower bias} 5475 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5520 60 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {C1: 2 pF holds vcmi against the summing-node switches} 5535 105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 -100 0 0 {name=R5 w=0.5e-6 l=1000u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R5: 520 kOhm, 1.2 uA divider} 4030 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 100 0 0 {name=R6 w=0.5e-6 l=1000u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R6: matched to R5} 4030 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 30 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {C2: 2 pF against CMFB charge} 4120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -200 0 0 {name=MP6 w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP6: 2.5 uA mirror of Iref} 2125 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 100 0 0 {name=MN6 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN6: MN2 replica at a quarter width} 2090 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2070 300 0 0 {name=RD w=0.5e-6 l=109u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RD: 7.0 x R1 at a quarter of Iref} 2200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MN7 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN7: holds ready low until the core starts} 1775 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -70 0 0 {name=MP7 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP7: long first inverter, low crowbar} 2375 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 70 0 0 {name=MN8 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN8: long first inverter} 2375 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -70 0 0 {name=MP8 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP8: output driver} 2675 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 70 0 0 {name=MN9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN9: output driver} 2675 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -110 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {C3: 0.5 pF against kickback} 465 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 30 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {C4: 0.5 pF against kickback} -285 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3480 -30 0 0 {name=C5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {C5: 0.5 pF against kickback} 3495 15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3080 -70 0 0 {name=C6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {C6: 0.5 pF against kickback} 3095 -25 0 0 0.2 0.2 {}
N -400 -300 80 -300 {lab=VDD}
N 80 -300 320 -300 {lab=VDD}
N 320 -300 1020 -300 {lab=VDD}
N 1020 -300 2070 -300 {lab=VDD}
N 2070 -300 2320 -300 {lab=VDD}
N 2320 -300 2620 -300 {lab=VDD}
N 2620 -300 3020 -300 {lab=VDD}
N 3020 -300 3420 -300 {lab=VDD}
N 3420 -300 3900 -300 {lab=VDD}
N 3900 -300 4620 -300 {lab=VDD}
N 4620 -300 5020 -300 {lab=VDD}
N 5020 -300 5420 -300 {lab=VDD}
N -400 400 80 400 {lab=VSS}
N 80 400 320 400 {lab=VSS}
N 320 400 1020 400 {lab=VSS}
N 1020 400 1320 400 {lab=VSS}
N 1320 400 1720 400 {lab=VSS}
N 1720 400 2070 400 {lab=VSS}
N 2070 400 2320 400 {lab=VSS}
N 2320 400 2620 400 {lab=VSS}
N 2620 400 3020 400 {lab=VSS}
N 3020 400 3420 400 {lab=VSS}
N 3420 400 3900 400 {lab=VSS}
N 3900 400 4620 400 {lab=VSS}
N 4620 400 5420 400 {lab=VSS}
N 80 -230 80 -300 {lab=VDD}
N 320 -230 320 -300 {lab=VDD}
N 80 130 80 400 {lab=VSS}
N 320 330 320 400 {lab=VSS}
N 120 -200 160 -200 {lab=vbp}
N 160 -200 200 -200 {lab=vbp}
N 200 -200 280 -200 {lab=vbp}
N 200 -200 200 -140 {lab=vbp}
N 200 -140 320 -140 {lab=vbp}
N 320 -170 320 -140 {lab=vbp}
N 320 -140 320 70 {lab=vbp}
N 120 100 200 100 {lab=vbn}
N 200 100 280 100 {lab=vbn}
N 200 100 200 40 {lab=vbn}
N 200 40 80 40 {lab=vbn}
N 80 -170 80 0 {lab=vbn}
N 80 0 80 40 {lab=vbn}
N 80 40 80 70 {lab=vbn}
N 320 130 320 200 {lab=degen}
N 320 200 320 270 {lab=degen}
N 160 -200 160 -250 {lab=vbp}
N 160 -250 -400 -250 {lab=vbp}
N 80 0 -300 0 {lab=vbn}
N -300 0 -400 0 {lab=vbn}
N 1020 -230 1020 -300 {lab=VDD}
N 1020 130 1020 400 {lab=VSS}
N 1320 130 1320 400 {lab=VSS}
N 1020 -170 1020 -60 {lab=kick}
N 1020 -60 1020 20 {lab=kick}
N 1020 20 1020 70 {lab=kick}
N 320 -140 450 -140 {lab=vbp}
N 450 -140 1320 -140 {lab=vbp}
N 1320 -140 1320 70 {lab=vbp}
N 1020 20 1140 20 {lab=kick}
N 1140 20 1140 100 {lab=kick}
N 1140 100 1280 100 {lab=kick}
N 1140 100 1140 200 {lab=kick}
N 1140 200 1680 200 {lab=kick}
N 1720 230 1720 400 {lab=VSS}
N 1720 170 1720 30 {lab=sense}
N 1720 30 2070 30 {lab=sense}
N 2070 -230 2070 -300 {lab=VDD}
N 2070 330 2070 400 {lab=VSS}
N 2070 -170 2070 -100 {lab=sense}
N 2070 -100 2070 0 {lab=sense}
N 2070 0 2070 30 {lab=sense}
N 2070 30 2070 70 {lab=sense}
N 2070 130 2070 200 {lab=dsrc}
N 2070 200 2070 270 {lab=dsrc}
N 2320 -100 2320 -300 {lab=VDD}
N 2320 100 2320 400 {lab=VSS}
N 2280 -70 2280 0 {lab=sense}
N 2280 0 2280 70 {lab=sense}
N 2320 -40 2320 0 {lab=senseb}
N 2320 0 2320 40 {lab=senseb}
N 2620 -100 2620 -300 {lab=VDD}
N 2620 100 2620 400 {lab=VSS}
N 2580 -70 2580 0 {lab=senseb}
N 2580 0 2580 70 {lab=senseb}
N 2620 -40 2620 0 {lab=ready}
N 2620 0 2620 40 {lab=ready}
N 2070 0 2280 0 {lab=sense}
N 2320 0 2450 0 {lab=senseb}
N 2450 0 2580 0 {lab=senseb}
N 2620 0 2820 0 {lab=ready}
N 3020 -230 3020 -300 {lab=VDD}
N 3020 330 3020 400 {lab=VSS}
N 3020 -170 3020 -100 {lab=vbnc}
N 3020 -100 3020 40 {lab=vbnc}
N 3020 40 3020 70 {lab=vbnc}
N 2980 100 2980 40 {lab=vbnc}
N 2980 40 3020 40 {lab=vbnc}
N 3020 130 3020 200 {lab=nsrc}
N 3020 200 3020 270 {lab=nsrc}
N 3020 -100 3080 -100 {lab=vbnc}
N 3080 -100 3120 -100 {lab=vbnc}
N 3420 -230 3420 -300 {lab=VDD}
N 3420 130 3420 400 {lab=VSS}
N 3420 -170 3420 -140 {lab=vbpc}
N 3420 -140 3420 -60 {lab=vbpc}
N 3420 -60 3420 70 {lab=vbpc}
N 3380 -200 3380 -140 {lab=vbpc}
N 3380 -140 3420 -140 {lab=vbpc}
N 3420 -60 3480 -60 {lab=vbpc}
N 3480 -60 3520 -60 {lab=vbpc}
N 3900 -130 3900 -300 {lab=VDD}
N 3900 130 3900 400 {lab=VSS}
N 3900 -70 3900 0 {lab=vcmo}
N 3900 0 3900 70 {lab=vcmo}
N 3900 0 4000 0 {lab=vcmo}
N 4000 0 4100 0 {lab=vcmo}
N 4620 -260 4620 -300 {lab=VDD}
N 4620 180 4620 400 {lab=VSS}
N 4620 -200 4620 -175 {lab=tail}
N 4620 -175 4620 -150 {lab=tail}
N 4620 -120 4640 -120 {lab=tail}
N 4640 -120 4640 -150 {lab=tail}
N 4640 -150 4640 -175 {lab=tail}
N 4640 -175 4620 -175 {lab=tail}
N 4580 -120 4580 -60 {lab=cmref}
N 4580 -60 4620 -60 {lab=cmref}
N 4620 -90 4620 -60 {lab=cmref}
N 4620 -60 4620 20 {lab=cmref}
N 4620 20 4620 60 {lab=cmref}
N 4620 60 4620 120 {lab=cmref}
N 5020 -230 5020 -300 {lab=VDD}
N 5020 -170 5020 -130 {lab=shift}
N 5020 -130 5020 -90 {lab=shift}
N 4980 -60 4980 -130 {lab=shift}
N 4980 -130 5020 -130 {lab=shift}
N 5020 -30 5020 20 {lab=cmref}
N 5020 20 4620 20 {lab=cmref}
N 5020 -130 5250 -130 {lab=shift}
N 5250 -130 5320 -130 {lab=shift}
N 5320 -130 5320 -60 {lab=shift}
N 5320 -60 5380 -60 {lab=shift}
N 5420 -90 5420 -300 {lab=VDD}
N 5420 180 5420 400 {lab=VSS}
N 5420 -30 5420 30 {lab=vcmi}
N 5420 30 5420 120 {lab=vcmi}
N 5420 30 5520 30 {lab=vcmi}
N 5520 30 5620 30 {lab=vcmi}
C {lab_pin.sym} 80 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -200 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 320 200 0 0 {name=l5 sig_type=std_logic lab=degen}
C {lab_pin.sym} -300 60 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 -80 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -200 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 100 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1020 -60 0 0 {name=l13 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1720 200 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 -200 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2030 -200 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2070 100 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2030 100 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2070 -100 0 0 {name=l19 sig_type=std_logic lab=sense}
C {lab_wire.sym} 2070 200 0 0 {name=l20 sig_type=std_logic lab=dsrc}
C {lab_pin.sym} 2320 -70 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 70 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -70 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 70 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2450 0 0 0 {name=l25 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 3020 -200 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -200 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3020 100 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3020 200 0 0 {name=l29 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 3080 -40 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -200 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 100 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 100 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3480 0 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4000 60 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 150 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 150 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 4640 -150 0 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_wire.sym} 4620 60 0 0 {name=l39 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 5020 -200 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4980 -200 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5020 -60 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5250 -130 0 0 {name=l43 sig_type=std_logic lab=shift}
C {lab_pin.sym} 5420 -60 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 150 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 150 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5520 90 2 0 {name=l47 sig_type=std_logic lab=VSS}
