romtherm_trim power-down entered from the running macro after a conversion
.include macro.spice
.include nodeset.spice
* the highest codes give the highest VOUT and the lowest stage1, the state from which an
* unclamped stage1 would turn the output PMOS fully on at PD entry
.param ofs_code=511 gain_code=31
vsupply vdd_src 0 {vdd}
vreference vref_src 0 {vref}

* adc stand-in
* holds at 1 us and converts for 2 us; PD rises when the conversion ends, the earliest moment
* that the pin table allows
vadc vdd_adc 0 {vdd}
vclock clock_src 0 dc {vdd} pulse({vdd} 0 1u 10n 10n 1 2)
rclock clock_src clock 1k
vclear clear_src 0 0
rclear clear_src clear 1k
xadc vdd_adc 0 vout clock clear sample rt_sampler

.csparam supply={vdd}
.save v(vout) v(sample) i(vsupply) i(vreference) v(xdut.xota.stage1)

.control
op
let vout_running = v(vout)

alter @vpowerdown[pulse] = [ 0 $&supply 3u 10n 10n 1 2 ]
tran 100n 14u
meas tran sample_held find v(sample) at=1.1u
meas tran sample_end find v(sample) at=3u
meas tran sample_after find v(sample) at=5u
meas tran stage1_min min v(xdut.xota.stage1) from=3u to=14u
meas tran idd_peak min i(vsupply) from=3u to=14u
meas tran idd_avg avg i(vsupply) from=9u to=14u
meas tran iref_avg avg i(vreference) from=9u to=14u
meas tran vout_max max v(vout) from=9u to=14u

* currents drawn from the supply and from VREF 6 to 11 us after PD rises; the sample's changes in C
let vout_running_v = op1.vout_running
let idd_na = -idd_avg * 1e9
let iref_na = -iref_avg * 1e9
let vout_mv = vout_max * 1e3
let idd_peak_ua = -idd_peak * 1e6
let held_change_c = abs(sample_end - sample_held) / 6e-3
let after_pd_change_c = abs(sample_after - sample_held) / 6e-3
print vout_running_v stage1_min idd_peak_ua idd_na iref_na vout_mv held_change_c after_pd_change_c
.endc
.end
