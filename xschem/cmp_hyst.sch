v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator with hysteresis} 0 -560 0 0 0.5 0.5 {}
C {iopin.sym} 0 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -450 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -390 0 0 {name=p4 lab=inn}
C {ipin.sym} 0 -360 0 0 {name=p5 lab=ibias}
C {opin.sym} 0 -330 0 1 {name=p6 lab=out}
T {Bias diode and tail} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -140 0 0 {name=MB
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -170 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -140 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 60 -110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 60 -140 0 1 {name=l4 lab=vss}
T {takes 10 uA at the density of MT} 100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MT
l=1u
w=128u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 60 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=vss}
T {16 x MB gives 160 uA, Vds,sat under 0.1 V
so the tail holds at 0.45 V inputs} 100 -20 0 0 0.2 0.2 {}
T {Input pair} 520 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -140 0 0 {name=M1
l=0.5u
w=120u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -170 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 540 -140 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 580 -110 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 580 -140 0 1 {name=l12 lab=vss}
T {weak inversion at 80 uA keeps Vgs low;
60 um2 a side keeps the 3 sigma offset near 3 mV} 620 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M2
l=0.5u
w=120u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -30 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 540 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 580 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l16 lab=vss}
T {matches M1} 620 -20 0 0 0.2 0.2 {}
T {Diode loads} 1040 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -140 0 0 {name=M3
l=0.5u
w=26u
ng=26
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 -140 0 0 {name=l18 lab=xn}
C {lab_pin.sym} 1100 -110 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 1100 -140 0 1 {name=l20 lab=vdd}
T {26 unit fingers, reference of the ratio} 1140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M4
l=0.5u
w=26u
ng=26
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 1100 30 0 1 {name=l23 lab=xp}
C {lab_pin.sym} 1100 0 0 1 {name=l24 lab=vdd}
T {matches M3} 1140 -20 0 0 0.2 0.2 {}
T {Cross-coupled hysteresis pair} 1560 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -140 0 0 {name=M5
l=0.5u
w=34u
ng=34
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1580 -140 0 0 {name=l26 lab=xn}
C {lab_pin.sym} 1620 -110 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 1620 -140 0 1 {name=l28 lab=vdd}
T {34 fingers against 26 set the trip points;
the pair's DIBL eats most of the ratio,
so one finger moves the hysteresis 1.5 mV} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M6
l=0.5u
w=34u
ng=34
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=xp}
C {lab_pin.sym} 1620 30 0 1 {name=l31 lab=xn}
C {lab_pin.sym} 1620 0 0 1 {name=l32 lab=vdd}
T {matches M5} 1660 -20 0 0 0.2 0.2 {}
T {Push-pull second stage} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 260 0 0 {name=M7
l=0.5u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l34 lab=xn}
C {lab_pin.sym} 60 290 0 1 {name=l35 lab=o1}
C {lab_pin.sym} 60 260 0 1 {name=l36 lab=vdd}
T {copies 10/26 of the xn current, pulls o1 up} 100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M8
l=0.5u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l38 lab=xp}
C {lab_pin.sym} 540 290 0 1 {name=l39 lab=mn}
C {lab_pin.sym} 540 260 0 1 {name=l40 lab=vdd}
T {matches M7} 580 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M9
l=0.3u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 370 0 1 {name=l41 lab=mn}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=mn}
C {lab_pin.sym} 540 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l44 lab=vss}
T {mirror input, low enough swing on mn
for a falling edge as fast as the rise} 580 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 400 0 0 {name=M10
l=0.3u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 370 0 1 {name=l45 lab=o1}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=mn}
C {lab_pin.sym} 60 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 60 400 0 1 {name=l48 lab=vss}
T {1:1 with M9, pulls o1 down} 100 380 0 0 0.2 0.2 {}
T {Output inverters} 1040 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1060 260 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 1100 290 0 1 {name=l51 lab=ob}
C {lab_pin.sym} 1100 260 0 1 {name=l52 lab=vdd}
T {small load on o1} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 370 0 1 {name=l53 lab=ob}
C {lab_pin.sym} 1060 400 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 1100 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M13
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l58 lab=ob}
C {lab_pin.sym} 1620 290 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1620 260 0 1 {name=l60 lab=vdd}
T {drives the outbuf input} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1580 400 0 0 {name=l62 lab=ob}
C {lab_pin.sym} 1620 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l64 lab=vss}
T {Wire loads} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 620 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 40 590 0 1 {name=l65 lab=xn}
C {lab_pin.sym} 40 650 0 1 {name=l66 lab=vss}
T {xn and xp run across the load array} 100 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 620 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 590 0 1 {name=l67 lab=xp}
C {lab_pin.sym} 520 650 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 620 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 590 0 1 {name=l69 lab=o1}
C {lab_pin.sym} 1080 650 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 620 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 590 0 1 {name=l71 lab=out}
C {lab_pin.sym} 1600 650 0 1 {name=l72 lab=vss}
T {route to outbuf} 1660 600 0 0 0.2 0.2 {}
