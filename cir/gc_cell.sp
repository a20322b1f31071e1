* Gain cell
.subckt gc_cell WBL RBL WWL RWL VSS
xwrite WBL WWL sn VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide for the written 1, long for low leakage
xread RBL sn RWL VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ L = 0.35 for the lower threshold, 1.75 fF of gate
xstore sn VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22 fF nominal and 19 fF at the low cap corner, over ten times the read gate
.ends gc_cell
