* Switching: a March sequence, then an access every cycle while VEXT falls through the falling point and rises through the rising one

.include pins.inc
.include stimulus/switching.inc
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

* Run the stimulus, which also drives VEXT (3.6 V, then 1.6 V and 3.6 V at 0.2 V/us)
.tran 0.1n {end_ns*1n} {first_cycle_ns*1n - 10n} 50n

* Hand the plan times to the control section
.csparam first_cycle_ns={first_cycle_ns}
.csparam end_ns={end_ns}
.csparam fall_window_ns={fall_window_ns}
.csparam fall_window_end_ns={fall_window_end_ns}
.csparam rise_window_ns={rise_window_ns}
.csparam rise_window_end_ns={rise_window_end_ns}

* Measure in the control section only. Batch ngspice runs the transient a second time when a
* deck has .meas lines as well as a run command.
.control
run

* Judge VINT from the first cycle on
let from = first_cycle_ns * 1e-9
let to = end_ns * 1e-9
meas tran vint_min_v min v(vint) from=$&from to=$&to
meas tran vint_max_v max v(vint) from=$&from to=$&to

* Check that each window of continuous access holds its change of mode
let fall_from = fall_window_ns * 1e-9
let rise_from = rise_window_ns * 1e-9
meas tran t_fall_s when v(xdut.dce)=0.8 fall=1 td=$&fall_from
meas tran t_rise_s when v(xdut.dce)=0.9 rise=1 td=$&rise_from
let fall_dce_lead_ns = t_fall_s * 1e9 - fall_window_ns
let fall_dce_tail_ns = fall_window_end_ns - t_fall_s * 1e9
let rise_dce_lead_ns = t_rise_s * 1e9 - rise_window_ns
let rise_dce_tail_ns = rise_window_end_ns - t_rise_s * 1e9
echo "fall_dce_lead_ns = $&fall_dce_lead_ns"
echo "fall_dce_tail_ns = $&fall_dce_tail_ns"
echo "rise_dce_lead_ns = $&rise_dce_lead_ns"
echo "rise_dce_tail_ns = $&rise_dce_tail_ns"

* Hand the outputs to the scoring script
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(vint) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Report the CPU time of the run
rusage time
rusage space
.endc

.end
