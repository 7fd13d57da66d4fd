romtherm_trim core loop ringing after a current step at PBIAS
* The follower loop and the outer loop through SU close inside rt_core, so the loop is judged
* closed at a port: a 100 nA step pulled from PBIAS, and the decay from the first to the
* second extremum of VSENSE, read as the damping ratio of a second-order loop.

.include block.spice
xota vdd 0 vofs vfb vout pbias pcas pdi pdb rt_ota

ikick pbias 0 pulse(0 100n 5u 10n 10n 1 2)

.option reltol=1e-5
.save v(vsense) v(vout)

.control
* put VOUT near the trimmed line before the step
op
let vofs_trimmed = (0.71 + 2.7 * v(vsense)) / 3.7
alter vofs dc = vofs_trimmed
tran 5n 25u
meas tran vsense_v find v(vsense) at=4.9u
meas tran high_v max v(vsense) from=5u to=25u
meas tran low_v min v(vsense) from=5u to=25u
* the larger excursion is the first extremum and the other the second, whichever the sign
let rise = high_v - vsense_v
let fall = vsense_v - low_v
let first = rise
let second = fall
if fall > rise
  let first = fall
  let second = rise
end
let damping = 1
if second > 0
  let decay = ln(second / first)
  let damping = -decay / sqrt(pi * pi + decay * decay)
end
let kick_mv = 1000 * first
let ring_ratio = second / first
print vsense_v kick_mv ring_ratio damping
.endc
.end
