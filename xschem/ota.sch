v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
 ota.sch   fully differential two-stage Miller op-amp
--------------------------------------------------------------------} -440 -400 0 0 0.4 0.4 {}
T {Ports, in netlist order} -440 -230 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -160 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 -40 0 0 {name=p6 lab=vocm}
C {ipin.sym} -400 0 0 0 {name=p7 lab=p1}
C {ipin.sym} -400 40 0 0 {name=p8 lab=p1b}
C {ipin.sym} -400 80 0 0 {name=p9 lab=p2}
C {ipin.sym} -400 120 0 0 {name=p10 lab=p2b}
C {ipin.sym} -400 160 0 0 {name=p11 lab=en}
C {iopin.sym} -300 -80 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p13 lab=vss}

T {-------------------- bias line and pMOS current sources --------------------} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {5 uA diode, half the replica tail} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPUB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {minimum, off-state pull-up only} 240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MTAIL l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2x MIB, 10 uA tail, fixed by replica} 440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCM l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {copy of MIB, 5 uA at vcmfb = ib} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3P l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA second stage, 2x MIB} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3N l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {matches M3P} 1040 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPUC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {long L, vcmfb is a dynamic node} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MINVP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {small enable inverter} 1440 -60 0 0 0.15 0.15 {}

T {-------------------- input pair --------------------} 360 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MINP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 230 0 0 {name=l35 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {fixed by replica, 16 um2 for offset} 440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MINN l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {matches MINP} 640 250 0 0 0.15 0.15 {}

T {-------------------- nMOS self-cascodes, upper devices --------------------} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MLPC l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 sig_type=std_logic lab=x1p}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 430 0 0 {name=l43 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {W/L 24x MLP, raises load ro} 40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MLNC l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l45 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 180 400 0 0 {name=l46 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 430 0 0 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {matches MLPC} 240 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MDNC l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l49 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 400 0 0 {name=l50 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 430 0 0 {name=l51 sig_type=std_logic lab=sd}
C {lab_pin.sym} 420 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1:1 replica of one load} 440 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M2PC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 400 0 0 {name=l54 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 620 430 0 0 {name=l55 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 620 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {W/L 5x M2P, gain at 0.3 V out} 640 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M2NC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {matches M2PC} 840 450 0 0 0.15 0.15 {}

T {-------------------- nMOS self-cascodes, lower devices --------------------} -40 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MLP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {5 uA load, 8 um2 for offset} 40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MLN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l65 sig_type=std_logic lab=sn}
C {lab_pin.sym} 180 600 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 630 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {matches MLP} 240 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MDN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l69 sig_type=std_logic lab=sd}
C {lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {1:1 with MLP, CMFB mirror} 440 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M2P l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 580 600 0 0 {name=l74 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 620 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {sets x1 near 0.46 V at 10 uA} 640 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M2N l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l77 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 780 600 0 0 {name=l78 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 820 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {matches M2P} 840 650 0 0 0.15 0.15 {}

T {-------------------- power-down --------------------} -40 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l81 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 800 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 830 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l84 sig_type=std_logic lab=vss}
T {minimum pull-down} 40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MPDXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l85 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 180 800 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 830 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {minimum pull-down} 240 850 0 0 0.15 0.15 {}
T {output hold in power-down} 800 850 0 0 0.15 0.15 {}
T {input hold in power-down} 1200 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MPDIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l209 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1180 800 0 0 {name=l210 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 830 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MPDIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l213 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1380 800 0 0 {name=l214 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 830 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MPDOP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l201 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 800 0 0 {name=l202 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 830 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MPDON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l205 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 800 0 0 {name=l206 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 830 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MPDXN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l89 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 380 800 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 830 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l92 sig_type=std_logic lab=vss}
T {minimum pull-down} 440 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MINVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l93 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 800 0 0 {name=l94 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 830 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l96 sig_type=std_logic lab=vss}
T {small enable inverter} 640 850 0 0 0.15 0.15 {}

T {-------------------- Miller compensation and CMFB capacitors --------------------} -40 920 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RZP w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l97 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 0 1030 0 0 {name=l98 sig_type=std_logic lab=zp}
T {15.6 kOhm, zero placed near p2} 20 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RZN w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=l99 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 200 1030 0 0 {name=l100 sig_type=std_logic lab=zn}
T {matches RZP} 220 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CCP model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l101 sig_type=std_logic lab=zp}
C {lab_pin.sym} 400 1030 0 0 {name=l102 sig_type=std_logic lab=outp}
T {1.18 pF, crossover 32 Mrad/s slow} 420 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CCN model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l103 sig_type=std_logic lab=zn}
C {lab_pin.sym} 600 1030 0 0 {name=l104 sig_type=std_logic lab=outn}
T {matches CCP} 620 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CSP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l105 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 800 1030 0 0 {name=l106 sig_type=std_logic lab=outp}
T {38 fF CM sense, small output load} 820 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=CSN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l107 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1000 1030 0 0 {name=l108 sig_type=std_logic lab=outn}
T {matches CSP} 1020 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CRP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l109 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 1200 1030 0 0 {name=l110 sig_type=std_logic lab=rap}
T {75 fF, 2x CSP for fast start-up} 1220 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=CRN model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l111 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 1400 1030 0 0 {name=l112 sig_type=std_logic lab=ran}
T {matches CRP} 1420 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=CX model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l113 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1600 1030 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {152 fF, lowers CM crossover} 1620 1050 0 0 0.15 0.15 {}
T {CX divides the CM sense down so that the CMFB loop crosses below the pole at nb. It is returned to vdd because MCM is referred to vdd.} 1600 1090 0 0 0.15 0.15 {}

T {-------------------- CMFB switches, nMOS halves --------------------} -40 1120 0 0 0.3 0.3 {}
T {Cr is refreshed to vocm and ib on p1 and placed across CS on p2, the integrating phase.} -40 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l115 sig_type=std_logic lab=rap}
C {lab_pin.sym} -20 1200 0 0 {name=l116 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 1230 0 0 {name=l117 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 20 1200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {Ron x Cr under 1 ns} 40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l119 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 180 1200 0 0 {name=l120 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 1230 0 0 {name=l121 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 1200 0 0 {name=l122 sig_type=std_logic lab=vss}
T {as MS1N} 240 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MS3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l123 sig_type=std_logic lab=ran}
C {lab_pin.sym} 380 1200 0 0 {name=l124 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 1230 0 0 {name=l125 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 420 1200 0 0 {name=l126 sig_type=std_logic lab=vss}
T {as MS1N} 440 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MS4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l127 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 580 1200 0 0 {name=l128 sig_type=std_logic lab=p1}
C {lab_pin.sym} 620 1230 0 0 {name=l129 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 1200 0 0 {name=l130 sig_type=std_logic lab=vss}
T {as MS1N} 640 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MS5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l131 sig_type=std_logic lab=rap}
C {lab_pin.sym} 780 1200 0 0 {name=l132 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 1230 0 0 {name=l133 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 1200 0 0 {name=l134 sig_type=std_logic lab=vss}
T {as MS1N} 840 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MS6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l135 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 980 1200 0 0 {name=l136 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 1230 0 0 {name=l137 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1020 1200 0 0 {name=l138 sig_type=std_logic lab=vss}
T {as MS1N} 1040 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MS7N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l139 sig_type=std_logic lab=ran}
C {lab_pin.sym} 1180 1200 0 0 {name=l140 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1220 1230 0 0 {name=l141 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 1200 0 0 {name=l142 sig_type=std_logic lab=vss}
T {as MS1N} 1240 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MS8N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l143 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 1380 1200 0 0 {name=l144 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 1230 0 0 {name=l145 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1420 1200 0 0 {name=l146 sig_type=std_logic lab=vss}
T {as MS1N} 1440 1250 0 0 0.15 0.15 {}

T {-------------------- CMFB switches, pMOS halves --------------------} -40 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MS1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l147 sig_type=std_logic lab=rap}
C {lab_pin.sym} -20 1400 0 0 {name=l148 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 20 1430 0 0 {name=l149 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 20 1400 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {2x nMOS width for equal Ron} 40 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MS2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l151 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 180 1400 0 0 {name=l152 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 220 1430 0 0 {name=l153 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 1400 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {as MS1P} 240 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MS3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l155 sig_type=std_logic lab=ran}
C {lab_pin.sym} 380 1400 0 0 {name=l156 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 420 1430 0 0 {name=l157 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 420 1400 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {as MS1P} 440 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MS4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l159 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 580 1400 0 0 {name=l160 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 620 1430 0 0 {name=l161 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 1400 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {as MS1P} 640 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MS5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l163 sig_type=std_logic lab=rap}
C {lab_pin.sym} 780 1400 0 0 {name=l164 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 820 1430 0 0 {name=l165 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 1400 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {as MS1P} 840 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MS6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l167 sig_type=std_logic lab=rbp}
C {lab_pin.sym} 980 1400 0 0 {name=l168 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1020 1430 0 0 {name=l169 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1020 1400 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {as MS1P} 1040 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MS7P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l171 sig_type=std_logic lab=ran}
C {lab_pin.sym} 1180 1400 0 0 {name=l172 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1220 1430 0 0 {name=l173 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 1400 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {as MS1P} 1240 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MS8P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l175 sig_type=std_logic lab=rbn}
C {lab_pin.sym} 1380 1400 0 0 {name=l176 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1420 1430 0 0 {name=l177 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1420 1400 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {as MS1P} 1440 1450 0 0 0.15 0.15 {}
