* Access burst from standby
.param vdd=3.3 vio=1.8
.param t_burst=60u cycles=150 charge=5p

* Power up with VREF following VEXT to 1.2 V, and leave 50 us of standby before the burst
vext vext 0 pwl 0 0 10u {vdd}
vrefsrc vrefs 0 pwl 0 0 {1.2/vdd*10u} 1.2
rref vrefs vref 10k

* Supply unit with its decap
xbias vext 0 nbias pbias por bias_gen
xdet vext 0 vref nbias por dce vext_detector
xwake vext 0 clk load dce pbias wakeb vint_wake
xlim vext 0 vref vint fb fb nbias pbias dce wakeb load vint_limiter
xsw vext 0 vint dce vint_switch
xdecap vint 0 vint_decap
cnbias nbias 0 50f ; wire estimate
cpbias pbias 0 30f ; wire estimate
cdce dce 0 30f ; wire estimate
cwakeb wakeb 0 20f ; wire estimate

* Clock the burst from the host rail through 1 kOhm with 200 ps edges
vclk clksrc 0 pulse(0 {vio} {t_burst} 200p 200p 9.8n 20n {cycles})
rclk clksrc clk 1k
cclk clk 0 50f ; clock pins of the core

* Draw the core's idle current, and 5 pC a cycle (250 uA, the top of continuous access)
iidle vint 0 1u
iread vint 0 pulse(0 {charge/8n} {t_burst+1n} 500p 500p 7.5n 20n {cycles})

.csparam t_quiet={t_burst-5u}
.csparam t_start={t_burst}
.csparam t_last={t_burst+(cycles-1)*20n}
.csparam t_stop={t_burst+cycles*20n+8u}

.control
save vint vext wakeb vext#branch
let worst = 10
let state = 0

while state < 2
  tran 1n $&t_stop 0 10n

  * Take the standby level and current before the burst
  meas tran vint_standby_v avg v(vint) from=$&t_quiet to=$&t_start
  meas tran vint_drift_v find v(vint) at=$&t_quiet
  meas tran i_standby avg i(vext) from=$&t_quiet to=$&t_start
  let drift_mv = 1000*abs(vint_standby_v - vint_drift_v)
  let i_standby_ua = -1e6*i_standby

  * Find the lowest VINT of the burst
  meas tran vint_burst_v min v(vint) from=$&t_start to=$&t_stop

  * Time the wake from the first edge and the return after the last
  let half = v(vext)/2
  let wake_level = v(wakeb) - half
  meas tran t_woken when wake_level=0 fall=1 from=$&t_start
  meas tran t_asleep when wake_level=0 rise=1 from=$&t_start
  let t_wake_ns = (t_woken - t_start)*1e9
  let t_sleep_us = (t_asleep - t_last)*1e6

  if state = 0
    echo "vint_min_default_v = $&vint_burst_v"
    echo "vint_standby_default_v = $&vint_standby_v"
    echo "standby_drift_default_mv = $&drift_mv"
    echo "i_standby_default_ua = $&i_standby_ua"
    echo "t_wake_ns = $&t_wake_ns"
    echo "t_sleep_us = $&t_sleep_us"
  else
    echo "vint_min_tight_v = $&vint_burst_v"
    echo "vint_standby_v = $&vint_standby_v"
    echo "standby_drift_mv = $&drift_mv"
    echo "i_standby_ua = $&i_standby_ua"
  end
  if vint_burst_v < worst
    let worst = vint_burst_v
  end

  * Repeat with a tighter relative tolerance
  reset
  option reltol=1e-4
  let state = state + 1
end

echo "vint_min_v = $&worst"
.endc
.end
