* Standby: VEXT current with data held and the clock stopped low

.include power.inc
.include pins.inc
.include stimulus/standby.inc
.include pacer.inc
.include ../cir/edram_macro.sp
.include ../cir/edram_core.sp

.param vdd=3.3 vio=1.8

* Macro under test
xdut vext 0 vref vint clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 edram_macro

* Pace the time step through every read, from the comparators to the decisions
epace pace_gate 0 xdut.xcore.xctl.rs 0 1

.save v(vint) i(vvext)

* Write all rows at 22 us, stop the clock, and average over 5 us once VINT has settled
.tran 1n 50u 30u 20n
.meas tran i_vext_avg avg i(vvext) from=45u to=50u
.meas tran i_vext_ua param='-i_vext_avg*1e6'
.meas tran vint_v avg v(vint) from=45u to=50u
.meas tran vint_start_v find v(vint) at=45u
.meas tran vint_end_v find v(vint) at=50u
.meas tran vint_drift_mv param='abs(vint_end_v-vint_start_v)*1e3'

.end
