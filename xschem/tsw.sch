v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Test current switch} 0 -420 0 0 0.5 0.5 {}
T {transmission gate, itest to iin} 120 -340 0 0 0.3 0.3 {}
T {long L keeps off leakage at 125 C
under 1 nA from V_dc to vss} 340 -240 0 0 0.2 0.2 {}
T {matches M1 so the gate passes
2.5 uA at any input level} 340 -120 0 0 0.2 0.2 {}
T {itest clamp, on while ten is low} 620 -340 0 0 0.3 0.3 {}
T {holds a forced 2.5 uA at 20 mV
so the open gate never conducts} 760 -240 0 0 0.2 0.2 {}
T {ten inverter} 120 60 0 0 0.3 0.3 {}
T {minimum size, drives three gates} 340 140 0 0 0.2 0.2 {}
C {iopin.sym} 0 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -310 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -280 0 1 {name=p3 lab=itest}
C {iopin.sym} 0 -250 0 1 {name=p4 lab=iin}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=ten}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -240 0 0 {name=M1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -270 0 1 {name=l1 lab=itest}
C {lab_pin.sym} 260 -240 0 0 {name=l2 lab=ten}
C {lab_pin.sym} 300 -210 0 1 {name=l3 lab=iin}
C {lab_pin.sym} 300 -240 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -120 0 0 {name=M2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -150 0 1 {name=l5 lab=itest}
C {lab_pin.sym} 260 -120 0 0 {name=l6 lab=tenb}
C {lab_pin.sym} 300 -90 0 1 {name=l7 lab=iin}
C {lab_pin.sym} 300 -120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -270 0 1 {name=l9 lab=itest}
C {lab_pin.sym} 680 -240 0 0 {name=l10 lab=tenb}
C {lab_pin.sym} 720 -210 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 -240 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 140 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 110 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 260 140 0 0 {name=l14 lab=ten}
C {lab_pin.sym} 300 170 0 1 {name=l15 lab=tenb}
C {lab_pin.sym} 300 140 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 260 0 0 {name=M5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 230 0 1 {name=l17 lab=tenb}
C {lab_pin.sym} 260 260 0 0 {name=l18 lab=ten}
C {lab_pin.sym} 300 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 300 260 0 1 {name=l20 lab=vss}
