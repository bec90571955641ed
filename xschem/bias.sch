v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 bias.sch   constant-gm bias, references and bias_ok
------------------------------------------------------------} -800 -700 0 0 0.35 0.35 {}

T {-------------------- ports --------------------} -800 -480 0 0 0.3 0.3 {}
C {ipin.sym} -760 -420 0 0 {name=p1 lab=en}
C {opin.sym} -640 -420 0 0 {name=p2 lab=ib1}
C {opin.sym} -640 -380 0 0 {name=p3 lab=ib2}
C {opin.sym} -640 -340 0 0 {name=p4 lab=ib3}
C {opin.sym} -640 -300 0 0 {name=p5 lab=vcmi}
C {opin.sym} -640 -260 0 0 {name=p6 lab=vocm}
C {opin.sym} -640 -220 0 0 {name=p7 lab=bias_ok}
C {iopin.sym} -760 -380 0 0 {name=p8 lab=vdd}
C {iopin.sym} -760 -340 0 0 {name=p9 lab=vss}

T {-------------------- enable inverter --------------------} -520 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -500 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} -460 -170 0 0 {name=l3 lab=en_n}
C {lab_pin.sym} -460 -200 0 0 {name=l4 lab=vdd}
T {minimum, drives gates only} -440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -30 0 0 {name=l5 lab=en_n}
C {lab_pin.sym} -500 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} -460 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -460 0 0 0 {name=l8 lab=vss}
T {minimum, drives gates only} -440 40 0 0 0.2 0.2 {}

T {-------------------- beta-multiplier core --------------------} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=ncas}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdd}
T {long L, matches M4} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 260 -170 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 260 -200 0 0 {name=l16 lab=vdd}
T {1:1 mirror, 16 um2 for matching} 280 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=ncas}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
T {diode, sets the cascode gate} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 220 0 0 0 {name=l22 lab=ncas}
C {lab_pin.sym} 260 30 0 0 {name=l23 lab=m2_drain}
C {lab_pin.sym} 260 0 0 0 {name=l24 lab=vss}
T {same as MC1: M2 drain follows nbias} 280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {unit device, weak inversion, 64 um2} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=M2 l=4u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l29 lab=m2_drain}
C {lab_pin.sym} 220 200 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 260 230 0 0 {name=l31 lab=m2_source}
C {lab_pin.sym} 260 200 0 0 {name=l32 lab=vss}
T {four M1 units, K = 4} 280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 370 0 0 {name=l33 lab=m2_source}
C {lab_pin.sym} 240 430 0 0 {name=l34 lab=vss}
T {20.6k sets 2.4 uA at typ} 280 380 0 0 0.2 0.2 {}
T {The cascodes keep both nMOS drains near nbias.
Without them the weak-inversion core moves 10% with VDD,
and the PTAT share of vocm with it.} -40 480 0 0 0.2 0.2 {}

T {-------------------- power-down clamps --------------------} 440 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 460 -200 0 0 {name=l36 lab=en}
C {lab_pin.sym} 500 -170 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 500 -200 0 0 {name=l38 lab=vdd}
T {minimum, clamp only} 520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l39 lab=nbias}
C {lab_pin.sym} 460 0 0 0 {name=l40 lab=en_n}
C {lab_pin.sym} 500 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l42 lab=vss}
T {minimum, clamp only} 520 40 0 0 0.2 0.2 {}

T {-------------------- start-up --------------------} 680 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=M9A l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 700 -200 0 0 {name=l44 lab=en_n}
C {lab_pin.sym} 740 -170 0 0 {name=l45 lab=kick_a}
C {lab_pin.sym} 740 -200 0 0 {name=l46 lab=vdd}
T {weak pull-up, four in series} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M9B l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l47 lab=kick_a}
C {lab_pin.sym} 700 0 0 0 {name=l48 lab=en_n}
C {lab_pin.sym} 740 30 0 0 {name=l49 lab=kick_b}
C {lab_pin.sym} 740 0 0 0 {name=l50 lab=vdd}
T {the model stops at 10 um} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M9C l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l51 lab=kick_b}
C {lab_pin.sym} 700 200 0 0 {name=l52 lab=en_n}
C {lab_pin.sym} 740 230 0 0 {name=l53 lab=kick_c}
C {lab_pin.sym} 740 200 0 0 {name=l54 lab=vdd}
T {same as M9A} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=M9D l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l55 lab=kick_c}
C {lab_pin.sym} 700 400 0 0 {name=l56 lab=en_n}
C {lab_pin.sym} 740 430 0 0 {name=l57 lab=kick}
C {lab_pin.sym} 740 400 0 0 {name=l58 lab=vdd}
T {same as M9A} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M10 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l59 lab=kick}
C {lab_pin.sym} 940 0 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 980 30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=vss}
T {one M1 unit, holds kick low at every corner} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l63 lab=kick}
C {lab_pin.sym} 940 200 0 0 {name=l64 lab=en_n}
C {lab_pin.sym} 980 230 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=vss}
T {minimum, clamp only} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l67 lab=pbias}
C {lab_pin.sym} 940 400 0 0 {name=l68 lab=kick}
C {lab_pin.sym} 980 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=vss}
T {pulls pbias down from the zero state} 1000 440 0 0 0.2 0.2 {}

T {-------------------- op-amp currents --------------------} -40 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M13 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l71 lab=ib1_drain}
C {lab_pin.sym} -20 700 0 0 {name=l72 lab=nbias}
C {lab_pin.sym} 20 730 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l74 lab=vss}
T {two M1 units, 5.7 uA at typ} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 700 0 0 {name=M14 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 670 0 0 {name=l75 lab=ib2_drain}
C {lab_pin.sym} 220 700 0 0 {name=l76 lab=nbias}
C {lab_pin.sym} 260 730 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 260 700 0 0 {name=l78 lab=vss}
T {two M1 units, 5.7 uA at typ} 280 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 0 0 {name=M15 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l79 lab=ib3_drain}
C {lab_pin.sym} 460 700 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 500 730 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 500 700 0 0 {name=l82 lab=vss}
T {two M1 units, 5.7 uA at typ} 520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MS13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l83 lab=ib1}
C {lab_pin.sym} -20 900 0 0 {name=l84 lab=en}
C {lab_pin.sym} 20 930 0 0 {name=l85 lab=ib1_drain}
C {lab_pin.sym} 20 900 0 0 {name=l86 lab=vss}
T {off in power-down} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 900 0 0 {name=MS14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 0 {name=l87 lab=ib2}
C {lab_pin.sym} 220 900 0 0 {name=l88 lab=en}
C {lab_pin.sym} 260 930 0 0 {name=l89 lab=ib2_drain}
C {lab_pin.sym} 260 900 0 0 {name=l90 lab=vss}
T {off in power-down} 280 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=MS15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l91 lab=ib3}
C {lab_pin.sym} 460 900 0 0 {name=l92 lab=en}
C {lab_pin.sym} 500 930 0 0 {name=l93 lab=ib3_drain}
C {lab_pin.sym} 500 900 0 0 {name=l94 lab=vss}
T {off in power-down} 520 940 0 0 0.2 0.2 {}
T {The weak-inversion mirrors leaked 5 nA each with nbias at 0 V.
A drain switch stacks a second off device in power-down.} -40 1000 0 0 0.2 0.2 {}

T {-------------------- vocm and vcmi references --------------------} 1160 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPE l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l96 lab=pbias}
C {lab_pin.sym} 1220 -170 0 0 {name=l97 lab=emitter}
C {lab_pin.sym} 1220 -200 0 0 {name=l98 lab=vdd}
T {one M4 unit feeds the emitter} 1240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1200 0 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=5e-6 l=5e-6 m=1}
C {lab_pin.sym} 1220 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l101 lab=emitter}
T {25 um2, CTAT share of vocm} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=MPM l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l103 lab=pbias}
C {lab_pin.sym} 1460 -170 0 0 {name=l104 lab=vocm}
C {lab_pin.sym} 1460 -200 0 0 {name=l105 lab=vdd}
T {one M4 unit, PTAT share of vocm} 1480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RD1 w=0.5u l=320u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l106 lab=emitter}
C {lab_pin.sym} 1440 30 0 0 {name=l107 lab=vocm}
T {8 x R1, 165k} 1480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=RD2 w=0.5u l=167u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l108 lab=vocm}
C {lab_pin.sym} 1440 230 0 0 {name=l109 lab=vcmi}
T {vcmi tap at 0.35 V} 1480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=RD3 w=0.5u l=233u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 370 0 0 {name=l110 lab=vcmi}
C {lab_pin.sym} 1440 430 0 0 {name=l111 lab=vss}
T {RD2 + RD3 = 10 x R1, 206k} 1480 380 0 0 0.2 0.2 {}
T {vocm = 0.56 VEB + 4.4 I R1: the PNP's fall with temperature
cancels the rise of the core's PTAT current, and every ratio is rppd
against R1, so neither VDD nor the rppd corner sets the level.
The resistors hang below pMOS mirrors only, so they carry
no current in power-down.} 1160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 200 0 0 {name=C1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 0 {name=l112 lab=vcmi}
C {lab_pin.sym} 1680 230 0 0 {name=l113 lab=vss}
T {3.75 pF holds vcmi against switch kicks} 1700 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l114 lab=vocm}
C {lab_pin.sym} 1680 430 0 0 {name=l115 lab=vss}
T {2 pF, 0.2 us with 92k} 1700 380 0 0 0.2 0.2 {}

T {-------------------- bias_ok current detector --------------------} 2320 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=M22 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l116 lab=mirror}
C {lab_pin.sym} 2340 0 0 0 {name=l117 lab=nbias}
C {lab_pin.sym} 2380 30 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l119 lab=vss}
T {half M1, I/2} 2400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -200 0 0 {name=M23 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -230 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 2340 -200 0 0 {name=l121 lab=mirror}
C {lab_pin.sym} 2380 -170 0 0 {name=l122 lab=mirror}
C {lab_pin.sym} 2380 -200 0 0 {name=l123 lab=vdd}
T {diode for M24} 2400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=M24 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l125 lab=mirror}
C {lab_pin.sym} 2620 -170 0 0 {name=l126 lab=detect}
C {lab_pin.sym} 2620 -200 0 0 {name=l127 lab=vdd}
T {four M23, sources 2 I} 2640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M25 l=4u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l128 lab=detect}
C {lab_pin.sym} 2580 0 0 0 {name=l129 lab=nbias}
C {lab_pin.sym} 2620 30 0 0 {name=l130 lab=m25_source}
C {lab_pin.sym} 2620 0 0 0 {name=l131 lab=vss}
T {eight M1 units over 4 x R1} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 200 0 0 {name=R4 w=0.5u l=160u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 170 0 0 {name=l132 lab=m25_source}
C {lab_pin.sym} 2600 230 0 0 {name=l133 lab=vss}
T {four R1 lengths} 2640 180 0 0 0.2 0.2 {}
T {M25 sinks about I/2 at the operating point, so M24 wins by 4.8x.
Near zero current M25 has almost no degeneration and wins by 2x,
so bias_ok rises at 4 to 7% of the final current.} 2320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -200 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -230 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 2820 -200 0 0 {name=l135 lab=en}
C {lab_pin.sym} 2860 -170 0 0 {name=l136 lab=mirror}
C {lab_pin.sym} 2860 -200 0 0 {name=l137 lab=vdd}
T {minimum, holds M24 off in power-down} 2880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 0 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -30 0 0 {name=l138 lab=detect}
C {lab_pin.sym} 2820 0 0 0 {name=l139 lab=en_n}
C {lab_pin.sym} 2860 30 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 2860 0 0 0 {name=l141 lab=vss}
T {minimum, reset only} 2880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -230 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 3060 -200 0 0 {name=l143 lab=detect}
C {lab_pin.sym} 3100 -170 0 0 {name=l144 lab=detect_n}
C {lab_pin.sym} 3100 -200 0 0 {name=l145 lab=vdd}
T {minimum inverter} 3120 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 0 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l146 lab=detect_n}
C {lab_pin.sym} 3060 0 0 0 {name=l147 lab=detect}
C {lab_pin.sym} 3100 30 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 3100 0 0 0 {name=l149 lab=vss}
T {minimum inverter} 3120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -230 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 3300 -200 0 0 {name=l151 lab=detect_n}
C {lab_pin.sym} 3340 -170 0 0 {name=l152 lab=bias_ok}
C {lab_pin.sym} 3340 -200 0 0 {name=l153 lab=vdd}
T {1 um, drives one buffer input} 3360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 0 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -30 0 0 {name=l154 lab=bias_ok}
C {lab_pin.sym} 3300 0 0 0 {name=l155 lab=detect_n}
C {lab_pin.sym} 3340 30 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 3340 0 0 0 {name=l157 lab=vss}
T {minimum, drives one buffer input} 3360 40 0 0 0.2 0.2 {}
