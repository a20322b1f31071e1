* Write bitline driver
.subckt write_driver VINT VSS VPARK WEN D WBL

* enable inversion
xenp wenb WEN VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate, drives two gates
xenn wenb WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* data gated by WEN
* A NAND in place of an inverter turns both output PMOS off while parked, because
* their leakage at the fast hot corner would otherwise lift VPARK.
xdp1 db D VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xdp2 db WEN VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xdn1 db D dmid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
xdn2 dmid WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack

* three-state output
xop1 pmid wenb VINT VINT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, 26 fF of bitline to VINT in 0.3 ns
xop2 WBL db pmid VINT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, 26 fF of bitline to VINT in 0.3 ns
xon2 WBL db nmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down, matched to the pull-up
xon1 nmid WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down, matched to the pull-up

* park switch
xpark WBL wenb VPARK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ full gate drive at 0.25 V, parks the bitline in under 0.2 ns
.ends write_driver
