romtherm_trim output shift from 1.62 to 1.98 V
.include macro.spice
.include sampler_tracking.spice
.include nodeset.spice
.param ofs_code=256 gain_code=16
vsupply vdd_src 0 {vdd}
vreference vref_src 0 {vref}
.option reltol=1e-6

.control
dc vsupply 1.62 1.981 0.36
let vout_low = v(vout)[0]
let vout_high = v(vout)[1]
let shift_c = abs(vout_high - vout_low) / 6e-3
print vout_low vout_high shift_c
.endc
.end
