* Read sense amplifier
.subckt sense_amp VINT VSS PCB SAE RBL VREF_SA Q DONE

* enable buffers
xe1p saeb SAE VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate on the SAE wire
xe1n saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xe2p pre saeb VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the tail switch
xe2n pre saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* latch enable, about 0.6 ns after SAE so that the preamplifier has settled
xd1p sae1b SAE VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xd1n sae1b SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long for delay
xd2p sae2 sae1b VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long for delay
xd2n sae2 sae1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xd3p sae3b sae2 VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xd3n sae3b sae2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long for delay
xd4p clk sae3b VINT VINT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates
xd4n clk sae3b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and four reset gates

* local reference node
* refl is precharged to VINT with the bitline and follows VREF_SA through the switch from
* the start of the read. It floats from the moment SAE rises, loaded about like a bitline,
* so the preamplifier kicks both inputs alike. Starting every read from VINT keeps the
* PMOS switch in strong conduction and makes the held value irrelevant. The dummy takes
* back the channel charge that the switch releases when it opens.
xrpre refl PCB VINT VINT sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the bitline precharge and its kick
xrsw VREF_SA SAE refl VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.2 V down to the reference in about 1 ns
xrdum refl saeb refl VINT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the switch, cancels its channel charge
xcref refl VINT sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, sized in sa_kick so that both inputs take the same kick

* preamplifier
xpab pdr RBL ptail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um^2 input for the offset budget
xpar pdb refl ptail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um^2 input for the offset budget
xrlb VINT pdr VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kOhm, gain of about 3 at 7 uA
xrlr VINT pdb VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kOhm, gain of about 3 at 7 uA
* The long current-setting device keeps its gate on VINT. Switched at its gate, it
* would dump its channel charge into the node above it.
xtsw ptail pre tl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop, two gates after the reference switch
xtlong tl VINT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the 14 uA tail

* StrongARM latch
* pdr rises above pdb for a stored 1, so orr falls.
xinb xb pdb tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um^2 input
xinr xr pdr tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um^2 input
xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the input pair
xnb ob orr xb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.3 to keep its share of the offset small
xnr orr ob xr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.3 to keep its share of the offset small
xpb ob orr VINT VINT sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.3 to keep its share of the offset small
xpr orr ob VINT VINT sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.3 to keep its share of the offset small
xrob ob clk VINT VINT sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset within the low phase
xror orr clk VINT VINT sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset within the low phase
xrxb xb clk VINT VINT sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset within the low phase
xrxr xr clk VINT VINT sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset within the low phase

* latch output buffers
xbbp setb orr VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal load on both outputs
xbbn setb orr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal load on both outputs
xbrp rstb ob VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal load on both outputs
xbrn rstb ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal load on both outputs

* completion
* While both latch outputs are high (reset or undecided) the pair holds DONE low. It lets
* go only once one output has fallen below the NMOS threshold, by which time the output
* buffer on that side has switched.
xdn1 DONE orr dmid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outvotes the shared pull-up
xdn2 dmid ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outvotes the shared pull-up

* output set-reset latch, set by a stored 1
xs1n q0 setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-down
xs2n q0 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-down
xs1p s1 setb VINT VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ doubled for the stack
xs2p q0 q1 s1 VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ doubled for the stack
xr1n q1 rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-down
xr2n q1 q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-down
xr1p r1 rstb VINT VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ doubled for the stack
xr2p q1 q0 r1 VINT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ doubled for the stack

* output driver
xqp Q q0 VINT VINT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF load in about 0.1 ns
xqn Q q0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF load in about 0.1 ns
.ends sense_amp
