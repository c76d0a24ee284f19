* DAC gate-line helper loop gain at code 20, Tian's method

.param light_dc=0
.include loop_fixture.inc

* close both amplifier loops, break the helper between ibias and the follower gate
vclose in_main fb_main 0
vclose_dummy in_dummy fb_dummy 0
vbreak dac_follow dac_bias dc 0 ac 1
ibreak 0 dac_follow dc 0 ac 0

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
ac dec 40 1k 10g
echo ibias_v = $&op1.v(dac_bias)
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 40 1k 10g

* loop gain from both runs
let forward = -ac1.v(dac_bias) / ac1.v(dac_follow)
let ratio = ac2.i(vbreak) / (1 - ac2.i(vbreak))
let loop = (forward * ratio - 1) / (forward + ratio + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_mag=1 fall=1
meas ac phase find loop_phase at=crossover
meas ac loop_dc find loop_mag at=1k
let pm_deg = 180 + phase
let crossover_mhz = crossover / 1e6
print pm_deg crossover_mhz loop_dc
.endc
