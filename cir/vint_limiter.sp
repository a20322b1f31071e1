* VINT limiter

.subckt vint_limiter VEXT VSS VREF VINT FB FBIN NBIAS PBIAS DCE WAKEB LOAD

* Pass VEXT to VINT
xpass VINT gate VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=15 ; 300 um, 0.1 V dropout at 1 mA

* Divide VINT for feedback
xrtop VINT FB VSS sky130_fd_pr__res_high_po w=0.69 l=232 ; ratio 1.2/1.55 with the lower leg
xrmid FB fbh VSS sky130_fd_pr__res_high_po w=0.69 l=15 ; tap 30 mV above target for the takeover sink
xrbot fbh VSS VSS sky130_fd_pr__res_high_po w=0.69 l=785 ; 3.2 uA in the divider pulls VINT down at 11 mV/us after an overshoot
xcff VINT FB sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 ; 0.32 pF cancels the tap pole near 27 MHz

* Amplify the error
xntail tail NBIAS tailsw VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; two bias units, 0.9 uA
xntlf tail tfn tailsw VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; 0.9 uA more below the fade threshold
xptf tfn PBIAS VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one bias unit
xntfd tfn tfn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one unit, 1:2 into the tail
xntsw tailsw DCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide switch, off in direct mode
xnbst tail NBIAS bstsw VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; doubles the tail in the takeover window, still below the sink
xnbsw bstsw win VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide switch for the boost
xnin1 mir VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 um2 for matching with little drain capacitance on v1
xnin2 v1 FBIN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xnin1
xpld1 mir mir VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; narrow to keep v1 light, long for matching
xpld2 v1 mir VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xpld1

* Drive the pass gate
xpcs gate v1 VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 ; five units of xpclv, small gate area on v1
xnsnk gate NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 ; 4.5 uA, above the largest tail current
xcc gate cz sky130_fd_pr__cap_mim_m3_1 w=104 l=104 ; 22 pF Miller capacitor
xrz cz v1 VSS sky130_fd_pr__res_high_po w=0.35 l=240 ; 240 kOhm, zero at 30 kHz below the light-load crossover

* Scale the sink with the load
xprep rep gate VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/300 replica of the pass current
xnrepd rep rep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; input of the 1:4 mirror
xnrepm gate rep repsw VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; adds four times the replica current to the sink
xnadsw repsw DCE replim VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off in direct mode so that the clamp sets the gate
xnlim replim NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; short and wide, caps the extra sink with little gate area

* Raise the input gm while woken
xpwk wks PBIAS VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 ; twelve bias units, 5.4 uA
xpwksw wkn WAKEB wks VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide switch
xnwkd wkn wkn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one unit
xnwkt tail wkn tailsw VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; adds the wake current to the tail

* Raise the sink while woken, unfaded so that no inner loop forms around the gate
xpws wss PBIAS VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=18 ; eighteen bias units, 8.1 uA
xpwssw wsn WAKEB wss VEXT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide switch
xnwsd wsn wsn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; two units
xnwks gate wsn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; keeps the sink above the largest tail

* Fade the wake and half the tail above about 550 uA of load
xprf fdn gate VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/300 by width, 1/100 to 1/160 by its higher drain voltage
xnfth fdn NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 ; 4.5 uA, where the replica carries about 550 uA of load
xnfd fdn fdn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; takes the replica current above the threshold
xcfd fdn VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF slows the fade to a few hundred ns, which stops an 11 MHz loop through the tail
xnfs wkn fdn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 ; takes eight times that from the wake current
xnfst tfn fdn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; halves the tail by 1 mA

* Flag a load above about 40 uA for the wake
xpflag LOAD gate VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; third replica of the pass current
xnflag LOAD NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; 0.9 uA threshold, LOAD rises above it

* Clamp v1 and the pass gate in direct mode
xpclsw1 clv DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide to keep its drop out of the replica
xpclv v1 v1 clv VEXT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit of xpcs at 1/5 of the sink current
xnclvs v1 dceb clvk VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
xnclvi clvk NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; two bias units
xpclsw2 clg DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide to keep its drop out of the replica
xpclg gate gate clg VEXT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1/7.5 of the pass, gate held at about 3 uA of load
xnclsw gate dceb clk VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
xncli clk NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one bias unit through xpclg

* Time the takeover window
xpinv dceb DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load, minimum inverter
xninv dceb DCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; light load, minimum inverter
xpdly dly DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges xcdly while VEXT rises in direct mode
xndly dly DCE dlys VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
xndlyi dlys NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one bias unit discharges xcdly
xcdly dly VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44 ; 4 pF, window of 3 to 8 us
xpwn1 winb DCE VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xpwn2 winb dly VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xnwn1 winb DCE wnx VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xnwn2 wnx dly VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xpwi win winb VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives four switch gates
xnwi win winb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; drives four switch gates

* Detect VINT above target
xncte cte win VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide switch, tail only in the window
xnct ct NBIAS cte VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; four bias units for a fast decision
xnci1 cmir fbh ct VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 um2 against the 23 mV threshold
xnci2 cout VREF ct VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xnci1
xpcl1 cmir cmir VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small to keep cout fast
xpcl2 cout cmir VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xpcl1

* Enable the sink in the window while VINT is high
xpen1 enb win VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xpen2 enb cout VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xnen1 enb win enx VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND
xnen2 enx cout VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND

* Sink VINT after the takeover
xpsb sbx PBIAS VEXT VEXT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; two bias units
xpsbs sg enb sbx VEXT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch
xnsbd sg sg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input of the 1:100 mirror
xnsboff sg enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; holds the sink off outside its enable
xnsink VINT sg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5 ; 100 times xnsbd, about 90 uA, small gate for a fast turn-on
.ends vint_limiter
