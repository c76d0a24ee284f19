v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -560 0 0 0.5 0.5 {}
C {iopin.sym} 0 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -450 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=a}
C {opin.sym} 0 -390 0 1 {name=p4 lab=y}
T {Input inverters} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -140 0 0 {name=M1
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 -170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -140 0 0 {name=l2 lab=a}
C {lab_pin.sym} 60 -110 0 1 {name=l3 lab=ab}
C {lab_pin.sym} 60 -140 0 1 {name=l4 lab=vdd}
T {light load on the comparator} 100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=M2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -30 0 1 {name=l5 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 60 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=M3
l=0.13u
w=3.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 -140 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 540 -110 0 1 {name=l11 lab=s}
C {lab_pin.sym} 540 -140 0 1 {name=l12 lab=vdd}
T {4 x M1, drives the gate inverter} 580 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M4
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=s}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=vss}
T {Gate inverter of the output stage} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 260 0 0 {name=M5
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l50 lab=s}
C {lab_pin.sym} 60 290 0 1 {name=l51 lab=g}
C {lab_pin.sym} 60 260 0 1 {name=l52 lab=vdd}
T {drives the output stage's 20 um of gate} 100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 400 0 0 {name=M6
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 370 0 1 {name=l57 lab=g}
C {lab_pin.sym} 20 400 0 0 {name=l58 lab=s}
C {lab_pin.sym} 60 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 60 400 0 1 {name=l60 lab=vss}
T {half the PMOS width, so that g rises and falls alike} 100 380 0 0 0.2 0.2 {}
T {Output stage} 1040 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 560 0 0 {name=M7
l=0.13u
w=14u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1060 560 0 0 {name=l26 lab=g}
C {lab_pin.sym} 1100 590 0 1 {name=l27 lab=y}
C {lab_pin.sym} 1100 560 0 1 {name=l28 lab=vdd}
T {0.5 pF in about 0.3 ns, 10 to 90 %} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 700 0 0 {name=M8
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 670 0 1 {name=l29 lab=y}
C {lab_pin.sym} 1060 700 0 0 {name=l30 lab=g}
C {lab_pin.sym} 1100 730 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1100 700 0 1 {name=l32 lab=vss}
T {Wire loads} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 660 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 40 630 0 1 {name=l33 lab=s}
C {lab_pin.sym} 40 690 0 1 {name=l34 lab=vss}
T {s drives the gate inverter} 100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 660 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l35 lab=g}
C {lab_pin.sym} 520 690 0 1 {name=l36 lab=vss}
