romtherm_trim output amplifier loop gain into the sampling load
* The macro's top is wired out here so that the loop can be broken at the OTA's
* inverting input; it must match circuit/romtherm_trim.spice apart from the probe.
.include codes.spice
.include sampler_tracking.spice
.param ofs_code=256 gain_code=0
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
vreference vref_src 0 {vref}
rreference vref_src vref 100
cvout vout 0 50f

xcore vdd 0 vsense pbias pcas su rt_core
xstartup vdd 0 su rt_startup
xoffset vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8 vofs rt_offset_trim
xgain vdd 0 vsense vout gain0 gain1 gain2 gain3 gain4 vfb rt_gain_trim
xota vdd 0 vofs inn vout pbias pcas rt_ota

* double injection at the inverting input
vprobe vfb inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
* gain code 0, plots ac1 and ac2
alterparam gain_code = 0
reset
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 100 1e9
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1e9
let tv = -ac1.v(vfb) / ac1.v(inn)
let ti = -i(vprobe) / (i(vprobe) + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = vdb(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db = 0 fall = 1
meas ac crossover_deg find loop_deg when loop_db = 0 fall = 1
let phase_margin_deg = 180 + crossover_deg
let dc_loop_db = loop_db[0]
print dc_loop_db crossover_hz phase_margin_deg

* gain code 31, plots ac3 and ac4
alterparam gain_code = 31
reset
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 100 1e9
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1e9
let tv = -ac3.v(vfb) / ac3.v(inn)
let ti = -i(vprobe) / (i(vprobe) + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = vdb(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db = 0 fall = 1
meas ac crossover_deg find loop_deg when loop_db = 0 fall = 1
let phase_margin_deg = 180 + crossover_deg
let dc_loop_db = loop_db[0]
print dc_loop_db crossover_hz phase_margin_deg
.endc
.end
