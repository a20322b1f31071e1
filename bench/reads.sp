* Reads: first read after power-up, reads after clock pauses, after changes of supply mode and after one refresh interval

.include pins.inc
.include stimulus/reads.inc
.include pacer.inc
.include ../cir/edram_macro.sp
.include ../cir/edram_core.sp

.param vio=1.8

* Let VREF track VEXT up to 1.2 V behind 10 kOhm
vvref vref_source 0 PWL(0 0 {power_up_ns*1n*1.2/vext_high} 1.2)
rvref vref_source vref 10k

* Macro under test
xdut vext 0 vref vint clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 edram_macro

* Pace the time step through every read, from the comparators to the decisions
epace pace_gate 0 xdut.xcore.xctl.rs 0 1

* Keep only what the figures need
.save v(vint) v(xdut.dce) v(xdut.xcore.sae) v(xdut.xcore.vref_sa)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Run the read stimulus, which also drives VEXT (3.6 V, then 1.6 V, 1.74 V and 3.6 V at 0.2 V/us)
.tran 0.1n {end_ns*1n} {first_cycle_ns*1n - 10n} 50n

* Hand the plan times to the control section
.csparam first_cycle_ns={first_cycle_ns}
.csparam end_ns={end_ns}
.csparam first_read_ns={first_read_ns}
.csparam direct_read_ns={direct_read_ns}
.csparam limiter_read_ns={limiter_read_ns}

* Measure in the control section only. Batch ngspice runs the transient a second time when a
* deck has .meas lines as well as a run command.
.control
run

* Judge VINT from the first cycle on, and during the writes of ones that start the run
let from = first_cycle_ns * 1e-9
let to = end_ns * 1e-9
let first_read = first_read_ns * 1e-9
meas tran vint_min_v min v(vint) from=$&from to=$&to
meas tran vint_max_v max v(vint) from=$&from to=$&to
meas tran vint_write_min_v min v(vint) from=$&from to=$&first_read

* Time each change of mode against the first read after it
let direct_from = direct_read_ns * 1e-9 - 2e-6
meas tran t_direct_s when v(xdut.dce)=0.8 fall=1 td=$&direct_from
meas tran t_limiter_s when v(xdut.dce)=0.9 rise=1 td=$&t_direct_s
let direct_lag_ns = direct_read_ns - t_direct_s * 1e9
let limiter_lag_ns = limiter_read_ns - t_limiter_s * 1e9
echo "direct_lag_ns = $&direct_lag_ns"
echo "limiter_lag_ns = $&limiter_lag_ns"

* Compare the reference with VINT - VREF / 10 at the first sense enable after each change
let direct_sense = direct_read_ns * 1e-9
let limiter_sense = limiter_read_ns * 1e-9
meas tran direct_sae_s when v(xdut.xcore.sae)=0.7 rise=1 td=$&direct_sense
meas tran limiter_sae_s when v(xdut.xcore.sae)=0.7 rise=1 td=$&limiter_sense
meas tran direct_vref_v find v(xdut.xcore.vref_sa) at=$&direct_sae_s
meas tran direct_vint_v find v(vint) at=$&direct_sae_s
meas tran limiter_vref_v find v(xdut.xcore.vref_sa) at=$&limiter_sae_s
meas tran limiter_vint_v find v(vint) at=$&limiter_sae_s
let direct_ref_error_mv = (direct_vref_v - direct_vint_v + 0.12) * 1e3
let limiter_ref_error_mv = (limiter_vref_v - limiter_vint_v + 0.12) * 1e3
echo "direct_ref_error_mv = $&direct_ref_error_mv"
echo "limiter_ref_error_mv = $&limiter_ref_error_mv"

* Hand the outputs to the scoring script
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(vint) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Report the CPU time of the run
rusage time
rusage space
.endc

.end
