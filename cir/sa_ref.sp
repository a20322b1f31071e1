* Sense reference
.subckt sa_ref VINT VSS REN VREF_SA

* enable inversion
xip renb REN VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xin renb REN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* divider switches, both ends open between reads so that the capacitor holds the level
xtop top renb VINT VINT sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, its drop is trimmed into the upper leg
xbot bot REN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 0.2 kOhm against the 17 kOhm lower leg

* divider, VREF_SA = 0.879 VINT for about 80 uA
* The ratio puts VREF_SA exactly 0.2 V below VINT at 1.65 V, so the error is about
* +-30 mV at the ends of the 1.40 to 1.90 V range.
xrt top VREF_SA VSS sky130_fd_pr__res_high_po w=0.69 l=2.48 $ upper leg, trimmed for the switch drops
xrb1 VREF_SA m1 VSS sky130_fd_pr__res_high_po w=0.69 l=4 $ lower leg unit, 2.4 kOhm
xrb2 m1 m2 VSS sky130_fd_pr__res_high_po w=0.69 l=4 $ lower leg unit, 2.4 kOhm
xrb3 m2 m3 VSS sky130_fd_pr__res_high_po w=0.69 l=4 $ lower leg unit, 2.4 kOhm
xrb4 m3 m4 VSS sky130_fd_pr__res_high_po w=0.69 l=4 $ lower leg unit, 2.4 kOhm
xrb5 m4 m5 VSS sky130_fd_pr__res_high_po w=0.69 l=4 $ lower leg unit, 2.4 kOhm
xrb6 m5 m6 VSS sky130_fd_pr__res_high_po w=0.69 l=4 $ lower leg unit, 2.4 kOhm
xrb7 m6 bot VSS sky130_fd_pr__res_high_po w=0.69 l=4 $ lower leg unit, 2.4 kOhm

* hold capacitor to VINT, so that the held level moves with VINT
xhold VREF_SA VINT sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, kickback of 16 amplifiers under 10 mV
.ends sa_ref
