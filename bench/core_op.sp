core operating point
* figures at the corner's own supply and temperature

vcore vddc 0 {vdd}
vstart vdds 0 {vdd}
x1 vddc 0 vsense pbias pcas su rt_core
x2 vdds 0 sustart rt_startup
* sense of the start-up's current into the loop
vsu su sustart 0

* macro loads
rchain vsense vout 4meg
vout vout 0 0.7
cvsense vsense 0 0.5p
cpbias pbias vddc 1p
cpcas pcas vddc 1p

.option reltol=1e-6
.control
op
let vsense = v(vsense)
let i_u = @m.x1.xmp0a.msky130_fd_pr__pfet_01v8[id]
let i_follower = @m.x1.xmf.msky130_fd_pr__nfet_01v8[id]
let idd_core = -i(vcore)
let idd_startup = -i(vstart)
let i_su_leak = i(vsu)
let pbias_below_vdd = v(vddc) - v(pbias)
let pcas_below_vdd = v(vddc) - v(pcas)
print vsense i_u i_follower idd_core idd_startup i_su_leak pbias_below_vdd pcas_below_vdd
let headroom = v(vddc) - v(vsense)
print headroom
* margin above saturation of every device that must be saturated; m6b, the lower
* device of each m1 pair and the VDD-gated sink stacks work in triode by design
let worst = 1
set worst_device = none
foreach device mp0a mp0b mc0a mc0b mp1 mp2 mp3 mp4 mp5 mp6 mp7 mp8 mp9 mc1 mc2 mc3 mc4 mc5 mc6 mc7 mc8 mc9 mpc
  let margin = abs(@m.x1.x{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.x{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "* $device margin $&margin"
  if margin < worst
    let worst = margin
    set worst_device = $device
  end
end
foreach device m2 m2c m6a mf m3a m3b m3c m3d m1at m1bt m1ct m1dt m1et m1ft m1gt m1ht m1it m1jt m1kt m1lt m1mt m1nt m1ot m1pt m1qt m1rt m1st m1tt
  let margin = abs(@m.x1.x{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "* $device margin $&margin"
  if margin < worst
    let worst = margin
    set worst_device = $device
  end
end
let margin_min_mv = 1000 * worst
print margin_min_mv
echo "* smallest margin at $worst_device"
.endc
.end
