* VEXT detector

.subckt vext_detector VEXT VSS VREF NBIAS POR DCE

* Divide VEXT with a hysteresis tap
xrtop VEXT tap VSS sky130_fd_pr__res_high_po w=0.35 l=945 ; upper leg of the 3.3 MOhm string
xctop VEXT tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF speeds the tap past the string's own capacitance
xrbot tap hys VSS sky130_fd_pr__res_high_po w=0.35 l=2065 ; rising point 1.75 V with xrhys shorted
xrhys hys VSS VSS sky130_fd_pr__res_high_po w=0.35 l=275 ; falling point about 1.68 V once open
xnhys hys dceb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few kOhm against 276 kOhm

* Compare the tap with VREF
xntail tail NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; two bias units, 0.9 uA
xnin1 mir tap tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 um2 keeps the offset near 8 mV sigma
xnin2 out1 VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xnin1
xpld1 mir mir VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short to keep out1 light
xpld2 out1 mir VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xpld1

* Drive DCE once the bias runs
xpo1 out1b out1 VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gates keep out1 fast
xno1 out1b out1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gates keep out1 fast
xpo2 dcex out1b VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair drives the switch driver and limiter
xpo2b DCE POR dcex VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair drives the switch driver and limiter
xno2 DCE out1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, pull-down only
xno2b DCE POR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds DCE low until the bias runs
xpo3 dceb DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives only the hysteresis switch
xno3 dceb DCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; drives only the hysteresis switch
.ends vext_detector
