v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -1100 -560 0 0 0.4 0.4 {}
C {iopin.sym} -1100 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1100 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -220 100 0 0 {name=p3 lab=inp}
C {ipin.sym} 220 100 2 0 {name=p4 lab=inn}
C {ipin.sym} -1100 -360 0 0 {name=p5 lab=clk}
C {ipin.sym} -1100 -320 0 0 {name=p6 lab=frc}
C {opin.sym} 260 880 0 0 {name=p7 lab=v}
C {opin.sym} -260 880 2 0 {name=p8 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MT: tail switch} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 100 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: NMOS pair: vcmo is VDD/2, so both types see VDD/2 of gate drive and NMOS is the faster} -130 150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 1 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2: NMOS pair: vcmo is VDD/2, so both types see VDD/2 of gate drive and NMOS is the faster} 130 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 1 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3: cross-coupled NMOS} -200 -60 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4: cross-coupled NMOS} 200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 1 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5: cross-coupled PMOS} -130 -262 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6: cross-coupled PMOS} 130 -262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7: precharge while clk is low, every node up to clear the last decision} -330 -262 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M8: precharge while clk is low, every node up to clear the last decision} 330 -262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M9: precharge while clk is low, every node up to clear the last decision} -330 40 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M10: precharge while clk is low, every node up to clear the last decision} 330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -50 0 1 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB1: buffers isolate an and ap from the latch, whose state-dependent load gave a 1 mV offset} -400 -380 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -190 0 1 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MB2: buffers isolate an and ap from the latch, whose state-dependent load gave a 1 mV offset} -400 -400 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -70 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB3: buffers isolate an and ap from the latch, whose state-dependent load gave a 1 mV offset} 400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -210 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MB4: buffers isolate an and ap from the latch, whose state-dependent load gave a 1 mV offset} 400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -50 0 1 {name=MB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB5: second buffer, drives one latch input} -400 -340 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -190 0 1 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MB6: second buffer, drives one latch input} -400 -360 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -70 0 0 {name=MB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB7: second buffer, drives one latch input} 400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -210 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MB8: second buffer, drives one latch input} 400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 520 0 0 {name=ML1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ML1: set and reset inputs low-active} -480 510 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 520 0 1 {name=ML2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ML2: latch feedback, minimum} -200 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 640 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ML3: set and reset inputs low-active} -480 630 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 760 0 1 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ML4: latch feedback, minimum} -480 750 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 640 0 1 {name=ML5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ML5: set and reset inputs low-active} 480 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=ML6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ML6: latch feedback, minimum} 480 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=ML7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ML7: force pulls vb low, which sets v} 180 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 420 0 0 {name=ML8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ML8: force cuts the vb pull-up} 375 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 1 {name=ML9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ML9: same load on apb as on anb} 480 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ML10: latch feedback, minimum} 200 470 0 1 0.2 0.2 {}
N -160 100 -220 100 {lab=inp}
N -120 -170 -120 -120 {lab=an}
N -120 -120 -120 -90 {lab=an}
N -280 -170 -280 -120 {lab=an}
N -80 -200 -80 -140 {lab=ap}
N -80 -140 -80 -60 {lab=ap}
N -120 -30 -120 20 {lab=di1}
N -120 20 -120 70 {lab=di1}
N -280 30 -280 20 {lab=di1}
N -280 20 -200 20 {lab=di1}
N -200 20 -170 20 {lab=di1}
N -170 20 -120 20 {lab=di1}
N -120 130 -120 160 {lab=tail}
N 160 100 220 100 {lab=inn}
N 120 -170 120 -140 {lab=ap}
N 120 -140 120 -90 {lab=ap}
N 280 -170 280 -140 {lab=ap}
N 80 -200 80 -120 {lab=an}
N 80 -120 80 -60 {lab=an}
N 120 -30 120 20 {lab=di2}
N 120 20 120 70 {lab=di2}
N 280 30 280 20 {lab=di2}
N 280 20 200 20 {lab=di2}
N 200 20 120 20 {lab=di2}
N 120 130 120 160 {lab=tail}
N -420 -120 -380 -120 {lab=an}
N -380 -120 -280 -120 {lab=an}
N -280 -120 -200 -120 {lab=an}
N -200 -120 -120 -120 {lab=an}
N -120 -120 80 -120 {lab=an}
N -80 -140 120 -140 {lab=ap}
N 120 -140 200 -140 {lab=ap}
N 200 -140 280 -140 {lab=ap}
N 280 -140 360 -140 {lab=ap}
N 360 -140 420 -140 {lab=ap}
N -120 160 0 160 {lab=tail}
N 0 160 40 160 {lab=tail}
N 40 160 90 160 {lab=tail}
N 90 160 120 160 {lab=tail}
N 0 190 0 160 {lab=tail}
N 420 -210 420 -140 {lab=ap}
N 420 -140 420 -70 {lab=ap}
N 460 -180 460 -140 {lab=sp}
N 460 -140 460 -100 {lab=sp}
N 620 -210 620 -140 {lab=sp}
N 620 -140 620 -70 {lab=sp}
N 660 -180 660 -140 {lab=apb}
N 660 -140 660 -100 {lab=apb}
N 460 -140 540 -140 {lab=sp}
N 540 -140 580 -140 {lab=sp}
N 580 -140 620 -140 {lab=sp}
N -420 -190 -420 -120 {lab=an}
N -420 -120 -420 -50 {lab=an}
N -460 -160 -460 -120 {lab=sn}
N -460 -120 -460 -80 {lab=sn}
N -620 -190 -620 -120 {lab=sn}
N -620 -120 -620 -50 {lab=sn}
N -660 -160 -660 -120 {lab=anb}
N -660 -120 -660 -80 {lab=anb}
N -460 -120 -540 -120 {lab=sn}
N -540 -120 -590 -120 {lab=sn}
N -590 -120 -620 -120 {lab=sn}
N 660 -140 760 -140 {lab=apb}
N 760 -140 760 200 {lab=apb}
N 760 200 760 300 {lab=apb}
N 760 300 760 580 {lab=apb}
N 760 580 460 580 {lab=apb}
N -660 -120 -760 -120 {lab=anb}
N -760 -120 -760 200 {lab=anb}
N -760 200 -760 300 {lab=anb}
N -760 300 -760 580 {lab=anb}
N -760 580 -460 580 {lab=anb}
N -460 520 -460 580 {lab=anb}
N -460 580 -460 640 {lab=anb}
N -420 550 -420 580 {lab=v}
N -420 580 -220 580 {lab=v}
N -220 580 -220 550 {lab=v}
N -420 610 -420 580 {lab=v}
N -420 670 -420 700 {lab=nl}
N -420 700 -420 730 {lab=nl}
N -220 580 100 580 {lab=v}
N 220 490 220 470 {lab=nr}
N 220 470 320 470 {lab=nr}
N 320 470 370 470 {lab=nr}
N 370 470 420 470 {lab=nr}
N 420 470 420 490 {lab=nr}
N 320 450 320 470 {lab=nr}
N 460 520 460 580 {lab=apb}
N 460 580 460 640 {lab=apb}
N 420 550 420 570 {lab=vb}
N 420 570 220 570 {lab=vb}
N 220 570 220 550 {lab=vb}
N 420 610 420 570 {lab=vb}
N 220 570 220 600 {lab=vb}
N 220 600 220 630 {lab=vb}
N 420 670 420 700 {lab=nf}
N 420 700 420 730 {lab=nf}
N 220 600 -100 600 {lab=vb}
N -180 520 -100 520 {lab=vb}
N -100 520 -100 600 {lab=vb}
N -100 600 -100 760 {lab=vb}
N -380 760 -100 760 {lab=vb}
N 180 520 100 520 {lab=v}
N 100 520 100 580 {lab=v}
N 100 580 100 760 {lab=v}
N 380 760 100 760 {lab=v}
N 100 760 100 880 {lab=v}
N 100 880 180 880 {lab=v}
N 180 880 260 880 {lab=v}
N -100 760 -100 880 {lab=vb}
N -100 880 -180 880 {lab=vb}
N -180 880 -260 880 {lab=vb}
C {lab_pin.sym} -120 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -230 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -60 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -200 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 0 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -230 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -200 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 -30 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} -120 100 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -200 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -230 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -60 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -200 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -230 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -200 2 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 -30 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 2 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -200 -120 0 0 {name=l21 sig_type=std_logic lab=an}
C {lab_wire.sym} 200 -140 0 0 {name=l22 sig_type=std_logic lab=ap}
C {lab_wire.sym} -170 20 0 0 {name=l23 sig_type=std_logic lab=di1}
C {lab_wire.sym} 200 20 0 0 {name=l24 sig_type=std_logic lab=di2}
C {lab_pin.sym} -40 220 0 0 {name=l25 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 250 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 220 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 40 160 0 0 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 -210 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -70 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -240 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -40 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -210 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -70 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -240 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -40 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 580 -140 0 0 {name=l42 sig_type=std_logic lab=sp}
C {lab_pin.sym} -460 -190 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -460 -50 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 -220 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -460 -20 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -660 -190 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -660 -50 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -660 -220 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -660 -20 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -590 -120 0 0 {name=l52 sig_type=std_logic lab=sn}
C {lab_wire.sym} 760 200 0 0 {name=l54 sig_type=std_logic lab=apb}
C {lab_wire.sym} -760 200 0 0 {name=l55 sig_type=std_logic lab=anb}
C {lab_pin.sym} -420 520 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 520 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 640 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 760 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 490 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 490 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 790 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -420 700 0 0 {name=l65 sig_type=std_logic lab=nl}
C {lab_pin.sym} 280 420 0 0 {name=l66 sig_type=std_logic lab=frc}
C {lab_pin.sym} 320 390 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 420 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 520 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 520 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 640 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 760 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 660 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 790 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 690 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 660 0 0 {name=l76 sig_type=std_logic lab=frc}
C {lab_wire.sym} 370 470 0 0 {name=l77 sig_type=std_logic lab=nr}
C {lab_wire.sym} 420 700 0 0 {name=l78 sig_type=std_logic lab=nf}
