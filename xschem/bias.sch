v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch
Constant-gm bias, references, current and supply detectors
------------------------------------------------------------} -800 -700 0 0 0.35 0.35 {}
T {ports} -800 -480 0 0 0.3 0.3 {}
C {ipin.sym} -760 -420 0 0 {name=p1 lab=en}
C {ipin.sym} -760 -300 0 0 {name=p10 lab=inp}
C {ipin.sym} -760 -260 0 0 {name=p11 lab=inn}
C {opin.sym} -640 -420 0 0 {name=p2 lab=ib1}
C {opin.sym} -640 -380 0 0 {name=p3 lab=ib2}
C {opin.sym} -640 -340 0 0 {name=p4 lab=ib3}
C {opin.sym} -640 -300 0 0 {name=p5 lab=vcmi}
C {opin.sym} -640 -260 0 0 {name=p6 lab=vocm}
C {opin.sym} -640 -220 0 0 {name=p7 lab=bias_ok}
C {iopin.sym} -760 -380 0 0 {name=p8 lab=vdd}
C {iopin.sym} -760 -340 0 0 {name=p9 lab=vss}

T {enable inverter} -520 -320 0 0 0.3 0.3 {}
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

T {beta-multiplier core} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdd}
T {long L, matches M4} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 260 -170 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 260 -200 0 0 {name=l16 lab=vdd}
T {1:1 pMOS mirror} 280 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
T {unit device, near weak inversion} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 220 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 260 30 0 0 {name=l23 lab=m2_source}
C {lab_pin.sym} 260 0 0 0 {name=l24 lab=vss}
T {four M1 units, K = 4} 280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=R1 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 170 0 0 {name=l25 lab=m2_source}
C {lab_pin.sym} 240 230 0 0 {name=l26 lab=vss}
T {33.5k sets 2.2 uA at typ} 280 180 0 0 0.2 0.2 {}

T {power-down clamps} 440 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 460 -200 0 0 {name=l28 lab=en}
C {lab_pin.sym} 500 -170 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 500 -200 0 0 {name=l30 lab=vdd}
T {minimum, clamp only} 520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -30 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} -260 0 0 0 {name=l32 lab=en_n}
C {lab_pin.sym} -220 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l34 lab=vss}
T {minimum, clamp only} -200 40 0 0 0.2 0.2 {}

T {start-up} 680 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=M9 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 700 -200 0 0 {name=l36 lab=en_n}
C {lab_pin.sym} 740 -170 0 0 {name=l37 lab=kick}
C {lab_pin.sym} 740 -200 0 0 {name=l38 lab=vdd}
T {weak pull-up, 0.15 uA when running} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l39 lab=kick}
C {lab_pin.sym} 700 0 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 740 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l42 lab=vss}
T {overpowers M9 once nbias is up} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l43 lab=kick}
C {lab_pin.sym} 940 0 0 0 {name=l44 lab=en_n}
C {lab_pin.sym} 980 30 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=vss}
T {minimum, clamp only} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 460 0 0 0 {name=l48 lab=kick}
C {lab_pin.sym} 500 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l50 lab=vss}
T {pulls pbias down from the zero state} 520 40 0 0 0.2 0.2 {}

T {op-amp currents} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M13 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=ib1}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 20 430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l54 lab=vss}
T {two M1 units, 5 uA} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=M14 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l55 lab=ib2}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 260 430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 260 400 0 0 {name=l58 lab=vss}
T {two M1 units, 5 uA} 280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M15 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l59 lab=ib3}
C {lab_pin.sym} 460 400 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 500 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l62 lab=vss}
T {two M1 units, 5 uA} 520 440 0 0 0.2 0.2 {}

T {VCMI from input pair and tail replica} 1160 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l64 lab=en_n}
C {lab_pin.sym} 1220 -170 0 0 {name=l65 lab=vcmi_top}
C {lab_pin.sym} 1220 -200 0 0 {name=l66 lab=vdd}
T {wide switch, drops under 5 mV} 1240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M18 l=2.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l67 lab=vcmi_top}
C {lab_pin.sym} 1180 0 0 0 {name=l68 lab=vcmi}
C {lab_pin.sym} 1220 30 0 0 {name=l69 lab=vcmi_mid}
C {lab_pin.sym} 1220 0 0 0 {name=l70 lab=vdd}
T {tail replica at about 4x the tail current density,
so its drop is the tail Vds,sat plus margin} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l71 lab=vcmi_mid}
C {lab_pin.sym} 1180 200 0 0 {name=l72 lab=vcmi}
C {lab_pin.sym} 1220 230 0 0 {name=l73 lab=vcmi}
C {lab_pin.sym} 1220 200 0 0 {name=l74 lab=vdd}
T {half of one input device at half current,
bulk at vdd as in the op-amp} 1240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l75 lab=vcmi}
C {lab_pin.sym} 1180 400 0 0 {name=l76 lab=nbias}
C {lab_pin.sym} 1220 430 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l78 lab=vss}
T {one M1 unit} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l79 lab=vcmi}
C {lab_pin.sym} 1420 400 0 0 {name=l80 lab=en_n}
C {lab_pin.sym} 1460 430 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1460 400 0 0 {name=l82 lab=vss}
T {minimum, clamp only} 1480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=C1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l83 lab=vcmi}
C {lab_pin.sym} 1560 230 0 0 {name=l84 lab=vss}
T {3.75 pF holds vcmi against switch kicks} 1580 180 0 0 0.2 0.2 {}

T {VOCM: the input common mode, 0.6 V at every supply} 1880 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1940 0 0 0 {name=R2 w=0.5u l=74u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l89 lab=vocm_p}
C {lab_pin.sym} 1940 30 0 0 {name=l90 lab=vocm}
T {219k: 0.5% of a 1k source, no supply current} 1980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1940 200 0 0 {name=R3 w=0.5u l=74u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 170 0 0 {name=l91 lab=vocm_n}
C {lab_pin.sym} 1940 230 0 0 {name=l92 lab=vocm}
T {same as R2, so the tone cancels at vocm} 1980 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 200 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 170 0 0 {name=l93 lab=vocm}
C {lab_pin.sym} 2080 230 0 0 {name=l94 lab=vss}
T {2 pF, 0.33 us with 110k and the load} 2100 180 0 0 0.2 0.2 {}

T {bias_ok current detector} 2320 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=M22 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l95 lab=mirror}
C {lab_pin.sym} 2340 0 0 0 {name=l96 lab=nbias}
C {lab_pin.sym} 2380 30 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l98 lab=vss}
T {half M1, reads I from nbias alone} 2400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -200 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -230 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2340 -200 0 0 {name=l100 lab=mirror}
C {lab_pin.sym} 2380 -170 0 0 {name=l101 lab=mirror}
C {lab_pin.sym} 2380 -200 0 0 {name=l102 lab=vdd}
T {reference for M24, same L} 2400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=M24 l=2u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l104 lab=mirror}
C {lab_pin.sym} 2620 -170 0 0 {name=l105 lab=detect}
C {lab_pin.sym} 2620 -200 0 0 {name=l106 lab=vdd}
T {1.15 x M23: 1.9x surplus at the final point} 2640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M25 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l107 lab=detect}
C {lab_pin.sym} 2580 0 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 2620 30 0 0 {name=l109 lab=m25_source}
C {lab_pin.sym} 2620 0 0 0 {name=l110 lab=vss}
T {half M2 over 4 x R1: sinks 0.3 I at the final point, against 0.575 I from M24} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 200 0 0 {name=R4 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 170 0 0 {name=l111 lab=m25_source}
C {lab_pin.sym} 2620 230 0 0 {name=l112 lab=detect_mid}
C {sg13g2_pr/rppd.sym} 2620 400 0 0 {name=R5 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 370 0 0 {name=l113 lab=detect_mid}
C {lab_pin.sym} 2620 430 0 0 {name=l114 lab=detect_mid2}
T {R4 to R7 are four R1 units} 2660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 600 0 0 {name=R6 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 570 0 0 {name=l135 lab=detect_mid2}
C {lab_pin.sym} 2620 630 0 0 {name=l136 lab=detect_mid3}
C {sg13g2_pr/rppd.sym} 2620 800 0 0 {name=R7 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 770 0 0 {name=l137 lab=detect_mid3}
C {lab_pin.sym} 2620 830 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 0 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -30 0 0 {name=l115 lab=detect}
C {lab_pin.sym} 2820 0 0 0 {name=l116 lab=en_n}
C {lab_pin.sym} 2860 30 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2860 0 0 0 {name=l118 lab=vss}
T {minimum, reset only} 2880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -230 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 3060 -200 0 0 {name=l120 lab=detect}
C {lab_pin.sym} 3100 -170 0 0 {name=l121 lab=detect_n}
C {lab_pin.sym} 3100 -200 0 0 {name=l122 lab=vdd}
T {minimum inverter} 3120 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 0 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l123 lab=detect_n}
C {lab_pin.sym} 3060 0 0 0 {name=l124 lab=detect}
C {lab_pin.sym} 3100 30 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 3100 0 0 0 {name=l126 lab=vss}
T {minimum inverter} 3120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -230 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 3300 -200 0 0 {name=l128 lab=detect_n}
C {lab_pin.sym} 3340 -170 0 0 {name=l129 lab=bias_ok}
C {lab_pin.sym} 3340 -200 0 0 {name=l130 lab=vdd}
T {1 um, drives one buffer input} 3360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 0 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -30 0 0 {name=l131 lab=bias_ok}
C {lab_pin.sym} 3300 0 0 0 {name=l132 lab=detect_n}
C {lab_pin.sym} 3340 30 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 3340 0 0 0 {name=l134 lab=vss}
T {minimum, drives one buffer input} 3360 40 0 0 0.2 0.2 {}

T {input switches, open in power-down} 1880 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -600 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -630 0 0 {name=l139 lab=inp}
C {lab_pin.sym} 1900 -600 0 0 {name=l140 lab=en}
C {lab_pin.sym} 1940 -570 0 0 {name=l141 lab=vocm_p}
C {lab_pin.sym} 1940 -600 0 0 {name=l142 lab=vss}
T {1u/2u pair: under 70k at slow_cold, against 219k} 1960 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -600 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -630 0 0 {name=l143 lab=vocm_p}
C {lab_pin.sym} 2140 -600 0 0 {name=l144 lab=en_n}
C {lab_pin.sym} 2180 -570 0 0 {name=l145 lab=inp}
C {lab_pin.sym} 2180 -600 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l147 lab=inn}
C {lab_pin.sym} 2380 -600 0 0 {name=l148 lab=en}
C {lab_pin.sym} 2420 -570 0 0 {name=l149 lab=vocm_n}
C {lab_pin.sym} 2420 -600 0 0 {name=l150 lab=vss}
T {same as M21} 2440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -600 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -630 0 0 {name=l151 lab=vocm_n}
C {lab_pin.sym} 2620 -600 0 0 {name=l152 lab=en_n}
C {lab_pin.sym} 2660 -570 0 0 {name=l153 lab=inn}
C {lab_pin.sym} 2660 -600 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -600 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -630 0 0 {name=l155 lab=vocm}
C {lab_pin.sym} 2860 -600 0 0 {name=l156 lab=en_n}
C {lab_pin.sym} 2900 -570 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2900 -600 0 0 {name=l158 lab=vss}
T {minimum, holds vocm in power-down} 2920 -560 0 0 0.2 0.2 {}

T {supply detector} 3600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -200 0 0 {name=M35 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -170 0 0 {name=l1001 lab=supply_gate}
C {lab_pin.sym} 3620 -200 0 0 {name=l1002 lab=supply_gate}
C {lab_pin.sym} 3660 -230 0 0 {name=l1003 lab=vdd}
C {lab_pin.sym} 3660 -200 0 0 {name=l1004 lab=vdd}
T {diode, same size as M4} 3680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -200 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3900 -170 0 0 {name=l1005 lab=supply_gate}
C {lab_pin.sym} 3860 -200 0 0 {name=l1006 lab=en}
C {lab_pin.sym} 3900 -230 0 0 {name=l1007 lab=vdd}
C {lab_pin.sym} 3900 -200 0 0 {name=l1008 lab=vdd}
T {minimum, clamp only} 3920 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3660 0 0 0 {name=R8 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3660 -30 0 0 {name=l1009 lab=supply_gate}
C {lab_pin.sym} 3660 30 0 0 {name=l1010 lab=supply_r1}
T {R8 to R12 are five R1 units} 3700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3660 200 0 0 {name=R9 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3660 170 0 0 {name=l1011 lab=supply_r1}
C {lab_pin.sym} 3660 230 0 0 {name=l1012 lab=supply_r2}
C {sg13g2_pr/rppd.sym} 3660 400 0 0 {name=R10 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3660 370 0 0 {name=l1013 lab=supply_r2}
C {lab_pin.sym} 3660 430 0 0 {name=l1014 lab=supply_r3}
C {sg13g2_pr/rppd.sym} 3660 600 0 0 {name=R11 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3660 570 0 0 {name=l1015 lab=supply_r3}
C {lab_pin.sym} 3660 630 0 0 {name=l1016 lab=supply_r4}
C {sg13g2_pr/rppd.sym} 3660 800 0 0 {name=R12 w=0.5u l=65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3660 770 0 0 {name=l1017 lab=supply_r4}
C {lab_pin.sym} 3660 830 0 0 {name=l1018 lab=supply_r5}
C {sg13g2_pr/rppd.sym} 3660 1000 0 0 {name=R13 w=0.5u l=32.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3660 970 0 0 {name=l1019 lab=supply_r5}
C {lab_pin.sym} 3660 1030 0 0 {name=l1020 lab=supply_diode}
T {half unit, shorted by M37 once the supply is up} 3700 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 1000 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 970 0 0 {name=l1021 lab=supply_r5}
C {lab_pin.sym} 3860 1000 0 0 {name=l1022 lab=supply_ok}
C {lab_pin.sym} 3900 1030 0 0 {name=l1023 lab=supply_diode}
C {lab_pin.sym} 3900 1000 0 0 {name=l1024 lab=vss}
T {hysteresis switch, 2u for the cold corner} 3920 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1200 0 0 {name=M38 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1170 0 0 {name=l1025 lab=supply_diode}
C {lab_pin.sym} 3620 1200 0 0 {name=l1026 lab=supply_diode}
C {lab_pin.sym} 3660 1230 0 0 {name=l1027 lab=supply_foot}
C {lab_pin.sym} 3660 1200 0 0 {name=l1028 lab=vss}
T {one M1 unit} 3680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1400 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1370 0 0 {name=l1029 lab=supply_foot}
C {lab_pin.sym} 3620 1400 0 0 {name=l1030 lab=en}
C {lab_pin.sym} 3660 1430 0 0 {name=l1031 lab=vss}
C {lab_pin.sym} 3660 1400 0 0 {name=l1032 lab=vss}
T {wide switch, drops under 5 mV} 3680 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -200 0 0 {name=M40 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 -170 0 0 {name=l1033 lab=supply_sense}
C {lab_pin.sym} 4100 -200 0 0 {name=l1034 lab=supply_gate}
C {lab_pin.sym} 4140 -230 0 0 {name=l1035 lab=vdd}
C {lab_pin.sym} 4140 -200 0 0 {name=l1036 lab=vdd}
T {1:1 with M35} 4160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 0 0 0 {name=M41 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -30 0 0 {name=l1037 lab=supply_sense}
C {lab_pin.sym} 4100 0 0 0 {name=l1038 lab=nbias}
C {lab_pin.sym} 4140 30 0 0 {name=l1039 lab=vss}
C {lab_pin.sym} 4140 0 0 0 {name=l1040 lab=vss}
T {half M1, trips at half the bias current} 4160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 0 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 -30 0 0 {name=l1041 lab=supply_sense}
C {lab_pin.sym} 4340 0 0 0 {name=l1042 lab=en_n}
C {lab_pin.sym} 4380 30 0 0 {name=l1043 lab=vss}
C {lab_pin.sym} 4380 0 0 0 {name=l1044 lab=vss}
T {minimum, clamp only} 4400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -200 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -170 0 0 {name=l1045 lab=supply_sense_n}
C {lab_pin.sym} 4580 -200 0 0 {name=l1046 lab=supply_sense}
C {lab_pin.sym} 4620 -230 0 0 {name=l1047 lab=vdd}
C {lab_pin.sym} 4620 -200 0 0 {name=l1048 lab=vdd}
T {minimum inverter} 4640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 0 {name=l1049 lab=supply_sense_n}
C {lab_pin.sym} 4580 0 0 0 {name=l1050 lab=supply_sense}
C {lab_pin.sym} 4620 30 0 0 {name=l1051 lab=vss}
C {lab_pin.sym} 4620 0 0 0 {name=l1052 lab=vss}
T {minimum inverter} 4640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 -200 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4860 -170 0 0 {name=l1053 lab=supply_ok}
C {lab_pin.sym} 4820 -200 0 0 {name=l1054 lab=supply_sense_n}
C {lab_pin.sym} 4860 -230 0 0 {name=l1055 lab=vdd}
C {lab_pin.sym} 4860 -200 0 0 {name=l1056 lab=vdd}
T {minimum inverter} 4880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 0 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 -30 0 0 {name=l1057 lab=supply_ok}
C {lab_pin.sym} 4820 0 0 0 {name=l1058 lab=supply_sense_n}
C {lab_pin.sym} 4860 30 0 0 {name=l1059 lab=vss}
C {lab_pin.sym} 4860 0 0 0 {name=l1060 lab=vss}
T {minimum inverter} 4880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 0 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 0 {name=l1061 lab=detect}
C {lab_pin.sym} 5060 0 0 0 {name=l1062 lab=supply_sense_n}
C {lab_pin.sym} 5100 30 0 0 {name=l1063 lab=vss}
C {lab_pin.sym} 5100 0 0 0 {name=l1064 lab=vss}
T {holds detect low until the supply is up} 5120 40 0 0 0.2 0.2 {}
