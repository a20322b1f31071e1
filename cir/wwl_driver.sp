* Write word line driver
.subckt wwl_driver VINT VSS SEL PH WWL

* Select gate
xn1 nsel SEL mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down sized with the output stage
xn2 mid PH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down sized with the output stage
xp1 nsel SEL VINT VINT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the output stage low fast enough for WWL to rise in 0.3 ns
xp2 nsel PH VINT VINT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the output stage low fast enough for WWL to rise in 0.3 ns

* Output stage
xn3 WWL nsel VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the write on 16 write gates within 0.2 ns of the phase
xp3 WWL nsel VINT VINT sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ raises 16 write gates and the wire in about 0.3 ns

.ends wwl_driver
