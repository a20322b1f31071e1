* Limiter wake

.subckt vint_wake VEXT VSS CLK LOAD DCE PBIAS WAKEB

* Restart the hold timer while the clock is high
xnclr tmr CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; empties xctmr within a few ns at a 1.62 V clock and ss, 0 C, about 25 fF on CLK
xnload tmr LOAD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; and while the limiter carries a large load

* Restart the timer while in direct mode
* The wake then fires for one timer period after DCE rises, whether or not the clock runs,
* because continuous access leaves no idle before the change to limiter mode.
xpdi dceb DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xndi dceb DCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xndce tmr dceb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes xpchg's bias unit in direct mode

* Recharge the timer after the last edge
xpchg tmr PBIAS VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one bias unit, no current once tmr reaches VEXT
xctmr tmr VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF, 3 to 5 us to the inverter threshold

* Wake only in limiter mode
xpti tmrb tmr VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xnti tmrb tmr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xpwa WAKEB tmrb VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xpwb WAKEB DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xnwa WAKEB tmrb wkx VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xnwb wkx DCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
.ends vint_wake
