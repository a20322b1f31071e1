* Sense reference
.subckt sa_ref VINT VSS VREF REN VREF_SA VW

* enable inversion
xip renb REN VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xin renb REN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* divider switches, both ends open between reads
xtop top renb VINT VINT sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, its drop is trimmed into the upper leg
xbot bot REN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 0.1 kOhm against the 6.6 kOhm lower leg

* divider, VREF_SA = 0.884 VINT for about 200 uA
* No ratio gives VINT - 0.2 V over the whole 1.40 to 1.90 V range. This one is exact near
* 1.75 V and 20 mV low at 1.90 V, where the weakest 1 is read, and 38 mV high at 1.40 V,
* where the 0 still keeps 160 mV. Between reads the sense amplifiers precharge VREF_SA
* and their local reference nodes to VINT, and the low resistance brings the 0.6 pF of
* those nodes down to the reference within 5 mV in about 1.5 ns.
xrt top VREF_SA VSS sky130_fd_pr__res_high_po w=1.38 l=2.30 $ upper leg, trimmed for the switch drops
xrb1 VREF_SA m1 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ lower leg unit, 0.94 kOhm
xrb2 m1 m2 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ lower leg unit, 0.94 kOhm
xrb3 m2 m3 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ lower leg unit, 0.94 kOhm
xrb4 m3 m4 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ lower leg unit, 0.94 kOhm
xrb5 m4 m5 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ lower leg unit, 0.94 kOhm
xrb6 m5 m6 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ lower leg unit, 0.94 kOhm
xrb7 m6 bot VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ lower leg unit, 0.94 kOhm

.ends sa_ref
