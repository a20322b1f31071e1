* Macro power-up

* Ramp VEXT from 0 in 10 us
vvext vext 0 PWL(0 0 10u {vdd})

* Let VREF track VEXT up to 1.2 V behind 10 kOhm
vvref vref_source 0 PWL(0 0 {10u*1.2/vdd} 1.2)
rvref vref_source vref 10k
