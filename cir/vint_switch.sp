* VINT direct switch

.subckt vint_switch VEXT VSS VINT DCE

* Drive the switch gate to DCE
xpdr1 dceb DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one fan-out step towards xpdr2
xndr1 dceb DCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one fan-out step towards xndr2
xpdr2 sgate dceb VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; opens the switch within tens of ns
xndr2 sgate dceb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; closes the switch within tens of ns

* Tie VINT to VEXT in direct mode
xpsw VINT sgate VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=45 ; 900 um, three times the pass device, 20 mV at 1 mA
.ends vint_switch
