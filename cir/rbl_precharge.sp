* Read bitline precharge
.subckt rbl_precharge VINT PCB RBL
xpre RBL PCB VINT VINT sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores 0 V within 1 ns, small to limit its kick onto RBL
.ends rbl_precharge
