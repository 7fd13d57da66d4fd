.subckt rt_pdbuf VDD VSS PD PDI PDB

* power-down buffers
* 0.5 um devices, because the loads are gates only and a minimum-length off device leaks about
* 0.16 uA at ff_hot
xn1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw1 PDB VSS 20f
cw2 PDI VSS 20f
.ends rt_pdbuf
