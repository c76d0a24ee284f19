* Input-referred noise in the dark

.param light=0 ten_level=0 bit0=0 bit1=0 bit2=1 bit3=0 bit4=1
vvdd vsupply 0 {vdd}
.include receiver.inc
vstim stim 0 0
iac pd 0 dc 0 ac 1

.control
* noise of tia_out against ref_out, referred to the light current
* ngspice gives the integrated totals as rms values
noise v(xafe.tia_out, xafe.ref_out) iac dec 20 1k 50meg
setplot noise2
let irn_na = inoise_total * 1e9
let vn_band_uv = onoise_total * 1e6
print irn_na vn_band_uv

* the comparator sees the whole band, so integrate its input noise to 5 GHz
noise v(xafe.tia_out, xafe.ref_out) iac dec 20 1k 5g
setplot noise4
let vn_cmp_uv = onoise_total * 1e6
print vn_cmp_uv
.endc
