* dalen-photorx analog front end

* Receiver with the feedback inputs of both amplifiers, their outputs and the DAC's
* gate-line helper on ports. photorx_afe closes the three loops; the loop
* testbenches open one of them.
.subckt photorx_core vdd vss iin iin_fb din din_fb itest iref ten dac0 dac1 dac2 dac3 dac4 dout tia_out ref_out ib_dac dac_follow

* supply decoupling, 3.7 pF of cmim, so that the comparator's flip and the
* output buffer's edges draw their charge locally rather than through the supply pin
xdecap vdd vss cap_cmim w=50u l=50u m=1

* bias
xbias vdd vss iref ib_m ib_d ib_cmp ib_dac vagc_m vagc_d bias

* main amplifier, photodiode on iin
xmain vdd vss iin iin_fb tia_out vagc_m ib_m tia
xtest vdd vss itest iin ten tsw

* dummy amplifier and its photodiode replica
xdummy vdd vss din din_fb ref_out vagc_d ib_d tia
xdummy_switch vdd vss itest_dummy din vss tsw
* Match the photodiode model (2 pF behind 100 Ohm) so both loops settle alike.
xrdummy din dnode vss rppd w=2u l=0.5u m=1 b=0
xcdummy dnode vss cap_cmim w=36.5u l=36.5u m=1

* threshold
xdac vdd vss ib_dac dac_follow din dac0 dac1 dac2 dac3 dac4 idac5

* decision and output
xcmp vdd vss tia_out ref_out ib_cmp decision cmp_hyst
xbuf vdd vss decision dout outbuf

.ends

.subckt photorx_afe vdd vss iin itest iref ten dac0 dac1 dac2 dac3 dac4 dout
xcore vdd vss iin iin din din itest iref ten dac0 dac1 dac2 dac3 dac4 dout tia_out ref_out ib_dac ib_dac photorx_core
.ends
