* PRBS7 at 100 Mb/s, 5 uA

* code 20, the nominal threshold of 2.5 uA
.param light=5u ten_level=0 bit0=0 bit1=0 bit2=1 bit3=0 bit4=1
vvdd vsupply 0 {vdd}
.include receiver.inc
.include stimulus/prbs7_100m.inc

.control
* At 5 uA the amplifier stays out of gain compression, and the record has
* converged at reltol 1e-4: prbs_5u at ss_cold read 2.81, 2.80 and 2.80 ns at
* 1e-4, 1e-5 and 1e-5 with trtol 1 (design notes, solver tolerance)
option reltol=1e-4
* Source stepping alone finds the dark operating point in fewer iterations
* than gmin stepping, which fails at the ff corners at code 20
option noopiter gminsteps=0
* Keep tia_out and the decision to split the distortion between the stages
save v(stim) v(dout) v(xafe.ref_out) i(vvdd) v(xafe.tia_out) v(xafe.xcore.decision)
tran 0.5n 1.78u 0 10n
set wr_singlescale
set wr_vecnames
wrdata prbs.dat v(stim) v(dout) v(xafe.ref_out) i(vvdd) v(xafe.tia_out) v(xafe.xcore.decision)
.endc
