* Refresh interval: words written, the clock held low for 100 us, then every word read

.include power.inc
.include pins.inc
.include stimulus/refresh.inc
.include pacer.inc
.include ../cir/edram_macro.sp
.include ../cir/edram_core.sp

.param vdd=3.3 vio=1.8

* Macro under test
xdut vext 0 vref vint clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 edram_macro

* Pace the time step while the latches decide
epace pace_gate 0 xdut.xcore.sae 0 1

* Keep only what the figures need
.save v(vint) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15)

* Power up for 22 us, then the writes, the pause and the reads; only the cycles are stored
.tran 0.1n {end_ns*1n} {first_cycle_ns*1n - 10n} 50n

* Hand the plan times to the control section
.csparam first_cycle_ns={first_cycle_ns}
.csparam end_ns={end_ns}

* Measure in the control section only. Batch ngspice runs the transient a second time when a
* deck has .meas lines as well as a run command.
.control
set wr_singlescale
set wr_vecnames
run

* Judge VINT from the first cycle on
let from = first_cycle_ns * 1e-9
let to = end_ns * 1e-9
meas tran vint_min_v min v(vint) from=$&from to=$&to
meas tran vint_max_v max v(vint) from=$&from to=$&to

* Hand the outputs to the scoring script
wrdata pattern.dat v(vint) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Report the CPU time of the run
rusage time
.endc

.end
