* one device of each kind
.subckt tiny A B VSS
xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xr A B VSS sky130_fd_pr__res_high_po w=0.69 l=10
xc A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw A VSS 2f
.ends tiny
