* Supply start-up
.param vdd=3.3 vext_ramp=10u
.include ../cir/edram_macro.sp
.include ../build/dev/edram_core_idle.sp

* Ramp VEXT, with VREF following it up to 1.2 V
vext vext 0 pwl 0 0 {vext_ramp} {vdd}
vrefsrc vrefs 0 pwl 0 0 {1.2/vdd*vext_ramp} 1.2
rref vrefs vref 10k

* Hold the inputs low
vlow low 0 0
rclk clk low 1k
rwe we low 1k
ra0 a0 low 1k
ra1 a1 low 1k
ra2 a2 low 1k
ra3 a3 low 1k
rd0 d0 low 1k
rd1 d1 low 1k
rd2 d2 low 1k
rd3 d3 low 1k
rd4 d4 low 1k
rd5 d5 low 1k
rd6 d6 low 1k
rd7 d7 low 1k
rd8 d8 low 1k
rd9 d9 low 1k
rd10 d10 low 1k
rd11 d11 low 1k
rd12 d12 low 1k
rd13 d13 low 1k
rd14 d14 low 1k
rd15 d15 low 1k

* Load the outputs
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

xdut vext 0 vref vint clk we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 edram_macro

.csparam ramp_end={vext_ramp}
.csparam stop={vext_ramp+30u}

.control
save vint xdut.nbias
tran 20n $&stop 0 20n

* Take the final values
let last = length(time) - 1
let vint_final = v(vint)[last]
let nbias_final = v(xdut.nbias)[last]

* Find the last time outside the settling bands
* VINT must be within 10 mV of its final value and inside 1.40 to 1.90 V, and NBIAS within
* 2 mV (about 5% of the bias current). A run that never reaches a valid level reads as unsettled.
let vint_out = (abs(v(vint) - vint_final) gt 0.01) | (v(vint) lt 1.40) | (v(vint) gt 1.90)
let bias_out = (abs(v(xdut.nbias) - nbias_final) gt 0.002) | (nbias_final lt 0.4)
let t_vint = vecmax(time * vint_out)
let t_bias = vecmax(time * bias_out)
let t_last = t_vint * (t_vint ge t_bias) + t_bias * (t_bias gt t_vint)
let settle = (t_last - ramp_end) / 1e-6
let t_settle_us = settle * (settle gt 0) + 0
let vint_peak_v = vecmax(v(vint))
let t_vint_us = (t_vint - ramp_end) / 1e-6
let t_bias_us = (t_bias - ramp_end) / 1e-6
echo "t_settle_us = $&t_settle_us"
echo "vint_peak_v = $&vint_peak_v"
echo "vint_final_v = $&vint_final"
echo "t_vint_us = $&t_vint_us"
echo "t_bias_us = $&t_bias_us"
.endc
.end
