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

* Core with all ones written, then one read of row 5
xcore vint_core 0 vref clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 busy edram_core

* Pace the time step while SAE is high
epace pace_gate 0 xcore.sae 0 1

.save v(vint) v(vint_core) i(vprobe)
.tran 0.1n 22.39u 22.2u 50n

* Take the read cycle, and an idle cycle after it with the clock stopped
.meas tran q_read integ i(vprobe) from=22.32u to=22.34u
.meas tran q_idle integ i(vprobe) from=22.36u to=22.38u
.meas tran vint_read_v avg v(vint_core) from=22.32u to=22.34u
.meas tran e_read_pj param='(q_read-q_idle)*vint_read_v*1e12'
.meas tran e_idle_pj param='q_idle*vint_read_v*1e12'

.end
