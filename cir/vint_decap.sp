* VINT decoupling

.subckt vint_decap VINT VSS
xcap VSS VINT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=97 ; 300 pF at 7.8 fF/um2, the inversion value from 1.4 to 1.9 V
.ends vint_decap
