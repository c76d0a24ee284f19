* Transimpedance of the amplifier core alone, fb tied to in

vvdd vsupply 0 {vdd}
rvdd vsupply vdd 1

* bias current, 10 uA behind 10 MOhm
iib vsupply ib 10u
rib ib 0 10meg

* gain-control bias at the receiver's level, behind the bias cell's diode and capacitor
vvagc vagc_source 0 {vagc}
rvagc vagc_source vagc 40k
cvagc vagc 0 2.5p

* photodiode: 2 pF behind 100 Ohm, small-signal current
rpd in pd 100
cpd pd 0 2p
iac pd 0 dc 0 ac 1

xdut vdd 0 in in out vagc ib tia

.control
op
let out_dc = v(out)
print out_dc
ac dec 40 100k 2g
let zt = mag(v(out))
meas ac zt_low find zt at=100k
let zt_edge = zt_low / sqrt(2)
meas ac bw when zt=zt_edge fall=last
let zt_kohm = zt_low / 1000
let bw_mhz = bw / 1e6
print zt_kohm bw_mhz
.endc
