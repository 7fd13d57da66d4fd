romtherm_trim supply current
.include macro.spice
.include sampler_tracking.spice
.include nodeset.spice
.param ofs_code=256 gain_code=16
vsupply vdd_src 0 {vdd}
vreference vref_src 0 {vref}

.tran 10n 6u
.meas tran idd_a avg i(vsupply) from=1u to=6u
.meas tran idd_ua param='-idd_a * 1e6'
.end
