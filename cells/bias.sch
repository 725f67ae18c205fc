v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -700 -560 0 0 0.4 0.4 {}
C {iopin.sym} -700 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -340 0 0 {name=p2 lab=VSS}
C {opin.sym} -700 -300 0 0 {name=p3 lab=vbp}
C {opin.sym} -700 -260 0 0 {name=p4 lab=vbpc}
C {opin.sym} -700 -220 0 0 {name=p5 lab=vbnc}
C {opin.sym} -700 -180 0 0 {name=p6 lab=vbn}
C {opin.sym} -700 -140 0 0 {name=p7 lab=vcmo}
C {opin.sym} -700 -100 0 0 {name=p8 lab=vcmi}
C {opin.sym} -700 -60 0 0 {name=p9 lab=ready}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -320 0 1 {name=MP1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1: mirror of MP2 into
the vbnr diode} -100 -345 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -160 0 1 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: vbnr diode, the
internal sinks reference} -100 -185 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -320 0 0 {name=MP2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2: vbp diode, the OTA
sources reference at
Iref} 340 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -160 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: K = 4 against MN1} 340 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 -20 0 0 {name=R1 w=0.5e-6 l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1: 13 um sets Iref
for settling at ss_cold} 390 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -160 0 0 {name=MS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS1: pulls vbp down
while the core is off} 740 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -320 0 0 {name=MS2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MS2: weak pull-up, 0.2
to 0.4 uA} 1100 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -160 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS3: releases the kick
once vbnr is up} 1100 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -320 0 0 {name=MP10 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP10: half of Iref into
the vbn diode} 1500 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -160 0 0 {name=MN13 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN13: vbn diode at
Iref/16 per square, the
density of the OTA sinks
for low Vdsat hot} 1500 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -320 0 0 {name=RA w=0.5e-6 l=66u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RA: 34 kOhm, sets the
CMFB source drop, a
tenth of VDD plus a part
that rises with Iref R} 1950 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -160 0 0 {name=RM w=0.5e-6 l=430u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RM: 220 kOhm, 3.6 uA
string at 1.08 V} 1950 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -20 0 0 {name=RB w=0.5e-6 l=51u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RB: 26 kOhm, sets the
fold-node level} 1950 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -180 0 0 {name=MP4S l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP4S: chopper switch
replica at OTA1 switch
density} 2700 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -40 0 0 {name=MP4 l=0.3u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP4: PMOS cascode
replica, near OTA1 MKP
density} 2700 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 100 0 0 {name=MN4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN4: Iref/4 branch} 2700 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -320 0 0 {name=MP3 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP3: Iref/4 branch} 3100 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -160 0 0 {name=MN3 l=0.3u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN3: cascode gate one
Vgs above nb} 3100 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -320 0 0 {name=MP11 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP11: takes the replica
stack current} 3500 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -160 0 0 {name=MN14 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN14: NMOS cascode
replica; its source ycs
is the booster level} 3500 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -20 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN15: chopper switch
replica} 3500 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 120 0 0 {name=MN16 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN16: sink replica at
OTA1 sink density,
Iref/2} 3500 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -320 0 0 {name=MP12 l=1u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP12: as the OTA1
booster follower current} 3900 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -160 0 0 {name=MP13 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP13: replica of the
booster follower; vbnc
is ycs plus one follower
Vgs} 3900 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 1 {name=R4 w=0.5e-6 l=315u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R4: 160 kOhm, tail Vsd
0.2 V at ss_cold} -150 495 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 660 0 0 {name=MP5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP5: OTA1 input pair
replica, 1.3 uA/um, bulk
on source} 100 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 800 0 0 {name=MN5 l=1u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN5: sinks both replica
branches, 5 uA} 100 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 520 0 0 {name=MP9 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP9: 2.5 uA into the
level shift} 500 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 660 0 0 {name=MN10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN10: follower replica,
lifts cmref by one Vgs} 500 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MN11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN11: vcmi follower,
same density as MN10} 900 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MN12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN12: 5 uA follower bias} 900 635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1020 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {C1: 2 pF holds vcmi
against the
summing-node switches} 2900 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 520 0 0 {name=R5 w=0.5e-6 l=1000u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R5: 520 kOhm, 1.2 uA
divider} 3050 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 660 0 0 {name=R6 w=0.5e-6 l=1000u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R6: matched to R5} 3050 635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 1020 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {C2: 2 pF against CMFB
charge} 3500 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MP6 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP6: 2.5 uA mirror of
Iref} 1400 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=MN6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN6: MN2 replica at a
quarter width} 1400 635 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RD w=0.5e-6 l=91u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RD: 7.0 x R1 at a
quarter of Iref} 1450 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=MN7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN7: holds ready low
until the core starts} 1800 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 520 0 0 {name=MP7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP7: long first
inverter, low crowbar} 2200 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 660 0 0 {name=MN8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN8: long first inverter} 2200 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 520 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP8: output driver} 2600 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 660 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN9: output driver} 2600 635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1020 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {C3: 0.5 pF against
kickback} 500 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1020 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {C4: 0.5 pF against
kickback} 1100 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1020 0 0 {name=C5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {C5: 0.5 pF against
kickback} 1700 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1020 0 0 {name=C6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {C6: 0.5 pF against
kickback} 2300 970 0 0 0.2 0.2 {}
N 0 -350 0 -420 {lab=VDD}
N 240 -350 240 -420 {lab=VDD}
N 40 -320 200 -320 {lab=vbp}
N 40 -160 200 -160 {lab=vbnr}
N 0 -290 0 -190 {lab=vbnr}
N 240 -290 240 -190 {lab=vbp}
N 240 -270 180 -270 {lab=vbp}
N 180 -270 180 -320 {lab=vbp}
N 0 -210 60 -210 {lab=vbnr}
N 60 -210 60 -160 {lab=vbnr}
N 240 -130 240 -50 {lab=degen}
N 0 -130 0 220 {lab=VSS}
N 240 10 240 220 {lab=VSS}
N 240 -240 640 -240 {lab=vbp}
N 640 -240 640 -190 {lab=vbp}
N 640 -130 640 -110 {lab=VSS}
N 1000 -350 1000 -420 {lab=VDD}
N 1000 -130 1000 220 {lab=VSS}
N 1000 -290 1000 -190 {lab=kick}
N 1000 -210 600 -210 {lab=kick}
N 600 -210 600 -160 {lab=kick}
N 1400 -350 1400 -420 {lab=VDD}
N 1400 -130 1400 220 {lab=VSS}
N 1400 -290 1400 -190 {lab=vbn}
N 1400 -210 1360 -210 {lab=vbn}
N 1360 -210 1360 -160 {lab=vbn}
N 1800 -350 1800 -420 {lab=VDD}
N 1800 -290 1800 -190 {lab=xk}
N 1800 -130 1800 -50 {lab=nb}
N 1800 10 1800 220 {lab=VSS}
N 1800 -240 2600 -240 {lab=xk}
N 2600 -240 2600 -210 {lab=xk}
N 2600 -150 2600 -70 {lab=xs}
N 2600 -10 2600 70 {lab=vbpc}
N 2600 30 2560 30 {lab=vbpc}
N 2560 30 2560 -40 {lab=vbpc}
N 2600 130 2600 220 {lab=VSS}
N 3000 -350 3000 -420 {lab=VDD}
N 3000 -290 3000 -190 {lab=vgc}
N 3000 -210 2960 -210 {lab=vgc}
N 2960 -210 2960 -160 {lab=vgc}
N 3000 -130 3000 -90 {lab=nb}
N 3000 -90 1800 -90 {lab=nb}
N 3000 -240 3360 -240 {lab=vgc}
N 3360 -240 3360 -160 {lab=vgc}
N 3400 -350 3400 -420 {lab=VDD}
N 3400 -290 3400 -190 {lab=dr3}
N 3400 -270 3360 -270 {lab=dr3}
N 3360 -270 3360 -320 {lab=dr3}
N 3400 -130 3400 -50 {lab=ycs}
N 3400 10 3400 90 {lab=yf}
N 3400 150 3400 220 {lab=VSS}
N 3800 -350 3800 -420 {lab=VDD}
N 3800 -290 3800 -190 {lab=vbnc}
N 3800 -160 3820 -160 {lab=vbnc}
N 3820 -160 3820 -205 {lab=vbnc}
N 3820 -205 3800 -205 {lab=vbnc}
N 3400 -90 3760 -90 {lab=ycs}
N 3760 -90 3760 -160 {lab=ycs}
N 3800 -130 3800 220 {lab=VSS}
N 0 490 0 420 {lab=VDD}
N 0 550 0 630 {lab=tail}
N 0 660 20 660 {lab=tail}
N 20 660 20 615 {lab=tail}
N 20 615 0 615 {lab=tail}
N 0 690 0 770 {lab=cmref}
N 0 720 -40 720 {lab=cmref}
N -40 720 -40 660 {lab=cmref}
N 0 830 0 900 {lab=VSS}
N 400 490 400 420 {lab=VDD}
N 400 550 400 630 {lab=shift}
N 400 580 360 580 {lab=shift}
N 360 580 360 660 {lab=shift}
N 400 690 400 740 {lab=cmref}
N 400 740 0 740 {lab=cmref}
N 800 490 800 420 {lab=VDD}
N 800 550 800 630 {lab=vcmi}
N 400 600 760 600 {lab=shift}
N 760 600 760 520 {lab=shift}
N 800 690 800 900 {lab=VSS}
N 1300 490 1300 420 {lab=VDD}
N 1300 550 1300 630 {lab=sense}
N 1300 690 1300 770 {lab=dsrc}
N 1300 830 1300 900 {lab=VSS}
N 1700 690 1700 710 {lab=VSS}
N 1300 590 2060 590 {lab=sense}
N 1700 590 1700 630 {lab=sense}
N 2060 520 2060 660 {lab=sense}
N 2100 490 2100 420 {lab=VDD}
N 2100 690 2100 900 {lab=VSS}
N 2100 550 2100 630 {lab=senseb}
N 2100 590 2460 590 {lab=senseb}
N 2460 520 2460 660 {lab=senseb}
N 2500 490 2500 420 {lab=VDD}
N 2500 690 2500 900 {lab=VSS}
N 2500 550 2500 630 {lab=ready}
N 2500 590 2600 590 {lab=ready}
N 2900 490 2900 420 {lab=VDD}
N 2900 550 2900 630 {lab=vcmo}
N 2900 690 2900 900 {lab=VSS}
N 400 990 400 970 {lab=vbp}
N 400 1050 400 1070 {lab=VDD}
N 1000 990 1000 970 {lab=vbn}
N 1000 1050 1000 1070 {lab=VSS}
N 1600 990 1600 970 {lab=vbpc}
N 1600 1050 1600 1070 {lab=VDD}
N 2200 990 2200 970 {lab=vbnc}
N 2200 1050 2200 1070 {lab=VSS}
N 2800 990 2800 970 {lab=vcmi}
N 2800 1050 2800 1070 {lab=VSS}
N 3400 990 3400 970 {lab=vcmo}
N 3400 1050 3400 1070 {lab=VSS}
N -300 -420 4100 -420 {lab=VDD}
N -300 220 4100 220 {lab=VSS}
N -300 420 4100 420 {lab=VDD}
N -300 900 4100 900 {lab=VSS}
C {lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -320 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -160 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 0 -220 0 0 {name=l5 sig_type=std_logic lab=vbnr}
C {lab_wire.sym} 240 -60 0 0 {name=l6 sig_type=std_logic lab=degen}
C {lab_pin.sym} 640 -160 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 400 -240 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 -110 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -320 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -320 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -160 0 0 {name=l12 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 1000 -160 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 900 -210 0 0 {name=l14 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1360 -320 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 -320 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -160 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1400 -250 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1800 -250 0 0 {name=l19 sig_type=std_logic lab=xk}
C {lab_pin.sym} 2560 -180 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 -180 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 -40 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 100 0 0 {name=l23 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 2600 100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2600 -110 0 0 {name=l25 sig_type=std_logic lab=xs}
C {lab_wire.sym} 2600 60 0 0 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2960 -320 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3000 -320 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 -160 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2900 -90 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_wire.sym} 3200 -240 0 0 {name=l31 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 3400 -320 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 -160 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 -20 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 -20 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 120 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3400 120 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3400 -200 0 0 {name=l38 sig_type=std_logic lab=dr3}
C {lab_wire.sym} 3400 60 0 0 {name=l39 sig_type=std_logic lab=yf}
C {lab_pin.sym} 3760 -320 0 0 {name=l40 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3800 -320 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3800 -250 0 0 {name=l42 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 3600 -90 0 0 {name=l43 sig_type=std_logic lab=ycs}
C {lab_pin.sym} -40 800 0 0 {name=l44 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 0 800 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 0 600 0 0 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 520 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 520 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 660 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 200 740 0 0 {name=l50 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 800 520 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 660 0 0 {name=l52 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 800 660 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 600 0 0 {name=l54 sig_type=std_logic lab=shift}
C {lab_wire.sym} 800 620 0 0 {name=l55 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1260 520 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 520 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 660 0 0 {name=l58 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 1300 660 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1300 750 0 0 {name=l60 sig_type=std_logic lab=dsrc}
C {lab_pin.sym} 1660 660 0 0 {name=l61 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1700 660 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 710 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1500 590 0 0 {name=l64 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2100 520 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 660 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2300 590 0 0 {name=l67 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 2500 520 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 660 2 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2590 590 0 0 {name=l70 sig_type=std_logic lab=ready}
C {lab_wire.sym} 2900 600 0 0 {name=l71 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 400 970 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 1070 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 970 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1000 1070 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 970 0 0 {name=l76 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1600 1070 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 970 0 0 {name=l78 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2200 1070 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2800 970 0 0 {name=l80 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2800 1070 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 970 0 0 {name=l82 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 3400 1070 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 -420 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 220 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 420 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 900 0 0 {name=l87 sig_type=std_logic lab=VSS}
