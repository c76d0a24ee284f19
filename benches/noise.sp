* Input-referred noise in the dark, and the noise that the comparator sees

.param light=0 ten_level=0 bit0=0 bit1=0 bit2=1 bit3=0 bit4=1
vvdd vsupply 0 {vdd}
.include receiver.inc
vstim stim 0 0
iac pd 0 dc 0 ac 1

* comparator copy for its hysteresis and its response at balance, on the
* supply ahead of its 1 Ohm so that its flip does not stall the solver, inputs at
* the dark level of ref_out through the amplifiers' output resistance
vprobe_ref probe_ref 0 0.4
vprobe_diff probe_mid probe_ref dc 0 ac 0
vprobe_ramp probe_src probe_mid pwl(0 -40m 0.1u -40m 0.2u -15m 1.7u 15m 1.8u 40m 1.9u 15m 3.4u -15m 3.5u -40m
+ 3.6u -15m 6.6u 15m 6.7u 40m 6.8u 15m 9.8u -15m 9.9u -40m)
rprobe_n probe_ref probe_inn 300
rprobe_p probe_src probe_inp 300
iprobe_bias vsupply probe_ib 10u
rprobe_bias probe_ib 0 10meg
cprobe_bias probe_ib 0 1p
xprobe vsupply 0 probe_inp probe_inn probe_ib probe_out cmp_hyst
xprobe_buf vsupply 0 probe_out probe_dout outbuf
cprobe_out probe_dout 0 0.5p

.control
* The ramps are slow and the rest is small-signal, so this deck runs at 1e-4
* rather than the configuration's 1e-5, at which the transient's operating
* point failed at ss_cold and 1.32 V
option reltol=1e-4
* A tighter truncation bound keeps the step from collapsing at the copy's flip
* (ff_cold, 1.32 V, with the receiver's 10 GOhm node shunts)
option trtol=3
op
let level = v(xafe.ref_out)
alter vprobe_ref dc = $&level
let half = v(vdd) / 2
set half = "$&half"

* hysteresis of the copy from ramps of 20 and then 10 mV a microsecond through
* both trips; the comparator's delay moves each trip in proportion to the
* slope, so the static trip is extrapolated to zero slope
tran 5n 9.9u
let probe_diff = v(probe_src) - v(probe_ref)
meas tran fast_up find probe_diff when v(probe_out)=$half rise=1
meas tran fast_down find probe_diff when v(probe_out)=$half fall=1
meas tran slow_up find probe_diff when v(probe_out)=$half rise=2
meas tran slow_down find probe_diff when v(probe_out)=$half fall=2
let trip_up = 2 * slow_up - fast_up
let trip_down = 2 * slow_down - fast_down
print trip_up trip_down
set trip_up = "$&trip_up"
set trip_down = "$&trip_down"
let hyst_mv = ($trip_up - $trip_down) * 1e3
let balance = ($trip_up + $trip_down) / 2 + 40m
set hyst = "$&hyst_mv"
print hyst_mv

* response of the band-limiting stage (xp, xn) with the input at the balance
* point; the noise bandwidth is the integral of the squared response over its
* low-frequency value
alter vprobe_diff dc = $&balance
op
let balance_mv = (v(xprobe.xp) - v(xprobe.xn)) * 1e3
print balance_mv
alter vprobe_diff acmag = 1
alter iac acmag = 0
ac dec 20 1k 10g
let stage = mag(v(xprobe.xp) - v(xprobe.xn))
meas ac stage_dc find stage at=1k
let shape = (stage / stage_dc) * (stage / stage_dc)
meas ac band integ shape from=1k to=10g
set band = "$&band"
let band_mhz = $band / 1e6
print band_mhz
alter vprobe_diff acmag = 0
alter iac acmag = 1

* Each noise analysis solves the operating point from nothing, where the plain
* Newton attempt fails, so go straight to source stepping, which takes fewer
* iterations. The operating points above keep gmin stepping: the copy has two
* stable states at its balance point, and the state that the solver picks
* there sets the noise bandwidth.
option noopiter gminsteps=0

* noise of tia_out against ref_out, referred to the light current
* ngspice gives the integrated totals as rms values
noise v(xafe.tia_out, xafe.ref_out) iac dec 20 1k 50meg
let irn_na = inoise_total * 1e9
let vn_band_uv = onoise_total * 1e6
print irn_na vn_band_uv

* the same noise over the comparator's noise bandwidth
noise v(xafe.tia_out, xafe.ref_out) iac dec 20 1k $band
let vn_cmp_uv = onoise_total * 1e6
let hyst_to_noise = $hyst * 1e3 / vn_cmp_uv
print vn_cmp_uv hyst_to_noise

* keep its input-referred spectrum for the noisy threshold search; ngspice
* numbers plots in the order they are made, so this spectrum is noise4
setplot noise4
set wr_singlescale
wrdata noise_input.dat inoise_spectrum

* and up to 5 GHz, for comparison
noise v(xafe.tia_out, xafe.ref_out) iac dec 20 1k 5g
let vn_wide_uv = onoise_total * 1e6
print vn_wide_uv
.endc
