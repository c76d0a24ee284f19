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
T {Bias} 0 -240 0 0 0.3 0.3 {}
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
T {takes 10 uA from the bias block} 100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MN
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 60 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=vss}
T {copies it for the PMOS reference} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 140 0 0 {name=MP
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 60 170 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 60 140 0 1 {name=l12 lab=vdd}
T {PMOS reference, 10 uA, wide so that every tail
saturates at 0.1 V} 100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 280 0 0 {name=MT1
l=0.5u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 250 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 60 310 0 1 {name=l15 lab=s1}
C {lab_pin.sym} 60 280 0 1 {name=l16 lab=vdd}
T {20 uA, own tail of M1} 100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 420 0 0 {name=MT2
l=0.5u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 390 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 420 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 60 450 0 1 {name=l19 lab=s2}
C {lab_pin.sym} 60 420 0 1 {name=l20 lab=vdd}
T {matches MT1} 100 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 560 0 0 {name=MH
l=0.5u
w=21u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 530 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 560 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 60 590 0 1 {name=l23 lab=hs}
C {lab_pin.sym} 60 560 0 1 {name=l24 lab=vdd}
T {13 uA for the hysteresis, about 10 mV at tt} 100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 700 0 0 {name=MT3
l=0.5u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 670 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 60 730 0 1 {name=l27 lab=t2}
C {lab_pin.sym} 60 700 0 1 {name=l28 lab=vdd}
T {20 uA for stage 3} 100 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 840 0 0 {name=MT4
l=0.5u
w=48u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 810 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 840 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 60 870 0 1 {name=l31 lab=t3}
C {lab_pin.sym} 60 840 0 1 {name=l32 lab=vdd}
T {30 uA for stage 4} 100 820 0 0 0.2 0.2 {}
T {Stage 1} 520 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 0 0 {name=M1
l=0.5u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -170 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 540 -140 0 0 {name=l34 lab=lp}
C {lab_pin.sym} 580 -110 0 1 {name=l35 lab=an}
C {lab_pin.sym} 580 -140 0 1 {name=l36 lab=s1}
T {48 um x 0.5 um keeps 3 sigma of the pair
near 2 mV; bulk on its own source} 620 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M2
l=0.5u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -30 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 540 0 0 0 {name=l38 lab=ln}
C {lab_pin.sym} 580 30 0 1 {name=l39 lab=ap}
C {lab_pin.sym} 580 0 0 1 {name=l40 lab=s2}
T {matches M1} 620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 140 0 0 {name=RS
w=1u
l=1.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 110 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 560 170 0 1 {name=l42 lab=s2}
T {about 560 Ohm, the hysteresis is RS times the MH current} 620 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1720 0 0 {name=CS1
model=cap_cmim
w=18.4u
l=18.4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 1690 0 1 {name=l201 lab=s1}
C {lab_pin.sym} 100 1750 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1720 0 0 {name=CS2
model=cap_cmim
w=18.4u
l=18.4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 1690 0 1 {name=l203 lab=s2}
C {lab_pin.sym} 300 1750 0 1 {name=l204 lab=vss}
T {0.5 pF on each source: the input edge no longer drags s2 through RS,
so ref_out moves 2.7 mV in place of 9.7 mV (CI runs of 7a4f23b and 333a7e9), and the slower steering
after strong light delays the rising edge as the 500 uA fall needs} 400 1700 0 0 0.2 0.2 {}
T {Source capacitors} 0 1620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 560 280 0 0 {name=RL1
w=0.5u
l=13u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 250 0 1 {name=l43 lab=an}
C {lab_pin.sym} 560 310 0 1 {name=l44 lab=vss}
T {about 7 kOhm, a gain near 2 that stays linear past 50 mV} 620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 420 0 0 {name=RL2
w=0.5u
l=13u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 390 0 1 {name=l45 lab=ap}
C {lab_pin.sym} 560 450 0 1 {name=l46 lab=vss}
T {matches RL1} 620 400 0 0 0.2 0.2 {}
T {Hysteresis} 1040 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -140 0 0 {name=MS1
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -170 0 1 {name=l47 lab=hs}
C {lab_pin.sym} 1060 -140 0 0 {name=l48 lab=out}
C {lab_pin.sym} 1100 -110 0 1 {name=l49 lab=s1}
C {lab_pin.sym} 1100 -140 0 1 {name=l50 lab=vdd}
T {steers the MH current into s1 while out is low;
0.3 um long, which softens the steering enough
for ngspice to follow the flip} 1140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MS2
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 1 {name=l51 lab=hs}
C {lab_pin.sym} 1060 0 0 0 {name=l52 lab=ob}
C {lab_pin.sym} 1100 30 0 1 {name=l53 lab=s2}
C {lab_pin.sym} 1100 0 0 1 {name=l54 lab=vdd}
T {into s2 while out is high} 1140 -20 0 0 0.2 0.2 {}
T {Stage 3} 1040 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=M3
l=0.25u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 210 0 1 {name=l55 lab=t2}
C {lab_pin.sym} 1060 240 0 0 {name=l56 lab=bp}
C {lab_pin.sym} 1100 270 0 1 {name=l57 lab=xn}
C {lab_pin.sym} 1100 240 0 1 {name=l58 lab=vdd}
T {small gates keep the stage-2 pole high;
fully steered once stage 2 limits} 1140 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 380 0 0 {name=M4
l=0.25u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 350 0 1 {name=l59 lab=t2}
C {lab_pin.sym} 1060 380 0 0 {name=l60 lab=bn}
C {lab_pin.sym} 1100 410 0 1 {name=l61 lab=xp}
C {lab_pin.sym} 1100 380 0 1 {name=l62 lab=vdd}
T {matches M3} 1140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 520 0 0 {name=RL3
w=0.5u
l=52u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 490 0 1 {name=l63 lab=xn}
C {lab_pin.sym} 1080 550 0 1 {name=l64 lab=vss}
T {about 27 kOhm, 20 uA gives the same swing as before} 1140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 660 0 0 {name=RL4
w=0.5u
l=52u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 630 0 1 {name=l65 lab=xp}
C {lab_pin.sym} 1080 690 0 1 {name=l66 lab=vss}
T {matches RL3} 1140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 800 0 0 {name=CX
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1080 770 0 1 {name=l67 lab=xp}
C {lab_pin.sym} 1080 830 0 1 {name=l68 lab=xn}
T {sets the noise bandwidth near 120 MHz, the widest
that the hysteresis allows; two thirds of the area
because RL3 and RL4 are 1.5 times longer} 1140 780 0 0 0.2 0.2 {}
T {Stage 4} 1560 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -140 0 0 {name=M5
l=0.25u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -170 0 1 {name=l69 lab=t3}
C {lab_pin.sym} 1580 -140 0 0 {name=l70 lab=xp}
C {lab_pin.sym} 1620 -110 0 1 {name=l71 lab=ma}
C {lab_pin.sym} 1620 -140 0 1 {name=l72 lab=vdd}
T {limited swing from xp and xn switches it fully} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M6
l=0.25u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l73 lab=t3}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=xn}
C {lab_pin.sym} 1620 30 0 1 {name=l75 lab=mb}
C {lab_pin.sym} 1620 0 0 1 {name=l76 lab=vdd}
T {matches M5} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 140 0 0 {name=M7
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 110 0 1 {name=l77 lab=ma}
C {lab_pin.sym} 1580 140 0 0 {name=l78 lab=ma}
C {lab_pin.sym} 1620 170 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 140 0 1 {name=l80 lab=vss}
T {mirror inputs, short for speed} 1660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 280 0 0 {name=M8
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 250 0 1 {name=l81 lab=mb}
C {lab_pin.sym} 1580 280 0 0 {name=l82 lab=mb}
C {lab_pin.sym} 1620 310 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 280 0 1 {name=l84 lab=vss}
T {matches M7} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -140 0 0 {name=M13
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -170 0 1 {name=l85 lab=o3}
C {lab_pin.sym} 2060 -140 0 0 {name=l86 lab=ma}
C {lab_pin.sym} 2100 -110 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2100 -140 0 1 {name=l88 lab=vss}
T {pulls o3 down} 2140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M14
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 1 {name=l89 lab=mc}
C {lab_pin.sym} 2060 0 0 0 {name=l90 lab=mb}
C {lab_pin.sym} 2100 30 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l92 lab=vss}
T {turns the xn side round} 2140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 140 0 0 {name=M15
l=0.25u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 110 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2060 140 0 0 {name=l94 lab=mc}
C {lab_pin.sym} 2100 170 0 1 {name=l95 lab=mc}
C {lab_pin.sym} 2100 140 0 1 {name=l96 lab=vdd}
T {PMOS mirror input} 2140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 280 0 0 {name=M16
l=0.25u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 250 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2060 280 0 0 {name=l98 lab=mc}
C {lab_pin.sym} 2100 310 0 1 {name=l99 lab=o3}
C {lab_pin.sym} 2100 280 0 1 {name=l100 lab=vdd}
T {pulls o3 up} 2140 260 0 0 0.2 0.2 {}
T {Output inverters} 1560 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 490 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1580 520 0 0 {name=l102 lab=o3}
C {lab_pin.sym} 1620 550 0 1 {name=l103 lab=ob}
C {lab_pin.sym} 1620 520 0 1 {name=l104 lab=vdd}
T {first inverter, P to N 2} 1660 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 630 0 1 {name=l105 lab=ob}
C {lab_pin.sym} 1580 660 0 0 {name=l106 lab=o3}
C {lab_pin.sym} 1620 690 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 660 0 1 {name=l108 lab=vss}
T {half of M9} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l110 lab=ob}
C {lab_pin.sym} 1620 830 0 1 {name=l111 lab=out}
C {lab_pin.sym} 1620 800 0 1 {name=l112 lab=vdd}
T {drives outbuf and MS1} 1660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 940 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 910 0 1 {name=l113 lab=out}
C {lab_pin.sym} 1580 940 0 0 {name=l114 lab=ob}
C {lab_pin.sym} 1620 970 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 940 0 1 {name=l116 lab=vss}
T {half of M11} 1660 920 0 0 0.2 0.2 {}
T {Wire loads} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 1100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 40 1070 0 1 {name=l117 lab=ap}
C {lab_pin.sym} 40 1130 0 1 {name=l118 lab=vss}
T {ap and an run across the pair} 100 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l119 lab=an}
C {lab_pin.sym} 520 1130 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 1 {name=l121 lab=xp}
C {lab_pin.sym} 1000 1130 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 1100 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 1 {name=l123 lab=xn}
C {lab_pin.sym} 1480 1130 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 40 1300 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 40 1270 0 1 {name=l125 lab=o3}
C {lab_pin.sym} 40 1330 0 1 {name=l126 lab=vss}
T {o3 and ob run to the output inverters;
these loads also let ngspice resolve the flip} 100 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l127 lab=ob}
C {lab_pin.sym} 520 1330 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1300 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l129 lab=mc}
C {lab_pin.sym} 1000 1330 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 1300 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l131 lab=out}
C {lab_pin.sym} 1480 1330 0 1 {name=l132 lab=vss}
T {route to outbuf} 1540 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 1500 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 40 1470 0 1 {name=l133 lab=hs}
C {lab_pin.sym} 40 1530 0 1 {name=l134 lab=vss}
T {hysteresis steering runs to both sources} 100 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1500 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l135 lab=s1}
C {lab_pin.sym} 520 1530 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l137 lab=s2}
C {lab_pin.sym} 1000 1530 0 1 {name=l138 lab=vss}
T {Input level shifters} 2600 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -140 0 0 {name=MIP
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2660 -170 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 2620 -140 0 0 {name=l302 lab=pb}
C {lab_pin.sym} 2660 -110 0 1 {name=l303 lab=xa}
C {lab_pin.sym} 2660 -140 0 1 {name=l304 lab=vdd}
T {10 uA, matches MP} 2700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=MIN
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2660 -30 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l306 lab=pb}
C {lab_pin.sym} 2660 30 0 1 {name=l307 lab=xb}
C {lab_pin.sym} 2660 0 0 1 {name=l308 lab=vdd}
T {matches MIP} 2700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 140 0 0 {name=MFP
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2660 110 0 1 {name=l309 lab=xa}
C {lab_pin.sym} 2620 140 0 0 {name=l310 lab=inp}
C {lab_pin.sym} 2660 170 0 1 {name=l311 lab=lp}
C {lab_pin.sym} 2660 140 0 1 {name=l312 lab=vss}
T {follower, lp sits one V_GS below tia_out,
about 0.15 to 0.2 V at every corner, because the
amplifiers' dark level tracks the NMOS V_GS} 2700 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 280 0 0 {name=MFN
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2660 250 0 1 {name=l313 lab=xb}
C {lab_pin.sym} 2620 280 0 0 {name=l314 lab=inn}
C {lab_pin.sym} 2660 310 0 1 {name=l315 lab=ln}
C {lab_pin.sym} 2660 280 0 1 {name=l316 lab=vss}
T {matches MFP} 2700 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 420 0 0 {name=MKP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2660 390 0 1 {name=l317 lab=lp}
C {lab_pin.sym} 2620 420 0 0 {name=l318 lab=xa}
C {lab_pin.sym} 2660 450 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 2660 420 0 1 {name=l320 lab=vss}
T {sinks the follower's current through its
feedback, so lp falls as fast as it rises; lp stops
about xa above tia_out's step, which bounds
the swing after strong light} 2700 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 560 0 0 {name=MKN
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2660 530 0 1 {name=l321 lab=ln}
C {lab_pin.sym} 2620 560 0 0 {name=l322 lab=xb}
C {lab_pin.sym} 2660 590 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2660 560 0 1 {name=l324 lab=vss}
T {matches MKP} 2700 540 0 0 0.2 0.2 {}
T {Stage 2} 3120 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -140 0 0 {name=MTG
l=0.5u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3180 -170 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 3140 -140 0 0 {name=l326 lab=pb}
C {lab_pin.sym} 3180 -110 0 1 {name=l327 lab=tg}
C {lab_pin.sym} 3180 -140 0 1 {name=l328 lab=vdd}
T {20 uA} 3220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 0 0 0 {name=MGA
l=0.25u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3180 -30 0 1 {name=l329 lab=tg}
C {lab_pin.sym} 3140 0 0 0 {name=l330 lab=an}
C {lab_pin.sym} 3180 30 0 1 {name=l331 lab=bp}
C {lab_pin.sym} 3180 0 0 1 {name=l332 lab=vdd}
T {gain of about 4 without a capacitor, so that
40 mV at the input already limits stage 3} 3220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 140 0 0 {name=MGB
l=0.25u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3180 110 0 1 {name=l333 lab=tg}
C {lab_pin.sym} 3140 140 0 0 {name=l334 lab=ap}
C {lab_pin.sym} 3180 170 0 1 {name=l335 lab=bn}
C {lab_pin.sym} 3180 140 0 1 {name=l336 lab=vdd}
T {matches MGA} 3220 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3160 280 0 0 {name=RG1
w=0.5u
l=28u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3160 250 0 1 {name=l337 lab=bp}
C {lab_pin.sym} 3160 310 0 1 {name=l338 lab=vss}
T {about 15 kOhm} 3220 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3160 420 0 0 {name=RG2
w=0.5u
l=28u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3160 390 0 1 {name=l339 lab=bn}
C {lab_pin.sym} 3160 450 0 1 {name=l340 lab=vss}
T {matches RG1} 3220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3160 560 0 0 {name=CG1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3160 530 0 1 {name=l341 lab=bp}
C {lab_pin.sym} 3160 590 0 1 {name=l342 lab=vss}
T {bp and bn run to stage 3} 3220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3160 700 0 0 {name=CG2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3160 670 0 1 {name=l343 lab=bn}
C {lab_pin.sym} 3160 730 0 1 {name=l344 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 700 0 0 {name=CF1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 670 0 1 {name=l345 lab=lp}
C {lab_pin.sym} 2640 730 0 1 {name=l346 lab=vss}
T {lp and ln run across the pair} 2700 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2640 840 0 0 {name=CF2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2640 810 0 1 {name=l347 lab=ln}
C {lab_pin.sym} 2640 870 0 1 {name=l348 lab=vss}
