* Transimpedance and bandwidth in the dark

.param light=0 ten_level=0 bit0=0 bit1=0 bit2=1 bit3=0 bit4=1
vvdd vsupply 0 {vdd}
.include receiver.inc
vstim stim 0 0
iac pd 0 dc 0 ac 1

.control
* A small-signal bench needs its operating point to no more than 1e-4; at the
* configuration's 1e-5 the operating point of the loop bench failed on the
* schematic at ss_cold, 70 uA and 1.32 V (design notes, solver tolerance)
option reltol=1e-4
* Every operating point here starts from nothing, where the plain Newton
* attempt fails, so go straight to source stepping, which takes fewer
* iterations than gmin stepping. The AC run solves its own operating point,
* so no separate op is run.
option noopiter gminsteps=0
ac dec 40 100k 2g
let zt = mag(v(xafe.tia_out))
meas ac zt_low find zt at=100k
let zt_edge = zt_low / sqrt(2)
meas ac bw when zt=zt_edge fall=last
let zt_kohm = zt_low / 1000
let bw_mhz = bw / 1e6
print zt_kohm bw_mhz

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_0u.dat zt
.endc
