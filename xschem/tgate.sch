v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tgate.sch  transmission gate for swinging nodes} -200 -260 0 0 0.3 0.3 {}
T {sized at slow_cold, where both halves are near threshold at 0.6 V} -200 -220 0 0 0.25 0.25 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=on}
C {ipin.sym} -300 -30 0 0 {name=p4 lab=onb}
C {iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
