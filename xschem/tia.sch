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
C {lab_pin.sym} 280 -330 0 1 {name=l8 lab=ib}
C {lab_pin.sym} 280 -270 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 240 -300 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 280 -300 0 1 {name=l11 lab=vss}
T {10 uA reference diode} 320 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -140 0 0 {name=RB
w=0.5u
l=100u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 -170 0 1 {name=l12 lab=ib}
C {lab_pin.sym} 260 -110 0 1 {name=l13 lab=sink_gate}
T {50 kOhm, with CB a 2 MHz filter that keeps
the bias noise out of the 40 to 1 mirror M4} 320 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CB
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l14 lab=sink_gate}
C {lab_pin.sym} 260 30 0 1 {name=l15 lab=vss}
T {1.4 pF, settles well within the start-up time} 320 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=M7
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 130 0 1 {name=l16 lab=pb}
C {lab_pin.sym} 280 190 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l18 lab=sink_gate}
C {lab_pin.sym} 280 160 0 1 {name=l19 lab=vss}
T {20 uA into the load diode} 320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=M8
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 290 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 280 350 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 240 320 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 280 320 0 1 {name=l23 lab=vdd}
T {load reference diode} 320 340 0 0 0.2 0.2 {}
T {stage 1} 600 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -300 0 0 {name=M1
l=0.25u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -330 0 1 {name=l24 lab=n1}
C {lab_pin.sym} 680 -270 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 640 -300 0 0 {name=l26 lab=in}
C {lab_pin.sym} 680 -300 0 1 {name=l27 lab=vss}
T {narrow, so V_dc stays above 0.2 V at ff,
125 C and 500 uA, where stage 1 is starved} 720 -280 0 0 0.2 0.2 {}
T {current mirror, 1 to 2} 600 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -100 0 0 {name=M2
l=0.25u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -130 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 680 -70 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 640 -100 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 680 -100 0 1 {name=l31 lab=vdd}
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
C {lab_pin.sym} 680 30 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 680 90 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 640 60 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 680 60 0 1 {name=l35 lab=vdd}
T {twice M2} 720 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 220 0 0 {name=M4
l=0.5u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 190 0 1 {name=l36 lab=n2}
C {lab_pin.sym} 680 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 640 220 0 0 {name=l38 lab=sink_gate}
C {lab_pin.sym} 680 220 0 1 {name=l39 lab=vss}
T {about 600 uA, leaves stage 1 its gain when
the R1 and AGC2 current flows at 500 uA} 720 240 0 0 0.2 0.2 {}
T {stage 3} 1100 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -300 0 0 {name=M5
l=0.25u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -330 0 1 {name=l40 lab=out}
C {lab_pin.sym} 1180 -270 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1140 -300 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 1180 -300 0 1 {name=l43 lab=vss}
T {n2 sits near out in the dark, where AGC2
is off, and the small gate keeps n2 fast} 1220 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -100 0 0 {name=M6
l=0.5u
w=48u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -130 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1180 -70 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1140 -100 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 1180 -100 0 1 {name=l47 lab=vdd}
T {about 300 uA fixed load} 1220 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 80 0 0 {name=R1
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 50 0 1 {name=l48 lab=out}
C {lab_pin.sym} 1160 110 0 1 {name=l49 lab=n2}
T {15 kOhm local feedback, for a loop gain that brings the
output back quickly after strong light, as far as the
phase margin at 10 to 20 uA allows} 1220 100 0 0 0.2 0.2 {}
T {output boost} 1100 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 280 0 0 {name=M9
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 250 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1180 310 0 1 {name=l51 lab=boost}
C {lab_pin.sym} 1140 280 0 0 {name=l52 lab=n1}
C {lab_pin.sym} 1180 280 0 1 {name=l53 lab=vdd}
T {a sixth of the stage-1 current} 1220 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 440 0 0 {name=M10
l=0.5u
w=6.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 410 0 1 {name=l54 lab=boost}
C {lab_pin.sym} 1180 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1140 440 0 0 {name=l56 lab=sink_gate}
C {lab_pin.sym} 1180 440 0 1 {name=l57 lab=vss}
T {a little more than M9 takes in the dark,
so the boost idles at a few uA in M11} 1220 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 600 0 0 {name=M11
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 570 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1180 630 0 1 {name=l59 lab=boost}
C {lab_pin.sym} 1140 600 0 0 {name=l60 lab=boost}
C {lab_pin.sym} 1180 600 0 1 {name=l61 lab=vdd}
T {boost diode} 1220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 760 0 0 {name=M12
l=0.25u
w=96u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 730 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1180 790 0 1 {name=l63 lab=out}
C {lab_pin.sym} 1140 760 0 0 {name=l64 lab=boost}
C {lab_pin.sym} 1180 760 0 1 {name=l65 lab=vdd}
T {48 times M11, idles near 200 uA and sources
the light current once stage 1 is starved} 1220 780 0 0 0.2 0.2 {}
T {feedback and gain control} 1600 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1660 -300 0 0 {name=RF
w=0.5u
l=41u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1660 -330 0 1 {name=l66 lab=out}
C {lab_pin.sym} 1660 -270 0 1 {name=l67 lab=fb}
T {21 kOhm, keeps zt above 15 kOhm at ff, 125 C} 1720 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -120 0 0 {name=MAGC
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -150 0 1 {name=l68 lab=out}
C {lab_pin.sym} 1680 -90 0 1 {name=l69 lab=fb}
C {lab_pin.sym} 1640 -120 0 0 {name=l70 lab=vagc}
C {lab_pin.sym} 1680 -120 0 1 {name=l71 lab=out}
T {AGC, takes over from about 100 mV
of output swing} 1720 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 60 0 0 {name=MAGC2
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 30 0 1 {name=l72 lab=out}
C {lab_pin.sym} 1680 90 0 1 {name=l73 lab=n2}
C {lab_pin.sym} 1640 60 0 0 {name=l74 lab=vagc}
C {lab_pin.sym} 1680 60 0 1 {name=l75 lab=out}
T {shunts R1 as the output rises, which keeps
the loop gain flat over the AGC range} 1720 80 0 0 0.2 0.2 {}
