.subckt rt_pdbuf VDD VSS PD PDI PDB

* power-down buffers
* PDB drives the long gates of the core's sinks, about 1.7 pF. With a 2/0.5 PMOS there the
* sinks' coupling from PBIAS and PCAS moved PDB during a start-up and the transient took six
* times as long, so both stages are 8/0.5 and 4/0.5. 0.5 um, because a minimum-length off
* device leaks about 0.16 uA at ff_hot.
xn1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw1 PDB VSS 20f
cw2 PDI VSS 20f
.ends rt_pdbuf
