rt_startup leakage into the running loop and kick at zero
* SU of the running core is held by the attenuator input resistor from VSENSE
* and the gate capacitance of the attenuator; the second copy sees SU at 0 V

vsupply vdd 0 {vdd}

* power-down input low, through about the output resistance of the macro's PD buffer
vpowerdown pd_src 0 0
rpowerdown pd_src pdi 2k

x1 vdd 0 su nb_run pdi rt_startup
* the master drain nb of the running core, about 1.2 V
vnb nb_run 0 1.2
vleak su su_load 0
rsu su_load vsense 3k
* gates of m2, m2c, m6a and m6b, about 4 pF; a load only in time, not in the operating point
csu su_load 0 4p
vsense vsense 0 1.2

x2 vdd 0 su_start nb_start pdi rt_startup
vkick su_start 0 0
* nb left at VDD with the loop off, which the kick pulls down
vnbkick nb_start vdd 0

* the default gmin of 1e-12 S alone draws 1.2 pA at SU, far above the devices' leakage
.option gmin=1e-15
.control
op
* the sign flips between subthreshold and junction leakage, and either sign moves the loop
let leak_signed_na = 1e9 * i(vleak)
let leak_na = abs(leak_signed_na)
let kick_ua = 1e6 * i(vkick)
let nb_leak_na = 1e9 * abs(i(vnb))
let nb_kick_ua = 1e6 * i(vnbkick)
print leak_na leak_signed_na kick_ua nb_leak_na nb_kick_ua
.endc
.end
