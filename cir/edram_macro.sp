* eDRAM macro

.include dce_hold.sp

.subckt edram_macro VEXT VSS VREF VINT CLK WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* Generate VINT
xbias VEXT VSS nbias pbias por bias_gen
xdet VEXT VSS VREF nbias por dcedet vext_detector
xhold VEXT VSS VINT dcedet busy por dce dce_hold
xwake VEXT VSS CLK load dce pbias wakeb vint_wake
xlim VEXT VSS VREF VINT fb fb nbias pbias dce wakeb load vint_limiter
xsw VEXT VSS VINT dce vint_switch
xdecap VINT VSS vint_decap

* Load the bias and enable routes
cnbias nbias VSS 50f ; wire estimate
cpbias pbias VSS 30f ; wire estimate
cpor por VSS 10f ; wire estimate
cdcedet dcedet VSS 10f ; wire estimate
cdce dce VSS 30f ; wire estimate
cbusy busy VSS 20f ; wire estimate
cwakeb wakeb VSS 20f ; wire estimate

* Add the array and periphery
xcore VINT VSS VREF CLK WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 busy edram_core
.ends edram_macro
