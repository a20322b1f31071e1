* Read word line driver
.subckt rwl_driver VINT VSS SEL PH RWL

* Select gate
xn1 nsel SEL mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down, twice unit
xn2 mid PH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down, twice unit
xp1 nsel SEL VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit pull-up
xp2 nsel PH VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit pull-up

* Predriver
xn3 pre nsel VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of about 3 into the output stage
xp3 pre nsel VINT VINT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of about 3 into the output stage

* Output stage
xn4 RWL pre VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sinks the read current of 16 bitlines with little rise of RWL
xp4 RWL pre VINT VINT sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ returns 16 read sources and the wire to VINT in about 0.2 ns

.ends rwl_driver
