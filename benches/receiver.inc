* Receiver test fixture

.include ../spice/photorx_afe.spice

* 1 Ohm of bond wire and grid from the supply vsupply
rvdd vsupply vdd 1

* bias reference, 10 uA with 10 MOhm and 1 pF
iiref vsupply iref 10u
riref iref 0 10meg
ciref iref 0 1p

* photodiode: light current in parallel with 2 pF, behind 100 Ohm
rpd iin pd 100
cpd pd 0 2p
bpd pd 0 i = {light} * v(stim)

* test current pin, tester idle
ritest itest 0 1meg

* digital inputs through standard-cell buffers
vten ten_in 0 {vdd * ten_level}
xbten ten ten_in vsupply 0 sg13g2_buf_1
vdac0 dac0_in 0 {vdd * bit0}
vdac1 dac1_in 0 {vdd * bit1}
vdac2 dac2_in 0 {vdd * bit2}
vdac3 dac3_in 0 {vdd * bit3}
vdac4 dac4_in 0 {vdd * bit4}
xbdac0 dac0 dac0_in vsupply 0 sg13g2_buf_1
xbdac1 dac1 dac1_in vsupply 0 sg13g2_buf_1
xbdac2 dac2 dac2_in vsupply 0 sg13g2_buf_1
xbdac3 dac3 dac3_in vsupply 0 sg13g2_buf_1
xbdac4 dac4 dac4_in vsupply 0 sg13g2_buf_1

* receiver and its output load
xafe vdd 0 iin itest iref ten dac0 dac1 dac2 dac3 dac4 dout photorx_afe
cdout dout 0 0.5p
