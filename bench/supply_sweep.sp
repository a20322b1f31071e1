* VINT over the VEXT range
.param vdd=3.3
.include ../cir/edram_macro.sp
.include ../cir/edram_core.sp

* Sweep VEXT: power-up to 3.6 V in 10 us, down to 1.6 V and up again at 0.2 V/us
vext vext 0 pwl 0 0 10u 3.6 22u 3.6 32u 1.6 40u 1.6 50u 3.6 60u 3.6
vrefsrc vrefs 0 pwl 0 0 3.333u 1.2
rref vrefs vref 10k

* Step the load to 300 uA for 2 us over a 1 uA base, above continuous access.
* Each mode-change pulse starts 1 us after the typical switching time: rising point
* 1.75 V at 4.93 us and 40.82 us, falling point 1.68 V at 31.64 us, 60 ns detector delay.
* Hold 300 uA through each change of mode as well, from 1 us before to 0.5 us after it,
* as continuous access does. The change at power-up gets no held load, because the host
* does not access the macro before VINT has settled.
iload vint 0 pwl 0 1u
+ 5.93u 1u 5.94u 300u 7.94u 300u 7.95u 1u
+ 16u 1u 16.01u 300u 18.01u 300u 18.02u 1u
+ 30.64u 1u 30.65u 300u 32.14u 300u 32.15u 1u
+ 32.64u 1u 32.65u 300u 34.65u 300u 34.66u 1u
+ 36u 1u 36.01u 300u 38.01u 300u 38.02u 1u
+ 39.82u 1u 39.83u 300u 41.32u 300u 41.33u 1u
+ 41.82u 1u 41.83u 300u 43.83u 300u 43.84u 1u
+ 55u 1u 55.01u 300u 57.01u 300u 57.02u 1u

* Hold every input low through 1 kOhm and load the outputs
.include pins.inc
.include stimulus/idle.inc

xdut vext 0 vref vint clk we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 edram_macro

.control
save vint vext xdut.dce
* A 50 ns maximum step reads the lowest VINT 1.1 mV higher than 10 ns (notes/numerical-settings.md)
tran 10n 60u 0 50n

* Judge VINT once VEXT has reached 1.6 V on power-up (4.44 us)
meas tran vint_min_v min v(vint) from=4.45u to=60u
meas tran vint_max_v max v(vint) from=4.45u to=60u

* Report the switching times and the worst point of each phase
meas tran t_lim_s when v(xdut.dce)=0.9 rise=1
meas tran t_dir_s when v(xdut.dce)=0.8 fall=1
meas tran t_lim2_s when v(xdut.dce)=0.9 rise=2
meas tran vint_max_rise_v max v(vint) from=40u to=44u
meas tran vint_min_takeover_v min v(vint) from=40u to=45u
meas tran vint_min_step_3v6_v min v(vint) from=15u to=20u
meas tran vint_min_step_1v6_v min v(vint) from=32u to=40u
meas tran vint_min_held_fall_v min v(vint) from=30.6u to=32.6u
meas tran vint_min_held_rise_v min v(vint) from=39.8u to=41.8u
meas tran vint_max_held_fall_v max v(vint) from=30.6u to=32.6u
meas tran vint_min_before_fall_v min v(vint) from=31.1u to=31.6u
let t_limiter_us = t_lim_s * 1e6
let t_direct_us = t_dir_s * 1e6
let t_limiter2_us = t_lim2_s * 1e6
echo "t_limiter_us = $&t_limiter_us"
echo "t_direct_us = $&t_direct_us"
echo "t_limiter2_us = $&t_limiter2_us"
.endc
.end
