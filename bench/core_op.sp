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
let idd_core = -i(vcore)
let idd_startup = -i(vstart)
let i_su_leak = i(vsu)
let pbias_below_vdd = v(vddc) - v(pbias)
let pcas_below_vdd = v(vddc) - v(pcas)
print vsense i_u idd_core idd_startup i_su_leak pbias_below_vdd pcas_below_vdd
let headroom = v(vddc) - v(vsense)
print headroom
let margin_mp0a = abs(@m.x1.xmp0a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp0a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc0a = abs(@m.x1.xmc0a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc0a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp0b = abs(@m.x1.xmp0b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp0b.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc0b = abs(@m.x1.xmc0b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc0b.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m2 = abs(@m.x1.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2c = abs(@m.x1.xm2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2c.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m6a = abs(@m.x1.xm6a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm6a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m6b = abs(@m.x1.xm6b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm6b.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mf = abs(@m.x1.xmf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmf.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msa = abs(@m.x1.xmsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsa.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msb = abs(@m.x1.xmsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsb.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msc = abs(@m.x1.xmsc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsc.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msd = abs(@m.x1.xmsd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsd.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mse = abs(@m.x1.xmse.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmse.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msf = abs(@m.x1.xmsf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsf.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msg = abs(@m.x1.xmsg.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsg.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msh = abs(@m.x1.xmsh.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsh.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msi = abs(@m.x1.xmsi.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsi.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msj = abs(@m.x1.xmsj.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsj.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msk = abs(@m.x1.xmsk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsk.msky130_fd_pr__nfet_01v8[vdsat])
let margin_msl = abs(@m.x1.xmsl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsl.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mp1 = abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc1 = abs(@m.x1.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp2 = abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc2 = abs(@m.x1.xmc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp3 = abs(@m.x1.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc3 = abs(@m.x1.xmc3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc3.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp4 = abs(@m.x1.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc4 = abs(@m.x1.xmc4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc4.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp5 = abs(@m.x1.xmp5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp5.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc5 = abs(@m.x1.xmc5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc5.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp6 = abs(@m.x1.xmp6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp6.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc6 = abs(@m.x1.xmc6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc6.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp7 = abs(@m.x1.xmp7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp7.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc7 = abs(@m.x1.xmc7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc7.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp8 = abs(@m.x1.xmp8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp8.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc8 = abs(@m.x1.xmc8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc8.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp9 = abs(@m.x1.xmp9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp9.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mc9 = abs(@m.x1.xmc9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmc9.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m3a = abs(@m.x1.xm3a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m3b = abs(@m.x1.xm3b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3b.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m3c = abs(@m.x1.xm3c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3c.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m3d = abs(@m.x1.xm3d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3d.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1a = abs(@m.x1.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1b = abs(@m.x1.xm1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1b.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1c = abs(@m.x1.xm1c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1c.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1d = abs(@m.x1.xm1d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1d.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1e = abs(@m.x1.xm1e.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1e.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1f = abs(@m.x1.xm1f.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1f.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1g = abs(@m.x1.xm1g.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1g.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1h = abs(@m.x1.xm1h.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1h.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1i = abs(@m.x1.xm1i.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1i.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1j = abs(@m.x1.xm1j.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1j.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mpc = abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mcsa = abs(@m.x1.xmcsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsa.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsb = abs(@m.x1.xmcsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsb.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsc = abs(@m.x1.xmcsc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsc.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsd = abs(@m.x1.xmcsd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsd.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcse = abs(@m.x1.xmcse.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcse.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsf = abs(@m.x1.xmcsf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsf.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsg = abs(@m.x1.xmcsg.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsg.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsh = abs(@m.x1.xmcsh.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsh.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsi = abs(@m.x1.xmcsi.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsi.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsj = abs(@m.x1.xmcsj.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsj.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsk = abs(@m.x1.xmcsk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsk.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mcsl = abs(@m.x1.xmcsl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmcsl.msky130_fd_pr__nfet_01v8[vdsat])
print margin_mp0a margin_mc0a margin_mp0b margin_mc0b margin_m2 margin_m2c margin_m6a margin_m6b
print margin_mf margin_msa margin_msb margin_msc margin_msd margin_mse margin_msf margin_msg
print margin_msh margin_msi margin_msj margin_msk margin_msl margin_mp1 margin_mc1 margin_mp2
print margin_mc2 margin_mp3 margin_mc3 margin_mp4 margin_mc4 margin_mp5 margin_mc5 margin_mp6
print margin_mc6 margin_mp7 margin_mc7 margin_mp8 margin_mc8 margin_mp9 margin_mc9 margin_m3a
print margin_m3b margin_m3c margin_m3d margin_m1a margin_m1b margin_m1c margin_m1d margin_m1e
print margin_m1f margin_m1g margin_m1h margin_m1i margin_m1j margin_mpc margin_mcsa margin_mcsb
print margin_mcsc margin_mcsd margin_mcse margin_mcsf margin_mcsg margin_mcsh margin_mcsi margin_mcsj
print margin_mcsk margin_mcsl
.endc
.end
