* Write bitline park level
.subckt wbl_park VINT VSS WEN VPARK

* standby divider, VPARK = VINT/6 at 0.24 uA for VINT 1.55 V
xrtop VINT VPARK VSS sky130_fd_pr__res_high_po w=0.35 l=5900
xrbot VPARK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1180

* hold capacitor, 2 pF from the 3 fF/um^2 that an nfet gives at 0.25 V
xhold VSS VPARK VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=20 ad=4.93 as=4.93 pd=34.58 ps=34.58 m=2

* sink enable
* The enable is held for about 8 ns after WEN falls, because the bitlines park and
* return their charge only then.
xe1p slow WEN VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe1n slow WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe1c VSS slow VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xe2p en slow VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe2n en slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe3p enb en VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe3n enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* late start of the follower
* The follower is released about 2 ns after the replica so that its sink does not
* pull VPARK down while the replica gate is still rising.
xl1p late en VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1n late en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1c VSS late VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sink level: a VINT/6 divider of six equal units, 40 uA while enabled
xsw1 t1 enb VINT VINT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp1 t1 p1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.23
xrp2 p1 p2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.23
xrp3 p2 p3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.23
xrp4 p3 p4 VSS sky130_fd_pr__res_high_po w=0.35 l=5.23
xrp5 p4 src VSS sky130_fd_pr__res_high_po w=0.35 l=5.23
xrs src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.23

* replica of the follower at 5 uA, sitting on the divider tap
xrbias t1 vbias VSS sky130_fd_pr__res_high_po w=0.35 l=127.5
xrep vbias vbias src VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff1 vbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flipped follower, matched to the replica
xsw2 t2 enb VINT VINT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfold t2 fold VSS sky130_fd_pr__res_high_po w=0.35 l=203
xfollow fold vbias VPARK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff2 fold late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sink mirror, limited to about 57 times the follower current so that it cannot overshoot
xdiode fold fold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink VPARK fold VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends wbl_park
