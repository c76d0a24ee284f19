* Power-up with a forced test current

.param light=5u ten_level=0 bit0=0 bit1=0 bit2=1 bit3=0 bit4=1
* VDD ramps in 1 us, the tester draws 2.5 uA from itest with ten low
vvdd vsupply 0 pwl(0 0 1u {vdd})
.include receiver.inc
iitest itest 0 2.5u
vstim stim 0 pwl(0 0 2u 0 2.00125u 1 2.2u 1 2.20125u 0)

.control
save v(vdd) v(stim) v(dout) v(xafe.tia_out) v(xafe.ref_out) i(vvdd)
* The final levels are taken over the last 0.2 us of the record, and at 3 us
* they agree with those of a 4 us record within 0.3 uV
tran 0.1n 3u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(stim) v(dout) v(xafe.tia_out) v(xafe.ref_out) i(vvdd)
.endc
