* gain block, OTA neighbours and sampling load for block testbenches; the OTA is placed by the deck
.include codes.spice

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
cvout vout 0 50f

* VOFS through the offset trim's output impedance
* Measured with bench/ofs_impedance.sp at codes 60, 256 and 460 at the five corners: 0.14 MOhm
* (ff_hot) to 1.6 MOhm (sf_cold), set by the tree's transmission gates, about 0.19 to 1.6 MOhm at
* the trimmed codes, and 0.13 to 2.1 MOhm at codes 511 and 0. A one-pole fit gives 18 fF to
* 1.0 pF; 20 fF, near the smallest, is used, since more capacitance would only steady VOFS. The
* phase-margin testbench steps rofs over the range and beyond it.
.param vofs_level=1.05
vofs vofs_src 0 {vofs_level}
rofs vofs_src vofs 700k
cofs vofs 0 20f

* power-down buffers with PD low, as in the macro
vpowerdown pd 0 0
xpdbuf vdd 0 pd pdi pdb rt_pdbuf

* core, start-up and gain block as transistors
xcore vdd 0 vsense pbias pcas su nb pdi pdb rt_core
xstartup vdd 0 su nb pdi rt_startup
xgain vdd 0 vsense vout gain0 gain1 gain2 gain3 gain4 vfb rt_gain_trim

.include sampler_tracking.spice
