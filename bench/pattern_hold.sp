* Pattern in limiter mode with VEXT held low, reached from above

.include pins.inc
.include stimulus/pattern.inc
.include pacer.inc
.include ../cir/edram_macro.sp
.include ../cir/edram_core.sp

.param vdd=3.3 vio=1.8 vtop=1.80 vhold=1.72

* Ramp VEXT to vtop in 10 us, where the detector has chosen limiter mode, then bring it down
* to vhold at 0.08 V/us and hold it through the access
vvext vext 0 PWL(0 0 10u {vtop} 14u {vtop} {14u + abs(vtop - vhold)/0.08*1u} {vhold})

* Let VREF track VEXT up to 1.2 V behind 10 kOhm
vvref vref_source 0 PWL(0 0 {10u*1.2/vtop} 1.2)
rvref vref_source vref 10k

* Macro under test
xdut vext 0 vref vint clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 edram_macro

* Pace the time step through every read, from the comparators to the decisions
epace pace_gate 0 xdut.xcore.xctl.rs 0 1

* Keep only what the figures need
.save v(vint) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xdut.xcore.vpark)
+ v(xdut.dce) v(xdut.xcore.sae) v(xdut.xcore.vref_sa) v(xdut.xcore.wwl1) v(xdut.xcore.xcol0.xcell1_sn)
+ v(xdut.xcore.xcol0.rbl) v(xdut.xcore.xcol1.rbl) v(xdut.xcore.xcol2.rbl) v(xdut.xcore.xcol3.rbl) v(xdut.xcore.xcol4.rbl) v(xdut.xcore.xcol5.rbl) v(xdut.xcore.xcol6.rbl) v(xdut.xcore.xcol7.rbl) v(xdut.xcore.xcol8.rbl) v(xdut.xcore.xcol9.rbl) v(xdut.xcore.xcol10.rbl) v(xdut.xcore.xcol11.rbl) v(xdut.xcore.xcol12.rbl) v(xdut.xcore.xcol13.rbl) v(xdut.xcore.xcol14.rbl) v(xdut.xcore.xcol15.rbl)

* Power up for 22 us, then the pattern and the array of ones from standby; only the cycles are stored
.tran 0.1n {end_ns*1n} {first_cycle_ns*1n - 10n} 50n

* Hand the plan times to the control section
.csparam first_cycle_ns={first_cycle_ns}
.csparam vhold={vhold}
.csparam end_ns={end_ns}
.csparam write1_from_ns={write1_from_ns}
.csparam write1_to_ns={write1_to_ns}
.csparam write2_from_ns={write2_from_ns}
.csparam write2_to_ns={write2_to_ns}
.csparam write3_from_ns={write3_from_ns}
.csparam write3_to_ns={write3_to_ns}
.csparam ones_from_ns={ones_from_ns}
.csparam ones_to_ns={ones_to_ns}

* Measure in the control section only. Batch ngspice runs the transient a second time when a
* deck has .meas lines as well as a run command.
.control
set wr_singlescale
set wr_vecnames
run

* Judge VINT from the first cycle on
let from = first_cycle_ns * 1e-9
let to = end_ns * 1e-9

* Check that the supply stays in limiter mode (DCE high) through the access
meas tran dce_min_v min v(xdut.dce) from=$&from to=$&to
let half_hold = 0.5 * vhold
let limiter_held = dce_min_v gt half_hold
echo "limiter_held = $&limiter_held"
meas tran vint_min_v min v(vint) from=$&from to=$&to
meas tran vint_max_v max v(vint) from=$&from to=$&to
meas tran vpark_max_v max v(xdut.xcore.vpark) from=$&from to=$&to

* Judge VINT over the three write bursts
let w1_from = write1_from_ns * 1e-9
let w1_to = write1_to_ns * 1e-9
let w2_from = write2_from_ns * 1e-9
let w2_to = write2_to_ns * 1e-9
let w3_from = write3_from_ns * 1e-9
let w3_to = write3_to_ns * 1e-9
meas tran vint_write1_v min v(vint) from=$&w1_from to=$&w1_to
meas tran vint_write2_v min v(vint) from=$&w2_from to=$&w2_to
meas tran vint_write3_v min v(vint) from=$&w3_from to=$&w3_to
let vint_write_min_v = vint_write1_v
if vint_write2_v < vint_write_min_v
  let vint_write_min_v = vint_write2_v
end
if vint_write3_v < vint_write_min_v
  let vint_write_min_v = vint_write3_v
end
echo "vint_write_min_v = $&vint_write_min_v"

* Judge VINT over the back-to-back reads of ones
let ones_from = ones_from_ns * 1e-9
let ones_to = ones_to_ns * 1e-9
meas tran vint_ones_min_v min v(vint) from=$&ones_from to=$&ones_to

* Write the outputs for the bit count
linearize v(vint) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcore.sae) v(xdut.xcore.vref_sa) v(xdut.xcore.wwl1) v(xdut.xcore.xcol0.xcell1_sn) v(xdut.xcore.xcol0.rbl) v(xdut.xcore.xcol1.rbl) v(xdut.xcore.xcol2.rbl) v(xdut.xcore.xcol3.rbl) v(xdut.xcore.xcol4.rbl) v(xdut.xcore.xcol5.rbl) v(xdut.xcore.xcol6.rbl) v(xdut.xcore.xcol7.rbl) v(xdut.xcore.xcol8.rbl) v(xdut.xcore.xcol9.rbl) v(xdut.xcore.xcol10.rbl) v(xdut.xcore.xcol11.rbl) v(xdut.xcore.xcol12.rbl) v(xdut.xcore.xcol13.rbl) v(xdut.xcore.xcol14.rbl) v(xdut.xcore.xcol15.rbl)
wrdata pattern.dat v(vint) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Write the sense-time signals under short names
let rail = v(vint)
let sae = v(xdut.xcore.sae)
let ref = v(xdut.xcore.vref_sa)
let wwl = v(xdut.xcore.wwl1)
let sn = v(xdut.xcore.xcol0.xcell1_sn)
let rbl0 = v(xdut.xcore.xcol0.rbl)
let rbl1 = v(xdut.xcore.xcol1.rbl)
let rbl2 = v(xdut.xcore.xcol2.rbl)
let rbl3 = v(xdut.xcore.xcol3.rbl)
let rbl4 = v(xdut.xcore.xcol4.rbl)
let rbl5 = v(xdut.xcore.xcol5.rbl)
let rbl6 = v(xdut.xcore.xcol6.rbl)
let rbl7 = v(xdut.xcore.xcol7.rbl)
let rbl8 = v(xdut.xcore.xcol8.rbl)
let rbl9 = v(xdut.xcore.xcol9.rbl)
let rbl10 = v(xdut.xcore.xcol10.rbl)
let rbl11 = v(xdut.xcore.xcol11.rbl)
let rbl12 = v(xdut.xcore.xcol12.rbl)
let rbl13 = v(xdut.xcore.xcol13.rbl)
let rbl14 = v(xdut.xcore.xcol14.rbl)
let rbl15 = v(xdut.xcore.xcol15.rbl)
wrdata sense.dat rail sae ref wwl sn rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15

* Report the CPU time of the run
rusage time
.endc

.end
