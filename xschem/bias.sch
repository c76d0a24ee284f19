v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution} 0 -700 0 0 0.5 0.5 {}
T {Parallel units are drawn as m=N, so the simulator evaluates one device in
place of N. The kit scales the threshold and mobility mismatch by 1/sqrt(m W L),
as for N separate units, but draws the width and length offsets once for all N,
which overstates the width mismatch of N separate units by sqrt(N)} 700 -520 0 0 0.2 0.2 {}
C {iopin.sym} 0 -620 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -590 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -560 0 1 {name=p3 lab=iref}
C {iopin.sym} 0 -530 0 1 {name=p4 lab=ib_m}
C {iopin.sym} 0 -500 0 1 {name=p5 lab=ib_d}
C {iopin.sym} 0 -470 0 1 {name=p6 lab=ib_cmp}
C {iopin.sym} 0 -440 0 1 {name=p7 lab=ib_dac}
C {opin.sym} 0 -410 0 0 {name=p8 lab=vagc_m}
C {opin.sym} 0 -380 0 0 {name=p9 lab=vagc_d}
T {reference, 1 uA units} 200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -240 0 0 {name=MN0
l=8u
w=0.5u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -270 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 280 -210 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 240 -240 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 280 -240 0 1 {name=l4 lab=vss}
T {10 uA reference diode} 320 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -60 0 0 {name=MN1
l=8u
w=0.5u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -90 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 -60 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 280 -60 0 1 {name=l8 lab=vss}
T {turns the reference round} 320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=MP0
l=2u
w=0.5u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 150 0 1 {name=l10 lab=pd}
C {lab_pin.sym} 240 120 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 280 120 0 1 {name=l12 lab=vdd}
T {PMOS reference diode} 320 140 0 0 0.2 0.2 {}
T {amplifier and comparator currents} 700 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -240 0 0 {name=MP1
l=2u
w=0.5u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 -210 0 1 {name=l14 lab=ib_m}
C {lab_pin.sym} 740 -240 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 780 -240 0 1 {name=l16 lab=vdd}
T {10 uA, main amplifier} 820 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=MP2
l=2u
w=0.5u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -30 0 1 {name=l18 lab=ib_d}
C {lab_pin.sym} 740 -60 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 780 -60 0 1 {name=l20 lab=vdd}
T {10 uA, dummy amplifier} 820 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 120 0 0 {name=MP3
l=2u
w=0.5u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 150 0 1 {name=l22 lab=ib_cmp}
C {lab_pin.sym} 740 120 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 780 120 0 1 {name=l24 lab=vdd}
T {10 uA, comparator} 820 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 300 0 0 {name=MP4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 330 0 1 {name=l26 lab=ib_dac}
C {lab_pin.sym} 740 300 0 0 {name=l27 lab=pd}
C {lab_pin.sym} 780 300 0 1 {name=l28 lab=vdd}
T {1 uA, DAC reference} 820 320 0 0 0.2 0.2 {}
T {AGC gate bias, main} 1200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -240 0 0 {name=MP5
l=2u
w=0.5u
ng=1
m=11
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1280 -210 0 1 {name=l30 lab=top_m}
C {lab_pin.sym} 1240 -240 0 0 {name=l31 lab=pd}
C {lab_pin.sym} 1280 -240 0 1 {name=l32 lab=vdd}
T {11 uA: 10 for the V_dc replica, 1 for the AGC replica} 1320 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -60 0 0 {name=RXM
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1260 -90 0 1 {name=l33 lab=top_m}
C {lab_pin.sym} 1260 -30 0 1 {name=l34 lab=vdcr_m}
T {10 kOhm, sets the AGC onset about
100 mV above V_dc and tracks R_F} 1320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 120 0 0 {name=MR1M
l=0.25u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 90 0 1 {name=l35 lab=vdcr_m}
C {lab_pin.sym} 1280 150 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1240 120 0 0 {name=l37 lab=vdcr_m}
C {lab_pin.sym} 1280 120 0 1 {name=l38 lab=vss}
T {stage-1 replica at 1.2 times its current density} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -60 0 0 {name=MR2M
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -90 0 1 {name=l39 lab=top_m}
C {lab_pin.sym} 1680 -30 0 1 {name=l40 lab=vagc_m}
C {lab_pin.sym} 1640 -60 0 0 {name=l41 lab=vagc_m}
C {lab_pin.sym} 1680 -60 0 1 {name=l42 lab=top_m}
T {one finger of the AGC device at 1 uA} 1720 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 120 0 0 {name=MN2
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 90 0 1 {name=l43 lab=vagc_m}
C {lab_pin.sym} 1680 150 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1640 120 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 1680 120 0 1 {name=l46 lab=vss}
T {1 uA sink} 1720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 300 0 0 {name=CAGM
model=cap_cmim
w=40.8u
l=40.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1660 270 0 1 {name=l47 lab=vagc_m}
C {lab_pin.sym} 1660 330 0 1 {name=l48 lab=vss}
T {2.5 pF holds the gate against the output's kick} 1720 320 0 0 0.2 0.2 {}
T {AGC gate bias, dummy} 2200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -240 0 0 {name=MP6
l=2u
w=0.5u
ng=1
m=11
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2280 -270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2280 -210 0 1 {name=l50 lab=top_d}
C {lab_pin.sym} 2240 -240 0 0 {name=l51 lab=pd}
C {lab_pin.sym} 2280 -240 0 1 {name=l52 lab=vdd}
T {own leg, so the main output cannot move the dummy's AGC} 2320 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 -60 0 0 {name=RXD
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2260 -90 0 1 {name=l53 lab=top_d}
C {lab_pin.sym} 2260 -30 0 1 {name=l54 lab=vdcr_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 120 0 0 {name=MR1D
l=0.25u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2280 90 0 1 {name=l55 lab=vdcr_d}
C {lab_pin.sym} 2280 150 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2240 120 0 0 {name=l57 lab=vdcr_d}
C {lab_pin.sym} 2280 120 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -60 0 0 {name=MR2D
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 -90 0 1 {name=l59 lab=top_d}
C {lab_pin.sym} 2680 -30 0 1 {name=l60 lab=vagc_d}
C {lab_pin.sym} 2640 -60 0 0 {name=l61 lab=vagc_d}
C {lab_pin.sym} 2680 -60 0 1 {name=l62 lab=top_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 120 0 0 {name=MN3
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 90 0 1 {name=l63 lab=vagc_d}
C {lab_pin.sym} 2680 150 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2640 120 0 0 {name=l65 lab=iref}
C {lab_pin.sym} 2680 120 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2660 300 0 0 {name=CAGD
model=cap_cmim
w=40.8u
l=40.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 2660 270 0 1 {name=l67 lab=vagc_d}
C {lab_pin.sym} 2660 330 0 1 {name=l68 lab=vss}
T {same sizes as the main leg} 2320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 270 0 1 {name=l100 lab=vagc_m}
C {lab_pin.sym} 3000 330 0 1 {name=l101 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 270 0 1 {name=l102 lab=vagc_d}
C {lab_pin.sym} 3200 330 0 1 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3400 270 0 1 {name=l104 lab=ib_m}
C {lab_pin.sym} 3400 330 0 1 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 300 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 270 0 1 {name=l106 lab=ib_d}
C {lab_pin.sym} 3600 330 0 1 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 270 0 1 {name=l108 lab=ib_cmp}
C {lab_pin.sym} 3800 330 0 1 {name=l109 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4000 300 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4000 270 0 1 {name=l110 lab=ib_dac}
C {lab_pin.sym} 4000 330 0 1 {name=l111 lab=vss}
T {wire loads, lines to the amplifiers, comparator and DAC} 3000 180 0 0 0.3 0.3 {}
