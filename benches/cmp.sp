* Comparator and output buffer on input steps

.include ../spice/photorx_afe.spice

.param step_on=0 ramp_on=1 trip=0 receiver_on=1 receiver_load=0
.param source_ohm=250 wire_cap=20f
.param dark=-50m od1=5m od2=40m od3=400m
.param t1=10n t2=110n t3=210n hold=50n edge=1n
.param ramp_span=25m ramp_time=5u

* Feed the supply through 1 Ohm
vvdd vsupply 0 {vdd}
rvdd vsupply vdd 1

* Run a receiver in the dark at code 20, so that inn follows ref_out over
* corner and supply. Its own comparator and buffer stay in place.
.if (receiver_on == 1)
iiref vsupply iref 10u
riref iref 0 10meg
ciref iref 0 1p
rpd iin pd 100
cpd pd 0 2p
ritest itest 0 1meg
vhigh high 0 {vdd}
vrx vdd rx_vdd 0
xrx rx_vdd 0 iin iin din din itest iref 0 0 0 high 0 high rx_dout rx_tia rx_ref rx_ibdac rx_ibdac photorx_core
crx rx_dout 0 0.5p
.else
* The transients run with a sink of the receiver's supply current in its
* place, which keeps the drop across the 1 Ohm. With the receiver in the
* matrix they took about ten times as long.
irx vdd 0 {receiver_load}
.endif

* Base of both inputs, set to the receiver's ref_out from an operating point
vbase base 0 0.4

* Step from the dark level to each overdrive beyond the rising trip and back
vstep base_step base dc 0 pwl(
+ 0 {step_on*dark}
+ {t1} {step_on*dark} {t1+edge} {step_on*(trip+od1)}
+ {t1+hold} {step_on*(trip+od1)} {t1+hold+edge} {step_on*dark}
+ {t2} {step_on*dark} {t2+edge} {step_on*(trip+od2)}
+ {t2+hold} {step_on*(trip+od2)} {t2+hold+edge} {step_on*dark}
+ {t3} {step_on*dark} {t3+edge} {step_on*(trip+od3)}
+ {t3+hold} {step_on*(trip+od3)} {t3+hold+edge} {step_on*dark})

* Ramp slowly up and down for the static trip points
vramp base_ramp base_step dc 0 pwl(
+ 0 {-ramp_on*ramp_span}
+ {ramp_time} {ramp_on*ramp_span}
+ {2*ramp_time} {-ramp_on*ramp_span})

* Drive both inputs through the amplifier's output impedance and a wire
rinp base_ramp inp {source_ohm}
cinp inp 0 {wire_cap}
rinn base inn {source_ohm}
cinn inn 0 {wire_cap}

* Bias the comparator with 10 uA behind 10 MOhm and 1 pF
iib vsupply ibias 10u
rib ibias 0 10meg
cib ibias 0 1p

* Meter the comparator's supply, load the buffer with 0.5 pF
vmeter vdd vdd_cmp 0
xcmp vdd_cmp 0 inp inn ibias out cmp_hyst
xbuf vdd 0 out dout outbuf
cdout dout 0 0.5p

* A tighter truncation-error bound keeps the step from collapsing at the flip (default 7)
.options trtol=3

.control

* Hold the base at the operating point of ref_out. With a source that
* followed ref_out through the transient, ngspice stopped at the
* comparator's flip at 1.32 V.
* Source stepping finds this operating point in a fifth of the iterations of
* gmin stepping at ss_cold, so skip the plain Newton attempt.
option noopiter gminsteps=0
op
let level = v(rx_ref)
set level = "$&level"
let load = i(vrx)
set load = "$&load"

* Replace the receiver by its supply current
alterparam receiver_on=0
alterparam receiver_load=$load
reset
alter vbase dc = $level

* Take the static trip points from a ramp of 10 mV per us. Every measure
* goes to /dev/null, so that only the figures below are printed.
save v(inp) v(inn) v(out) v(vdd)
tran 10n 10u
let vd = v(inp) - v(inn)
let vh = 0.5 * v(vdd)[0]
meas tran trip_time_up when v(out)=vh rise=1 > /dev/null
meas tran trip_time_down when v(out)=vh fall=1 > /dev/null
meas tran trip_up find vd at=trip_time_up > /dev/null
meas tran trip_down find vd at=trip_time_down > /dev/null
set trip_up = "$&trip_up"
set trip_down = "$&trip_down"

* Step from 50 mV below inn, where the comparator's state is unique
alterparam step_on=1
alterparam ramp_on=0
alterparam trip=$trip_up
reset
alter vbase dc = $level
save v(inp) v(inn) v(out) v(dout) v(vdd) i(vmeter)
tran 0.05n 310n 0 0.5n
let vd = v(inp) - v(inn)
let vh = 0.5 * v(vdd)[0]

* Delay of each edge from inp crossing that edge's trip point
let worst = 0
let fastest = 1
let slowest = 0
let missing = 0
let rise_from = 5n
foreach od 5 40 400
  let fall_from = rise_from + 50n
  let fall_to = rise_from + 100n
  foreach name in_r in_f out_r out_f
    let $name = -1
  end
  meas tran in_r when vd=$trip_up rise=1 from=$&rise_from to=$&fall_from > /dev/null
  meas tran in_f when vd=$trip_down fall=1 from=$&fall_from to=$&fall_to > /dev/null
  meas tran out_r when v(dout)=vh rise=1 from=$&rise_from to=$&fall_from > /dev/null
  meas tran out_f when v(dout)=vh fall=1 from=$&fall_from to=$&fall_to > /dev/null
  if (in_r > 0) & (out_r > 0) & (in_f > 0) & (out_f > 0)
    let tr_{$od}mv_ns = (out_r - in_r) * 1e9
    let tf_{$od}mv_ns = (out_f - in_f) * 1e9
    print tr_{$od}mv_ns tf_{$od}mv_ns
    let skew_{$od}mv_ns = tr_{$od}mv_ns - tf_{$od}mv_ns
    let worst = max(worst, abs(skew_{$od}mv_ns))
    let fastest = min(fastest, min(tr_{$od}mv_ns, tf_{$od}mv_ns))
    let slowest = max(slowest, max(tr_{$od}mv_ns, tf_{$od}mv_ns))
  else
    let missing = missing + 1
  end
  let rise_from = rise_from + 100n
end

* Skew and spread only when every edge was found
if missing = 0
  let skew_ns = worst
  let spread_ns = slowest - fastest
  print skew_ns spread_ns
  print skew_40mv_ns skew_400mv_ns
end

* Delay of outbuf alone on the 40 mV edges, from out to dout
foreach name in buf_in_r buf_in_f buf_out_r buf_out_f
  let $name = -1
end
meas tran buf_in_r when v(out)=vh rise=1 from=105n to=155n > /dev/null
meas tran buf_out_r when v(dout)=vh rise=1 from=105n to=155n > /dev/null
meas tran buf_in_f when v(out)=vh fall=1 from=155n to=205n > /dev/null
meas tran buf_out_f when v(dout)=vh fall=1 from=155n to=205n > /dev/null
if (buf_in_r > 0) & (buf_out_r > 0) & (buf_in_f > 0) & (buf_out_f > 0)
  let buf_rise_ns = (buf_out_r - buf_in_r) * 1e9
  let buf_fall_ns = (buf_out_f - buf_in_f) * 1e9
  let buf_skew_ns = buf_rise_ns - buf_fall_ns
  print buf_rise_ns buf_fall_ns buf_skew_ns
end
let hyst_mv = ($trip_up - $trip_down) * 1e3
let offset_mv = 0.5 * ($trip_up + $trip_down) * 1e3
print hyst_mv offset_mv

* Average the comparator's current in both states
meas tran idd_high avg i(vmeter) from=140n to=159n > /dev/null
meas tran idd_low avg i(vmeter) from=190n to=209n > /dev/null
let idd_cmp_ua = 1e6 * max(idd_high, idd_low)
print idd_cmp_ua

* Hold both inputs at the dark level of ref_out after a start in the dark,
* where the state is unique, and take the smallest drain-source voltage of
* the input stage's current sources: the tails MT1 and MT2, the hysteresis
* source MH and the level shifters' sources MIP and MIN
alterparam trip=0
alterparam od1=0
reset
alter vbase dc = $level
save v(inp) v(inn) v(vdd_cmp) v(xcmp.s1) v(xcmp.s2) v(xcmp.hs) v(xcmp.xa) v(xcmp.xb)
tran 0.05n 60n 0 0.5n
let vds_mt1 = v(vdd_cmp) - v(xcmp.s1)
let vds_mt2 = v(vdd_cmp) - v(xcmp.s2)
let vds_mh = v(vdd_cmp) - v(xcmp.hs)
let vds_mip = v(vdd_cmp) - v(xcmp.xa)
let vds_mis = v(vdd_cmp) - v(xcmp.xb)
foreach name in least_mt1 least_mt2 least_mh least_mip least_mis
  let $name = -1
end
meas tran least_mt1 min vds_mt1 from=50n to=59n > /dev/null
meas tran least_mt2 min vds_mt2 from=50n to=59n > /dev/null
meas tran least_mh min vds_mh from=50n to=59n > /dev/null
meas tran least_mip min vds_mip from=50n to=59n > /dev/null
meas tran least_mis min vds_mis from=50n to=59n > /dev/null
if (least_mt1 > 0) & (least_mt2 > 0) & (least_mh > 0) & (least_mip > 0) & (least_mis > 0)
  let tail_headroom_mv = 1e3 * min(min(least_mt1, least_mt2), min(least_mh, min(least_mip, least_mis)))
  print tail_headroom_mv
end
.endc
