* Input levels: host inputs at vio against a different VINT


* VINT and vio are set apart by the run, for example vio 1.62 V with VINT 1.90 V.
.param vint={min(1.55, vdd - 0.05)}

* Supplies
vvint vint 0 {vint}
vvio vio 0 {vio}
vhostref vref_source 0 1.2
rvref vref_source vref 10k
vvw vw 0 {min(1.47, vint)}

* Host inputs through 1 kOhm with 200 ps edges
* Writes at 20, 40, 60 and 80 ns alternate every input; from 100 ns every input is held high.
vsrc_clk src_clk 0 pulse(0 {vio} 20n 0.2n 0.2n 9.8n 20n)
vsrc_we src_we 0 pwl(0 0 10n 0 10.2n {vio})
vsrc_odd src_odd 0 pwl(0 0 10n 0 10.2n {vio} 30n {vio} 30.2n 0 50n 0 50.2n {vio} 70n {vio} 70.2n 0 90n 0 90.2n {vio})
vsrc_even src_even 0 pwl(0 0 30n 0 30.2n {vio} 50n {vio} 50.2n 0 70n 0 70.2n {vio})
rsrc_clk src_clk clk 1k
rsrc_we src_we we 1k
rsrc_a0 src_odd a0 1k
rsrc_a1 src_even a1 1k
rsrc_a2 src_odd a2 1k
rsrc_a3 src_even a3 1k
rsrc_d0 src_odd d0 1k
rsrc_d1 src_even d1 1k
rsrc_d2 src_odd d2 1k
rsrc_d3 src_even d3 1k
rsrc_d4 src_odd d4 1k
rsrc_d5 src_even d5 1k
rsrc_d6 src_odd d6 1k
rsrc_d7 src_even d7 1k
rsrc_d8 src_odd d8 1k
rsrc_d9 src_even d9 1k
rsrc_d10 src_odd d10 1k
rsrc_d11 src_even d11 1k
rsrc_d12 src_odd d12 1k
rsrc_d13 src_even d13 1k
rsrc_d14 src_odd d14 1k
rsrc_d15 src_even d15 1k

* Control under test, with the loads of the core on its outputs
xctl vint 0 vref vw clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ pcb wen sae ren wph rph done busy control
cbusy busy 0 20f
cpcb pcb 0 50f
cwen wen 0 80f
csae sae 0 110f
cren ren 0 30f
cwph wph 0 60f
crph rph 0 60f
cdone done 0 30f
caq0 aq0 0 20f
caq1 aq1 0 20f
caq2 aq2 0 20f
caq3 aq3 0 20f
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

.tran 0.05n 130n

.control
run
let mid_vio = v(vio)[0] / 2
let mid_vint = v(vint)[0] / 2

* Registered inputs in the middle of each write cycle
* Odd-numbered inputs are high in the cycles at 20 and 60 ns, even-numbered ones at 40 and 80 ns.
let reg_errors = 0
foreach when 28e-9 68e-9
  foreach name dq0 dq2 dq4 dq6 dq8 dq10 dq12 dq14 aq0 aq2
    meas tran level find v($name) at=$when
    if level < mid_vint
      let reg_errors = reg_errors + 1
    end
  end
  foreach name dq1 dq3 dq5 dq7 dq9 dq11 dq13 dq15 aq1 aq3
    meas tran level find v($name) at=$when
    if level > mid_vint
      let reg_errors = reg_errors + 1
    end
  end
end
foreach when 48e-9 88e-9
  foreach name dq0 dq2 dq4 dq6 dq8 dq10 dq12 dq14 aq0 aq2
    meas tran level find v($name) at=$when
    if level > mid_vint
      let reg_errors = reg_errors + 1
    end
  end
  foreach name dq1 dq3 dq5 dq7 dq9 dq11 dq13 dq15 aq1 aq3
    meas tran level find v($name) at=$when
    if level < mid_vint
      let reg_errors = reg_errors + 1
    end
  end
end
echo "reg_errors = $&reg_errors"

* Clock to registered data, both edges of the data
meas tran s_dq_fall trig v(clk) val=$&mid_vio rise=2 targ v(dq0) val=$&mid_vint fall=1 td=35n
meas tran s_dq_rise trig v(clk) val=$&mid_vio rise=3 targ v(dq0) val=$&mid_vint rise=1 td=55n
let clk_dq_rise_ns = s_dq_rise * 1e9
let clk_dq_fall_ns = s_dq_fall * 1e9
echo "clk_dq_rise_ns = $&clk_dq_rise_ns"
echo "clk_dq_fall_ns = $&clk_dq_fall_ns"

* Write word line phase against CLK
meas tran s_wph_rise trig v(clk) val=$&mid_vio rise=2 targ v(wph) val=$&mid_vint rise=2
let clk_wph_ns = s_wph_rise * 1e9
echo "clk_wph_ns = $&clk_wph_ns"

* Current from VINT with every input held high and CLK low
meas tran i_high avg i(vvint) from=112n to=119n
let i_inputs_high_ua = -i_high * 1e6
echo "i_inputs_high_ua = $&i_inputs_high_ua"
rusage time
.endc

.end
