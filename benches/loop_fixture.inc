* Receiver with its amplifier loops open to the testbench

* supply and bias reference
vvdd vsupply 0 {vdd}
rvdd vsupply vdd 1
iiref vsupply iref 10u
riref iref 0 10meg
ciref iref 0 1p
xbias vdd 0 iref ib_m ib_d ib_cmp ib_dac vagc_m vagc_d bias

* main amplifier with its photodiode, DC light iph, test switch open
xmain vdd 0 in_main fb_main tia_out vagc_m ib_m tia
xtest vdd 0 itest in_main 0 tsw
ritest itest 0 1meg
rpd in_main pd 100
cpd pd 0 2p
ipd pd 0 {light_dc}

* dummy amplifier with its input network and the DAC at code 20
xdummy vdd 0 in_dummy fb_dummy ref_out vagc_d ib_d tia
xdummy_switch vdd 0 itest_dummy in_dummy 0 tsw
xrdummy in_dummy dnode 0 rppd w=2u l=0.5u m=1 b=0
xcdummy dnode 0 cap_cmim w=36.5u l=36.5u m=1
vhigh high 0 {vdd}
xdac vdd 0 ib_dac in_dummy 0 0 high 0 high idac5

* comparator and buffer as the amplifiers' load
xcmp vdd 0 tia_out ref_out ib_cmp decision cmp_hyst
xbuf vdd 0 decision dout outbuf
cdout dout 0 0.5p
