romtherm_trim output noise at the trimmed tt codes
.include macro.spice
.include sampler_tracking.spice
.include nodeset.spice
.param ofs_code=226 gain_code=13
vsupply vdd_src 0 dc {vdd} ac 1
vreference vref_src 0 {vref}

* ngspice has no noise analysis under KLU, so this deck goes back to Sparse 1.3
.option sparse

.control
noise v(vout) vsupply dec 10 1 10meg
let noise_uv_rms = 1e6 * onoise_total
let noise_c_rms = onoise_total / 6e-3
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_c_rms = $&noise_c_rms"

* point 30 of 10 a decade from 1 Hz is 1 kHz
setplot noise1
let density_hz = frequency[30]
let density_nv_per_rthz = 1e9 * onoise_spectrum[30]
print density_hz density_nv_per_rthz
.endc
.end
