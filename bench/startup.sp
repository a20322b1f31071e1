* Supply start-up
.param vdd=3.3 vext_ramp=10u
.include ../cir/edram_macro.sp
.include ../cir/edram_core.sp

* Ramp VEXT, with VREF following it up to 1.2 V
vext vext 0 pwl 0 0 {vext_ramp} {vdd}
vrefsrc vrefs 0 pwl 0 0 {1.2/vdd*vext_ramp} 1.2
rref vrefs vref 10k

* Hold every input low through 1 kOhm and load the outputs
.include pins.inc
.include stimulus/idle.inc

xdut vext 0 vref vint clk we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 edram_macro

.csparam ramp_end={vext_ramp}
.csparam stop={vext_ramp+30u}

.control
save vint xdut.nbias
* A 100 ns maximum step moves the settling time by 0.04 us against 20 ns (notes/numerical-settings.md)
tran 20n $&stop 0 100n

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
