Column write and read
* One column writes 1 to row 0 and 0 to row 1, then reads both back. The shared
* reference and park blocks carry the other fifteen columns' sense amplifiers and
* write drivers, which write the opposite data.
* Cycles of 20 ns start at 0, 20, 40 and 60 ns. Every strobe edge takes 200 ps.

* VINT follows VEXT below the switching point and is regulated to 1.55 V above it,
* unless the run sets vint itself.
.param vint={min(vdd, 1.55)}
.param tsae=3

* supplies
vvint vint 0 {vint}
vvss vss 0 0

* strobes
vpcb pcb 0 pwl(0 0 0.2n 0 0.4n {vint} 9.9n {vint} 10.1n 0 20.2n 0 20.4n {vint} 29.9n {vint} 30.1n 0
+ 40.2n 0 40.4n {vint} 49.9n {vint} 50.1n 0 60.2n 0 60.4n {vint} 69.9n {vint} 70.1n 0)
vwen wen 0 pwl(0 0 0.4n 0 0.6n {vint} 10.9n {vint} 11.1n 0 20.4n 0 20.6n {vint} 30.9n {vint} 31.1n 0)
vd d 0 pwl(0 0 0.2n 0 0.4n {vint} 20.2n {vint} 20.4n 0)
vdn dn 0 pwl(0 {vint} 0.2n {vint} 0.4n 0 20.2n 0 20.4n {vint})
vren ren 0 pwl(0 0 40.2n 0 40.4n {vint} {41.6n+tsae*1n} {vint} {41.8n+tsae*1n} 0
+ 60.2n 0 60.4n {vint} {61.6n+tsae*1n} {vint} {61.8n+tsae*1n} 0)
vwwl0 wwl0 0 pwl(0 0 0.9n 0 1.1n {vint} 9.9n {vint} 10.1n 0)
vwwl1 wwl1 0 pwl(0 0 20.9n 0 21.1n {vint} 29.9n {vint} 30.1n 0)
vwwlx wwlx 0 0
vrwl0 rwl0 0 pwl(0 {vint} 41.1n {vint} 41.3n 0 49.9n 0 50.1n {vint})
vrwl1 rwl1 0 pwl(0 {vint} 61.1n {vint} 61.3n 0 69.9n 0 70.1n {vint})
vrwlx rwlx 0 {vint}
vsae sae 0 pwl(0 0 {41.1n+tsae*1n} 0 {41.3n+tsae*1n} {vint} 49.9n {vint} 50.1n 0
+ {61.1n+tsae*1n} 0 {61.3n+tsae*1n} {vint} 69.9n {vint} 70.1n 0)

* column and output load
xcol vint vss vpark vref_sa pcb wen sae d q wwl0 wwl1 wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx
+ wwlx wwlx wwlx wwlx wwlx wwlx rwl0 rwl1 rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx
+ rwlx rwlx rwlx gc_column
cq q 0 20f

* shared blocks
xref vint vss ren vref_sa sa_ref
xpark vint vss wen vpark wbl_park

* the other fifteen columns' loads on the shared blocks
xwd1 vint vss vpark wen dn wbl1 write_driver
cwbl1 wbl1 vss 26f
xpre1 vint pcb rbl1 rbl_precharge
crbl1 rbl1 vss 25f
xsa1 vint vss sae rbl1 vref_sa q1 sense_amp
cq1 q1 vss 20f
xwd2 vint vss vpark wen dn wbl2 write_driver
cwbl2 wbl2 vss 26f
xpre2 vint pcb rbl2 rbl_precharge
crbl2 rbl2 vss 25f
xsa2 vint vss sae rbl2 vref_sa q2 sense_amp
cq2 q2 vss 20f
xwd3 vint vss vpark wen dn wbl3 write_driver
cwbl3 wbl3 vss 26f
xpre3 vint pcb rbl3 rbl_precharge
crbl3 rbl3 vss 25f
xsa3 vint vss sae rbl3 vref_sa q3 sense_amp
cq3 q3 vss 20f
xwd4 vint vss vpark wen dn wbl4 write_driver
cwbl4 wbl4 vss 26f
xpre4 vint pcb rbl4 rbl_precharge
crbl4 rbl4 vss 25f
xsa4 vint vss sae rbl4 vref_sa q4 sense_amp
cq4 q4 vss 20f
xwd5 vint vss vpark wen dn wbl5 write_driver
cwbl5 wbl5 vss 26f
xpre5 vint pcb rbl5 rbl_precharge
crbl5 rbl5 vss 25f
xsa5 vint vss sae rbl5 vref_sa q5 sense_amp
cq5 q5 vss 20f
xwd6 vint vss vpark wen dn wbl6 write_driver
cwbl6 wbl6 vss 26f
xpre6 vint pcb rbl6 rbl_precharge
crbl6 rbl6 vss 25f
xsa6 vint vss sae rbl6 vref_sa q6 sense_amp
cq6 q6 vss 20f
xwd7 vint vss vpark wen dn wbl7 write_driver
cwbl7 wbl7 vss 26f
xpre7 vint pcb rbl7 rbl_precharge
crbl7 rbl7 vss 25f
xsa7 vint vss sae rbl7 vref_sa q7 sense_amp
cq7 q7 vss 20f
xwd8 vint vss vpark wen dn wbl8 write_driver
cwbl8 wbl8 vss 26f
xpre8 vint pcb rbl8 rbl_precharge
crbl8 rbl8 vss 25f
xsa8 vint vss sae rbl8 vref_sa q8 sense_amp
cq8 q8 vss 20f
xwd9 vint vss vpark wen dn wbl9 write_driver
cwbl9 wbl9 vss 26f
xpre9 vint pcb rbl9 rbl_precharge
crbl9 rbl9 vss 25f
xsa9 vint vss sae rbl9 vref_sa q9 sense_amp
cq9 q9 vss 20f
xwd10 vint vss vpark wen dn wbl10 write_driver
cwbl10 wbl10 vss 26f
xpre10 vint pcb rbl10 rbl_precharge
crbl10 rbl10 vss 25f
xsa10 vint vss sae rbl10 vref_sa q10 sense_amp
cq10 q10 vss 20f
xwd11 vint vss vpark wen dn wbl11 write_driver
cwbl11 wbl11 vss 26f
xpre11 vint pcb rbl11 rbl_precharge
crbl11 rbl11 vss 25f
xsa11 vint vss sae rbl11 vref_sa q11 sense_amp
cq11 q11 vss 20f
xwd12 vint vss vpark wen dn wbl12 write_driver
cwbl12 wbl12 vss 26f
xpre12 vint pcb rbl12 rbl_precharge
crbl12 rbl12 vss 25f
xsa12 vint vss sae rbl12 vref_sa q12 sense_amp
cq12 q12 vss 20f
xwd13 vint vss vpark wen dn wbl13 write_driver
cwbl13 wbl13 vss 26f
xpre13 vint pcb rbl13 rbl_precharge
crbl13 rbl13 vss 25f
xsa13 vint vss sae rbl13 vref_sa q13 sense_amp
cq13 q13 vss 20f
xwd14 vint vss vpark wen dn wbl14 write_driver
cwbl14 wbl14 vss 26f
xpre14 vint pcb rbl14 rbl_precharge
crbl14 rbl14 vss 25f
xsa14 vint vss sae rbl14 vref_sa q14 sense_amp
cq14 q14 vss 20f
xwd15 vint vss vpark wen dn wbl15 write_driver
cwbl15 wbl15 vss 26f
xpre15 vint pcb rbl15 rbl_precharge
crbl15 rbl15 vss 25f
xsa15 vint vss sae rbl15 vref_sa q15 sense_amp
cq15 q15 vss 20f

* start row 0 at 0 and row 1 at 1, every other row holds a 1 that leaks onto the bitline
.ic v(xcol.xcell0.sn)=0 v(xcol.xcell1.sn)=0.75 v(vpark)={vint/6} v(vref_sa)={0.879*vint}
.ic v(xcol.xcell2.sn)=0.75 v(xcol.xcell3.sn)=0.75 v(xcol.xcell4.sn)=0.75 v(xcol.xcell5.sn)=0.75
.ic v(xcol.xcell6.sn)=0.75 v(xcol.xcell7.sn)=0.75 v(xcol.xcell8.sn)=0.75 v(xcol.xcell9.sn)=0.75
.ic v(xcol.xcell10.sn)=0.75 v(xcol.xcell11.sn)=0.75 v(xcol.xcell12.sn)=0.75 v(xcol.xcell13.sn)=0.75
.ic v(xcol.xcell14.sn)=0.75 v(xcol.xcell15.sn)=0.75

.control
save v(sae) v(vpark) v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.rbl) v(vref_sa) v(q) v(rwl0) v(rwl1) v(vint)
tran 10p 80n

* written levels after WWL falls
meas tran sn1_write_v find v(xcol.xcell0.sn) at=15n
meas tran sn0_write_v find v(xcol.xcell1.sn) at=35n

* read of the 1 at sense enable
let vhalf = v(vint)[0] / 2
meas tran tsense1 when v(sae)=$&vhalf rise=1
meas tran sn1_sense_v find v(xcol.xcell0.sn) at=$&tsense1
meas tran rbl1_sense_v find v(xcol.rbl) at=$&tsense1
meas tran vref1_sense_v find v(vref_sa) at=$&tsense1
meas tran t_cross1 when v(xcol.rbl)=v(vref_sa) td=41.2n
let t_bl_ns = (t_cross1 - 41.2e-9) * 1e9
echo "t_bl_ns = $&t_bl_ns"
let vswing = v(vint)[0] - 0.32
meas tran t_swing1 when v(xcol.rbl)=$&vswing fall=1 td=41.2n
let t_swing_ns = (t_swing1 - 41.2e-9) * 1e9
echo "t_swing_ns = $&t_swing_ns"
let margin1_mv = (vref1_sense_v - rbl1_sense_v) * 1e3
echo "margin1_mv = $&margin1_mv"

* read of the 0 at sense enable
meas tran tsense0 when v(sae)=$&vhalf rise=2
meas tran sn0_sense_v find v(xcol.xcell1.sn) at=$&tsense0
meas tran rbl0_sense_v find v(xcol.rbl) at=$&tsense0
meas tran vref0_sense_v find v(vref_sa) at=$&tsense0
let margin0_mv = (rbl0_sense_v - vref0_sense_v) * 1e3
echo "margin0_mv = $&margin0_mv"

* reference error at sense enable and the park level
let vref_error_mv = (vref1_sense_v - (v(vint)[0] - 0.2)) * 1e3
echo "vref_error_mv = $&vref_error_mv"
meas tran vpark_max_v max v(vpark)
meas tran vpark_read_v find v(vpark) at=$&tsense1

* sense enable to data out on the read that takes Q from 1 to 0
meas tran t_q0 when v(q)=$&vhalf fall=1 td=61n
let t_sae_q_ns = (t_q0 - tsense0) * 1e9
echo "t_sae_q_ns = $&t_sae_q_ns"

* data out before the next cycle
meas tran q1_v find v(q) at=59n
meas tran q0_v find v(q) at=79n
let bit_errors = (q1_v lt vhalf) + (q0_v gt vhalf)
echo "bit_errors = $&bit_errors"
.endc
.end
