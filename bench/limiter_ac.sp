* Limiter loop gain
.param vdd=3.3 iload=1u vio=1.8

* Bias the supply unit in limiter mode
vext vext 0 {vdd}
vrefsrc vrefs 0 1.2
rref vrefs vref 10k
xbias vext 0 nbias pbias por bias_gen
xdet vext 0 vref nbias por dce vext_detector
xwake vext 0 clk load dce pbias wakeb vint_wake
xlim vext 0 vref vint fb fbin nbias pbias dce wakeb load vint_limiter
xsw vext 0 vint dce vint_switch
xdecap vint 0 vint_decap
iload vint 0 {iload}

* Hold the clock low for standby; the control raises it to hold the wake on
vclk clksrc 0 0
rclk clksrc clk 1k

* Break the loop at the amplifier input
vinj fbin fb dc 0 ac 1
iinj 0 fb dc 0 ac 0
.csparam clk_high={vio}

.control
save fb fbin vinj#branch vint wakeb
let pm_worst = 360
let gm_worst = 1000
let crossings_worst = 0
let state = 0

while state < 2
  * Inject a voltage, then a current
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 1 1g
  let tv = -v(fb)/v(fbin)
  set first = $curplot
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 1 1g

  * Combine both injections (Middlebrook)
  let ix = -i(vinj)
  let iy = 1 - ix
  let ti = iy/ix
  let loop = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  * Phase margin at the first unity crossing, with the lag wrapped into one turn
  meas ac f_cross_hz when loop_mag=1 fall=1
  meas ac phase_deg find loop_deg when loop_mag=1 fall=1
  let lag = phase_deg
  while lag > 0
    let lag = lag - 360
  end
  while lag <= -360
    let lag = lag + 360
  end
  let pm = 180 + lag

  * Gain margin where the wrapped lag next reaches 180 degrees above the crossover
  let loop_lag = loop_deg + lag - phase_deg
  meas ac f_180_hz when loop_lag=-180 cross=1 from=$&f_cross_hz
  meas ac gain_180_db find loop_db when loop_lag=-180 cross=1 from=$&f_cross_hz
  let gain_margin = -gain_180_db
  let phase_ratio = f_180_hz / f_cross_hz

  * Count every unity crossing; a second one is a failure
  let above = loop_mag gt 1
  let points = length(above)
  let flips = abs(above[1,points-1] - above[0,points-2])
  let crossings = mean(flips) * (points - 1)

  if state = 0
    echo "pm_standby_deg = $&pm"
    echo "gain_margin_standby_db = $&gain_margin"
    echo "f_cross_standby_hz = $&f_cross_hz"
    echo "crossings_standby = $&crossings"
    echo "phase_ratio_standby = $&phase_ratio"
  else
    echo "pm_wake_deg = $&pm"
    echo "gain_margin_wake_db = $&gain_margin"
    echo "f_cross_wake_hz = $&f_cross_hz"
    echo "crossings_wake = $&crossings"
    echo "phase_ratio_wake = $&phase_ratio"
  end
  if pm < pm_worst
    let pm_worst = pm
  end
  if gain_margin < gm_worst
    let gm_worst = gain_margin
  end
  if crossings > crossings_worst
    let crossings_worst = crossings
  end

  * Check the wake state, then hold the wake on
  op
  let wakeb_v = v(wakeb)
  let vint_state = v(vint)
  if state = 0
    echo "vint_v = $&vint_state"
    echo "wakeb_standby_v = $&wakeb_v"
  else
    echo "wakeb_wake_v = $&wakeb_v"
  end
  alter vclk dc=$&clk_high
  let state = state + 1
end

echo "pm_deg = $&pm_worst"
echo "gain_margin_db = $&gm_worst"
echo "unity_crossings = $&crossings_worst"
.endc
.end
