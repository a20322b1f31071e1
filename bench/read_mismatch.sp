Read mismatch: the replica, the reference and two columns
* Four words are written at VINT 1.49 V and read at 1.49, 1.90 and 1.40 V. The control
* times every read from its replica, the sense reference drives all sixteen amplifiers,
* and two extracted columns hold the data. The other fourteen amplifiers sit on idle
* bitlines so that SAE, DONE and VREF_SA carry their real loads. Q is judged just before
* the next edge.

.include read_mismatch.inc

* Supplies and host reference
vvio vio 0 {vio}
vhostref vref_source 0 1.2
rvref vref_source vref 10k

* Host drive through 1 kOhm
rsrc_clk src_clk clk 1k
rsrc_we src_we we 1k
rsrc_a0 src_a0 a0 1k
rsrc_a1 src_a1 a1 1k
rsrc_d0 src_d0 d0 1k
rsrc_d1 src_d1 d1 1k

* Control, row selection and word lines of rows 0 to 3
xctl vint 0 vref vw clk we a0 a1 0 0 d0 d1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ pcb wen sae ren wph rph done busy control
xdec vint 0 aq0 aq1 aq2 aq3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 row_decoder
xwwl0 vint 0 sel0 wph wwl0 wwl_driver
xwwl1 vint 0 sel1 wph wwl1 wwl_driver
xwwl2 vint 0 sel2 wph wwl2 wwl_driver
xwwl3 vint 0 sel3 wph wwl3 wwl_driver
xrwl0 vint 0 sel0 rph rwl0 rwl_driver
xrwl1 vint 0 sel1 rph rwl1 rwl_driver
xrwl2 vint 0 sel2 rph rwl2 rwl_driver
xrwl3 vint 0 sel3 rph rwl3 rwl_driver

* Word line loads of the fourteen columns that are not simulated, and the wires
xwload0 0 0 wwl0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 14 write gates
xwload1 0 0 wwl1 0 sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 14 write gates
xwload2 0 0 wwl2 0 sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 14 write gates
xwload3 0 0 wwl3 0 sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 14 write gates
xrload0 vint 0 rwl0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.35 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ 14 read sources
xrload1 vint 0 rwl1 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.35 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ 14 read sources
xrload2 vint 0 rwl2 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.35 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ 14 read sources
xrload3 vint 0 rwl3 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.35 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ 14 read sources
cwwl0 wwl0 0 15f
cwwl1 wwl1 0 15f
cwwl2 wwl2 0 15f
cwwl3 wwl3 0 15f
crwl0 rwl0 0 15f
crwl1 rwl1 0 15f
crwl2 rwl2 0 15f
crwl3 rwl3 0 15f

* Sense reference and park level
xref vint 0 vref ren vref_sa vw sa_ref
xpark vint 0 wen vpark wbl_park
cvref vref_sa 0 20f
cvpark vpark 0 20f
cvw vw 0 5f
cren ren 0 5f

* Two columns, rows 4 to 15 idle
xcol0 vint 0 vpark vref_sa pcb wen sae dq0 q0 done
+ wwl0 wwl1 wwl2 wwl3 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 vint vint vint vint vint vint vint vint vint vint vint vint gc_column
xcol1 vint 0 vpark vref_sa pcb wen sae dq1 q1 done
+ wwl0 wwl1 wwl2 wwl3 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 vint vint vint vint vint vint vint vint vint vint vint vint gc_column
cq0 q0 0 20f
cq1 q1 0 20f

* Amplifiers of the other fourteen columns on idle bitlines
xpre2 vint pcb rbl2 rbl_precharge
crbl2 rbl2 0 25f
xsa2 vint 0 pcb sae rbl2 vref_sa q2 done sense_amp
cq2 q2 0 20f
xpre3 vint pcb rbl3 rbl_precharge
crbl3 rbl3 0 25f
xsa3 vint 0 pcb sae rbl3 vref_sa q3 done sense_amp
cq3 q3 0 20f
xpre4 vint pcb rbl4 rbl_precharge
crbl4 rbl4 0 25f
xsa4 vint 0 pcb sae rbl4 vref_sa q4 done sense_amp
cq4 q4 0 20f
xpre5 vint pcb rbl5 rbl_precharge
crbl5 rbl5 0 25f
xsa5 vint 0 pcb sae rbl5 vref_sa q5 done sense_amp
cq5 q5 0 20f
xpre6 vint pcb rbl6 rbl_precharge
crbl6 rbl6 0 25f
xsa6 vint 0 pcb sae rbl6 vref_sa q6 done sense_amp
cq6 q6 0 20f
xpre7 vint pcb rbl7 rbl_precharge
crbl7 rbl7 0 25f
xsa7 vint 0 pcb sae rbl7 vref_sa q7 done sense_amp
cq7 q7 0 20f
xpre8 vint pcb rbl8 rbl_precharge
crbl8 rbl8 0 25f
xsa8 vint 0 pcb sae rbl8 vref_sa q8 done sense_amp
cq8 q8 0 20f
xpre9 vint pcb rbl9 rbl_precharge
crbl9 rbl9 0 25f
xsa9 vint 0 pcb sae rbl9 vref_sa q9 done sense_amp
cq9 q9 0 20f
xpre10 vint pcb rbl10 rbl_precharge
crbl10 rbl10 0 25f
xsa10 vint 0 pcb sae rbl10 vref_sa q10 done sense_amp
cq10 q10 0 20f
xpre11 vint pcb rbl11 rbl_precharge
crbl11 rbl11 0 25f
xsa11 vint 0 pcb sae rbl11 vref_sa q11 done sense_amp
cq11 q11 0 20f
xpre12 vint pcb rbl12 rbl_precharge
crbl12 rbl12 0 25f
xsa12 vint 0 pcb sae rbl12 vref_sa q12 done sense_amp
cq12 q12 0 20f
xpre13 vint pcb rbl13 rbl_precharge
crbl13 rbl13 0 25f
xsa13 vint 0 pcb sae rbl13 vref_sa q13 done sense_amp
cq13 q13 0 20f
xpre14 vint pcb rbl14 rbl_precharge
crbl14 rbl14 0 25f
xsa14 vint 0 pcb sae rbl14 vref_sa q14 done sense_amp
cq14 q14 0 20f
xpre15 vint pcb rbl15 rbl_precharge
crbl15 rbl15 0 25f
xsa15 vint 0 pcb sae rbl15 vref_sa q15 done sense_amp
cq15 q15 0 20f

* Strobe wires along the sixteen columns
cpcb pcb 0 20f
cwen wen 0 20f
csae sae 0 20f
cdone done 0 20f
cwph wph 0 12f
crph rph 0 12f

.save v(vint) v(clk) v(sae) v(vref_sa) v(q0) v(q1) v(xcol0.rbl) v(xcol1.rbl)

* Limit the step where the latches decide
.tran 0.05n {end_ns*1n} 0 0.1n

.control
run
* Score every read from its SAE
compose edges values 120 140 260 280 300 320 440 460 480 500
compose rows values 3 2 0 1 2 3 0 1 2 3
compose judged values 0 1 1 1 1 1 1 1 1 1
compose ones0 values 1 0 1 0
compose ones1 values 0 1 1 0
let errors = 0
let bits = 0
let weakest = 1
let sae_high = 0
let sae_low = 0
let index = 0
while index < 10
  let edge = edges[index] * 1e-9
  let row = rows[index]
  let count = index + 1
  meas tran t_sae when v(sae)=0.7 rise=$&count
  meas tran v_ref find v(vref_sa) at=$&t_sae
  meas tran v_bl0 find v(xcol0.rbl) at=$&t_sae
  meas tran v_bl1 find v(xcol1.rbl) at=$&t_sae
  let t_q = edge + 19.5e-9
  meas tran v_vint find v(vint) at=$&t_q
  meas tran v_q0 find v(q0) at=$&t_q
  meas tran v_q1 find v(q1) at=$&t_q
  let sae_ns = (t_sae - edge) * 1e9
  let want0 = ones0[$&row]
  let want1 = ones1[$&row]
  let signal0 = (v_ref - v_bl0) * (2 * want0 - 1)
  let signal1 = (v_ref - v_bl1) * (2 * want1 - 1)
  let half = v_vint / 2
  let got0 = v_q0 gt half
  let got1 = v_q1 gt half
  echo "read $&count row $&row VINT $&v_vint: SAE $&sae_ns ns, signal $&signal0 $&signal1 V, Q $&got0 $&got1"
  if judged[$&index] > 0
    let bits = bits + 2
    if got0 ne want0
      let errors = errors + 1
    end
    if got1 ne want1
      let errors = errors + 1
    end
    if signal0 < weakest
      let weakest = signal0
    end
    if signal1 < weakest
      let weakest = signal1
    end
    if index > 1 & index < 6 & sae_ns > sae_high
      let sae_high = sae_ns
    end
    if index > 5 & sae_ns > sae_low
      let sae_low = sae_ns
    end
  end
  let index = index + 1
end
let weakest_mv = weakest * 1e3
echo "bit_errors = $&errors"
echo "bits_read = $&bits"
echo "weakest_signal_mv = $&weakest_mv"
echo "sae_after_clk_high_ns = $&sae_high"
echo "sae_after_clk_low_ns = $&sae_low"
rusage time
.endc

.end
