Sense amplifier kickback
* Two sense amplifiers share the real reference with fourteen others. One sees its
* bitline driven by a stiff source, the other sees a floating 25 fF bitline set by an
* initial condition. A bisection finds each one's decision point against VREF_SA.
* The amplifier loads its reference input like a bitline so that the two inputs take
* the same kick, and it has no mismatch in this run, so the floating decision point
* would sit exactly on VREF_SA without kickback. Its distance from VREF_SA is the shift
* that kickback causes. The driven amplifier shows what a stiff bitline would see.

* VINT follows VEXT below the switching point and is regulated to 1.55 V above it,
* unless the run sets vint itself.
.param vint={min(vdd, 1.55)}
.param level_driven={0.879*vint}
.param level_floating={0.879*vint}

* supplies
vvint vint 0 {vint}
vvss vss 0 0
vhostref vref_source 0 1.2
rvref vref_source vref 10k

* strobes: precharge off and REN high at 0.1 ns, SAE at 3 ns, REN off 0.5 ns after SAE
vpcb pcb 0 pwl(0 0 0.1n 0 0.3n {vint})
vren ren 0 pwl(0 0 0.1n 0 0.3n {vint} 3.4n {vint} 3.6n 0)
vsae sae 0 pwl(0 0 2.9n 0 3.1n {vint})
vsaen saen 0 pwl(0 {vint} 2.9n {vint} 3.1n 0)

* completion pull-up, as in the control
xdonep done saen vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdone done 0 20f

* reference
xref vint vss vref ren vref_sa vw sa_ref

* amplifiers under test
vbld bld 0 {level_driven}
xsad vint vss pcb sae bld vref_sa qd done sense_amp
cqd qd 0 20f
cblf blf 0 25f
.ic v(blf)={level_floating}
xsaf vint vss pcb sae blf vref_sa qf done sense_amp
cqf qf 0 20f

* the other fourteen amplifiers on the reference, half reading 1 and half 0
vlow low 0 {0.879*vint - 0.15}
vhigh high 0 {0.879*vint + 0.15}
xs2 vint vss pcb sae low vref_sa q2 done sense_amp
xs3 vint vss pcb sae low vref_sa q3 done sense_amp
xs4 vint vss pcb sae low vref_sa q4 done sense_amp
xs5 vint vss pcb sae low vref_sa q5 done sense_amp
xs6 vint vss pcb sae low vref_sa q6 done sense_amp
xs7 vint vss pcb sae low vref_sa q7 done sense_amp
xs8 vint vss pcb sae low vref_sa q8 done sense_amp
xs9 vint vss pcb sae high vref_sa q9 done sense_amp
xs10 vint vss pcb sae high vref_sa q10 done sense_amp
xs11 vint vss pcb sae high vref_sa q11 done sense_amp
xs12 vint vss pcb sae high vref_sa q12 done sense_amp
xs13 vint vss pcb sae high vref_sa q13 done sense_amp
xs14 vint vss pcb sae high vref_sa q14 done sense_amp
xs15 vint vss pcb sae high vref_sa q15 done sense_amp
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

.control
save v(qd) v(qf) v(vref_sa) v(blf) v(vint)

* bracket both decision points around the reference
* The search state is kept in variables, because every run opens a new plot.
tran 10p 5n
meas tran vref_v find v(vref_sa) at=2.9n
let bound = vref_v - 0.1
set low_d = $&bound
set low_f = $&bound
let bound = vref_v + 0.1
set high_d = $&bound
set high_f = $&bound
let half = v(vint)[0] / 2
set half = $&half
set vref_first = $&vref_v

* bisect both at once, a 1 reading means the bitline is below the decision point
let step = 0
set step = 0
while $step < 14
  let mid = ($low_d + $high_d) / 2
  set mid_d = $&mid
  let mid = ($low_f + $high_f) / 2
  set mid_f = $&mid
  alterparam level_driven = $mid_d
  alterparam level_floating = $mid_f
  reset
  tran 10p 5n
  meas tran qd_end find v(qd) at=4.8n
  meas tran qf_end find v(qf) at=4.8n
  if qd_end gt $half
    set low_d = $mid_d
  else
    set high_d = $mid_d
  end
  if qf_end gt $half
    set low_f = $mid_f
  else
    set high_f = $mid_f
  end
  let next = $step + 1
  set step = $&next
end

* decision points against VREF_SA and the shift
let trip_driven_mv = (($low_d + $high_d) / 2 - $vref_first) * 1e3
let trip_floating_mv = (($low_f + $high_f) / 2 - $vref_first) * 1e3
let kick_shift_mv = abs(trip_floating_mv)
echo "trip_driven_mv = $&trip_driven_mv"
echo "trip_floating_mv = $&trip_floating_mv"
echo "kick_shift_mv = $&kick_shift_mv"

* reference disturbance from sixteen latches in the last run
meas tran vref_before find v(vref_sa) at=2.9n
meas tran vref_low min v(vref_sa) from=2.9n to=4.8n
meas tran vref_high max v(vref_sa) from=2.9n to=4.8n
let ref_kick_mv = max(abs(vref_low - vref_before), abs(vref_high - vref_before)) * 1e3
echo "ref_kick_mv = $&ref_kick_mv"
.endc
.end
