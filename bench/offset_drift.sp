romtherm_trim offset string ratio over temperature at its end codes
.include codes.spice
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
vreference vref_src 0 {vref}
rreference vref_src vref 100
* PDB at VDD, as the macro's PD buffer gives it when running, through its output resistance
rpowerup vdd pdb 1k
xoffset vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8 vofs pdb rt_offset_trim
cgate vofs 0 50f
.option reltol=1e-7 abstol=1e-15 vntol=1e-10
.save v(vofs) v(vref_src)

.control
* -20 to 100 C in 5 C steps: index 9 is 25 C, 21 is 85 C
let temps = -20 + 5 * vector(25)
* reading per volt of VOFS at the centre gain, (1 + 2.70) / 6.00 mV/C
let c_per_v = 3.7 / 6e-3

alterparam ofs_code = 0
reset
dc temp -20 100 5
let vofs_low = v(vofs)
let ratio_low = v(vofs) / v(vref_src)
alterparam ofs_code = 511
reset
dc temp -20 100 5
let vofs_high = v(vofs)
let ratio_high = v(vofs) / v(vref_src)
let vofs_low = dc1.vofs_low
let ratio_low = dc1.ratio_low

let ratio_low_cold = ratio_low[0]
let ratio_low_hot = ratio_low[24]
let ratio_high_cold = ratio_high[0]
let ratio_high_hot = ratio_high[24]
let drift_low_mv = 1e3 * (vofs_low[24] - vofs_low[0])
let drift_high_mv = 1e3 * (vofs_high[24] - vofs_high[0])
print ratio_low_cold ratio_low_hot ratio_high_cold ratio_high_hot drift_low_mv drift_high_mv

* what a trim through 25 and 85 C leaves of the drift
let drift = vofs_low - vofs_low[9]
let residual_low_c = vecmax(abs(drift - drift[21] * (temps - 25) / 60)) * c_per_v
let drift = vofs_high - vofs_high[9]
let residual_high_c = vecmax(abs(drift - drift[21] * (temps - 25) / 60)) * c_per_v
print residual_low_c residual_high_c
.endc
.end
