Column write and read
* One column writes 1 to row 0 and 0 to row 1, then reads both back.
* Cycles of 20 ns start at 0, 20, 40 and 60 ns; every strobe edge takes 200 ps.

* VINT follows VEXT below the switching point and is regulated to 1.55 V above it,
* unless the run sets vint itself.
.param vint={min(vdd, 1.55)}
.param tsae=3
.param vpark_level=0.25

* supplies
vvint vint 0 {vint}
vvss vss 0 0
vvpark vpark_src 0 {vpark_level}
rvpark vpark_src vpark 10k
vvref vref_src 0 {vint-0.2}
rvref vref_src vref_sa 1k

* strobes
vpcb pcb 0 pwl(0 0 0.2n 0 0.4n {vint} 9.9n {vint} 10.1n 0 20.2n 0 20.4n {vint} 29.9n {vint} 30.1n 0
+ 40.2n 0 40.4n {vint} 49.9n {vint} 50.1n 0 60.2n 0 60.4n {vint} 69.9n {vint} 70.1n 0)
vwen wen 0 pwl(0 0 0.4n 0 0.6n {vint} 10.9n {vint} 11.1n 0 20.4n 0 20.6n {vint} 30.9n {vint} 31.1n 0)
vd d 0 pwl(0 0 0.2n 0 0.4n {vint} 20.2n {vint} 20.4n 0)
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

* start row 0 at 0 and row 1 at 1, every other row holds a 1 that leaks onto the bitline
.ic v(xcol.xcell0.sn)=0 v(xcol.xcell1.sn)=0.75
.ic v(xcol.xcell2.sn)=0.75 v(xcol.xcell3.sn)=0.75 v(xcol.xcell4.sn)=0.75 v(xcol.xcell5.sn)=0.75
.ic v(xcol.xcell6.sn)=0.75 v(xcol.xcell7.sn)=0.75 v(xcol.xcell8.sn)=0.75 v(xcol.xcell9.sn)=0.75
.ic v(xcol.xcell10.sn)=0.75 v(xcol.xcell11.sn)=0.75 v(xcol.xcell12.sn)=0.75 v(xcol.xcell13.sn)=0.75
.ic v(xcol.xcell14.sn)=0.75 v(xcol.xcell15.sn)=0.75

.control
save v(sae) v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.rbl) v(vref_sa) v(q) v(rwl0) v(rwl1) v(vint)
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

* data out before the next cycle
meas tran q1_v find v(q) at=59n
meas tran q0_v find v(q) at=79n
let bit_errors = (q1_v lt vhalf) + (q0_v gt vhalf)
echo "bit_errors = $&bit_errors"
.endc
.end
