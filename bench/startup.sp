romtherm_trim start-up after a 10 us supply ramp
.include macro.spice
.include nodeset.spice
.param ofs_code=256 gain_code=16

* supply ramps from zero, the reference follows it and clamps
* The dc values are for the operating point after the transient. The transient's own
* operating point takes the ramps' values at time zero, so the macro starts from nothing.
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
vreference vref_src 0 dc {vref} pwl(0 0 {10u * vref / vdd} {vref})

* ADC stand-in tracking from its own supply
vadc vdd_adc 0 {vdd}
vclock clock_src 0 {vdd}
rclock clock_src clock 1k
vclear clear_src 0 0
rclear clear_src clear 1k
xadc vdd_adc 0 vout clock clear sample rt_sampler

* The 100 ns print step also caps the time step. At sf_cold and -20 C the 30 us reading is then
* within 1 uV of a 10 ns run, and the default reltol would move it by 3 uV.
.option reltol=1e-4
.save v(vout) v(xdut.vsense) i(vsupply)

.control
tran 100n 30u
meas tran vout_early find v(vout) at=30u
meas tran vsense_early find v(xdut.vsense) at=30u
meas tran idd_early find i(vsupply) at=30u

* running macro
* The reference is the operating point at the final supply, started from the typical running
* state, and not the transient's own tail, so a loop that never starts reads far from it.
op
let vsense_running = v(xdut.vsense)
let idd_early_ua = -tran1.idd_early * 1e6
let idd_running_ua = -i(vsupply) * 1e6
let vout_running = v(vout)
let error_c = abs(tran1.vout_early - vout_running) / 6e-3
let idd_error_pct = 100 * (idd_early_ua - idd_running_ua) / idd_running_ua
print vsense_running idd_early_ua idd_running_ua vout_running error_c idd_error_pct
.endc
.end
