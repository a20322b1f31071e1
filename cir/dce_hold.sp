* DCE hold during reads

.subckt dce_hold VEXT VSS VINT DCEIN BUSY POR DCE

* Invert BUSY in the core's domain
xpbi busyb BUSY VINT VINT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, one gate load
xnbi busyb BUSY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, one gate load

* Shift BUSY up to VEXT
* The pull-ups are long so that BUSY at 1.40 V still flips the pair with VEXT at 3.6 V
xnls1 open BUSY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four times the pull-up width and a quarter of its length
xnls2 hold busyb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xnls1
xpls1 open hold VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, loses to xnls1 at 1.40 V
xpls2 hold open VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xpls1

* Buffer the enable
* open rises only through a 2 um pull-up, so the latch takes its enable from hold instead.
xpen enable hold VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xnen enable hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter

* Open the latch until the bias runs
* VINT and BUSY are undefined early in power-up, so POR forces the latch transparent.
xnpor hold POR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, only against a 2 um pull-up

* Pass DCE while no read is in progress
xpin1 pin1 DCEIN VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum latch
xpin2 held hold pin1 VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum latch
xnin2 held enable nin1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum latch
xnin1 nin1 DCEIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum latch

* Keep the last DCE through a read
xpfb1 pfb1 DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum keeper
xpfb2 held enable pfb1 VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum keeper
xnfb2 held hold nfb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum keeper
xnfb1 nfb1 DCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum keeper

* Drive the switch driver, limiter and wake
xpout DCE held VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same drive as the detector's own output
xnout DCE held VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of xpout

* Load the internal nodes
cbusyb busyb VSS 2f ; wire estimate
copen open VSS 3f ; wire estimate
chold hold VSS 3f ; wire estimate
cenable enable VSS 2f ; wire estimate
cheld held VSS 3f ; wire estimate
.ends dce_hold
