romtherm_trim wake-up when PD falls, twice in one run
.include macro.spice
.include sampler_tracking.spice
.include nodeset.spice
.param ofs_code=256 gain_code=16
vsupply vdd_src 0 {vdd}
vreference vref_src 0 {vref}

* nb preset
* holds nb at VDD for the last 3 us of the second stay in power-down, where a master drain left
* floating could sit; open otherwise, where its 1e15 ohm leaks under 2 fA
vnbpreset nb_preset 0 {vdd}
vnbcontrol nb_control 0 pulse(0 1 26u 10n 10n 3u 1)
snbpreset nb_preset xdut.nb nb_control 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

.csparam supply={vdd}
.save v(vout) i(vsupply)

.control
* running until 1 us, power-down 1 to 5 us, wake, power-down again 25 to 29 us with nb
* preset at VDD from 26 us, wake
alter @vpowerdown[pulse] = [ 0 $&supply 1u 10n 10n 4u 24u ]
tran 200n 49.2u
meas tran vout_running find v(vout) at=0.9u
meas tran idd_running avg i(vsupply) from=0.5u to=0.9u
meas tran vout_pd find v(vout) at=25u
meas tran idd_pd avg i(vsupply) from=24u to=25u
meas tran vout_nb find v(vout) at=49u
meas tran idd_nb avg i(vsupply) from=48u to=49u

* 20 us after PD falls, the supply current averaged over the last 1 us because the trapezoidal
* rule leaves a ripple in it after the PD edges; the rows take the worse start
let idd_running_ua = -idd_running * 1e6
let error_pd_c = abs(vout_pd - vout_running) / 6e-3
let error_nb_c = abs(vout_nb - vout_running) / 6e-3
let idd_error_pd_pct = 100 * (idd_pd - idd_running) / idd_running
let idd_error_nb_pct = 100 * (idd_nb - idd_running) / idd_running
let error_c = error_pd_c
if error_nb_c > error_c
  let error_c = error_nb_c
end
let idd_error_pct = idd_error_pd_pct
if abs(idd_error_nb_pct) > abs(idd_error_pct)
  let idd_error_pct = idd_error_nb_pct
end
print idd_running_ua error_pd_c error_nb_c idd_error_pd_pct idd_error_nb_pct error_c idd_error_pct
.endc
.end
