romtherm_trim supply rejection of the reading at the trimmed tt codes
.include macro.spice
.include sampler_tracking.spice
.include nodeset.spice
.param ofs_code=226 gain_code=13
vsupply vdd_src 0 dc {vdd} ac 1
vreference vref_src 0 {vref}

.control
op
let vout_v = v(vout)
print vout_v
destroy all

ac dec 10 10 10meg
let gain = mag(v(vout))
meas ac gain_1khz find gain at=1e3
meas ac gain_1mhz find gain at=1e6
let psrr_1khz_db = -20 * log10(gain_1khz)
let psrr_1mhz_db = -20 * log10(gain_1mhz)

* 100 mV of ripple, read through 6.00 mV/C
let ripple_1khz_c = 0.1 * gain_1khz / 6e-3
let ripple_1mhz_c = 0.1 * gain_1mhz / 6e-3
print psrr_1khz_db psrr_1mhz_db ripple_1khz_c ripple_1mhz_c
.endc
.end
