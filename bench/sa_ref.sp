Sense reference and replica write level
* Each run holds VREF_SA from reads at vint_held, moves VINT to vint_read during a pause
* with REN low, then reads at 20 ns. REN rises 1 ns after each edge and stays high for
* 13 ns; SAE rises 3 ns after REN. The replica write loads VW from 5.5 to 11.5 ns
* after each edge through four cells.

.param vint_held=1.55
.param vint_read=1.55
.param vref=1.2

* Supplies and host reference
vvint vint 0 pwl(0 {vint_held} 60n {vint_held} 100n {vint_read})
vmeter vint vint_reference 0
vvref vref_host 0 {vref}
rvref vref_host vref 10k
cvref vref 0 50f $ pin wire, small so that the disturbance is not hidden

* Strobes: three reads at vint_held, a pause, then six reads at vint_read
vren ren 0 pwl(0 0 1n 0 1.2n {vint_held} 14n {vint_held} 14.2n 0
+ 21n 0 21.2n {vint_held} 34n {vint_held} 34.2n 0
+ 41n 0 41.2n {vint_held} 54n {vint_held} 54.2n 0
+ 121n 0 121.2n {vint_read} 134n {vint_read} 134.2n 0
+ 141n 0 141.2n {vint_read} 154n {vint_read} 154.2n 0
+ 161n 0 161.2n {vint_read} 174n {vint_read} 174.2n 0
+ 181n 0 181.2n {vint_read} 194n {vint_read} 194.2n 0
+ 201n 0 201.2n {vint_read} 214n {vint_read} 214.2n 0
+ 221n 0 221.2n {vint_read} 234n {vint_read} 234.2n 0)
vsae sae 0 pwl(0 0 4n 0 4.2n {vint_held} 8n {vint_held} 8.2n 0
+ 24n 0 24.2n {vint_held} 28n {vint_held} 28.2n 0
+ 44n 0 44.2n {vint_held} 48n {vint_held} 48.2n 0
+ 124n 0 124.2n {vint_read} 128n {vint_read} 128.2n 0
+ 144n 0 144.2n {vint_read} 148n {vint_read} 148.2n 0
+ 164n 0 164.2n {vint_read} 168n {vint_read} 168.2n 0
+ 184n 0 184.2n {vint_read} 188n {vint_read} 188.2n 0
+ 204n 0 204.2n {vint_read} 208n {vint_read} 208.2n 0
+ 224n 0 224.2n {vint_read} 228n {vint_read} 228.2n 0)
vwrite write 0 pwl(0 0 5.5n 0 5.7n {vint_held} 11.5n {vint_held} 11.7n 0
+ 25.5n 0 25.7n {vint_held} 31.5n {vint_held} 31.7n 0
+ 45.5n 0 45.7n {vint_held} 51.5n {vint_held} 51.7n 0
+ 125.5n 0 125.7n {vint_read} 131.5n {vint_read} 131.7n 0
+ 145.5n 0 145.7n {vint_read} 151.5n {vint_read} 151.7n 0
+ 165.5n 0 165.7n {vint_read} 171.5n {vint_read} 171.7n 0
+ 185.5n 0 185.7n {vint_read} 191.5n {vint_read} 191.7n 0
+ 205.5n 0 205.7n {vint_read} 211.5n {vint_read} 211.7n 0
+ 225.5n 0 225.7n {vint_read} 231.5n {vint_read} 231.7n 0)
vclear clear 0 pwl(0 0 5.5n 0 5.7n {vint_held} 6.3n {vint_held} 6.5n 0
+ 25.5n 0 25.7n {vint_held} 26.3n {vint_held} 26.5n 0
+ 45.5n 0 45.7n {vint_held} 46.3n {vint_held} 46.5n 0
+ 125.5n 0 125.7n {vint_read} 126.3n {vint_read} 126.5n 0
+ 145.5n 0 145.7n {vint_read} 146.3n {vint_read} 146.5n 0
+ 165.5n 0 165.7n {vint_read} 166.3n {vint_read} 166.5n 0
+ 185.5n 0 185.7n {vint_read} 186.3n {vint_read} 186.5n 0
+ 205.5n 0 205.7n {vint_read} 206.3n {vint_read} 206.5n 0
+ 225.5n 0 225.7n {vint_read} 226.3n {vint_read} 226.5n 0)

* Reference under test
xref vint_reference 0 vref ren vref_sa vw sa_ref
cwire vref_sa 0 20f $ wire estimate along the 16 columns

* Local reference of one sense amplifier: a switch that opens at SAE onto 20 fF and an input gate
.subckt reference_load VINT VSS SAE VREF_SA
xsw VREF_SA SAE refl VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcref refl VINT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xin VSS refl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends reference_load

xl0 vint 0 sae vref_sa reference_load
xl1 vint 0 sae vref_sa reference_load
xl2 vint 0 sae vref_sa reference_load
xl3 vint 0 sae vref_sa reference_load
xl4 vint 0 sae vref_sa reference_load
xl5 vint 0 sae vref_sa reference_load
xl6 vint 0 sae vref_sa reference_load
xl7 vint 0 sae vref_sa reference_load
xl8 vint 0 sae vref_sa reference_load
xl9 vint 0 sae vref_sa reference_load
xl10 vint 0 sae vref_sa reference_load
xl11 vint 0 sae vref_sa reference_load
xl12 vint 0 sae vref_sa reference_load
xl13 vint 0 sae vref_sa reference_load
xl14 vint 0 sae vref_sa reference_load
xl15 vint 0 sae vref_sa reference_load

* Replica write load on VW: word line and bitline drivers on VW and four cells
xwlp rwwl writeb vw vw sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xwln rwwl writeb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwbp rwbl clear vw vw sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xwbn rwbl clear 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvp writeb write vint_reference vint_reference sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn writeb write 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc0 rwbl rrbl rwwl rrwl 0 gc_cell
xc1 rwbl rrbl rwwl rrwl 0 gc_cell
xc2 rwbl rrbl rwwl rrwl 0 gc_cell
xc3 rwbl rrbl rwwl rrwl 0 gc_cell
vrrbl rrbl 0 {vint_read}
vrrwl rrwl 0 {vint_read}
cwwl rwwl 0 15f $ wire estimate
cwbl rwbl 0 15f $ wire estimate

.control
set num_threads=1
save v(vref_sa) v(vw) v(vint) v(vref) v(xc0.sn) i(vmeter) i(vvref)
option reltol=1e-4

* Steady reads and the first read from a held level
compose held values 1.40 1.55 1.90 1.90 1.40
compose read values 1.40 1.55 1.90 1.40 1.90
let index = 0
foreach name 1v40 1v55 1v90 down up
  let level_held = held[index]
  let level_read = read[index]
  echo "reads at VINT $&level_held V, pause, reads at $&level_read V"
  alterparam vint_held = $&level_held
  alterparam vint_read = $&level_read
  reset
  tran 10p 240n
  meas tran first_sae find v(vref_sa) at=124n
  meas tran last_sae find v(vref_sa) at=224n
  meas tran vw_end find v(vw) at=231.5n
  meas tran vw_low min v(vw) from=225.5n to=231.5n
  meas tran stored find v(xc0.sn) at=233n
  let target = level_read - 0.12
  let first_mv = (first_sae - target) * 1e3
  let last_mv = (last_sae - target) * 1e3
  let vw_target = 1.47
  if level_read < 1.47
    let vw_target = level_read
  end
  let vw_mv = (vw_end - vw_target) * 1e3
  let vw_low_mv = (vw_low - vw_target) * 1e3
  echo "first_error_{$name}_mv = $&first_mv"
  echo "error_{$name}_mv = $&last_mv"
  echo "vw_error_{$name}_mv = $&vw_mv"
  echo "vw_low_{$name}_mv = $&vw_low_mv"
  echo "replica_level_{$name}_v = $&stored"
  let index = index + 1
end

* VREF disturbance during the reads at 1.55 V
alterparam vint_held = 1.55
alterparam vint_read = 1.55
reset
tran 10p 240n
meas tran vref_low min v(vref) from=120n to=240n
meas tran vref_high max v(vref) from=120n to=240n
meas tran vint_charge integ i(vmeter) from=140n to=160n
let vref_swing_mv = (vref_high - vref_low) * 1e3
let read_charge_pc = vint_charge * 1e12
echo "vref_swing_mv = $&vref_swing_mv"
echo "read_charge_pc = $&read_charge_pc"

* Standby, REN low, VINT 1.90 V
alterparam vint_held = 1.90
alterparam vint_read = 1.90
reset
tran 1n 120n 60n
meas tran vint_current avg i(vmeter) from=70n to=115n
let standby_vint_na = vint_current * 1e9
echo "standby_vint_na = $&standby_vint_na"
.endc
.end
