* Sense reference from VREF
.subckt sa_ref_vref VINT VSS REN VREF VREF_SA

* enable inversion
xip renb REN VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xin renb REN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ the output switch is the only load

* VREF filter
xrf VREF vrf VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 93 kOhm, 37 ns with xcf
xcf vrf VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF takes the input pair's channel charge

* drop resistor and current leg
* The loop holds x at VREF, so the current is VREF over six units and the drop on one unit
* is VREF / 6. Below about VINT 1.45 V the pass device runs out of headroom and the leg
* becomes a 6/7 divider, which is exact at 1.40 V less the drop on the pass device.
xr2 VINT a VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one unit, 0.94 kOhm
xpass a g x a sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 0.15 V of headroom at VINT 1.55 V, bulk on its source
xr1a x n1 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of six units that set the current with VREF
xr1b n1 n2 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of six units that set the current with VREF
xr1c n2 n3 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of six units that set the current with VREF
xr1d n3 n4 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of six units that set the current with VREF
xr1e n4 n5 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of six units that set the current with VREF
xr1f n5 VSS VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of six units that set the current with VREF

* error amplifier
xina d x t VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow and short, so the tail sits near 0.1 V
xinb g vrf t VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xina
xla d d VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, keeps xina out of triode at VINT 1.40 V
xlb g d VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xla
xtl t REN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 60 uA, slews the pass gate in 0.5 ns
xgoff g REN VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds the pass device off between reads

* output switch
* REN can fall before SAE has opened the local switches, and xr2 would then pull VREF_SA
* up. The switch leaves VREF_SA on its load instead.
xout a renb VREF_SA VINT sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ about 0.2 kOhm in series with the 0.94 kOhm unit
.ends sa_ref_vref
