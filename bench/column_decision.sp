Drawn column decision point
* The read bitline is stepped through VREF_SA behind 1 MOhm, 4 mV every 200 ns, and the
* latch fires 15 ns before each step ends. Q shows where the decision changes from 1 to 0.
.param vint={vdd}
.param trise=0.3
.param step=200n
.param dvmin=-0.08 dvstep=0.004

* supplies and the reference behind its source resistance
vvint vint 0 {vint}
vvss vss 0 0
vparksrc vpark 0 0.25
vrefsrc refsrc 0 {vint-0.12}
rref refsrc vref_sa 1.2k
cref vref_sa 0 0.2p

* bitline level, stepped
bdv blsrc 0 V={vint-0.12+dvmin+dvstep*floor(time/step)}
rbl blsrc xcol.rbl 1meg

* precharge off, cells parked, read word lines idle; SAE rises in trise (10 to 90 %)
vpcb pcb 0 {vint}
vwen wen 0 0
vd d 0 0
vsae saesrc 0 pulse(0 {vint} {step-15n} {trise*1.25n} 1n 8n {step})
rsae saesrc sae 100
vwwl wwl 0 0
vrwl rwl vint 0

* drawn column and its loads
xcol vint vss vpark vref_sa pcb wen sae d q done wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl gc_column
cq q 0 20f
rdone saesrc done 20k
cdone done 0 20f

.control
save v(q) v(xcol.rbl) v(xcol.xsa.refl)
tran 0.05n 8.2u 0 0.1n
* Print the bitline against refl before each decision, and Q after it
let k = 0
while k < 41
  let tm = (k+1)*200e-9 - 2e-9
  meas tran qk find v(q) at=$&tm
  let tb = (k+1)*200e-9 - 15.2e-9
  meas tran bk find v(xcol.rbl) at=$&tb
  meas tran rk find v(xcol.xsa.refl) at=$&tb
  let dmv = (bk - rk)*1000
  echo "step $&k rbl-refl_mv $&dmv q $&qk"
  let k = k + 1
end
.endc
.end
