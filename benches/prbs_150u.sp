* Short PRBS7 record at 50 Mb/s, 150 uA

* code 20, the nominal threshold of 2.5 uA
.param light=150u ten_level=0 bit0=0 bit1=0 bit2=1 bit3=0 bit4=1
vvdd vsupply 0 {vdd}
.include receiver.inc
.include stimulus/short_50m.inc

.control
* Only the falling edge after strong light needs a tight truncation bound.
* trtol 0.2 bounds the amplifier's recovery, and the charge floor of 1 pC
* keeps the small devices of the comparator and buffer from forcing 1 ps steps
* at every flip. Against reltol 1e-7 the short 500 uA record read every delay
* within 0.012 ns at the five corners (design notes, "The records spent their
* time points in the flips").
option trtol=0.2 chgtol=1e-12
* Source stepping alone finds the dark operating point in fewer iterations
* than gmin stepping, which fails at the ff corners at code 20
option noopiter gminsteps=0
* Keep tia_out and the decision to split the distortion between the stages
save v(stim) v(dout) v(xafe.ref_out) i(vvdd) v(xafe.tia_out) v(xafe.xcore.decision)
tran 0.5n 1.45u 0 10n
set wr_singlescale
set wr_vecnames
wrdata prbs.dat v(stim) v(dout) v(xafe.ref_out) i(vvdd) v(xafe.tia_out) v(xafe.xcore.decision)
.endc
