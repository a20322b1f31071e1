* Bias generator

.subckt bias_gen VEXT VSS NBIAS PBIAS POR

* Set the current with a beta multiplier
xn1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit of every NBIAS mirror, weak inversion at 0.45 uA
xn2 PBIAS NBIAS nsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 ; ratio 8 sets the drop on xrset
xp3 PBIAS PBIAS VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; long for supply rejection, unit of every PBIAS mirror
xp4 NBIAS PBIAS VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xp3
xrset nsrc VSS VSS sky130_fd_pr__res_high_po w=0.69 l=400 ; 190 kOhm gives about 0.45 uA a branch

* Kick the core on a VEXT ramp
xck VEXT POR sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF couples the ramp onto POR
xpd POR NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one unit, beats xck only near full bias
xst PBIAS POR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls PBIAS down until POR falls
.ends bias_gen
