core operating point
* figures at the corner's own supply and temperature

vcore vddc 0 {vdd}
vstart vdds 0 {vdd}
* power-down buffers with PD low, as in the macro
vpowerdown pd 0 0
xpdbuf vddc 0 pd pdi pdb rt_pdbuf
x1 vddc 0 vsense pbias pcas su nb pdi pdb rt_core
x2 vdds 0 sustart nb pdi rt_startup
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
* device of each m1 pair and the VDD-gated sink stacks work in triode by design.
* The corner's own temperature first (tc 999), then -20, 27, 85 and 100 C at the corner's supply:
* a corner names one temperature, and the cascodes lose headroom hot at sf and fs.
set pdevices = ( mp0a mp0b mc0a mc0b mp1 mp2 mp3 mp4 mp5 mp6 mp7 mp8 mp9 mc1 mc2 mc3 mc4 mc5 mc6 mc7 mc8 mc9 mpc )
set ndevices = ( m2 m2c m6a m3a m3b m3c m3d m1at m1bt m1ct m1dt m1et m1ft m1gt m1ht m1it m1jt m1kt m1lt m1mt m1nt m1ot m1pt m1qt m1rt m1st m1tt )
set cascodes = ( mc0a mc0b mc1 mc2 mc3 mc4 mc5 mc6 mc7 mc8 mc9 )
* shell variables, since each operating point starts a new plot
set cascode_worst = 1
set cascode_worst_at = none
foreach tc 999 -20 27 85 100
  if $tc <> 999
    option temp = $tc
    op
  end
  let worst = 1
  set worst_device = none
  foreach device $pdevices
    let margin = abs(@m.x1.x{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.x{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    if $tc = 999
      echo "* $device margin $&margin"
    end
    if margin < worst
      let worst = margin
      set worst_device = $device
    end
  end
  foreach device $cascodes
    let margin = abs(@m.x1.x{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.x{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < $cascode_worst
      set cascode_worst = "$&margin"
      set cascode_worst_at = "$device at $tc"
    end
  end
  foreach device $ndevices
    let margin = abs(@m.x1.x{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    if $tc = 999
      echo "* $device margin $&margin"
    end
    if margin < worst
      let worst = margin
      set worst_device = $device
    end
  end
  let margin = abs(@m.x1.xmf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmf.msky130_fd_pr__nfet_01v8[vdsat])
  if $tc = 999
    echo "* mf margin $&margin"
  end
  if margin < worst
    let worst = margin
    set worst_device = mf
  end
  let margin_m2c = abs(@m.x1.xm2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2c.msky130_fd_pr__nfet_01v8[vdsat])
  if margin_m2c < $cascode_worst
    set cascode_worst = "$&margin_m2c"
    set cascode_worst_at = "m2c at $tc"
  end
  let margin_mv = 1000 * worst
  echo "* smallest margin at $tc: $&margin_mv mV at $worst_device"
  if $tc = 999
    let margin_min_mv = margin_mv
    print margin_min_mv
  end
end
* the eleven PMOS cascodes and m2c over -20 to 100 C
let cascode_margin_min_mv = 1000 * $cascode_worst
print cascode_margin_min_mv
echo "* smallest cascode margin: $cascode_worst_at"
.endc
.end
