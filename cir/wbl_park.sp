* Write bitline park level
.subckt wbl_park VINT VSS WEN VPARK

* standby divider, VPARK = VINT/6
xrtop VINT VPARK VSS sky130_fd_pr__res_high_po w=0.35 l=5900 $ 5.5 MOhm, 0.22 uA in standby
xrbot VPARK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1180 $ one fifth of the upper leg

* hold capacitor
xhold VSS VPARK VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=20 ad=4.93 as=4.93 pd=34.58 ps=34.58 m=2 $ 2 pF at the 3 fF/um^2 that an nfet gives at 0.25 V

* sink enable
* The enable is held for about 8 ns after WEN falls, because the bitlines park and
* return their charge only then.
xe1p slow WEN VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up sets the hold time
xe1n slow WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast start on WEN
xe1c VSS slow VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 18 fF of delay capacitance
xe2p en slow VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xe2n en slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xe3p enb en VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate
xe3n enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* late start of the follower
* The follower is released about 2 ns after the replica so that its sink does not
* pull VPARK down while the replica gate is still rising.
xl1p late en VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast release of the hold-off
xl1n late en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down sets the 2 ns
xl1c VSS late VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 18 fF of delay capacitance

* sink level: a VINT/6 divider of six equal units, 40 uA while enabled
xsw1 t1 enb VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop small against 39 kOhm
xrp1 t1 p1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.23 $ unit, 6.4 kOhm
xrp2 p1 p2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.23 $ unit, 6.4 kOhm
xrp3 p2 p3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.23 $ unit, 6.4 kOhm
xrp4 p3 p4 VSS sky130_fd_pr__res_high_po w=0.35 l=5.23 $ unit, 6.4 kOhm
xrp5 p4 src VSS sky130_fd_pr__res_high_po w=0.35 l=5.23 $ unit, 6.4 kOhm
xrs src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.23 $ unit, 6.4 kOhm

* replica of the follower on the divider tap
xrbias t1 vbias VSS sky130_fd_pr__res_high_po w=0.35 l=127.5 $ 120 kOhm, about 4 uA replica current
xrep vbias vbias src VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the follower
xoff1 vbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp while off

* flipped follower
xsw2 t2 enb VINT VINT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop small against 190 kOhm
xrfold t2 fold VSS sky130_fd_pr__res_high_po w=0.35 l=203 $ 190 kOhm, 5 uA follower current
xfollow fold vbias VPARK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the replica
xoff2 fold late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp while off

* sink mirror
xdiode fold fold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror input, limits the sink so that it cannot overshoot
xsink VPARK fold VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 57 times the follower current, about 0.3 mA
.ends wbl_park
