Gain cell device thresholds
* Constant-current thresholds (100 nA times W/L at 0.1 V drain bias) of the cell's
* read and write devices on the corner's models, beside a short and a long nfet_01v8.
* The write device is taken with its source above the body by the level it writes,
* about VINT - 0.8 V, with VINT following VEXT as in column_rw.
.param vint={min(vdd, 1.55)}

* gate sweep source and body bias
vg g 0 0
vbody body 0 {0.8 - vint}

* read device, 0.6/0.35 um
vdread dread 0 0.1
xread dread g 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78

* write device, 1.5/0.5 um, body below its source
vdwrite dwrite 0 0.1
xwrite dwrite g 0 body sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* short and long references
vdshort dshort 0 0.1
xshort dshort g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
vdlong dlong 0 0.1
xlong dlong g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
dc vg 0 1.5 1m
let iread = -i(vdread)
let iwrite = -i(vdwrite)
let ishort = -i(vdshort)
let ilong = -i(vdlong)
meas dc vth_read_v find v(g) when iread=171.4n
meas dc vth_write_body_v find v(g) when iwrite=300n
meas dc vth_short_v find v(g) when ishort=280n
meas dc vth_long_v find v(g) when ilong=42n
.endc
.end
