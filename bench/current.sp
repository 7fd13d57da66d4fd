romtherm_trim supply current
.include macro.spice
.include sampler_tracking.spice
.include nodeset.spice
.param ofs_code=256 gain_code=16
vsupply vdd_src 0 {vdd}
vreference vref_src 0 {vref}

.control
* one thread a run: OpenMP device evaluation only adds CPU time when runs share the machine
set num_threads=1
tran 10n 6u
meas tran idd_a avg i(vsupply) from=1u to=6u
let idd_ua = -idd_a * 1e6
print idd_ua
.endc
.end
