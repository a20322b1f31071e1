Column write and read
* One column writes 1 to row 0 and 0 to row 1, holds them, then reads both back. The
* shared reference and park blocks carry the other fifteen columns' sense amplifiers and
* write drivers, which write the opposite data. The writes run at vint_write, the reads
* at vint_read, and VINT moves between the two during the hold.
* Every strobe edge takes 200 ps. SAE rises tsae after RWL falls, standing in for the
* control's replica-timed sense enable at the typical corner.

* VINT follows VEXT below the switching point and is regulated to 1.55 V above it,
* unless the run sets vint_write and vint_read itself.
.param vint_write={min(vdd, 1.55)}
.param vint_read={vint_write}
.param hold_ns=20
.param tsae=3
.param tr={40 + hold_ns}
.param vw={vint_write}
.param vr={vint_read}

* supplies
vvint vint 0 pwl(0 {vw} 42n {vw} {42n + 0.5n*hold_ns} {vr})
vvss vss 0 0
vhostref vref_source 0 1.2
rvref vref_source vref 10k

* write strobes at vint_write
vpcb pcb 0 pwl(0 0 {tr*1n+0.2n} 0 {tr*1n+0.4n} {vr} {tr*1n+15.9n} {vr} {tr*1n+16.1n} 0
+ {tr*1n+20.2n} 0 {tr*1n+20.4n} {vr} {tr*1n+35.9n} {vr} {tr*1n+36.1n} 0)
vwen wen 0 pwl(0 0 0.4n 0 0.6n {vw} 10.9n {vw} 11.1n 0 20.4n 0 20.6n {vw} 30.9n {vw} 31.1n 0)
vd d 0 pwl(0 0 0.2n 0 0.4n {vw} 20.2n {vw} 20.4n 0 40n 0 {42n + 0.5n*hold_ns} 0)
vdn dn 0 pwl(0 {vw} 0.2n {vw} 0.4n 0 20.2n 0 20.4n {vw} 42n {vw} {42n + 0.5n*hold_ns} {vr})
vwwl0 wwl0 0 pwl(0 0 0.9n 0 1.1n {vw} 9.9n {vw} 10.1n 0)
vwwl1 wwl1 0 pwl(0 0 20.9n 0 21.1n {vw} 29.9n {vw} 30.1n 0)
vwwlx wwlx 0 0

* read strobes at vint_read
vren ren 0 pwl(0 0 {tr*1n+0.2n} 0 {tr*1n+0.4n} {vr} {tr*1n+1.2n+tsae*1n} {vr} {tr*1n+1.4n+tsae*1n} 0
+ {tr*1n+20.2n} 0 {tr*1n+20.4n} {vr} {tr*1n+21.2n+tsae*1n} {vr} {tr*1n+21.4n+tsae*1n} 0)
vrwl0 rwl0 0 pwl(0 {vw} 42n {vw} {42n + 0.5n*hold_ns} {vr} {tr*1n+1.1n} {vr} {tr*1n+1.3n} 0 {tr*1n+15.9n} 0 {tr*1n+16.1n} {vr})
vrwl1 rwl1 0 pwl(0 {vw} 42n {vw} {42n + 0.5n*hold_ns} {vr} {tr*1n+21.1n} {vr} {tr*1n+21.3n} 0 {tr*1n+35.9n} 0 {tr*1n+36.1n} {vr})
vrwlx rwlx 0 pwl(0 {vw} 42n {vw} {42n + 0.5n*hold_ns} {vr})
vsae sae 0 pwl(0 0 {tr*1n+1.1n+tsae*1n} 0 {tr*1n+1.3n+tsae*1n} {vr} {tr*1n+15.9n} {vr} {tr*1n+16.1n} 0
+ {tr*1n+21.1n+tsae*1n} 0 {tr*1n+21.3n+tsae*1n} {vr} {tr*1n+35.9n} {vr} {tr*1n+36.1n} 0)
vsaen saen 0 pwl(0 {vw} 42n {vw} {42n + 0.5n*hold_ns} {vr} {tr*1n+1.1n+tsae*1n} {vr} {tr*1n+1.3n+tsae*1n} 0 {tr*1n+15.9n} 0 {tr*1n+16.1n} {vr}
+ {tr*1n+21.1n+tsae*1n} {vr} {tr*1n+21.3n+tsae*1n} 0 {tr*1n+35.9n} 0 {tr*1n+36.1n} {vr})

* Force time points every 0.1 ns through the reads, where the latches decide
vgrid grid 0 pulse(0 1 {tr*1n-2n} 0.05n 0.05n 0.05n 0.2n)
rgrid grid 0 1k

* completion pull-up, as in the control
xdonep done saen vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdone done vss 20f

* column and output load
xcol vint vss vpark vref_sa pcb wen sae d q done wwl0 wwl1 wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx
+ wwlx wwlx wwlx wwlx wwlx wwlx rwl0 rwl1 rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx
+ rwlx rwlx rwlx gc_column
cq q 0 20f

* shared blocks
xref vint vss vref ren vref_sa vw sa_ref
xpark vint vss wen vpark wbl_park
cvref vref_sa vss 20f

* the other fifteen columns' loads on the shared blocks
xwd1 vint vss vpark wen dn wbl1 write_driver
cwbl1 wbl1 vss 26f
xpre1 vint pcb rbl1 rbl_precharge
crbl1 rbl1 vss 25f
xsa1 vint vss pcb sae rbl1 vref_sa q1 done sense_amp
cq1 q1 vss 20f
xwd2 vint vss vpark wen dn wbl2 write_driver
cwbl2 wbl2 vss 26f
xpre2 vint pcb rbl2 rbl_precharge
crbl2 rbl2 vss 25f
xsa2 vint vss pcb sae rbl2 vref_sa q2 done sense_amp
cq2 q2 vss 20f
xwd3 vint vss vpark wen dn wbl3 write_driver
cwbl3 wbl3 vss 26f
xpre3 vint pcb rbl3 rbl_precharge
crbl3 rbl3 vss 25f
xsa3 vint vss pcb sae rbl3 vref_sa q3 done sense_amp
cq3 q3 vss 20f
xwd4 vint vss vpark wen dn wbl4 write_driver
cwbl4 wbl4 vss 26f
xpre4 vint pcb rbl4 rbl_precharge
crbl4 rbl4 vss 25f
xsa4 vint vss pcb sae rbl4 vref_sa q4 done sense_amp
cq4 q4 vss 20f
xwd5 vint vss vpark wen dn wbl5 write_driver
cwbl5 wbl5 vss 26f
xpre5 vint pcb rbl5 rbl_precharge
crbl5 rbl5 vss 25f
xsa5 vint vss pcb sae rbl5 vref_sa q5 done sense_amp
cq5 q5 vss 20f
xwd6 vint vss vpark wen dn wbl6 write_driver
cwbl6 wbl6 vss 26f
xpre6 vint pcb rbl6 rbl_precharge
crbl6 rbl6 vss 25f
xsa6 vint vss pcb sae rbl6 vref_sa q6 done sense_amp
cq6 q6 vss 20f
xwd7 vint vss vpark wen dn wbl7 write_driver
cwbl7 wbl7 vss 26f
xpre7 vint pcb rbl7 rbl_precharge
crbl7 rbl7 vss 25f
xsa7 vint vss pcb sae rbl7 vref_sa q7 done sense_amp
cq7 q7 vss 20f
xwd8 vint vss vpark wen dn wbl8 write_driver
cwbl8 wbl8 vss 26f
xpre8 vint pcb rbl8 rbl_precharge
crbl8 rbl8 vss 25f
xsa8 vint vss pcb sae rbl8 vref_sa q8 done sense_amp
cq8 q8 vss 20f
xwd9 vint vss vpark wen dn wbl9 write_driver
cwbl9 wbl9 vss 26f
xpre9 vint pcb rbl9 rbl_precharge
crbl9 rbl9 vss 25f
xsa9 vint vss pcb sae rbl9 vref_sa q9 done sense_amp
cq9 q9 vss 20f
xwd10 vint vss vpark wen dn wbl10 write_driver
cwbl10 wbl10 vss 26f
xpre10 vint pcb rbl10 rbl_precharge
crbl10 rbl10 vss 25f
xsa10 vint vss pcb sae rbl10 vref_sa q10 done sense_amp
cq10 q10 vss 20f
xwd11 vint vss vpark wen dn wbl11 write_driver
cwbl11 wbl11 vss 26f
xpre11 vint pcb rbl11 rbl_precharge
crbl11 rbl11 vss 25f
xsa11 vint vss pcb sae rbl11 vref_sa q11 done sense_amp
cq11 q11 vss 20f
xwd12 vint vss vpark wen dn wbl12 write_driver
cwbl12 wbl12 vss 26f
xpre12 vint pcb rbl12 rbl_precharge
crbl12 rbl12 vss 25f
xsa12 vint vss pcb sae rbl12 vref_sa q12 done sense_amp
cq12 q12 vss 20f
xwd13 vint vss vpark wen dn wbl13 write_driver
cwbl13 wbl13 vss 26f
xpre13 vint pcb rbl13 rbl_precharge
crbl13 rbl13 vss 25f
xsa13 vint vss pcb sae rbl13 vref_sa q13 done sense_amp
cq13 q13 vss 20f
xwd14 vint vss vpark wen dn wbl14 write_driver
cwbl14 wbl14 vss 26f
xpre14 vint pcb rbl14 rbl_precharge
crbl14 rbl14 vss 25f
xsa14 vint vss pcb sae rbl14 vref_sa q14 done sense_amp
cq14 q14 vss 20f
xwd15 vint vss vpark wen dn wbl15 write_driver
cwbl15 wbl15 vss 26f
xpre15 vint pcb rbl15 rbl_precharge
crbl15 rbl15 vss 25f
xsa15 vint vss pcb sae rbl15 vref_sa q15 done sense_amp
cq15 q15 vss 20f

* start row 0 at 0 and row 1 at 1, every other row holds a 1 that leaks onto the bitline
.ic v(xcol.xcell0_sn)=0 v(xcol.xcell1_sn)=0.75 v(vpark)={vw/6}
.ic v(xcol.xcell2_sn)=0.75 v(xcol.xcell3_sn)=0.75 v(xcol.xcell4_sn)=0.75 v(xcol.xcell5_sn)=0.75
.ic v(xcol.xcell6_sn)=0.75 v(xcol.xcell7_sn)=0.75 v(xcol.xcell8_sn)=0.75 v(xcol.xcell9_sn)=0.75
.ic v(xcol.xcell10_sn)=0.75 v(xcol.xcell11_sn)=0.75 v(xcol.xcell12_sn)=0.75 v(xcol.xcell13_sn)=0.75
.ic v(xcol.xcell14_sn)=0.75 v(xcol.xcell15_sn)=0.75

.csparam tr={tr}
.csparam tsae={tsae}

.control
save v(sae) v(vpark) v(xcol.xcell0_sn) v(xcol.xcell1_sn) v(xcol.rbl) v(vref_sa) v(xcol.xsa_refl) v(q) v(rwl0) v(rwl1) v(vint) v(done)
let tstop = (tr + 40) * 1e-9
tran 10p $&tstop 0 0.5u

* written levels after WWL falls
meas tran sn1_write_v find v(xcol.xcell0_sn) at=15n
meas tran sn0_write_v find v(xcol.xcell1_sn) at=35n

* read of the 1: bitline time from RWL to the sense margin, signal at sense enable
let t_rwl = (tr + 1.2) * 1e-9
let vhalf = v(vint)[length(v(vint)) - 1] / 2
let vtop = v(vint)[length(v(vint)) - 1]
* The reference switch opens on SAE and kicks refl, so the levels are taken 0.15 ns earlier.
meas tran tsense1 when v(sae)=$&vhalf rise=1
let tlevel1 = tsense1 - 0.15e-9
meas tran sn1_hold_v find v(xcol.xcell0_sn) at=$&t_rwl
meas tran sn1_sense_v find v(xcol.xcell0_sn) at=$&tlevel1
meas tran rbl1_sense_v find v(xcol.rbl) at=$&tlevel1
meas tran vref1_sense_v find v(vref_sa) at=$&tlevel1
meas tran refl1_sense_v find v(xcol.xsa_refl) at=$&tlevel1
let sig = v(xcol.xsa_refl) - v(xcol.rbl) - 0.06
meas tran t_margin1 when sig=0 rise=1 td=$&t_rwl
let t_bl_ns = (t_margin1 - t_rwl) * 1e9
echo "t_bl_ns = $&t_bl_ns"
let margin1_mv = (refl1_sense_v - rbl1_sense_v) * 1e3
echo "margin1_mv = $&margin1_mv"

* read of the 0 at sense enable
meas tran tsense0 when v(sae)=$&vhalf rise=2
let tlevel0 = tsense0 - 0.15e-9
meas tran rbl0_sense_v find v(xcol.rbl) at=$&tlevel0
meas tran refl0_sense_v find v(xcol.xsa_refl) at=$&tlevel0
let margin0_mv = (rbl0_sense_v - refl0_sense_v) * 1e3
echo "margin0_mv = $&margin0_mv"

* reference error at sense enable, first read from 0 V, and the park level
let vref_error_mv = (vref1_sense_v - (vtop - 0.2)) * 1e3
let refl_error_mv = (refl1_sense_v - (vtop - 0.2)) * 1e3
echo "vref_error_mv = $&vref_error_mv"
echo "refl_error_mv = $&refl_error_mv"
meas tran vpark_read_v find v(vpark) at=tsense1

* data out before the next read
let t_check1 = (tr + 19) * 1e-9
let t_check0 = (tr + 39) * 1e-9
meas tran q1_v find v(q) at=$&t_check1
meas tran q0_v find v(q) at=$&t_check0
let bit_errors = (q1_v lt vhalf) + (q0_v gt vhalf)
echo "bit_errors = $&bit_errors"

* completion, and data out where Q held the 1 and so has an edge to time
meas tran t_done0 when v(done)=$&vhalf rise=1 td=tsense0
let t_sae_done_ns = (t_done0 - tsense0) * 1e9
echo "t_sae_done_ns = $&t_sae_done_ns"
if q1_v gt vhalf
  meas tran t_q0 when v(q)=$&vhalf fall=1 td=tsense0
  let t_sae_q_ns = (t_q0 - tsense0) * 1e9
  echo "t_sae_q_ns = $&t_sae_q_ns"
end
rusage time
.endc
.end
