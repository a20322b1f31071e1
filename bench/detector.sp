* VEXT detector thresholds
.param vdd=3.3
.param v0=1.5 t1=5u v1=1.5 t2=55u v2=2.0 t3=105u v3=1.5 t4=106u v4=1.5

* Drive VEXT and VREF
vext vext 0 pwl 0 {v0} {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4}
vrefsrc vrefs 0 1.2
rref vrefs vref 10k

* Load the detector with the switch it drives
xbias vext 0 nbias pbias por bias_gen
xdet vext 0 vref nbias por dce vext_detector
cdce dce 0 30f ; wire estimate with the limiter inputs
xsw vext 0 vint dce vint_switch
xdecap vint 0 vint_decap

.control
save vext dce xsw.sgate

* Ramp up and down at 10 mV/us
tran 10n 105u 0 10n
let half = v(vext)/2
let dce_high = v(dce) - half
meas tran vext_rise_v find v(vext) when dce_high=0 rise=1
meas tran vext_fall_v find v(vext) when dce_high=0 fall=1
let hysteresis_mv = (vext_rise_v - vext_fall_v) * 1000
echo "hysteresis_mv = $&hysteresis_mv"

* Rise to 50 mV below the rising point, then step to 20 mV above it
let v_low = vext_rise_v - 0.05
let v_high = vext_rise_v + 0.02
alterparam t1 = 2u
alterparam v2 = $&v_low
alterparam t2 = 10u
alterparam v3 = $&v_low
alterparam t3 = 20u
alterparam v4 = $&v_high
alterparam t4 = 20.01u
reset
tran 1n 25u 0 1n
let switch_off = v(xsw.sgate) - v(vext)/2
meas tran t_switch_off when switch_off=0 rise=1
let delay_ns = (t_switch_off - 20.005e-6) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
