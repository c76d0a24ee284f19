* Dummy amplifier loop gain at code 20, Tian's method

.param light_dc=0
.include loop_fixture.inc

* close the main and DAC loops, break the dummy one between fb and in
vclose in_main fb_main 0
vclose_dac dac_follow dac_bias 0
vbreak in_dummy fb_dummy dc 0 ac 1
ibreak 0 in_dummy dc 0 ac 0

.control
* A small-signal bench needs its operating point to no more than 1e-4; at the
* configuration's 1e-5 the operating point of the loop bench failed on the
* schematic at ss_cold, 70 uA and 1.32 V (design notes, solver tolerance)
option reltol=1e-4
* Every operating point here starts from nothing, where the plain Newton
* attempt fails, so go straight to source stepping, which takes fewer
* iterations than gmin stepping. Each AC run solves its own operating point,
* so no separate op is run.
option noopiter gminsteps=0

* voltage injection, then current injection
ac dec 40 100k 10g
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 40 100k 10g

* loop gain from both runs
let forward = -ac1.v(fb_dummy) / ac1.v(in_dummy)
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
