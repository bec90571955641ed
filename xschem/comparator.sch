v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM comparator with capacitive offset trim} -600 -720 0 0 0.4 0.4 {}
T {ports} -600 -480 0 0 0.3 0.3 {}
C {ipin.sym} -600 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -390 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=vocm}
C {ipin.sym} -600 -330 0 0 {name=p4 lab=ck}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=cal}
C {ipin.sym} -600 -270 0 0 {name=p6 lab=thr}
C {ipin.sym} -600 -240 0 0 {name=p7 lab=t0}
C {ipin.sym} -600 -210 0 0 {name=p8 lab=t1}
C {ipin.sym} -600 -180 0 0 {name=p9 lab=t2}
C {ipin.sym} -600 -150 0 0 {name=p10 lab=t3}
C {ipin.sym} -600 -120 0 0 {name=p11 lab=t4}
C {ipin.sym} -600 -105 0 0 {name=p15 lab=en}
C {opin.sym} -560 -90 0 0 {name=p12 lab=out}
C {iopin.sym} -600 -60 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 -30 0 0 {name=p14 lab=vss}

T {StrongARM latch} 0 -560 0 0 0.3 0.3 {}
T {precharge: minimum length, reset has 500 ns} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lM9s lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=lM9g lab=ck}
C {lab_pin.sym} 20 -370 0 0 {name=lM9d lab=xp}
C {lab_pin.sym} 20 -400 0 0 {name=lM9b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=lM7s lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=lM7g lab=ck}
C {lab_pin.sym} 220 -370 0 0 {name=lM7d lab=outn}
C {lab_pin.sym} 220 -400 0 0 {name=lM7b lab=vdd}
T {latch pMOS: 0.6 um2 for Vt matching} 400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=lM5s lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=lM5g lab=outp}
C {lab_pin.sym} 420 -370 0 0 {name=lM5d lab=outn}
C {lab_pin.sym} 420 -400 0 0 {name=lM5b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=lM6s lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=lM6g lab=outn}
C {lab_pin.sym} 620 -370 0 0 {name=lM6d lab=outp}
C {lab_pin.sym} 620 -400 0 0 {name=lM6b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=lM8s lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=lM8g lab=ck}
C {lab_pin.sym} 820 -370 0 0 {name=lM8d lab=outp}
C {lab_pin.sym} 820 -400 0 0 {name=lM8b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=lM10s lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=lM10g lab=ck}
C {lab_pin.sym} 1020 -370 0 0 {name=lM10d lab=xn}
C {lab_pin.sym} 1020 -400 0 0 {name=lM10b lab=vdd}
T {latch nMOS: 0.6 um2 for Vt matching} 700 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=lM3d lab=outn}
C {lab_pin.sym} 380 -200 0 0 {name=lM3g lab=outp}
C {lab_pin.sym} 420 -170 0 0 {name=lM3s lab=xp}
C {lab_pin.sym} 420 -200 0 0 {name=lM3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=lM4d lab=outp}
C {lab_pin.sym} 580 -200 0 0 {name=lM4g lab=outn}
C {lab_pin.sym} 620 -170 0 0 {name=lM4s lab=xn}
C {lab_pin.sym} 620 -200 0 0 {name=lM4b lab=vss}
T {input pair: W/L 64 keeps it in weak inversion, 16 um2 for matching} 700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=lM1d lab=xp}
C {lab_pin.sym} 380 0 0 0 {name=lM1g lab=gp}
C {lab_pin.sym} 420 30 0 0 {name=lM1s lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=lM1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lM2d lab=xn}
C {lab_pin.sym} 580 0 0 0 {name=lM2g lab=gn}
C {lab_pin.sym} 620 30 0 0 {name=lM2s lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=lM2b lab=vss}
T {tail: long and narrow, limits the current so the pair stays in weak inversion} 600 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=Mt l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=lMtd lab=tail}
C {lab_pin.sym} 480 200 0 0 {name=lMtg lab=ck}
C {lab_pin.sym} 520 230 0 0 {name=lMts lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=lMtb lab=vss}

T {output SR latch, NAND pair, holds the decision through reset} 1400 -560 0 0 0.3 0.3 {}
T {minimum size, it only drives the search input} 1400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=Ml1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=lMl1s lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=lMl1g lab=outn}
C {lab_pin.sym} 1420 -370 0 0 {name=lMl1d lab=out}
C {lab_pin.sym} 1420 -400 0 0 {name=lMl1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Ml2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=lMl2s lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=lMl2g lab=outb}
C {lab_pin.sym} 1620 -370 0 0 {name=lMl2d lab=out}
C {lab_pin.sym} 1620 -400 0 0 {name=lMl2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=Ml3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=lMl3d lab=out}
C {lab_pin.sym} 1380 -200 0 0 {name=lMl3g lab=outn}
C {lab_pin.sym} 1420 -170 0 0 {name=lMl3s lab=nand1}
C {lab_pin.sym} 1420 -200 0 0 {name=lMl3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Ml4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=lMl4d lab=nand1}
C {lab_pin.sym} 1380 0 0 0 {name=lMl4g lab=outb}
C {lab_pin.sym} 1420 30 0 0 {name=lMl4s lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=lMl4b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=Ml5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=lMl5s lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=lMl5g lab=outp}
C {lab_pin.sym} 1820 -370 0 0 {name=lMl5d lab=outb}
C {lab_pin.sym} 1820 -400 0 0 {name=lMl5b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=Ml6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=lMl6s lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=lMl6g lab=out}
C {lab_pin.sym} 2020 -370 0 0 {name=lMl6d lab=outb}
C {lab_pin.sym} 2020 -400 0 0 {name=lMl6b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=Ml7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=lMl7d lab=outb}
C {lab_pin.sym} 1780 -200 0 0 {name=lMl7g lab=outp}
C {lab_pin.sym} 1820 -170 0 0 {name=lMl7s lab=nand2}
C {lab_pin.sym} 1820 -200 0 0 {name=lMl7b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Ml8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=lMl8d lab=nand2}
C {lab_pin.sym} 1780 0 0 0 {name=lMl8g lab=out}
C {lab_pin.sym} 1820 30 0 0 {name=lMl8s lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=lMl8b lab=vss}

T {input switches, cal=1 shorts both gates to vocm} 0 300 0 0 0.3 0.3 {}
T {transmission gates: sized at slow_cold, where both halves are near threshold at vocm} 0 340 0 0 0.2 0.2 {}
T {Narrower gates left the search's offset up to 2 mV from the held-code trials there,} 1600 340 0 0 0.2 0.2 {}
T {likely the latch's kick-back through their unequal resistance.} 1600 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Ms1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=lMs1d lab=inp}
C {lab_pin.sym} -20 400 0 0 {name=lMs1g lab=calb}
C {lab_pin.sym} 20 430 0 0 {name=lMs1s lab=gp}
C {lab_pin.sym} 20 400 0 0 {name=lMs1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Ms2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=lMs2s lab=inp}
C {lab_pin.sym} 180 400 0 0 {name=lMs2g lab=cal}
C {lab_pin.sym} 220 430 0 0 {name=lMs2d lab=gp}
C {lab_pin.sym} 220 400 0 0 {name=lMs2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Ms3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=lMs3d lab=inn}
C {lab_pin.sym} 380 400 0 0 {name=lMs3g lab=calb}
C {lab_pin.sym} 420 430 0 0 {name=lMs3s lab=gn}
C {lab_pin.sym} 420 400 0 0 {name=lMs3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Ms4 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=lMs4s lab=inn}
C {lab_pin.sym} 580 400 0 0 {name=lMs4g lab=cal}
C {lab_pin.sym} 620 430 0 0 {name=lMs4d lab=gn}
C {lab_pin.sym} 620 400 0 0 {name=lMs4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Ms5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=lMs5d lab=vocm}
C {lab_pin.sym} 780 400 0 0 {name=lMs5g lab=cal}
C {lab_pin.sym} 820 430 0 0 {name=lMs5s lab=gp}
C {lab_pin.sym} 820 400 0 0 {name=lMs5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Ms6 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=lMs6s lab=vocm}
C {lab_pin.sym} 980 400 0 0 {name=lMs6g lab=calb}
C {lab_pin.sym} 1020 430 0 0 {name=lMs6d lab=gp}
C {lab_pin.sym} 1020 400 0 0 {name=lMs6b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Ms7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=lMs7d lab=vocm}
C {lab_pin.sym} 1180 400 0 0 {name=lMs7g lab=cal}
C {lab_pin.sym} 1220 430 0 0 {name=lMs7s lab=gn}
C {lab_pin.sym} 1220 400 0 0 {name=lMs7b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=Ms8 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=lMs8s lab=vocm}
C {lab_pin.sym} 1380 400 0 0 {name=lMs8g lab=calb}
C {lab_pin.sym} 1420 430 0 0 {name=lMs8d lab=gn}
C {lab_pin.sym} 1420 400 0 0 {name=lMs8b lab=vdd}

T {control inverters, minimum size with pMOS twice the nMOS} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mic2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lMic2s lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=lMic2g lab=cal}
C {lab_pin.sym} 20 730 0 0 {name=lMic2d lab=calb}
C {lab_pin.sym} 20 700 0 0 {name=lMic2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mic1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=lMic1d lab=calb}
C {lab_pin.sym} -20 900 0 0 {name=lMic1g lab=cal}
C {lab_pin.sym} 20 930 0 0 {name=lMic1s lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=lMic1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=Mi02 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=lMi02s lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=lMi02g lab=t0}
C {lab_pin.sym} 220 730 0 0 {name=lMi02d lab=t0b}
C {lab_pin.sym} 220 700 0 0 {name=lMi02b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=Mi01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=lMi01d lab=t0b}
C {lab_pin.sym} 180 900 0 0 {name=lMi01g lab=t0}
C {lab_pin.sym} 220 930 0 0 {name=lMi01s lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=lMi01b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=Mi12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=lMi12s lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=lMi12g lab=t1}
C {lab_pin.sym} 420 730 0 0 {name=lMi12d lab=t1b}
C {lab_pin.sym} 420 700 0 0 {name=lMi12b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Mi11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=lMi11d lab=t1b}
C {lab_pin.sym} 380 900 0 0 {name=lMi11g lab=t1}
C {lab_pin.sym} 420 930 0 0 {name=lMi11s lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=lMi11b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=Mi22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=lMi22s lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=lMi22g lab=t2}
C {lab_pin.sym} 620 730 0 0 {name=lMi22d lab=t2b}
C {lab_pin.sym} 620 700 0 0 {name=lMi22b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=Mi21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=lMi21d lab=t2b}
C {lab_pin.sym} 580 900 0 0 {name=lMi21g lab=t2}
C {lab_pin.sym} 620 930 0 0 {name=lMi21s lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=lMi21b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=Mi32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=lMi32s lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=lMi32g lab=t3}
C {lab_pin.sym} 820 730 0 0 {name=lMi32d lab=t3b}
C {lab_pin.sym} 820 700 0 0 {name=lMi32b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mi31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=lMi31d lab=t3b}
C {lab_pin.sym} 780 900 0 0 {name=lMi31g lab=t3}
C {lab_pin.sym} 820 930 0 0 {name=lMi31s lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=lMi31b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=Mi42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=lMi42s lab=vdd}
C {lab_pin.sym} 980 700 0 0 {name=lMi42g lab=t4}
C {lab_pin.sym} 1020 730 0 0 {name=lMi42d lab=t4b}
C {lab_pin.sym} 1020 700 0 0 {name=lMi42b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=Mi41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=lMi41d lab=t4b}
C {lab_pin.sym} 980 900 0 0 {name=lMi41g lab=t4}
C {lab_pin.sym} 1020 930 0 0 {name=lMi41s lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=lMi41b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=Mih2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=lMih2s lab=vdd}
C {lab_pin.sym} 1180 700 0 0 {name=lMih2g lab=thr}
C {lab_pin.sym} 1220 730 0 0 {name=lMih2d lab=thrb}
C {lab_pin.sym} 1220 700 0 0 {name=lMih2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mih1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=lMih1d lab=thrb}
C {lab_pin.sym} 1180 900 0 0 {name=lMih1g lab=thr}
C {lab_pin.sym} 1220 930 0 0 {name=lMih1s lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=lMih1b lab=vss}

T {trim, bit i puts 2^i unit capacitors on xp when set, on xn when clear} 0 1080 0 0 0.3 0.3 {}
T {unit: narrowest cap_cmim, 2.13 fF, lengths give 2^i units with the edge term} 0 1120 0 0 0.2 0.2 {}
T {pMOS switches pass the precharged level, width scales with the capacitor for equal RC} 0 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=Mp0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=lMp0s lab=xp}
C {lab_pin.sym} -20 1250 0 0 {name=lMp0g lab=t0b}
C {lab_pin.sym} 20 1280 0 0 {name=lMp0d lab=c0}
C {lab_pin.sym} 20 1250 0 0 {name=lMp0b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1250 0 0 {name=Mn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1220 0 0 {name=lMn0s lab=xn}
C {lab_pin.sym} 130 1250 0 0 {name=lMn0g lab=t0}
C {lab_pin.sym} 170 1280 0 0 {name=lMn0d lab=c0}
C {lab_pin.sym} 170 1250 0 0 {name=lMn0b lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 90 1420 0 0 {name=C0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 90 1390 0 0 {name=lC0p lab=c0}
C {lab_pin.sym} 90 1450 0 0 {name=lC0m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=Mp1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=lMp1s lab=xp}
C {lab_pin.sym} 280 1250 0 0 {name=lMp1g lab=t1b}
C {lab_pin.sym} 320 1280 0 0 {name=lMp1d lab=c1}
C {lab_pin.sym} 320 1250 0 0 {name=lMp1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1250 0 0 {name=Mn1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1220 0 0 {name=lMn1s lab=xn}
C {lab_pin.sym} 430 1250 0 0 {name=lMn1g lab=t1}
C {lab_pin.sym} 470 1280 0 0 {name=lMn1d lab=c1}
C {lab_pin.sym} 470 1250 0 0 {name=lMn1b lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 390 1420 0 0 {name=C1 model=cap_cmim w=1.14u l=2.331u m=1 spiceprefix=X}
C {lab_pin.sym} 390 1390 0 0 {name=lC1p lab=c1}
C {lab_pin.sym} 390 1450 0 0 {name=lC1m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=Mp2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=lMp2s lab=xp}
C {lab_pin.sym} 580 1250 0 0 {name=lMp2g lab=t2b}
C {lab_pin.sym} 620 1280 0 0 {name=lMp2d lab=c2}
C {lab_pin.sym} 620 1250 0 0 {name=lMp2b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1250 0 0 {name=Mn2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1220 0 0 {name=lMn2s lab=xn}
C {lab_pin.sym} 730 1250 0 0 {name=lMn2g lab=t2}
C {lab_pin.sym} 770 1280 0 0 {name=lMn2d lab=c2}
C {lab_pin.sym} 770 1250 0 0 {name=lMn2b lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 690 1420 0 0 {name=C2 model=cap_cmim w=1.14u l=4.713u m=1 spiceprefix=X}
C {lab_pin.sym} 690 1390 0 0 {name=lC2p lab=c2}
C {lab_pin.sym} 690 1450 0 0 {name=lC2m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=Mp3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=lMp3s lab=xp}
C {lab_pin.sym} 880 1250 0 0 {name=lMp3g lab=t3b}
C {lab_pin.sym} 920 1280 0 0 {name=lMp3d lab=c3}
C {lab_pin.sym} 920 1250 0 0 {name=lMp3b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1250 0 0 {name=Mn3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 1220 0 0 {name=lMn3s lab=xn}
C {lab_pin.sym} 1030 1250 0 0 {name=lMn3g lab=t3}
C {lab_pin.sym} 1070 1280 0 0 {name=lMn3d lab=c3}
C {lab_pin.sym} 1070 1250 0 0 {name=lMn3b lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 990 1420 0 0 {name=C3 model=cap_cmim w=1.14u l=9.477u m=1 spiceprefix=X}
C {lab_pin.sym} 990 1390 0 0 {name=lC3p lab=c3}
C {lab_pin.sym} 990 1450 0 0 {name=lC3m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=Mp4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=lMp4s lab=xp}
C {lab_pin.sym} 1180 1250 0 0 {name=lMp4g lab=t4b}
C {lab_pin.sym} 1220 1280 0 0 {name=lMp4d lab=c4}
C {lab_pin.sym} 1220 1250 0 0 {name=lMp4b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1250 0 0 {name=Mn4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1220 0 0 {name=lMn4s lab=xn}
C {lab_pin.sym} 1330 1250 0 0 {name=lMn4g lab=t4}
C {lab_pin.sym} 1370 1280 0 0 {name=lMn4d lab=c4}
C {lab_pin.sym} 1370 1250 0 0 {name=lMn4b lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1290 1420 0 0 {name=C4 model=cap_cmim w=1.14u l=19.005u m=1 spiceprefix=X}
C {lab_pin.sym} 1290 1390 0 0 {name=lC4p lab=c4}
C {lab_pin.sym} 1290 1450 0 0 {name=lC4m lab=vss}

T {threshold, 20 units: Ch moves from xn to xp when thr=1, Cf stays on xp} 1500 1080 0 0 0.3 0.3 {}
T {The fixed half keeps the total capacitance on each node constant, so the} 1500 1120 0 0 0.2 0.2 {}
T {threshold stays at 10 LSB where a one-sided capacitor would give about 8.} 1500 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=Mph l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=lMphs lab=xp}
C {lab_pin.sym} 1480 1250 0 0 {name=lMphg lab=thrb}
C {lab_pin.sym} 1520 1280 0 0 {name=lMphd lab=ch}
C {lab_pin.sym} 1520 1250 0 0 {name=lMphb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1250 0 0 {name=Mnh l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 1220 0 0 {name=lMnhs lab=xn}
C {lab_pin.sym} 1630 1250 0 0 {name=lMnhg lab=thr}
C {lab_pin.sym} 1670 1280 0 0 {name=lMnhd lab=ch}
C {lab_pin.sym} 1670 1250 0 0 {name=lMnhb lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1590 1420 0 0 {name=Ch model=cap_cmim w=1.14u l=11.859u m=1 spiceprefix=X}
C {lab_pin.sym} 1590 1390 0 0 {name=lChp lab=ch}
C {lab_pin.sym} 1590 1450 0 0 {name=lChm lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=Mpf l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 0 {name=lMpfs lab=xp}
C {lab_pin.sym} 1780 1250 0 0 {name=lMpfg lab=vss}
C {lab_pin.sym} 1820 1280 0 0 {name=lMpfd lab=cf}
C {lab_pin.sym} 1820 1250 0 0 {name=lMpfb lab=vdd}
T {dummy, always off} 1920 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 1250 0 0 {name=Mnf l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 1220 0 0 {name=lMnfs lab=xn}
C {lab_pin.sym} 1930 1250 0 0 {name=lMnfg lab=vdd}
C {lab_pin.sym} 1970 1280 0 0 {name=lMnfd lab=cf}
C {lab_pin.sym} 1970 1250 0 0 {name=lMnfb lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1890 1420 0 0 {name=Cf model=cap_cmim w=1.14u l=11.859u m=1 spiceprefix=X}
C {lab_pin.sym} 1890 1390 0 0 {name=lCfp lab=cf}
C {lab_pin.sym} 1890 1450 0 0 {name=lCfm lab=vss}

T {fixed load, 32 fF each, sets the LSB near 1.4 mV at typ} 2100 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2150 1420 0 0 {name=Cxp model=cap_cmim w=1.14u l=17.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2150 1390 0 0 {name=lCxpp lab=xp}
C {lab_pin.sym} 2150 1450 0 0 {name=lCxpm lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 1420 0 0 {name=Cxn model=cap_cmim w=1.14u l=17.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1390 0 0 {name=lCxnp lab=xn}
C {lab_pin.sym} 2300 1450 0 0 {name=lCxnm lab=vss}
T {calibration half step: one unit on xn during the search, held at VDD after it} 2500 1080 0 0 0.3 0.3 {}
T {The search keeps the last code below the trip, so a step of half a code during} 2500 1120 0 0 0.2 0.2 {}
T {the search centres the residual on zero instead of leaving up to a whole code.} 2500 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1250 0 0 {name=Mpc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1220 0 0 {name=lMpcs lab=xn}
C {lab_pin.sym} 2480 1250 0 0 {name=lMpcg lab=calb}
C {lab_pin.sym} 2520 1280 0 0 {name=lMpcd lab=cc}
C {lab_pin.sym} 2520 1250 0 0 {name=lMpcb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1250 0 0 {name=Mrc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1220 0 0 {name=lMrcs lab=vdd}
C {lab_pin.sym} 2780 1250 0 0 {name=lMrcg lab=cal}
C {lab_pin.sym} 2820 1280 0 0 {name=lMrcd lab=cc}
C {lab_pin.sym} 2820 1250 0 0 {name=lMrcb lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2590 1420 0 0 {name=Cc model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 2590 1390 0 0 {name=lCcp lab=cc}
C {lab_pin.sym} 2590 1450 0 0 {name=lCcm lab=vss}

T {output held low in power-down, because a symmetric start left the output latch at mid-rail} 2000 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mpd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=lMpdd lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=lMpdg lab=enb}
C {lab_pin.sym} 2020 30 0 0 {name=lMpds lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=lMpdb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=Mie2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=lMie2s lab=vdd}
C {lab_pin.sym} 2180 -100 0 0 {name=lMie2g lab=en}
C {lab_pin.sym} 2220 -70 0 0 {name=lMie2d lab=enb}
C {lab_pin.sym} 2220 -100 0 0 {name=lMie2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Mie1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=lMie1d lab=enb}
C {lab_pin.sym} 2180 0 0 0 {name=lMie1g lab=en}
C {lab_pin.sym} 2220 30 0 0 {name=lMie1s lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=lMie1b lab=vss}
