* Row decoder
.subckt row_decoder VINT VSS A0 A1 A2 A3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15

* Address literals
xinvb0 A0 ab0 VINT VSS row_decoder_inv
xinvt0 ab0 at0 VINT VSS row_decoder_inv
xinvb1 A1 ab1 VINT VSS row_decoder_inv
xinvt1 ab1 at1 VINT VSS row_decoder_inv
xinvb2 A2 ab2 VINT VSS row_decoder_inv
xinvt2 ab2 at2 VINT VSS row_decoder_inv
xinvb3 A3 ab3 VINT VSS row_decoder_inv
xinvt3 ab3 at3 VINT VSS row_decoder_inv

* Predecode, active low
xlow0 ab1 ab0 low0 VINT VSS row_decoder_nand2
xlow1 ab1 at0 low1 VINT VSS row_decoder_nand2
xlow2 at1 ab0 low2 VINT VSS row_decoder_nand2
xlow3 at1 at0 low3 VINT VSS row_decoder_nand2
xhigh0 ab3 ab2 high0 VINT VSS row_decoder_nand2
xhigh1 ab3 at2 high1 VINT VSS row_decoder_nand2
xhigh2 at3 ab2 high2 VINT VSS row_decoder_nand2
xhigh3 at3 at2 high3 VINT VSS row_decoder_nand2

* Row selects
xsel0 low0 high0 SEL0 VINT VSS row_decoder_nor2
xsel1 low1 high0 SEL1 VINT VSS row_decoder_nor2
xsel2 low2 high0 SEL2 VINT VSS row_decoder_nor2
xsel3 low3 high0 SEL3 VINT VSS row_decoder_nor2
xsel4 low0 high1 SEL4 VINT VSS row_decoder_nor2
xsel5 low1 high1 SEL5 VINT VSS row_decoder_nor2
xsel6 low2 high1 SEL6 VINT VSS row_decoder_nor2
xsel7 low3 high1 SEL7 VINT VSS row_decoder_nor2
xsel8 low0 high2 SEL8 VINT VSS row_decoder_nor2
xsel9 low1 high2 SEL9 VINT VSS row_decoder_nor2
xsel10 low2 high2 SEL10 VINT VSS row_decoder_nor2
xsel11 low3 high2 SEL11 VINT VSS row_decoder_nor2
xsel12 low0 high3 SEL12 VINT VSS row_decoder_nor2
xsel13 low1 high3 SEL13 VINT VSS row_decoder_nor2
xsel14 low2 high3 SEL14 VINT VSS row_decoder_nor2
xsel15 low3 high3 SEL15 VINT VSS row_decoder_nor2

.ends row_decoder

.subckt row_decoder_inv a y vint vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gates of the predecode
xp y a vint vint sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
.ends row_decoder_inv

.subckt row_decoder_nand2 a b y vint vss
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice unit
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice unit
xp1 y a vint vint sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four row selects
xp2 y b vint vint sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four row selects
.ends row_decoder_nand2

.subckt row_decoder_nor2 a b y vint vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit pull-down
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit pull-down
xp1 y a mid vint sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pull-up, twice unit
xp2 mid b vint vint sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pull-up, twice unit
.ends row_decoder_nor2
