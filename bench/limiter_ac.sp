* Limiter loop gain
.param vdd=3.3 iload=1u

* Bias the supply unit in limiter mode
vext vext 0 {vdd}
vrefsrc vrefs 0 1.2
rref vrefs vref 10k
xbias vext 0 nbias pbias por bias_gen
xdet vext 0 vref nbias por dce vext_detector
xlim vext 0 vref vint fb fbin nbias pbias dce vint_limiter
xsw vext 0 vint dce vint_switch
xdecap vint 0 vint_decap
iload vint 0 {iload}

* Break the loop at the amplifier input
vinj fbin fb dc 0 ac 1
iinj 0 fb dc 0 ac 0

.control
save fb fbin vinj#branch vint

* Inject a voltage, then a current
ac dec 20 1 1g
let tv = -v(fb)/v(fbin)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g

* Combine both injections (Middlebrook)
let ix = -i(vinj)
let iy = 1 - ix
let ti = iy/ix
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*ph(loop)
meas ac f_cross_hz when loop_mag=1 fall=1
meas ac phase_deg find loop_deg when loop_mag=1 fall=1
meas ac dc_gain_db find vdb(loop) at=1

* Wrap the phase into one turn below zero
let lag = phase_deg
while lag > 0
  let lag = lag - 360
end
while lag <= -360
  let lag = lag + 360
end
let pm = 180 + lag
echo "pm_deg = $&pm"
op
echo "vint_v = $&v(vint)"
.endc
.end
