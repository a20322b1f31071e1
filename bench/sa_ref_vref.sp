Sense reference from VREF
* The reference drives sixteen copies of the sense amplifier's reference input and
* preamplifier, the part of the cell that loads VREF_SA until SAE rises. The latch
* fires after that instant and is left out. Every read starts with VREF_SA and the
* local nodes precharged to VINT, and SAE rises 2.8 ns after REN.

.param vint=1.55
.param vref=1.2
.param period=20n

* supplies and host reference
vvint vint 0 {vint}
vmeter vint vint_reference 0
vvref vref_host 0 {vref}
rvref vref_host vref 10k
cvref vref 0 50f $ wire estimate, small so that the disturbance is not hidden

* strobes of one read a period
vpcb pcb 0 pulse(0 {vint} 0.1n 0.2n 0.2n 7.8n {period})
vren ren 0 pulse(0 {vint} 0.1n 0.2n 0.2n 2.6n {period})
vsae sae 0 pulse(0 {vint} 2.9n 0.2n 0.2n 5n {period})

* reference under test
xref vint_reference 0 ren vref vref_sa sa_ref_vref
cwire vref_sa 0 20f $ wire estimate

* reference input of one sense amplifier
.subckt reference_load VINT VSS PCB SAE RBL VREF_SA
xe1p saeb SAE VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe1n saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe2p pre saeb VINT VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe2n pre saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrpre refl PCB VINT VINT sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsw VREF_SA SAE refl VINT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrdum refl saeb refl VINT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcref refl VINT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xpab pdr RBL ptail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpar pdb refl ptail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrlb VINT pdr VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrlr VINT pdb VSS sky130_fd_pr__res_high_po w=0.35 l=30
xtsw ptail pre tl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtlong tl VINT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends reference_load

* sixteen loads, half on a bitline reading 1 and half on one reading 0
vone one 0 {vint - 0.35}
vzero zero 0 {vint - 0.05}
xl0 vint 0 pcb sae one vref_sa reference_load
xl1 vint 0 pcb sae one vref_sa reference_load
xl2 vint 0 pcb sae one vref_sa reference_load
xl3 vint 0 pcb sae one vref_sa reference_load
xl4 vint 0 pcb sae one vref_sa reference_load
xl5 vint 0 pcb sae one vref_sa reference_load
xl6 vint 0 pcb sae one vref_sa reference_load
xl7 vint 0 pcb sae one vref_sa reference_load
xl8 vint 0 pcb sae zero vref_sa reference_load
xl9 vint 0 pcb sae zero vref_sa reference_load
xl10 vint 0 pcb sae zero vref_sa reference_load
xl11 vint 0 pcb sae zero vref_sa reference_load
xl12 vint 0 pcb sae zero vref_sa reference_load
xl13 vint 0 pcb sae zero vref_sa reference_load
xl14 vint 0 pcb sae zero vref_sa reference_load
xl15 vint 0 pcb sae zero vref_sa reference_load

.control
set num_threads=1
save v(vref_sa) v(vref) v(xl0.refl) i(vvint) i(vmeter) i(vvref)

* error at SAE over VINT
compose levels values 1.40 1.55 1.70 1.90
let index = 0
foreach name error_1v40_mv error_1v55_mv error_1v70_mv error_1v90_mv
  let level = levels[index]
  echo "single read at VINT $&level V"
  alterparam vint = $&level
  reset
  tran 5p 4n
  meas tran ref_at_sae find v(vref_sa) at=2.9n
  let error_mv = (ref_at_sae - level + 0.2) * 1e3
  echo "$name = $&error_mv"
  let index = index + 1
end

* standby with REN low
echo "standby at VINT 1.90 V"
alterparam vint = 1.90
alterparam period = 1
reset
tran 1n 100n
meas tran vint_current avg i(vmeter) from=50n to=100n
meas tran vref_current avg i(vvref) from=50n to=100n
let standby_vint_na = vint_current * 1e9
let standby_vref_na = -vref_current * 1e9
echo "standby_vint_na = $&standby_vint_na"
echo "standby_vref_na = $&standby_vref_na"

* continuous reads at 50 MHz
echo "ten reads at 20 ns, VINT 1.55 V"
alterparam vint = 1.55
alterparam period = 20n
reset
tran 5p 200n
meas tran first_read find v(vref_sa) at=2.9n
meas tran last_read find v(vref_sa) at=182.9n
let error_first_mv = (first_read - 1.35) * 1e3
let error_last_mv = (last_read - 1.35) * 1e3
echo "error_first_read_mv = $&error_first_mv"
echo "error_last_read_mv = $&error_last_mv"
meas tran vref_mean avg v(vref) from=100n to=200n
meas tran vref_low min v(vref) from=100n to=200n
meas tran vref_high max v(vref) from=100n to=200n
meas tran vref_charge integ i(vvref) from=100n to=200n
meas tran vint_charge integ i(vmeter) from=100n to=200n
let vref_shift_uv = (vref_mean - 1.2) * 1e6
let vref_swing_mv = (vref_high - vref_low) * 1e3
let vref_current_na = -vref_charge / 100n * 1e9
let read_charge_pc = vint_charge / 5 * 1e12
echo "vref_shift_uv = $&vref_shift_uv"
echo "vref_swing_mv = $&vref_swing_mv"
echo "vref_current_na = $&vref_current_na"
echo "read_charge_pc = $&read_charge_pc"
.endc
.end
