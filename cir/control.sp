* Control and strobe timing
.subckt control VINT VSS CLK WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ PCB WEN SAE REN WPH RPH DONE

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

* Read phase
xrph0 rs rphn VINT VSS control_inv wn=0.84 wp=1.68 $ fanout of about 3 into the output stage
xrph1 rphn RPH VINT VSS control_inv wn=2 wp=4 $ 17 word line drivers and the wire

* Replica write pulse
* The replica cells are cleared and written with a 1 once in every cycle, for a fixed pulse
* of about 5 ns, so that they hold the level of a cell written once whatever the clock does.
* The pulse starts when CLK falls, or when the replica trips if a read is still waiting for
* it then. It does not wait for the read to end, because a read that the timeout started
* ends late and would leave the next read a replica that is still being written.
* The pulse capacitor is held empty while busy is high and charges after it.
xtripn trip tripn VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xwait rs tripn waitn VINT VSS control_nand2 wn=0.84 wp=0.84 $ low while a read waits for the replica
xbusy1 clkn waitn busy VINT VSS control_nand2 wn=0.84 wp=1.68 $ five gate loads
xwpu wpr busy VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges the pulse capacitor after the cycle
xwpr wpr wpc VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 140 kOhm, sets the pulse width with the capacitor
xwpd wpc busy VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the pulse capacitor during the cycle
xwpc VSS wpc VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 50 fF in inversion
xwpi1 wpc wpn VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xwpi2 wpn wps VINT VSS control_inv wn=0.42 wp=0.84 $ two gate loads
xwpd1 wps wpd VINT VSS control_delay
xbsd1 busy busyd1 VINT VSS control_delay
xbsd2 busyd1 busyd2 VINT VSS control_delay
xrwwl busy wps rwwl VINT VSS control_nor2 wn=0.42 wp=1.68 $ five write gates
xrwbl busyd2 wpd rwbl VINT VSS control_nor2 wn=0.42 wp=1.68 $ five write devices, low for the first 0.8 ns to clear the cells

* Replica read path
* Five replica cells discharge a bitline of column load. Each holds a 1 written by one pulse
* at the present VINT, so SAE comes when a cell written at the same VINT has moved the bitline
* about 0.15 V. Five rather than six leave time for cells written while VINT sags under a
* burst of writes, which hold some 40 mV less than the replica.
xrdrv VINT VSS VINT RPH rrwl rwl_driver
xrpre VINT rs rrbl rbl_precharge
xrcell0 rwbl rrbl rwwl rrwl VSS gc_cell
xrcell1 rwbl rrbl rwwl rrwl VSS gc_cell
xrcell2 rwbl rrbl rwwl rrwl VSS gc_cell
xrcell3 rwbl rrbl rwwl rrwl VSS gc_cell
xrcell4 rwbl rrbl rwwl rrwl VSS gc_cell
xrbload rrbl VSS VINT VSS sky130_fd_pr__nfet_01v8 w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ drains of the 11 unselected cells of a column
xrsa VSS rrbl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate load of a sense input
xrwload VINT VSS rrwl VSS sky130_fd_pr__nfet_01v8 w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ read sources of the 11 other cells of a row
crrwl rrwl VSS 15f $ wire estimate
crrbl rrbl VSS 13f $ wire estimate

* Replica detector
xtrip rrbl trip VINT VSS control_inv wn=0.84 wp=1.68 $ senses the replica bitline

* Earliest sense enable
* A cell written at the lowest VINT and read at the highest is weaker than the replica,
* which is written at the present VINT. SAE therefore waits at least this chain after rs.
xeb0 rs rsn VINT VSS control_inv wn=0.42 wp=0.84 $ keeps the long-channel chain input off rs
xeb1 rsn rsbuf VINT VSS control_inv wn=0.84 wp=1.68 $ drives the long-channel chain input
xearly1 rsbuf early1 VINT VSS control_delay
xearly2 early1 early2 VINT VSS control_delay
xearly3 early2 early3 VINT VSS control_delay
xearly4 early3 early4 VINT VSS control_delay
xearly5 early4 early5 VINT VSS control_delay
xearly6 early5 early6 VINT VSS control_delay
xearly7 early6 early7 VINT VSS control_delay
xearly8 early7 early8 VINT VSS control_delay
xearly9 early8 early VINT VSS control_delay

* Sense enable timeout
* If the replica has not tripped about 8 ns after rs rises, as with a 1 written in a deep
* sag of VINT, the timer pulls the replica bitline down, so that the read still senses the
* bitline instead of leaving Q at its old value. The timer is cleared when rs falls.
xtp rcx rsx VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ charges the timer through the resistor
xtr rcx rc VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ sets the timeout with the capacitor
xtn rc rsx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the timer when the read ends
xtc VSS rc VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ timer capacitor, about 50 fF in inversion
xtd1 rc laten VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xtd2 laten late VINT VSS control_inv wn=0.42 wp=0.84 $ two gate loads
xtpull rrbl late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ empties the replica bitline in about 0.2 ns

* End timer
* Nine stages after the timeout the read is ended whether or not the latches have decided,
* so that RWL and the precharge are back before the next cycle. The extracted sense
* amplifier clocks its latch about 2.5 ns after SAE at fs_cold, so six stages cut a read
* that the timeout had started before its latch could decide.
xover1 late over1 VINT VSS control_delay
xover2 over1 over2 VINT VSS control_delay
xover3 over2 over3 VINT VSS control_delay
xover4 over3 over4 VINT VSS control_delay
xover5 over4 over5 VINT VSS control_delay
xover6 over5 over6 VINT VSS control_delay
xover7 over6 over7 VINT VSS control_delay
xover8 over7 over8 VINT VSS control_delay
xover9 over8 over VINT VSS control_delay

* Sense enable
* The extracted column loads SAE with about 15 fF a column, a third of it to nodes that
* switch the other way, so the output stage is sized for about 0.25 pF in 0.3 ns at slow.
xsae rs early trip saen VINT VSS control_nand3 wn=3 wp=1.68 $ fanout of about 4 into the output stage
xsae1 saen SAE VINT VSS control_inv wn=6 wp=24 $ 16 latch enables and the extracted wire

* Completion
* DONE is pulled up only while SAE is high. Every latch that has not decided holds it low.
xdonep DONE saen VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one undecided latch outvotes it
xdone1 DONE donen VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load
xdone2 donen donek VINT VSS control_inv wn=0.42 wp=0.84 $ one gate load

* Reference enable, from the start of the read until SAE
xren rs saen renn VINT VSS control_nand2 wn=0.84 wp=0.84 $ fanout of about 3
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
