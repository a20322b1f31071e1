* Control timing: strobe times after the rising CLK edge

.param vint={min(1.55, vdd - 0.05)}

* Supplies
vvint vint 0 {vint}
vvio vio 0 {vio}
vhostref vref_source 0 1.2
rvref vref_source vref 10k

* Host inputs through 1 kOhm with 200 ps edges
* Cycles start at 20, 40, 60 and 80 ns: write row 5, read row 5, write row 10, read row 10.
vsrc_clk src_clk 0 pulse(0 {vio} 20n 0.2n 0.2n 9.8n 20n)
vsrc_we src_we 0 pwl(0 0 10n 0 10.2n {vio} 30n {vio} 30.2n 0 50n 0 50.2n {vio} 70n {vio} 70.2n 0)
vsrc_a0 src_a0 0 pwl(0 0 10n 0 10.2n {vio} 50n {vio} 50.2n 0)
vsrc_a1 src_a1 0 pwl(0 0 50n 0 50.2n {vio})
vsrc_a2 src_a2 0 pwl(0 0 10n 0 10.2n {vio} 50n {vio} 50.2n 0)
vsrc_a3 src_a3 0 pwl(0 0 50n 0 50.2n {vio})
vsrc_d src_d 0 {vio}
rsrc_clk src_clk clk 1k
rsrc_we src_we we 1k
rsrc_a0 src_a0 a0 1k
rsrc_a1 src_a1 a1 1k
rsrc_a2 src_a2 a2 1k
rsrc_a3 src_a3 a3 1k
rsrc_d0 src_d d0 1k
rsrc_d1 src_d d1 1k
rsrc_d2 src_d d2 1k
rsrc_d3 src_d d3 1k
rsrc_d4 src_d d4 1k
rsrc_d5 src_d d5 1k
rsrc_d6 src_d d6 1k
rsrc_d7 src_d d7 1k
rsrc_d8 src_d d8 1k
rsrc_d9 src_d d9 1k
rsrc_d10 src_d d10 1k
rsrc_d11 src_d d11 1k
rsrc_d12 src_d d12 1k
rsrc_d13 src_d d13 1k
rsrc_d14 src_d d14 1k
rsrc_d15 src_d d15 1k

* Periphery under test
xctl vint 0 vref vw clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ pcb wen sae ren wph rph done busy control
xdec vint 0 aq0 aq1 aq2 aq3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 row_decoder
xwwl0 vint 0 sel0 wph wwl0 wwl_driver
xwwl1 vint 0 sel1 wph wwl1 wwl_driver
xwwl2 vint 0 sel2 wph wwl2 wwl_driver
xwwl3 vint 0 sel3 wph wwl3 wwl_driver
xwwl4 vint 0 sel4 wph wwl4 wwl_driver
xwwl5 vint 0 sel5 wph wwl5 wwl_driver
xwwl6 vint 0 sel6 wph wwl6 wwl_driver
xwwl7 vint 0 sel7 wph wwl7 wwl_driver
xwwl8 vint 0 sel8 wph wwl8 wwl_driver
xwwl9 vint 0 sel9 wph wwl9 wwl_driver
xwwl10 vint 0 sel10 wph wwl10 wwl_driver
xwwl11 vint 0 sel11 wph wwl11 wwl_driver
xwwl12 vint 0 sel12 wph wwl12 wwl_driver
xwwl13 vint 0 sel13 wph wwl13 wwl_driver
xwwl14 vint 0 sel14 wph wwl14 wwl_driver
xwwl15 vint 0 sel15 wph wwl15 wwl_driver
xrwl0 vint 0 sel0 rph rwl0 rwl_driver
xrwl1 vint 0 sel1 rph rwl1 rwl_driver
xrwl2 vint 0 sel2 rph rwl2 rwl_driver
xrwl3 vint 0 sel3 rph rwl3 rwl_driver
xrwl4 vint 0 sel4 rph rwl4 rwl_driver
xrwl5 vint 0 sel5 rph rwl5 rwl_driver
xrwl6 vint 0 sel6 rph rwl6 rwl_driver
xrwl7 vint 0 sel7 rph rwl7 rwl_driver
xrwl8 vint 0 sel8 rph rwl8 rwl_driver
xrwl9 vint 0 sel9 rph rwl9 rwl_driver
xrwl10 vint 0 sel10 rph rwl10 rwl_driver
xrwl11 vint 0 sel11 rph rwl11 rwl_driver
xrwl12 vint 0 sel12 rph rwl12 rwl_driver
xrwl13 vint 0 sel13 rph rwl13 rwl_driver
xrwl14 vint 0 sel14 rph rwl14 rwl_driver
xrwl15 vint 0 sel15 rph rwl15 rwl_driver

* Word line loads: 16 cells and the wire on every row
xrow0 wbl wwl0 rwl0 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl0 wwl0 0 20f
crwl0 rwl0 0 20f
xrow1 wbl wwl1 rwl1 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl1 wwl1 0 20f
crwl1 rwl1 0 20f
xrow2 wbl wwl2 rwl2 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl2 wwl2 0 20f
crwl2 rwl2 0 20f
xrow3 wbl wwl3 rwl3 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl3 wwl3 0 20f
crwl3 rwl3 0 20f
xrow4 wbl wwl4 rwl4 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl4 wwl4 0 20f
crwl4 rwl4 0 20f
xrow5 wbl wwl5 rwl5 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl5 wwl5 0 20f
crwl5 rwl5 0 20f
xrow6 wbl wwl6 rwl6 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl6 wwl6 0 20f
crwl6 rwl6 0 20f
xrow7 wbl wwl7 rwl7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl7 wwl7 0 20f
crwl7 rwl7 0 20f
xrow8 wbl wwl8 rwl8 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl8 wwl8 0 20f
crwl8 rwl8 0 20f
xrow9 wbl wwl9 rwl9 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl9 wwl9 0 20f
crwl9 rwl9 0 20f
xrow10 wbl wwl10 rwl10 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl10 wwl10 0 20f
crwl10 rwl10 0 20f
xrow11 wbl wwl11 rwl11 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl11 wwl11 0 20f
crwl11 rwl11 0 20f
xrow12 wbl wwl12 rwl12 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl12 wwl12 0 20f
crwl12 rwl12 0 20f
xrow13 wbl wwl13 rwl13 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl13 wwl13 0 20f
crwl13 rwl13 0 20f
xrow14 wbl wwl14 rwl14 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl14 wwl14 0 20f
crwl14 rwl14 0 20f
xrow15 wbl wwl15 rwl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 row_load
cwwl15 wwl15 0 20f
crwl15 rwl15 0 20f

.subckt row_load wbl wwl rwl rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
xcell0 wbl rbl0 wwl rwl 0 gc_cell
xcell1 wbl rbl1 wwl rwl 0 gc_cell
xcell2 wbl rbl2 wwl rwl 0 gc_cell
xcell3 wbl rbl3 wwl rwl 0 gc_cell
xcell4 wbl rbl4 wwl rwl 0 gc_cell
xcell5 wbl rbl5 wwl rwl 0 gc_cell
xcell6 wbl rbl6 wwl rwl 0 gc_cell
xcell7 wbl rbl7 wwl rwl 0 gc_cell
xcell8 wbl rbl8 wwl rwl 0 gc_cell
xcell9 wbl rbl9 wwl rwl 0 gc_cell
xcell10 wbl rbl10 wwl rwl 0 gc_cell
xcell11 wbl rbl11 wwl rwl 0 gc_cell
xcell12 wbl rbl12 wwl rwl 0 gc_cell
xcell13 wbl rbl13 wwl rwl 0 gc_cell
xcell14 wbl rbl14 wwl rwl 0 gc_cell
xcell15 wbl rbl15 wwl rwl 0 gc_cell
.ends row_load

* Bitlines: precharge, wire and a write source that stores ones in the written rows
vwbl wbl 0 pwl(0 0.25 20.5n 0.25 20.7n {vint} 31n {vint} 31.2n 0.25 60.5n 0.25 60.7n {vint} 71n {vint} 71.2n 0.25)
xpre0 vint pcb rbl0 rbl_precharge
crbl0 rbl0 0 23f
xpre1 vint pcb rbl1 rbl_precharge
crbl1 rbl1 0 23f
xpre2 vint pcb rbl2 rbl_precharge
crbl2 rbl2 0 23f
xpre3 vint pcb rbl3 rbl_precharge
crbl3 rbl3 0 23f
xpre4 vint pcb rbl4 rbl_precharge
crbl4 rbl4 0 23f
xpre5 vint pcb rbl5 rbl_precharge
crbl5 rbl5 0 23f
xpre6 vint pcb rbl6 rbl_precharge
crbl6 rbl6 0 23f
xpre7 vint pcb rbl7 rbl_precharge
crbl7 rbl7 0 23f
xpre8 vint pcb rbl8 rbl_precharge
crbl8 rbl8 0 23f
xpre9 vint pcb rbl9 rbl_precharge
crbl9 rbl9 0 23f
xpre10 vint pcb rbl10 rbl_precharge
crbl10 rbl10 0 23f
xpre11 vint pcb rbl11 rbl_precharge
crbl11 rbl11 0 23f
xpre12 vint pcb rbl12 rbl_precharge
crbl12 rbl12 0 23f
xpre13 vint pcb rbl13 rbl_precharge
crbl13 rbl13 0 23f
xpre14 vint pcb rbl14 rbl_precharge
crbl14 rbl14 0 23f
xpre15 vint pcb rbl15 rbl_precharge
crbl15 rbl15 0 23f

* Sense amplifiers and their reference, which end each read through DONE
xref vint 0 vref ren vref_sa vw sa_ref
cdone done 0 20f
cvref vref_sa 0 20f
xsa0 vint 0 pcb sae rbl0 vref_sa q0 done sense_amp
cq0 q0 0 20f
xsa1 vint 0 pcb sae rbl1 vref_sa q1 done sense_amp
cq1 q1 0 20f
xsa2 vint 0 pcb sae rbl2 vref_sa q2 done sense_amp
cq2 q2 0 20f
xsa3 vint 0 pcb sae rbl3 vref_sa q3 done sense_amp
cq3 q3 0 20f
xsa4 vint 0 pcb sae rbl4 vref_sa q4 done sense_amp
cq4 q4 0 20f
xsa5 vint 0 pcb sae rbl5 vref_sa q5 done sense_amp
cq5 q5 0 20f
xsa6 vint 0 pcb sae rbl6 vref_sa q6 done sense_amp
cq6 q6 0 20f
xsa7 vint 0 pcb sae rbl7 vref_sa q7 done sense_amp
cq7 q7 0 20f
xsa8 vint 0 pcb sae rbl8 vref_sa q8 done sense_amp
cq8 q8 0 20f
xsa9 vint 0 pcb sae rbl9 vref_sa q9 done sense_amp
cq9 q9 0 20f
xsa10 vint 0 pcb sae rbl10 vref_sa q10 done sense_amp
cq10 q10 0 20f
xsa11 vint 0 pcb sae rbl11 vref_sa q11 done sense_amp
cq11 q11 0 20f
xsa12 vint 0 pcb sae rbl12 vref_sa q12 done sense_amp
cq12 q12 0 20f
xsa13 vint 0 pcb sae rbl13 vref_sa q13 done sense_amp
cq13 q13 0 20f
xsa14 vint 0 pcb sae rbl14 vref_sa q14 done sense_amp
cq14 q14 0 20f
xsa15 vint 0 pcb sae rbl15 vref_sa q15 done sense_amp
cq15 q15 0 20f

* Strobe and data loads of 16 columns and their wires
cpcb pcb 0 50f
cwen wen 0 80f
csae sae 0 20f
cren ren 0 5f
cdq0 dq0 0 20f
cdq1 dq1 0 20f
cdq2 dq2 0 20f
cdq3 dq3 0 20f
cdq4 dq4 0 20f
cdq5 dq5 0 20f
cdq6 dq6 0 20f
cdq7 dq7 0 20f
cdq8 dq8 0 20f
cdq9 dq9 0 20f
cdq10 dq10 0 20f
cdq11 dq11 0 20f
cdq12 dq12 0 20f
cdq13 dq13 0 20f
cdq14 dq14 0 20f
cdq15 dq15 0 20f

.save v(done) v(clk) v(vint) v(vio) v(pcb) v(wen) v(sae) v(ren) v(sel10) v(wwl10) v(rwl5) v(rwl10) v(rbl0) v(vref_sa) v(vw) v(busy)
+ v(xctl.rrbl) v(xctl.vdet) v(xctl.trip) v(xctl.late) v(xctl.over) v(xctl.rwwl) v(xctl.rwbl) v(xctl.xrcell0.sn) v(xctl.rs) v(xctl.rrwl)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.tran 0.05n 110n

.control
run
let mid_vio = v(vio)[0]/2
let mid_vint = v(vint)[0]/2

* Read cycle at 80 ns, the first with a written replica
meas tran s_read_pcb_rise trig v(clk) val=$&mid_vio rise=4 targ v(pcb) val=$&mid_vint rise=2
meas tran s_read_ren_rise trig v(clk) val=$&mid_vio rise=4 targ v(ren) val=$&mid_vint rise=2
meas tran s_read_rwl_fall trig v(clk) val=$&mid_vio rise=4 targ v(rwl10) val=$&mid_vint fall=1
meas tran s_read_sae_rise trig v(clk) val=$&mid_vio rise=4 targ v(sae) val=$&mid_vint rise=2
meas tran s_read_done_rise trig v(clk) val=$&mid_vio rise=4 targ v(done) val=$&mid_vint rise=2
meas tran s_read_ren_fall trig v(clk) val=$&mid_vio rise=4 targ v(ren) val=$&mid_vint fall=2
meas tran s_read_rwl_rise trig v(clk) val=$&mid_vio rise=4 targ v(rwl10) val=$&mid_vint rise=1
meas tran s_read_sae_fall trig v(clk) val=$&mid_vio rise=4 targ v(sae) val=$&mid_vint fall=2
meas tran s_read_pcb_fall trig v(clk) val=$&mid_vio rise=4 targ v(pcb) val=$&mid_vint fall=2
let read_pcb_rise_ns = s_read_pcb_rise*1e9
let read_ren_rise_ns = s_read_ren_rise*1e9
let read_rwl_fall_ns = s_read_rwl_fall*1e9
let read_sae_rise_ns = s_read_sae_rise*1e9
let read_done_rise_ns = s_read_done_rise*1e9
let read_ren_fall_ns = s_read_ren_fall*1e9
let read_rwl_rise_ns = s_read_rwl_rise*1e9
let read_sae_fall_ns = s_read_sae_fall*1e9
let read_pcb_fall_ns = s_read_pcb_fall*1e9
echo "read_pcb_rise_ns = $&read_pcb_rise_ns"
echo "read_ren_rise_ns = $&read_ren_rise_ns"
echo "read_rwl_fall_ns = $&read_rwl_fall_ns"
echo "read_sae_rise_ns = $&read_sae_rise_ns"
echo "read_done_rise_ns = $&read_done_rise_ns"
echo "read_ren_fall_ns = $&read_ren_fall_ns"
echo "read_rwl_rise_ns = $&read_rwl_rise_ns"
echo "read_sae_fall_ns = $&read_sae_fall_ns"
echo "read_pcb_fall_ns = $&read_pcb_fall_ns"
meas tran read_bitline_v find v(rbl0) when v(sae)=$&mid_vint rise=2
let read_sense_delay_ns = read_sae_rise_ns - read_rwl_fall_ns
echo "read_sense_delay_ns = $&read_sense_delay_ns"

meas tran s_trip trig v(rwl10) val=$&mid_vint fall=1 targ v(xctl.trip) val=$&mid_vint rise=1
let replica_trip_after_rwl_ns = s_trip*1e9
echo "replica_trip_after_rwl_ns = $&replica_trip_after_rwl_ns"
meas tran replica_level_v find v(xctl.xrcell0.sn) at=78n
meas tran vdet_at_trip find v(xctl.vdet) when v(xctl.trip)=$&mid_vint rise=1
meas tran vref_sa_at_sae find v(vref_sa) when v(sae)=$&mid_vint rise=2
let set_offset_mv = (vref_sa_at_sae - vdet_at_trip)*1e3
echo "set_offset_mv = $&set_offset_mv"

* Read cycle at 40 ns, after power-up, with the replica not yet written
meas tran s_first_sae trig v(clk) val=$&mid_vio rise=2 targ v(sae) val=$&mid_vint rise=1
meas tran s_first_end trig v(clk) val=$&mid_vio rise=2 targ v(rwl5) val=$&mid_vint rise=1
let backstop_sae_ns = s_first_sae*1e9
let backstop_rwl_rise_ns = s_first_end*1e9
echo "backstop_sae_ns = $&backstop_sae_ns"
echo "backstop_rwl_rise_ns = $&backstop_rwl_rise_ns"

* Write cycle at 60 ns
meas tran s_write_wen_rise trig v(clk) val=$&mid_vio rise=3 targ v(wen) val=$&mid_vint rise=2
let write_wen_rise_ns = s_write_wen_rise*1e9
echo "write_wen_rise_ns = $&write_wen_rise_ns"
meas tran s_write_sel_rise trig v(clk) val=$&mid_vio rise=3 targ v(sel10) val=$&mid_vint rise=1
let write_sel_rise_ns = s_write_sel_rise*1e9
echo "write_sel_rise_ns = $&write_sel_rise_ns"
meas tran s_write_wwl_rise trig v(clk) val=$&mid_vio rise=3 targ v(wwl10) val=$&mid_vint rise=1
let write_wwl_rise_ns = s_write_wwl_rise*1e9
echo "write_wwl_rise_ns = $&write_wwl_rise_ns"
meas tran s_write_wwl_fall trig v(clk) val=$&mid_vio rise=3 targ v(wwl10) val=$&mid_vint fall=1
let write_wwl_fall_ns = s_write_wwl_fall*1e9
echo "write_wwl_fall_ns = $&write_wwl_fall_ns"
meas tran s_write_wen_fall trig v(clk) val=$&mid_vio rise=3 targ v(wen) val=$&mid_vint fall=2
let write_wen_fall_ns = s_write_wen_fall*1e9
echo "write_wen_fall_ns = $&write_wen_fall_ns"
let write_wen_after_wwl_ns = write_wen_fall_ns - write_wwl_fall_ns
echo "write_wen_after_wwl_ns = $&write_wen_after_wwl_ns"

* Word lines that must stay idle
let wwl_idle_max = 0
foreach row 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let peak = vecmax(v(wwl$row))
  if peak > wwl_idle_max
    let wwl_idle_max = peak
  end
end
let rwl_idle_min = v(vint)[0]
foreach row 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let dip = vecmin(v(rwl$row))
  if dip < rwl_idle_min
    let rwl_idle_min = dip
  end
end
echo "wwl_idle_max_v = $&wwl_idle_max"
echo "rwl_idle_min_v = $&rwl_idle_min"
.endc

.end
