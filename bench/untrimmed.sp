romtherm_trim untrimmed reading at the reset codes
.include macro.spice
.include sampler_tracking.spice
.include nodeset.spice
.param ofs_code=256 gain_code=16
vsupply vdd_src 0 {vdd}
vreference vref_src 0 {vref}

.control
op
let reading_c = 25 + (v(vout) - 0.710) / 6e-3
print reading_c
.endc
.end
