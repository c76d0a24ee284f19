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
T {Bias diode and tails} 0 -240 0 0 0.3 0.3 {}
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
T {takes 10 uA, reference of the tails and MH} 100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MT1
l=1u
w=40u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 60 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=vss}
T {5 x MB, 50 uA for M1, long for matching} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 140 0 0 {name=MT2
l=1u
w=40u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 110 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 20 140 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 60 170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 60 140 0 1 {name=l12 lab=vss}
T {matches MT1} 100 120 0 0 0.2 0.2 {}
T {Degenerated input pair} 520 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -140 0 0 {name=M1
l=0.5u
w=120u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -170 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 540 -140 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 580 -110 0 1 {name=l15 lab=s1}
C {lab_pin.sym} 580 -140 0 1 {name=l16 lab=vss}
T {weak inversion at 50 uA keeps Vgs low at 0.27 V inputs;
60 um2 a side keeps the 3 sigma offset near 3 mV} 620 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M2
l=0.5u
w=120u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -30 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 540 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 580 30 0 1 {name=l19 lab=s2}
C {lab_pin.sym} 580 0 0 1 {name=l20 lab=vss}
T {matches M1} 620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 140 0 0 {name=RD
w=10u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 110 0 1 {name=l21 lab=s1}
C {lab_pin.sym} 560 170 0 1 {name=l22 lab=s2}
T {about 20 Ohm, ties the two tails together} 620 120 0 0 0.2 0.2 {}
T {Diode loads} 1040 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -140 0 0 {name=M3
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1060 -140 0 0 {name=l24 lab=xn}
C {lab_pin.sym} 1100 -110 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 1100 -140 0 1 {name=l26 lab=vdd}
T {diode load, 1 um long so that its mismatch stays
below that of the pair} 1140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M4
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l28 lab=xp}
C {lab_pin.sym} 1100 30 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 1100 0 0 1 {name=l30 lab=vdd}
T {matches M3} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 140 0 0 {name=M5
l=1u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 110 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 140 0 0 {name=l32 lab=xn}
C {lab_pin.sym} 1100 170 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 1100 140 0 1 {name=l34 lab=vdd}
T {0.7 x M3 cross-coupled, raises the gain of stage 1
while its net load stays positive} 1140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 280 0 0 {name=M6
l=1u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 250 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 280 0 0 {name=l36 lab=xp}
C {lab_pin.sym} 1100 310 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 1100 280 0 1 {name=l38 lab=vdd}
T {matches M5} 1140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 280 0 0 {name=RX
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 250 0 1 {name=l39 lab=xp}
C {lab_pin.sym} 1560 310 0 1 {name=l40 lab=xn}
T {5.1 kOhm across xp and xn, bounds the swing
so that the stage recovers from 400 mV quickly} 1620 260 0 0 0.2 0.2 {}
T {Hysteresis current} 1560 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -140 0 0 {name=MS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -170 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 1580 -140 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1620 -110 0 1 {name=l43 lab=hs}
C {lab_pin.sym} 1620 -140 0 1 {name=l44 lab=vss}
T {steers the hysteresis current into xn while out is high} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=xp}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=ob}
C {lab_pin.sym} 1620 30 0 1 {name=l47 lab=hs}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=vss}
T {matches MS1, driven from ob} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 140 0 0 {name=MH
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 110 0 1 {name=l49 lab=hs}
C {lab_pin.sym} 1580 140 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 1620 170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 140 0 1 {name=l52 lab=vss}
T {half of MB, 5 uA sets the hysteresis} 1660 120 0 0 0.2 0.2 {}
T {Current-mode second stage} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 400 0 0 {name=M7
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 60 430 0 1 {name=l55 lab=o1}
C {lab_pin.sym} 60 400 0 1 {name=l56 lab=vdd}
T {same length as M3, 1:1 copy of the xn current} 100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M8
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 540 430 0 1 {name=l59 lab=mn}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vdd}
T {matches M7} 580 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 510 0 1 {name=l61 lab=mn}
C {lab_pin.sym} 500 540 0 0 {name=l62 lab=mn}
C {lab_pin.sym} 540 570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 540 0 1 {name=l64 lab=vss}
T {short mirror keeps the node mn fast} 580 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 540 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 510 0 1 {name=l65 lab=o1}
C {lab_pin.sym} 20 540 0 0 {name=l66 lab=mn}
C {lab_pin.sym} 60 570 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 60 540 0 1 {name=l68 lab=vss}
T {1:1 with M9, pulls o1 down} 100 520 0 0 0.2 0.2 {}
T {Output inverters} 1040 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l70 lab=o1}
C {lab_pin.sym} 1100 430 0 1 {name=l71 lab=ob}
C {lab_pin.sym} 1100 400 0 1 {name=l72 lab=vdd}
T {small load on o1} 1140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 540 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 510 0 1 {name=l73 lab=ob}
C {lab_pin.sym} 1060 540 0 0 {name=l74 lab=o1}
C {lab_pin.sym} 1100 570 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1100 540 0 1 {name=l76 lab=vss}
T {half of M11, threshold near vdd/2} 1140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M13
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l78 lab=ob}
C {lab_pin.sym} 1620 430 0 1 {name=l79 lab=out}
C {lab_pin.sym} 1620 400 0 1 {name=l80 lab=vdd}
T {drives outbuf} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 540 0 0 {name=M14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 510 0 1 {name=l81 lab=out}
C {lab_pin.sym} 1580 540 0 0 {name=l82 lab=ob}
C {lab_pin.sym} 1620 570 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 540 0 1 {name=l84 lab=vss}
T {half of M13} 1660 520 0 0 0.2 0.2 {}
T {Wire loads} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 800 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 40 770 0 1 {name=l85 lab=xn}
C {lab_pin.sym} 40 830 0 1 {name=l86 lab=vss}
T {xn and xp run across the load array} 100 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l87 lab=xp}
C {lab_pin.sym} 520 830 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 800 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 770 0 1 {name=l89 lab=o1}
C {lab_pin.sym} 1080 830 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l91 lab=out}
C {lab_pin.sym} 1600 830 0 1 {name=l92 lab=vss}
T {route to outbuf} 1660 780 0 0 0.2 0.2 {}
