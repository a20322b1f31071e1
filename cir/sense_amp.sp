* Read sense amplifier
.subckt sense_amp VINT VSS PCB SAE RBL VREF_SA Q DONE

* local reference
* refl follows VREF_SA while SAE is low and floats from its rise. It carries about the
* bitline's capacitance so that the latch kicks both inputs alike. A MOS capacitor is used
* because a MIM one moves with the capacitor corner while the bitline in sa_kick does not.
* The dummy on RBL takes from SAE the channel charge that the switch gives refl.
xrsw VREF_SA SAE refl VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ settles refl well within a clock phase
xrdum RBL SAE RBL VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the switch
xcref VSS refl VSS VSS sky130_fd_pr__nfet_01v8 w=3.15 l=1 ad=0.914 as=0.914 pd=6.88 ps=6.88 $ about 25 fF, tuned in sa_kick

* StrongARM latch
* A stored 1 pulls RBL below refl, so outf falls.
xinr xr RBL tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 2 um^2, offset against bitline load
xinf xf refl tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 2 um^2, offset against bitline load
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 0.5 limits the fall of the tail and so the common kick
xnr outr outf xr VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um^2, its share of the offset
xnf outf outr xf VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um^2, its share of the offset
xpr outr outf VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um^2, its share of the offset
xpf outf outr VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um^2, its share of the offset
xrr outr SAE VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrf outf SAE VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* completion
* Both outputs sit high from reset until one falls, and the stack holds DONE low until then.
xdn1 DONE outr dmid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outvotes the shared pull-up
xdn2 dmid outf VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outvotes the shared pull-up

* output latch
* Each latch output drives the lower NMOS of its NAND, which is on with both ends at VSS
* through the reset phase whatever the held state, so the previous read does not load
* one side more than the other.
xs1p qt outf VINT VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xs2p qt qn VINT VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xs2n qt qn s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n s1 outf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1p qn outr VINT VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xr2p qn qt VINT VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xr2n qn qt r1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1n r1 outr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output driver
xqp Q qn VINT VINT sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 fF and its wire in about 0.15 ns at slow
xqn Q qn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 20 fF and its wire in about 0.15 ns at slow
.ends sense_amp
