* Receiver with its amplifier loops open to the testbench

.include ../spice/photorx_afe.spice

* supply and bias reference
vvdd vsupply 0 {vdd}
rvdd vsupply vdd 1
iiref vsupply iref 10u
riref iref 0 10meg
ciref iref 0 1p

* photodiode on the main input, DC light, test switch open
rpd in_main pd 100
cpd pd 0 2p
ipd pd 0 {light_dc}
ritest itest 0 1meg

* DAC at code 20, ten low
vhigh high 0 {vdd}
xcore vdd 0 in_main fb_main in_dummy fb_dummy itest iref 0 0 0 high 0 high dout tia_out ref_out dac_bias dac_follow photorx_core
cdout dout 0 0.5p
