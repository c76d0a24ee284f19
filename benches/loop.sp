* Main amplifier loop gain, Tian's method

.param light_dc={iph}
.include loop_fixture.inc

* close the dummy and DAC loops, break the main one between fb and in
vclose in_dummy fb_dummy 0
vclose_dac dac_follow dac_bias 0
vbreak in_main fb_main dc 0 ac 1
ibreak 0 in_main dc 0 ac 0

.control
* A small-signal bench needs its operating point to no more than 1e-4; at the
* configuration's 1e-5 the operating point of the loop bench failed on the
* schematic at ss_cold, 70 uA and 1.32 V (design notes, solver tolerance)
option reltol=1e-4
* Every operating point here starts from nothing, where the plain Newton
* attempt fails, so go straight to source stepping, which takes fewer
* iterations than gmin stepping. Each AC run solves its own operating point,
* and keepopinfo keeps the first one as plot op1, so no separate op is run.
option noopiter gminsteps=0 keepopinfo

* voltage injection, then current injection
ac dec 40 100k 10g
echo vdc = $&op1.v(in_main)
let out_level = op1.v(tia_out)
let load_headroom = op1.v(vdd) - op1.v(tia_out)
print out_level load_headroom
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 40 100k 10g

* loop gain from both runs
let forward = -ac1.v(fb_main) / ac1.v(in_main)
let ratio = ac2.i(vbreak) / (1 - ac2.i(vbreak))
let loop = (forward * ratio - 1) / (forward + ratio + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_mag=1 fall=1
meas ac phase find loop_phase at=crossover
meas ac loop_dc find loop_mag at=100k
let pm_deg = 180 + phase
let crossover_mhz = crossover / 1e6
print pm_deg crossover_mhz loop_dc
.endc
