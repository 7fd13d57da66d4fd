rt_startup leakage into the running loop and kick at zero
* SU of the running core is held by the attenuator input resistor from VSENSE
* and the gate capacitance of the attenuator; the second copy sees SU at 0 V

vsupply vdd 0 {vdd}

x1 vdd 0 su rt_startup
vleak su su_load 0
rsu su_load vsense 3k
* gates of m2, m2c, m6a and m6b, about 4 pF; a load only in time, not in the operating point
csu su_load 0 4p
vsense vsense 0 1.2

x2 vdd 0 su_start rt_startup
vkick su_start 0 0

* the default gmin of 1e-12 S alone draws 1.2 pA at SU, far above the devices' leakage
.option gmin=1e-15
.control
op
* the sign flips between subthreshold and junction leakage, and either sign moves the loop
let leak_signed_na = 1e9 * i(vleak)
let leak_na = abs(leak_signed_na)
let kick_ua = 1e6 * i(vkick)
print leak_na leak_signed_na kick_ua
.endc
.end
