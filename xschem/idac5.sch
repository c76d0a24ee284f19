v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {5-bit threshold DAC} 0 -1100 0 0 0.5 0.5 {}
T {Parallel units are drawn as m=N, so the simulator evaluates one device in
place of N. The kit scales the threshold and mobility mismatch by 1/sqrt(m W L),
as for N separate units, but draws the width and length offsets once for all N,
which overstates the width mismatch of N separate units by sqrt(N)} 600 -1100 0 0 0.2 0.2 {}
C {iopin.sym} 0 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -970 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -940 0 0 {name=p3 lab=ibias}
C {ipin.sym} 0 -730 0 0 {name=p10 lab=follow}
C {iopin.sym} 0 -910 0 1 {name=p4 lab=iout}
C {ipin.sym} 0 -880 0 0 {name=p5 lab=d0}
C {ipin.sym} 0 -850 0 0 {name=p6 lab=d1}
C {ipin.sym} 0 -820 0 0 {name=p7 lab=d2}
C {ipin.sym} 0 -790 0 0 {name=p8 lab=d3}
C {ipin.sym} 0 -760 0 0 {name=p9 lab=d4}
T {Reference diode} 200 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -680 0 0 {name=M2
l=1u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -710 0 1 {name=l1 lab=top_ref}
C {lab_pin.sym} 300 -650 0 1 {name=l2 lab=mid_ref}
C {lab_pin.sym} 260 -680 0 0 {name=l3 lab=vg}
C {lab_pin.sym} 300 -680 0 1 {name=l4 lab=vss}
T {same cascode as every unit,
so mid_ref tracks mid0..4} 370 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -480 0 0 {name=M1
l=40u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -510 0 1 {name=l5 lab=mid_ref}
C {lab_pin.sym} 300 -450 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 260 -480 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 300 -480 0 1 {name=l8 lab=vss}
T {eight units take the 1 uA
reference, 0.125 uA a unit} 370 -510 0 0 0.2 0.2 {}
T {Bit 0, one unit} 600 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -680 0 0 {name=M4
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -710 0 1 {name=l9 lab=steer0}
C {lab_pin.sym} 700 -650 0 1 {name=l10 lab=mid0}
C {lab_pin.sym} 660 -680 0 0 {name=l11 lab=vg}
C {lab_pin.sym} 700 -680 0 1 {name=l12 lab=vss}
T {self-cascode on the shared
gate holds mid near 0.2 V.
Kept small, because the steer
swing couples into ibias} 770 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -480 0 0 {name=M3
l=40u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -510 0 1 {name=l13 lab=mid0}
C {lab_pin.sym} 700 -450 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 660 -480 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 700 -480 0 1 {name=l16 lab=vss}
T {W/L 1/80 in moderate
inversion, 20 um2 gives
1.3% 3 sigma at code 20} 770 -510 0 0 0.2 0.2 {}
T {Bit 1, two units} 940 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -680 0 0 {name=M6
l=1u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -710 0 1 {name=l17 lab=steer1}
C {lab_pin.sym} 1040 -650 0 1 {name=l18 lab=mid1}
C {lab_pin.sym} 1000 -680 0 0 {name=l19 lab=vg}
C {lab_pin.sym} 1040 -680 0 1 {name=l20 lab=vss}
T {self-cascode on the shared
gate holds mid near 0.2 V.
Kept small, because the steer
swing couples into ibias} 1110 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -480 0 0 {name=M5
l=40u
w=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -510 0 1 {name=l21 lab=mid1}
C {lab_pin.sym} 1040 -450 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1000 -480 0 0 {name=l23 lab=vg}
C {lab_pin.sym} 1040 -480 0 1 {name=l24 lab=vss}
T {W/L 1/80 in moderate
inversion, 20 um2 gives
1.3% 3 sigma at code 20} 1110 -510 0 0 0.2 0.2 {}
T {Bit 2, four units} 1280 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -680 0 0 {name=M8
l=1u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -710 0 1 {name=l25 lab=steer2}
C {lab_pin.sym} 1380 -650 0 1 {name=l26 lab=mid2}
C {lab_pin.sym} 1340 -680 0 0 {name=l27 lab=vg}
C {lab_pin.sym} 1380 -680 0 1 {name=l28 lab=vss}
T {self-cascode on the shared
gate holds mid near 0.2 V.
Kept small, because the steer
swing couples into ibias} 1450 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -480 0 0 {name=M7
l=40u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -510 0 1 {name=l29 lab=mid2}
C {lab_pin.sym} 1380 -450 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1340 -480 0 0 {name=l31 lab=vg}
C {lab_pin.sym} 1380 -480 0 1 {name=l32 lab=vss}
T {W/L 1/80 in moderate
inversion, 20 um2 gives
1.3% 3 sigma at code 20} 1450 -510 0 0 0.2 0.2 {}
T {Bit 3, eight units} 1620 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -680 0 0 {name=M10
l=1u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -710 0 1 {name=l33 lab=steer3}
C {lab_pin.sym} 1720 -650 0 1 {name=l34 lab=mid3}
C {lab_pin.sym} 1680 -680 0 0 {name=l35 lab=vg}
C {lab_pin.sym} 1720 -680 0 1 {name=l36 lab=vss}
T {self-cascode on the shared
gate holds mid near 0.2 V.
Kept small, because the steer
swing couples into ibias} 1790 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -480 0 0 {name=M9
l=40u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -510 0 1 {name=l37 lab=mid3}
C {lab_pin.sym} 1720 -450 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1680 -480 0 0 {name=l39 lab=vg}
C {lab_pin.sym} 1720 -480 0 1 {name=l40 lab=vss}
T {W/L 1/80 in moderate
inversion, 20 um2 gives
1.3% 3 sigma at code 20} 1790 -510 0 0 0.2 0.2 {}
T {Bit 4, sixteen units} 1960 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -680 0 0 {name=M12
l=1u
w=1u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -710 0 1 {name=l41 lab=steer4}
C {lab_pin.sym} 2060 -650 0 1 {name=l42 lab=mid4}
C {lab_pin.sym} 2020 -680 0 0 {name=l43 lab=vg}
C {lab_pin.sym} 2060 -680 0 1 {name=l44 lab=vss}
T {self-cascode on the shared
gate holds mid near 0.2 V.
Kept small, because the steer
swing couples into ibias} 2130 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -480 0 0 {name=M11
l=40u
w=0.5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -510 0 1 {name=l45 lab=mid4}
C {lab_pin.sym} 2060 -450 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2020 -480 0 0 {name=l47 lab=vg}
C {lab_pin.sym} 2060 -480 0 1 {name=l48 lab=vss}
T {W/L 1/80 in moderate
inversion, 20 um2 gives
1.3% 3 sigma at code 20} 2130 -510 0 0 0.2 0.2 {}
T {Steering switches} 600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -220 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -250 0 1 {name=l49 lab=iout}
C {lab_pin.sym} 700 -190 0 1 {name=l50 lab=steer0}
C {lab_pin.sym} 660 -220 0 0 {name=l51 lab=d0}
C {lab_pin.sym} 700 -220 0 1 {name=l52 lab=vss}
T {short, small charge
on iout, drops about
20 mV at 2 uA} 770 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -40 0 0 {name=M14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -70 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 700 -10 0 1 {name=l54 lab=steer0}
C {lab_pin.sym} 660 -40 0 0 {name=l55 lab=d0b}
C {lab_pin.sym} 700 -40 0 1 {name=l56 lab=vss}
T {dump while d is low,
keeps the unit on} 770 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -220 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -250 0 1 {name=l57 lab=iout}
C {lab_pin.sym} 1040 -190 0 1 {name=l58 lab=steer1}
C {lab_pin.sym} 1000 -220 0 0 {name=l59 lab=d1}
C {lab_pin.sym} 1040 -220 0 1 {name=l60 lab=vss}
T {short, small charge
on iout, drops about
20 mV at 2 uA} 1110 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -40 0 0 {name=M16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -70 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1040 -10 0 1 {name=l62 lab=steer1}
C {lab_pin.sym} 1000 -40 0 0 {name=l63 lab=d1b}
C {lab_pin.sym} 1040 -40 0 1 {name=l64 lab=vss}
T {dump while d is low,
keeps the unit on} 1110 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -220 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -250 0 1 {name=l65 lab=iout}
C {lab_pin.sym} 1380 -190 0 1 {name=l66 lab=steer2}
C {lab_pin.sym} 1340 -220 0 0 {name=l67 lab=d2}
C {lab_pin.sym} 1380 -220 0 1 {name=l68 lab=vss}
T {short, small charge
on iout, drops about
20 mV at 2 uA} 1450 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -40 0 0 {name=M18
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -70 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1380 -10 0 1 {name=l70 lab=steer2}
C {lab_pin.sym} 1340 -40 0 0 {name=l71 lab=d2b}
C {lab_pin.sym} 1380 -40 0 1 {name=l72 lab=vss}
T {dump while d is low,
keeps the unit on} 1450 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -220 0 0 {name=M19
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -250 0 1 {name=l73 lab=iout}
C {lab_pin.sym} 1720 -190 0 1 {name=l74 lab=steer3}
C {lab_pin.sym} 1680 -220 0 0 {name=l75 lab=d3}
C {lab_pin.sym} 1720 -220 0 1 {name=l76 lab=vss}
T {short, small charge
on iout, drops about
20 mV at 2 uA} 1790 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -40 0 0 {name=M20
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -70 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1720 -10 0 1 {name=l78 lab=steer3}
C {lab_pin.sym} 1680 -40 0 0 {name=l79 lab=d3b}
C {lab_pin.sym} 1720 -40 0 1 {name=l80 lab=vss}
T {dump while d is low,
keeps the unit on} 1790 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -220 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -250 0 1 {name=l81 lab=iout}
C {lab_pin.sym} 2060 -190 0 1 {name=l82 lab=steer4}
C {lab_pin.sym} 2020 -220 0 0 {name=l83 lab=d4}
C {lab_pin.sym} 2060 -220 0 1 {name=l84 lab=vss}
T {short, small charge
on iout, drops about
20 mV at 2 uA} 2130 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -40 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -70 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2060 -10 0 1 {name=l86 lab=steer4}
C {lab_pin.sym} 2020 -40 0 0 {name=l87 lab=d4b}
C {lab_pin.sym} 2060 -40 0 1 {name=l88 lab=vss}
T {dump while d is low,
keeps the unit on} 2130 -70 0 0 0.2 0.2 {}
T {Complement inverters} 600 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 200 0 0 {name=M23
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 700 230 0 1 {name=l90 lab=d0b}
C {lab_pin.sym} 660 200 0 0 {name=l91 lab=d0}
C {lab_pin.sym} 700 200 0 1 {name=l92 lab=vdd}
T {minimum size,
one switch gate} 770 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 360 0 0 {name=M24
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 330 0 1 {name=l93 lab=d0b}
C {lab_pin.sym} 700 390 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 660 360 0 0 {name=l95 lab=d0}
C {lab_pin.sym} 700 360 0 1 {name=l96 lab=vss}
T {minimum size} 770 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 200 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1040 230 0 1 {name=l98 lab=d1b}
C {lab_pin.sym} 1000 200 0 0 {name=l99 lab=d1}
C {lab_pin.sym} 1040 200 0 1 {name=l100 lab=vdd}
T {minimum size,
one switch gate} 1110 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 360 0 0 {name=M26
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 330 0 1 {name=l101 lab=d1b}
C {lab_pin.sym} 1040 390 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1000 360 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 1040 360 0 1 {name=l104 lab=vss}
T {minimum size} 1110 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 200 0 0 {name=M27
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1380 230 0 1 {name=l106 lab=d2b}
C {lab_pin.sym} 1340 200 0 0 {name=l107 lab=d2}
C {lab_pin.sym} 1380 200 0 1 {name=l108 lab=vdd}
T {minimum size,
one switch gate} 1450 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 360 0 0 {name=M28
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 330 0 1 {name=l109 lab=d2b}
C {lab_pin.sym} 1380 390 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1340 360 0 0 {name=l111 lab=d2}
C {lab_pin.sym} 1380 360 0 1 {name=l112 lab=vss}
T {minimum size} 1450 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M29
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1720 230 0 1 {name=l114 lab=d3b}
C {lab_pin.sym} 1680 200 0 0 {name=l115 lab=d3}
C {lab_pin.sym} 1720 200 0 1 {name=l116 lab=vdd}
T {minimum size,
one switch gate} 1790 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=M30
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 330 0 1 {name=l117 lab=d3b}
C {lab_pin.sym} 1720 390 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1680 360 0 0 {name=l119 lab=d3}
C {lab_pin.sym} 1720 360 0 1 {name=l120 lab=vss}
T {minimum size} 1790 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 200 0 0 {name=M31
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2060 230 0 1 {name=l122 lab=d4b}
C {lab_pin.sym} 2020 200 0 0 {name=l123 lab=d4}
C {lab_pin.sym} 2060 200 0 1 {name=l124 lab=vdd}
T {minimum size,
one switch gate} 2130 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 360 0 0 {name=M32
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 330 0 1 {name=l125 lab=d4b}
C {lab_pin.sym} 2060 390 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2020 360 0 0 {name=l127 lab=d4}
C {lab_pin.sym} 2060 360 0 1 {name=l128 lab=vss}
T {minimum size} 2130 330 0 0 0.2 0.2 {}
T {Wire loads} 200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 280 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 280 -230 0 1 {name=l129 lab=iout}
C {lab_pin.sym} 280 -170 0 1 {name=l130 lab=vss}
T {output line across
the five switches} 350 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 -40 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 280 -70 0 1 {name=l131 lab=vg}
C {lab_pin.sym} 280 -10 0 1 {name=l132 lab=vss}
T {gate line along
39 units} 350 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 120 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l133 lab=ibias}
C {lab_pin.sym} 280 150 0 1 {name=l134 lab=vss}
T {short, diode drain
to the helper gate} 350 90 0 0 0.2 0.2 {}
T {Gate-line helper} 200 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 600 0 0 {name=MF
l=1u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 570 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 260 600 0 0 {name=l136 lab=follow}
C {lab_pin.sym} 300 630 0 1 {name=l137 lab=vg}
C {lab_pin.sym} 300 600 0 1 {name=l138 lab=vss}
T {charges the 6 pF of unit gates
from vdd, so 1 uA only moves ibias.
Its gate is the port follow, which the
level above ties to ibias, so that a
testbench can open the helper loop.
Wide to keep ibias low, it sits
0.1 to 0.3 V above vg} 370 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 780 0 0 {name=MS
l=5u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 750 0 1 {name=l139 lab=vg}
C {lab_pin.sym} 260 780 0 0 {name=l140 lab=vg}
C {lab_pin.sym} 300 810 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 300 780 0 1 {name=l142 lab=vss}
T {follower load, 4.0 to 4.4 uA
that tracks the unit current} 370 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 960 0 0 {name=RZ
w=0.5u
l=195u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 280 930 0 1 {name=l143 lab=ibias}
C {lab_pin.sym} 280 990 0 1 {name=l144 lab=zc}
T {100 kOhm zero near the
follower pole} 350 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 1140 0 0 {name=CC
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 280 1110 0 1 {name=l145 lab=zc}
C {lab_pin.sym} 280 1170 0 1 {name=l146 lab=vss}
T {0.6 pF makes ibias the dominant
pole, 55 degrees at ff_hot. Larger
slows the power-up, ibias charges it} 350 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -860 0 0 {name=MX
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -890 0 1 {name=l147 lab=ibias}
C {lab_pin.sym} 260 -860 0 0 {name=l148 lab=ibias}
C {lab_pin.sym} 300 -830 0 1 {name=l149 lab=top_ref}
C {lab_pin.sym} 300 -860 0 1 {name=l150 lab=vss}
T {twice the current density of MF
puts top_ref at vg and the reference
cascode sees the drain voltage of
a unit, not the raised ibias} 370 -890 0 0 0.2 0.2 {}
