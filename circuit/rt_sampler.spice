.subckt rt_sampler VDD VSS IN CLK CLR OUT

* clock inverter
xpi clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track switch
* both devices sit below threshold near 1.1 V at 1.62 V and -20 C, so they are wide
* and the pmos well follows IN to avoid body effect
xns IN CLK OUT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xps IN clkb OUT IN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reset switch
xnr OUT CLR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling capacitor
xcs OUT VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* estimated wire loads
cw1 clkb VSS 2f
cw2 OUT VSS 5f
.ends rt_sampler
