* Control and strobe timing
.subckt control VINT VSS VREF VW CLK WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ PCB WEN SAE REN WPH RPH DONE BUSY

* Clock buffers
xclk0 CLK clkn VINT VSS control_inv wn=0.84 wp=1.68 $ drives the three clock buffers
xclk1 clkn ck VINT VSS control_inv wn=1 wp=2 $ strobe logic, delay chain and replica
xclk2 clkn ckf VINT VSS control_inv wn=2 wp=4 $ 84 transmission gates of 21 registers
xclk3 ckf ckfb VINT VSS control_inv wn=2 wp=4 $ 84 transmission gates of 21 registers
cckf ckf VSS 10f $ wire estimate
cckfb ckfb VSS 10f $ wire estimate

* Input registers
xbwe WE wei VINT VSS control_inbuf
xrwe wei weq ckf ckfb VINT VSS control_dff
xiwe weq weqb VINT VSS control_inv wn=0.42 wp=0.84 $ three gate loads
xba0 A0 ai0 VINT VSS control_inbuf
xra0 ai0 AQ0 ckf ckfb VINT VSS control_dff
xba1 A1 ai1 VINT VSS control_inbuf
xra1 ai1 AQ1 ckf ckfb VINT VSS control_dff
xba2 A2 ai2 VINT VSS control_inbuf
xra2 ai2 AQ2 ckf ckfb VINT VSS control_dff
xba3 A3 ai3 VINT VSS control_inbuf
xra3 ai3 AQ3 ckf ckfb VINT VSS control_dff
xbd0 D0 di0 VINT VSS control_inbuf
xrd0 di0 DQ0 ckf ckfb VINT VSS control_dff
xbd1 D1 di1 VINT VSS control_inbuf
xrd1 di1 DQ1 ckf ckfb VINT VSS control_dff
xbd2 D2 di2 VINT VSS control_inbuf
xrd2 di2 DQ2 ckf ckfb VINT VSS control_dff
xbd3 D3 di3 VINT VSS control_inbuf
xrd3 di3 DQ3 ckf ckfb VINT VSS control_dff
xbd4 D4 di4 VINT VSS control_inbuf
xrd4 di4 DQ4 ckf ckfb VINT VSS control_dff
xbd5 D5 di5 VINT VSS control_inbuf
xrd5 di5 DQ5 ckf ckfb VINT VSS control_dff
xbd6 D6 di6 VINT VSS control_inbuf
xrd6 di6 DQ6 ckf ckfb VINT VSS control_dff
xbd7 D7 di7 VINT VSS control_inbuf
xrd7 di7 DQ7 ckf ckfb VINT VSS control_dff
xbd8 D8 di8 VINT VSS control_inbuf
xrd8 di8 DQ8 ckf ckfb VINT VSS control_dff
xbd9 D9 di9 VINT VSS control_inbuf
xrd9 di9 DQ9 ckf ckfb VINT VSS control_dff
xbd10 D10 di10 VINT VSS control_inbuf
xrd10 di10 DQ10 ckf ckfb VINT VSS control_dff
xbd11 D11 di11 VINT VSS control_inbuf
xrd11 di11 DQ11 ckf ckfb VINT VSS control_dff
xbd12 D12 di12 VINT VSS control_inbuf
xrd12 di12 DQ12 ckf ckfb VINT VSS control_dff
xbd13 D13 di13 VINT VSS control_inbuf
xrd13 di13 DQ13 ckf ckfb VINT VSS control_dff
xbd14 D14 di14 VINT VSS control_inbuf
xrd14 di14 DQ14 ckf ckfb VINT VSS control_dff
xbd15 D15 di15 VINT VSS control_inbuf
xrd15 di15 DQ15 ckf ckfb VINT VSS control_dff

* Delayed clocks
* ckd gates both word line phases and must rise after the decoder has settled.
xcka ck cka VINT VSS control_delay
xckd cka ckd VINT VSS control_delay

* Write strobes
xwen weq ckd wenx VINT VSS control_nand2 wn=0.84 wp=0.84 $ fanout of about 3
xwen1 wenx wenn VINT VSS control_inv wn=0.84 wp=1.68 $ fanout of about 4 into the output stage
xwen2 wenn wenp VINT VSS control_inv wn=3 wp=6 $ 16 write drivers, the park sink and the wire
xwen3 wenp WEN VINT VSS control_inv wn=3 wp=6 $ 16 write drivers, the park sink and the wire
xwph weq ck ckd wphn VINT VSS control_nand3 wn=1.26 wp=0.84 $ fanout of about 4 into the output stage
xwph1 wphn WPH VINT VSS control_inv wn=2 wp=4 $ 16 word line drivers and the wire

* Read start, once per read cycle
* used is set by the read state and cleared only while CLK is low, so a read that ends
* while CLK is still high is not started again. The set gate also takes CLK itself,
* because ckd stays high for two delay stages after used has been cleared.
xused usedb clkn used VINT VSS control_nor2 wn=0.42 wp=1.68 $ one gate load
xusedb used rs usedb VINT VSS control_nor2 wn=0.42 wp=1.68 $ two gate loads
xset ck ckd weqb usedb setn VINT VSS control_nand4 wn=1.26 wp=0.84 $ one gate load
xset1 setn set VINT VSS control_inv wn=0.84 wp=1.68 $ sets the read state

* Read state
* rs is set at ckd of a read cycle and cleared when every latch has decided, by the end
* timer, or while VINT comes up. It does not follow CLK, so a slow read runs on past the
* falling edge. The set pulse lasts until the buffered rs is high, so the latch is set
* before the pulse ends.
xrs rsb donek over VSS rsl VINT VSS control_nor4 wn=0.84 wp=3.36 $ two gate loads
xrsb rsl set rsb VINT VSS control_nor2 wn=0.84 wp=3.36 $ two gate loads
xrs1 rsl rsx VINT VSS control_inv wn=0.84 wp=1.68 $ fanout of about 4 into the output stage
xrs2 rsx rs VINT VSS control_inv wn=2 wp=4 $ ten gate loads
* The capacitors hold rsl low and rsb high while VINT ramps, so the state powers up cleared.
* A state that still comes up set is ended by the end timer.
xrscap VSS rsl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 8 fF to ground
xrsbcap VINT rsb VINT VINT sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 8 fF to VINT

* Precharge strobe, high for the read state alone
xpcb0 rs pcbn VINT VSS control_inv wn=0.84 wp=1.68 $ fanout of about 4 into the output stage
xpcb pcbn PCB VINT VSS control_inv wn=3 wp=6 $ 16 precharge gates and the wire in 0.1 ns

* Read phase and busy output
xrph0 rs rphn VINT VSS control_inv wn=0.84 wp=1.68 $ fanout of about 3 into the output stage
xrph1 rphn RPH VINT VSS control_inv wn=2 wp=4 $ 17 word line drivers and the wire
xbusy rphn BUSY VINT VSS control_inv wn=0.84 wp=1.68 $ the core's output pin and its wire

* Analog bias, armed for each read
* The current follows VINT (18 to 32 uA over 1.40 to 1.90 V). Nothing that sets a level
* depends on it.
xrsn rs rsn VINT VSS control_inv wn=0.42 wp=0.84 $ four gate loads
xbr VINT nb VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ 37 kOhm
xbd nb nb nbs VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode
xbs nbs rs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the bias branch between reads

* Detector level
* A copy of the sense reference's drop leg with 9 / 4 of its drop: the loop holds x at
* VREF, so the leg carries VREF over ten units and vdet sits 2.25 VREF / 10 (0.27 V) below
* VINT, 0.15 V below VREF_SA. The replica's mean cell has then moved its bitline 0.27 V,
* while a cell that carries 0.70 of its current has 0.19 V, 69 mV past VREF_SA. Below
* VINT 1.52 V the pass device runs out of headroom and the leg becomes a divider, which
* is exact at 1.47 V and 13 mV short of the drop at 1.40 V.
xdrf VREF vrf VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 93 kOhm, 37 ns with xdcf
xdcf vrf VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, keeps the input pair's channel charge off the host pin
xdr1a VINT dm1 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ drop unit, 3.8 kOhm
xdr1b dm1 dm2 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ drop unit
xdr1c dm2 vdet VSS sky130_fd_pr__res_high_po w=1.38 l=4 $ a quarter drop unit
xdpass vdet dg dx vdet sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 32 uA, bulk on its source
xdhold vdet VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.16 pF, dominant pole of the level loop, as VREF_SA's load is in the sense reference
xdr2a dx dn1 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units that set the current with VREF
xdr2b dn1 dn2 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units
xdr2c dn2 dn3 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units
xdr2d dn3 dn4 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units
xdr2e dn4 dn5 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units
xdr2f dn5 dn6 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units
xdr2g dn6 dn7 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units
xdr2h dn7 dn8 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units
xdr2i dn8 dn9 VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units
xdr2j dn9 VSS VSS sky130_fd_pr__res_high_po w=1.38 l=16 $ one of ten units
xdina dd dx dt VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as in the sense reference
xdinb dg vrf dt VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xdina
xdla dd dd VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the sense reference
xdlb dg dd VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xdla
xdtail dt rs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 20 uA while a read is in progress
xdoff dg rs VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the pass device off between reads

* Replica cells
* Four cells are written by their own write devices with word line and bitline at VW,
* so they hold what a cell written at VINT 1.49 V holds. Their bitline carries four times
* the load of one column, so it moves as one mean cell moves its own.
xrdrv VINT VSS VINT RPH rrwl rwl_driver
* The replica precharge lets go about 0.5 ns after the read starts, once the detector's
* tail has come up, because the tail's step couples through the input gate onto rrbl.
xrpd1 rs rsd VINT VSS control_delay
xrpre VINT rsd rrbl rbl_precharge
xrcell0 rwbl rrbl rwwl rrwl VSS gc_cell
xrcell1 rwbl rrbl rwwl rrwl VSS gc_cell
xrcell2 rwbl rrbl rwwl rrwl VSS gc_cell
xrcell3 rwbl rrbl rwwl rrwl VSS gc_cell
xrwload VINT VSS rrwl VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ read sources of the 12 other cells of a row
crrwl rrwl VSS 15f $ wire estimate
xrbload rrbl VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, with the cells, the precharge and the detector gate four columns of 25 fF

* Replica detector, armed for each read
* The trip is the replica bitline falling through vdet. Both inputs sit near VINT, too
* high for a mirror load, so the first stage has resistor loads and the second stage, a
* mirror-loaded pair, takes its inputs 0.4 V lower. The first pair is large for an
* offset sigma of about 3 mV.
xcina ca vdet ct VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um^2 input
xcinb cb rrbl ct VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcina
xcra VINT ca VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ 11 kOhm, 0.4 V at balance
xcrb VINT cb VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ matches xcra
xctail ct nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, four bias units for speed
xc2a c2d cb c2t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, small gate on the first stage
xc2b co ca c2t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xc2a
xc2la c2d c2d VINT VINT sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, wide and short to leave the second pair its drain voltage
xc2lb co c2d VINT VINT sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xc2la
xc2tail c2t nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, two bias units
xcoff co rsn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output at no trip between reads
xcb1 co con VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xcb2 con trip VINT VSS control_inv wn=0.42 wp=0.84 $ two gate loads

* Backstop and end timers
* One RC ramp from VINT is compared with two taps of a divider across VINT, so the crossing
* is a fixed fraction of the RC at any VINT. The ramp's start (after rs) and the comparators'
* delay still follow VINT, about 1.2 and 1.3 ns between 1.90 and 1.40 V at slow. The ramp is
* cleared and the divider opened between reads.
xtp rcx rsn VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ charges the ramp through the resistor
xtr rcx rc VSS sky130_fd_pr__res_high_po w=0.35 l=93 $ about 10 ns with xtc at slow
xtn rc rsn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the ramp when the read ends
xtc rc VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, linear

* Divider taps
xtv1 VINT tve VSS sky130_fd_pr__res_high_po w=0.35 l=89 $ top leg
xtv2 tve tvb VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ end tap, 0.72 VINT
xtv3 tvb tvs VSS sky130_fd_pr__res_high_po w=0.35 l=205 $ backstop tap, 0.64 VINT
xtvs tvs rs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the divider between reads
ctve tve VSS 3f $ wire estimate
ctvb tvb VSS 3f $ wire estimate

* Backstop comparator
xtba tbd rc tbt VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp input
xtbb tbo tvb tbt VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xtba
xtbla tbd tbd VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, wide and short to leave the pair its drain voltage at VINT 1.40 V
xtblb tbo tbd VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xtbla
xtbt tbt nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, one bias unit, for speed at VINT 1.40 V
xtd1 tbo laten VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xtd2 laten late VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load

* End comparator
xtea ted rc tet VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp input
xteb teo tve tet VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xtea
xtela ted ted VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, wide and short to leave the pair its drain voltage at VINT 1.40 V
xtelb teo ted VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xtela
xtet tet nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, one bias unit, for speed at VINT 1.40 V
xed1 teo overn VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xed2 overn over VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load

* Sense enable
* SAE drives the sixteen latches directly, about 0.25 pF with the wire.
xsor trip late tol VINT VSS control_nor2 wn=0.42 wp=1.68 $ one gate load
xsorb tol tor VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xsae rs tor saen VINT VSS control_nand2 wn=3 wp=3 $ fanout of about 4 into the output stage
xsae1 saen SAE VINT VSS control_inv wn=6 wp=24 $ 16 latches and the wire in about 0.3 ns at slow

* Completion
* DONE is pulled up only while SAE is high. Every latch that has not decided holds it low.
xdonep DONE saen VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one undecided latch outvotes it
xdone1 DONE donen VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xdone2 donen donek VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load

* Replica write pulse
* SAE sets the pulse, which lasts about 9 ns on its own capacitor whatever the clock and
* the read do next, as long as the word line pulse of a write, so the replica is written
* exactly once after each read. The bitline
* is low for the first 0.8 ns to clear the cells, then at VW, where it also parks.
xwq1 SAE wq wqb VINT VSS control_nor2 wn=0.42 wp=1.68 $ set side
xwq2 wqb wend wq VINT VSS control_nor2 wn=0.42 wp=1.68 $ reset side
xwpu wpr wqb VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges the pulse capacitor while the pulse lasts
xwpr wpr wpc VSS sky130_fd_pr__res_high_po w=0.35 l=270 $ 250 kOhm, sets the pulse width with the capacitor
xwpd wpc wqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the pulse capacitor after the pulse
xwpc VSS wpc VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 50 fF in inversion
xwpi1 wpc wpn VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xwpi2 wpn wend VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xwqd1 wq wqd1 VINT VSS control_delay
xwqd2 wqd1 wqd VINT VSS control_delay
xwclr wqb wqd wclr VINT VSS control_nor2 wn=0.42 wp=1.68 $ high for the first 0.8 ns of the pulse

* Replica word line and bitline at VW
* Inputs at VINT turn the PMOS fully off, because VW never exceeds VINT.
xrwwp rwwl wqb VW VW sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four write gates and the wire
xrwwn rwwl wqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four write gates and the wire
xrwbp rwbl wclr VW VW sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four storage nodes within the pulse
xrwbn rwbl wclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears four storage nodes in 0.8 ns
crwwl rwwl VSS 10f $ wire estimate
crwbl rwbl VSS 10f $ wire estimate

* Reference enable, for the read and the replica write
xren rs wq renn VINT VSS control_nor2 wn=0.84 wp=3.36 $ fanout of about 3
xren1 renn REN VINT VSS control_inv wn=1 wp=2 $ reference enable and the wire

.ends control

.subckt control_inv a y vint vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vint vint sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends control_inv

.subckt control_nand2 a b y vint vss wn=0.84 wp=0.84
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vint vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vint vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends control_nand2

.subckt control_nand3 a b c y vint vss wn=0.84 wp=0.84
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vint vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vint vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 y c vint vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends control_nand3

.subckt control_nand4 a b c d y vint vss wn=0.84 wp=0.84
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn4 n3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vint vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vint vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 y c vint vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp4 y d vint vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends control_nand4

.subckt control_nor2 a b y vint vss wn=0.84 wp=0.84
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 vint a p1 vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 p1 b y vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends control_nor2

.subckt control_nor4 a b c d y vint vss wn=0.84 wp=0.84
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn4 y d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 vint a p1 vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 p1 b p2 vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 p2 c p3 vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp4 p3 d y vint sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends control_nor4

.subckt control_inbuf a y vint vss
xn1 an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the pin
xp1 an a vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, so that an input at vio 0.3 V below VINT leaks little
xn2 y an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one register input
xp2 y an vint vint sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one register input
.ends control_inbuf

.subckt control_dff d q ck ckb vint vss

* Master latch, open while the clock is low
xt1n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
xt1p d ck m vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
xm1n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave gate
xm1p mb m vint vint sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave gate
xm2n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xm2p mf mb vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xt2n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xt2p mf ckb m vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate

* Slave latch, open while the clock is high
xt3n mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
xt3p mb ckb s vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
xs1n q s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output wire
xs1p q s vint vint sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the output wire
xs2n sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xs2p sf q vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xt4n sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xt4p sf ck s vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
.ends control_dff

.subckt control_delay a y vint vss
xn1 an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xp1 an a vint vint sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long channel for delay, four times the NMOS for equal edges
xn2 y an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the edge
xp2 y an vint vint sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge
.ends control_delay
