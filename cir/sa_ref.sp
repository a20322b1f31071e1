* Sense reference
.subckt sa_ref VINT VSS VREF REN VREF_SA VW

* Order the enables
* The output switch closes about 0.4 ns after the loops start and opens before they stop,
* so that the drop leg's node a, which sits at VINT between reads, never reaches VREF_SA.
xip renb REN VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xin renb REN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xd1p rend1 renb VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast edge, the switch closes 0.3 ns after REN rises
xd1n rend1 renb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow edge, the loops stop about 1 ns after REN falls
xd2p renbd rend1 VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow edge
xd2n renbd rend1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast edge
xenp1 en renb VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND, high while REN is or was just high
xenp2 en renbd VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND
xenn1 en renb enm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND
xenn2 enm renbd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND
xshn close renb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR, high once REN has been high for the delay
xshn2 close renbd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR
xshp1 shm renb VINT VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR, doubled for the stack
xshp2 close renbd shm VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR, doubled for the stack
xsip closeb close VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the output switch in under 0.1 ns
xsin closeb close VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes the output switch

* Filter VREF
* The two input pairs take channel charge when REN switches. The filter keeps it off the
* host pin, which has a 10 kOhm source.
xrf VREF vrf VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 93 kOhm, 37 ns with xcf
xcf vrf VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF

* Drop leg
* The loop holds x at VREF, so the leg carries VREF over ten units and the drop on the
* one unit above the output is VREF / 10 (0.12 V). At VINT 1.40 V the pass device keeps
* 80 mV of headroom.
xr2 VINT a VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one unit, 0.94 kOhm
xpass a g x a sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 mV drop at 128 uA and slow, 0 C, bulk on its source
xr1a x n1 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units that set the current with VREF
xr1b n1 n2 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units
xr1c n2 n3 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units
xr1d n3 n4 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units
xr1e n4 n5 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units
xr1f n5 n6 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units
xr1g n6 n7 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units
xr1h n7 n8 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units
xr1i n8 n9 VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units
xr1j n9 VSS VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ one of ten units

* Drop leg amplifier
xina d x t VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow and short, so the tail sits near 0.1 V
xinb g vrf t VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xina
xla d d VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, keeps xina out of triode at VINT 1.40 V
xlb g d VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xla
xtl t en VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 60 uA, slews the pass gate in 0.5 ns
xgoff g en VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds the pass device off between reads

* Output switch
* Between reads VREF_SA keeps its level on the amplifiers' local capacitors and xhold.
xout a closeb VREF_SA VINT sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 0.25 kOhm in series with the 0.94 kOhm unit
xodum VREF_SA close VREF_SA VINT sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half the switch, takes back its channel charge when it opens
xhold VREF_SA VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF of its own

* Replica write level
* The loop holds the tap of a 2 : 9 divider at VREF, so VW = 11 / 9 VREF = 1.467 V.
* Below that VINT the pass device is fully on and VW follows VINT.
xwpass VW wg VINT VINT sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sources the replica write current, small gate so that the loop settles within a read
xrwt1 VW wt1 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ upper leg, one of two units of 3.8 kOhm
xrwt2 wt1 wf VSS sky130_fd_pr__res_high_po w=1.38 l=16.7 $ upper leg, the second unit trimmed for the amplifier's offset
xrwb1 wf wm1 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ lower leg, one of nine units
xrwb2 wm1 wm2 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ lower leg, one of nine units
xrwb3 wm2 wm3 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ lower leg, one of nine units
xrwb4 wm3 wm4 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ lower leg, one of nine units
xrwb5 wm4 wm5 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ lower leg, one of nine units
xrwb6 wm5 wm6 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ lower leg, one of nine units
xrwb7 wm6 wm7 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ lower leg, one of nine units
xrwb8 wm7 wm8 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ lower leg, one of nine units
xrwb9 wm8 wbot VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ lower leg, one of nine units
xwfoot wbot en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the divider between reads, 50 Ohm against 42 kOhm
* The hold capacitor sets the loop's dominant pole and keeps VW between reads, so the
* loop never starts from an empty node. A replica write takes about 0.15 pC from it.
xwhold1 VSS VW VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ half of about 7.5 pF in inversion, 20 mV of droop a write
xwhold2 VSS VW VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ the other half

* Replica write level amplifier
xwina wd wf wt VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow, so that the tail sits low
xwinb wg vrf wt VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xwina
xwla wd wd VINT VINT sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for headroom at VINT 1.55 V
xwlb wg wd VINT VINT sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xwla
xwbr VINT nb VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ 37 kOhm, 18 to 32 uA of bias over VINT
xwbd nb nb nbs VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode
xwbs nbs en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the bias branch between reads
xwtm wt nb wts VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, twice the bias
xwtl wts en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
xwgoff wg en VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds the pass device off between reads

.ends sa_ref
