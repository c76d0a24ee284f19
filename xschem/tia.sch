v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Transimpedance amplifier} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} 0 -620 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -590 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -560 0 1 {name=p3 lab=in}
C {iopin.sym} 0 -530 0 1 {name=p4 lab=fb}
C {iopin.sym} 0 -500 0 1 {name=p5 lab=out}
C {ipin.sym} 0 -470 0 0 {name=p6 lab=vagc}
C {iopin.sym} 0 -440 0 0 {name=p7 lab=ib}
T {bias input} 200 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -300 0 0 {name=MB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -330 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 280 -270 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 240 -300 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 280 -300 0 1 {name=l4 lab=vss}
T {10 uA reference diode} 320 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -120 0 0 {name=M7
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -150 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 280 -90 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 -120 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 280 -120 0 1 {name=l8 lab=vss}
T {20 uA into the load diode} 320 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 60 0 0 {name=M8
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 90 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 240 60 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 280 60 0 1 {name=l12 lab=vdd}
T {load reference diode} 320 80 0 0 0.2 0.2 {}
T {stage 1} 600 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -300 0 0 {name=M1
l=0.25u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -330 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 680 -270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 640 -300 0 0 {name=l15 lab=in}
C {lab_pin.sym} 680 -300 0 1 {name=l16 lab=vss}
T {140 uA, weak inversion so that
V_dc stays near 0.36 V and gm is high} 720 -280 0 0 0.2 0.2 {}
T {current mirror, 1 to 2} 600 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -100 0 0 {name=M2
l=0.25u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -70 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 640 -100 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 680 -100 0 1 {name=l20 lab=vdd}
T {diode load, short L keeps
the n1 node fast} 720 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 60 0 0 {name=M3
l=0.25u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 90 0 1 {name=l22 lab=n2}
C {lab_pin.sym} 640 60 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 680 60 0 1 {name=l24 lab=vdd}
T {twice M2, 290 uA into n2} 720 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 220 0 0 {name=M4
l=0.5u
w=45u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 190 0 1 {name=l25 lab=n2}
C {lab_pin.sym} 680 250 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 640 220 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 680 220 0 1 {name=l28 lab=vss}
T {280 uA sink. At 500 uA and ss_hot the
R1 and AGC2 current nearly reaches it,
which starves stage 1} 720 240 0 0 0.2 0.2 {}
T {stage 3} 1100 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -300 0 0 {name=M5
l=0.25u
w=190u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -330 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1180 -270 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1140 -300 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 1180 -300 0 1 {name=l32 lab=vss}
T {wide so that n2 sits only 35 mV above
out in the dark, where AGC2 carries 40 nA,
and below out once the light rises} 1220 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -100 0 0 {name=M6
l=0.5u
w=190u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -70 0 1 {name=l34 lab=out}
C {lab_pin.sym} 1140 -100 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 1180 -100 0 1 {name=l36 lab=vdd}
T {1.17 mA load, covers 500 uA of
photocurrent plus the R1 and AGC2 current
at ss_hot, near the limit of the supply budget} 1220 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 80 0 0 {name=R1
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 50 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1160 110 0 1 {name=l38 lab=n2}
T {5 kOhm local feedback, gain about 20} 1220 100 0 0 0.2 0.2 {}
T {feedback and gain control} 1600 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1660 -300 0 0 {name=RF
w=0.5u
l=39u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1660 -330 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1660 -270 0 1 {name=l40 lab=fb}
T {20 kOhm transimpedance} 1720 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -120 0 0 {name=MAGC
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -150 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1680 -90 0 1 {name=l42 lab=fb}
C {lab_pin.sym} 1640 -120 0 0 {name=l43 lab=vagc}
C {lab_pin.sym} 1680 -120 0 1 {name=l44 lab=out}
T {AGC, takes over from about 100 mV
of output swing, 190 Ohm at 500 uA} 1720 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 60 0 0 {name=MAGC2
l=0.13u
w=13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 30 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1680 90 0 1 {name=l46 lab=n2}
C {lab_pin.sym} 1640 60 0 0 {name=l47 lab=vagc}
C {lab_pin.sym} 1680 60 0 1 {name=l48 lab=out}
T {shunts R1 with the output level, so the
loop keeps 50 degrees at 50 uA and above} 1720 80 0 0 0.2 0.2 {}
