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
T {4 x M1, drives the gate and the delay line} 580 -160 0 0 0.2 0.2 {}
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
T {Rising-edge delay line} 1040 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -140 0 0 {name=M5
l=0.64u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 -140 0 0 {name=l18 lab=s}
C {lab_pin.sym} 1100 -110 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 1100 -140 0 1 {name=l20 lab=vdd}
T {0.64 um inverters delay the rising edge
to centre 5 uA against the high currents,
and track process as the same devices} 1140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M6
l=0.64u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 1 {name=l21 lab=d1}
C {lab_pin.sym} 1060 0 0 0 {name=l22 lab=s}
C {lab_pin.sym} 1100 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -140 0 0 {name=M7
l=0.64u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 -140 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 1580 -110 0 1 {name=l27 lab=d2}
C {lab_pin.sym} 1580 -140 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M8
l=0.64u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -30 0 1 {name=l29 lab=d2}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 1580 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=M9
l=0.64u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1060 160 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 1100 190 0 1 {name=l35 lab=d3}
C {lab_pin.sym} 1100 160 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=M10
l=0.64u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 270 0 1 {name=l37 lab=d3}
C {lab_pin.sym} 1060 300 0 0 {name=l38 lab=d2}
C {lab_pin.sym} 1100 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1100 300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=M11
l=0.64u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 130 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1540 160 0 0 {name=l42 lab=d3}
C {lab_pin.sym} 1580 190 0 1 {name=l43 lab=d}
C {lab_pin.sym} 1580 160 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=M12
l=0.64u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 270 0 1 {name=l45 lab=d}
C {lab_pin.sym} 1540 300 0 0 {name=l46 lab=d3}
C {lab_pin.sym} 1580 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l48 lab=vss}
T {Gate of the output stage} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 260 0 0 {name=M13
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
T {a fall on s pulls g up at once} 100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M14
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l54 lab=d}
C {lab_pin.sym} 540 290 0 1 {name=l55 lab=g}
C {lab_pin.sym} 540 260 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 400 0 0 {name=M15
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 370 0 1 {name=l57 lab=g}
C {lab_pin.sym} 20 400 0 0 {name=l58 lab=d}
C {lab_pin.sym} 60 430 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 60 400 0 1 {name=l60 lab=vss}
T {late input d sits next to g so a rise
waits only for d} 100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M16
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 370 0 1 {name=l61 lab=n1}
C {lab_pin.sym} 500 400 0 0 {name=l62 lab=s}
C {lab_pin.sym} 540 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l64 lab=vss}
T {Output stage} 1040 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 560 0 0 {name=M17
l=0.13u
w=14u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 530 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1060 560 0 0 {name=l66 lab=g}
C {lab_pin.sym} 1100 590 0 1 {name=l67 lab=y}
C {lab_pin.sym} 1100 560 0 1 {name=l68 lab=vdd}
T {0.5 pF in about 0.3 ns, 10 to 90 %} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 700 0 0 {name=M18
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 670 0 1 {name=l69 lab=y}
C {lab_pin.sym} 1060 700 0 0 {name=l70 lab=g}
C {lab_pin.sym} 1100 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1100 700 0 1 {name=l72 lab=vss}
T {Wire loads} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 660 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 40 630 0 1 {name=l73 lab=s}
C {lab_pin.sym} 40 690 0 1 {name=l74 lab=vss}
T {s fans out to the gate and the line} 100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 660 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l75 lab=g}
C {lab_pin.sym} 520 690 0 1 {name=l76 lab=vss}
