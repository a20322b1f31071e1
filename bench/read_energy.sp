* Read energy: charge drawn from VINT by one read of a row of ones

.include power.inc
.include pins.inc
.include stimulus/energy.inc
.include pacer.inc
.include ../cir/edram_core.sp

.param vdd=3.3 vio=1.8

* Supply unit and decap as in the macro, with VINT probed between the decap and the core
xbias vext 0 nbias pbias por bias_gen
xdet vext 0 vref nbias por dce vext_detector
xwake vext 0 clk load dce pbias wakeb vint_wake
xlim vext 0 vref vint fb fb nbias pbias dce wakeb load vint_limiter
xsw vext 0 vint dce vint_switch
xdecap vint 0 vint_decap
cnbias nbias 0 50f
cpbias pbias 0 30f
cpor por 0 10f
cdce dce 0 30f
cwakeb wakeb 0 20f
vprobe vint vint_core 0

* Core with ones in every row but row 0; row 0 is read, then row 5
xcore vint_core 0 vref clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 busy edram_core

* Pace the time step through every read, and through the cycles that are integrated. With the
* clock stopped the step grew to 10 ns and the probe current alternated in sign from point to
* point, so the idle charge hung on where two or three points fell.
vmeasure measure_window 0 PWL(0 0 {read_from_ns*1n - 10n} 0 {read_from_ns*1n - 9.9n} 1
+ {tail_to_ns*1n} 1 {tail_to_ns*1n + 0.1n} 0 {settled_from_ns*1n - 10n} 0 {settled_from_ns*1n - 9.9n} 1
+ {settled_to_ns*1n} 1 {settled_to_ns*1n + 0.1n} 0)
bpace_gate pace_gate 0 V=max(v(xcore.xctl.rs), v(measure_window))

.save v(vint) v(vint_core) i(vprobe) v(q0) v(q15)
.tran 0.1n {settled_to_ns*1n + 10n} {first_cycle_ns*1n + 200n} 50n

* Take the read of ones with the idle cycle after it, where the core still draws some 0.2 pC as
* it settles, less two idle cycles once it has settled
.meas tran q_read integ i(vprobe) from={read_from_ns*1n} to={tail_from_ns*1n}
.meas tran q_tail integ i(vprobe) from={tail_from_ns*1n} to={tail_to_ns*1n}
.meas tran q_idle integ i(vprobe) from={settled_from_ns*1n} to={settled_to_ns*1n}
.meas tran vint_read_v avg v(vint_core) from={read_from_ns*1n} to={tail_from_ns*1n}
.meas tran e_read_pj param='(q_read+q_tail-2*q_idle)*vint_read_v*1e12'
.meas tran e_idle_pj param='q_idle*vint_read_v*1e12'

* Check that Q starts low and flips in the read of ones
.meas tran q0_before_v find v(q0) at={read_from_ns*1n}
.meas tran q15_before_v find v(q15) at={read_from_ns*1n}
.meas tran q0_after_v find v(q0) at={tail_from_ns*1n}
.meas tran q15_after_v find v(q15) at={tail_from_ns*1n}

.end
