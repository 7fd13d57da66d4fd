romtherm_trim start-up after a 10 us supply ramp
.include macro.spice
.param ofs_code=256 gain_code=16

* supply ramps from zero, the reference follows it and clamps
vsupply vdd_src 0 pwl(0 0 10u {vdd})
vreference vref_src 0 pwl(0 0 {10u * vref / vdd} {vref})

* ADC stand-in tracking from its own supply
vadc vdd_adc 0 {vdd}
vclock clock_src 0 {vdd}
rclock clock_src clock 1k
vclear clear_src 0 0
rclear clear_src clear 1k
xadc vdd_adc 0 vout clock clear sample rt_sampler

* Above a 20 ns step the truncation error control sets the step, and at the default reltol
* the 30 us reading then wanders by tens of uV. At 1e-4 it stays within 5 uV (0.001 C) of a
* 20 ns run, and within 0.2 % of a 10 ns run at sf_cold and -20 C.
.option reltol=1e-4
.tran 100n 45u
.meas tran vout_early find v(vout) at=30u
* settled within 0.1 uV by 40 us at the slowest corner (sf_cold, -20 C)
.meas tran vout_final avg v(vout) from=40u to=45u
.meas tran error_c param='abs(vout_early - vout_final) / 6e-3'
.end
