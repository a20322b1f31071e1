* Access: clock to data out on reads that toggle every bit

.include power.inc
.include pins.inc
.include stimulus/access.inc
.include pacer.inc
.include ../cir/edram_macro.sp
.include ../cir/edram_core.sp

.param vdd=1.6 vio=1.62

* Macro under test
xdut vext 0 vref vint clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 edram_macro

* Pace the time step through every read, from the comparators to the decisions
epace pace_gate 0 xdut.xcore.xctl.rs 0 1

* Keep only what the figures need
.save v(vint) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 

.control
set wr_singlescale
set wr_vecnames
* Power up for 22 us, then two writes and three reads
tran 0.01n 22.105u 21.99u 50n
linearize v(vint) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
wrdata access.dat v(vint) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
.endc

.end
