.subckt rt_startup VDD VSS SU NB PD

* sense the attenuator input
* The weak pull-up and the long sense device put the threshold near Vtn + 0.2 V, so the
* injector holds SU high enough for the loop to outrun the gain chain's load.
* PD at the stack's top gate is low when running and cuts the stack in power-down
xmpa VDD PD npa VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmpb npa VSS npb VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmpc npb VSS nsense VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsn nsense SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* power-down clamp
* long, so that its leakage never competes with the stack's pull-up
xmcl nsense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* injector
xmj VDD nsense SU VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick
* while the loop is off nsense also pulls NB low, so the follower lets PBIAS fall and the mirror
* turns on from whatever level NB was left at
xmk NB nsense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
