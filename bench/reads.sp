* Reads: first read after power-up, back-to-back reads of ones, reads after clock pauses

.include power.inc
.include pins.inc
.include stimulus/reads.inc
.include pacer.inc
.include ../cir/edram_macro.sp
.include ../cir/edram_core.sp

.param vdd=3.3 vio=1.8

* Macro under test
xdut vext 0 vref vint clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 edram_macro

* Pace the time step while SAE is high
epace pace_gate 0 xdut.xcore.sae 0 1

* Keep only what the figures need
.save v(vint) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15)

* Power up for 22 us, then run the read sequence with its two clock pauses
.tran 0.1n {end_ns*1n} {first_cycle_ns*1n - 10n} 50n

* Measure in the control section only. Batch ngspice runs the transient a second time when a
* deck has .meas lines as well as a run command.
.csparam first_cycle_ns={first_cycle_ns}
.csparam ones_from_ns={ones_from_ns}
.csparam ones_to_ns={ones_to_ns}
.csparam end_ns={end_ns}
.control
run

* Judge VINT from the first cycle on, during the writes of ones, and during the reads of ones
let from = first_cycle_ns * 1e-9
let to = end_ns * 1e-9
let write_to = ones_from_ns * 1e-9
let ones_from = ones_from_ns * 1e-9
let ones_to = ones_to_ns * 1e-9
meas tran vint_min_v min v(vint) from=$&from to=$&to
meas tran vint_max_v max v(vint) from=$&from to=$&to
meas tran vint_write_min_v min v(vint) from=$&from to=$&write_to
meas tran vint_ones_min_v min v(vint) from=$&ones_from to=$&ones_to

* Hand the outputs to the scoring script
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(vint) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Report the CPU time of the run
rusage time
.endc

.end
