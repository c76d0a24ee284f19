* Short PRBS7 record at 50 Mb/s, 50 uA

* code 20, the nominal threshold of 2.5 uA
.param light=50u ten_level=0 bit0=0 bit1=0 bit2=1 bit3=0 bit4=1
vvdd vsupply 0 {vdd}
.include receiver.inc
.include stimulus/short_50m.inc

.control
* The falling edge after strong light converges only with a tight truncation
* bound: at 500 uA and ff_hot, reltol 1e-5 with trtol 1 gave the falling delay
* within 0.02 ns of reltol 1e-7 (design notes, solver tolerance)
option trtol=1
* Keep tia_out and the decision to split the distortion between the stages
save v(stim) v(dout) v(xafe.ref_out) i(vvdd) v(xafe.tia_out) v(xafe.xcore.decision)
tran 0.5n 1.45u 0 2n
set wr_singlescale
set wr_vecnames
wrdata prbs.dat v(stim) v(dout) v(xafe.ref_out) i(vvdd) v(xafe.tia_out) v(xafe.xcore.decision)
.endc
