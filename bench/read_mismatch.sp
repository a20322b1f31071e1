* Read mismatch: words written at the lowest VINT, read at the highest and back

.include ../cir/edram_core.sp
.include read_mismatch.inc

* Supplies
* VINT comes from the stimulus, which moves it between the writes and the reads.
vvio vio 0 {vio}

* Host reference behind 10 kOhm
vhostref vref_source 0 1.2
rvref vref_source vref 10k

* Host drive through 1 kOhm
rsrc_clk src_clk clk 1k
rsrc_we src_we we 1k
rsrc_a0 src_a0 a0 1k
rsrc_a1 src_a1 a1 1k
rsrc_a2 src_a2 a2 1k
rsrc_a3 src_a3 a3 1k
rsrc_d0 src_d0 d0 1k
rsrc_d1 src_d1 d1 1k
rsrc_d2 src_d2 d2 1k
rsrc_d3 src_d3 d3 1k
rsrc_d4 src_d4 d4 1k
rsrc_d5 src_d5 d5 1k
rsrc_d6 src_d6 d6 1k
rsrc_d7 src_d7 d7 1k
rsrc_d8 src_d8 d8 1k
rsrc_d9 src_d9 d9 1k
rsrc_d10 src_d10 d10 1k
rsrc_d11 src_d11 d11 1k
rsrc_d12 src_d12 d12 1k
rsrc_d13 src_d13 d13 1k
rsrc_d14 src_d14 d14 1k
rsrc_d15 src_d15 d15 1k

* Core under test
xcore vint 0 vref clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 busy edram_core

* Load each Q with 20 fF
cq0 q0 0 20f
cq1 q1 0 20f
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

* Take up the breakpoint grid
rgrid grid 0 1k

.save v(vint) v(xcore.sae) v(xcore.pcb) v(xcore.done) v(xcore.vref_sa)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.xcol0.rbl) v(xcore.xcol1.rbl) v(xcore.xcol2.rbl) v(xcore.xcol3.rbl) v(xcore.xcol4.rbl) v(xcore.xcol5.rbl)
+ v(xcore.xcol6.rbl) v(xcore.xcol7.rbl) v(xcore.xcol8.rbl) v(xcore.xcol9.rbl) v(xcore.xcol10.rbl) v(xcore.xcol11.rbl)
+ v(xcore.xcol12.rbl) v(xcore.xcol13.rbl) v(xcore.xcol14.rbl) v(xcore.xcol15.rbl)
+ v(xcore.xcol0.xsa_refl) v(xcore.xcol1.xsa_refl) v(xcore.xcol2.xsa_refl) v(xcore.xcol3.xsa_refl)
+ v(xcore.xcol4.xsa_refl) v(xcore.xcol5.xsa_refl) v(xcore.xcol6.xsa_refl) v(xcore.xcol7.xsa_refl)
+ v(xcore.xcol8.xsa_refl) v(xcore.xcol9.xsa_refl) v(xcore.xcol10.xsa_refl) v(xcore.xcol11.xsa_refl)
+ v(xcore.xcol12.xsa_refl) v(xcore.xcol13.xsa_refl) v(xcore.xcol14.xsa_refl) v(xcore.xcol15.xsa_refl)

* The grid source forces a time point every 0.1 ns from 1 ns before to 16 ns after each read edge, where the
* latches decide. The idle spans between the cases may take steps of up to 50 ns.
.tran 0.1n {end_ns*1n} 0 50n

.control
run

* Hand the waveforms to the scoring script
set wr_singlescale
set wr_vecnames
wrdata core_read.dat v(vint) v(xcore.sae) v(xcore.pcb) v(xcore.done)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.xcol0.rbl) v(xcore.xcol1.rbl) v(xcore.xcol2.rbl) v(xcore.xcol3.rbl) v(xcore.xcol4.rbl) v(xcore.xcol5.rbl)
+ v(xcore.xcol6.rbl) v(xcore.xcol7.rbl) v(xcore.xcol8.rbl) v(xcore.xcol9.rbl) v(xcore.xcol10.rbl) v(xcore.xcol11.rbl)
+ v(xcore.xcol12.rbl) v(xcore.xcol13.rbl) v(xcore.xcol14.rbl) v(xcore.xcol15.rbl)
+ v(xcore.xcol0.xsa_refl) v(xcore.xcol1.xsa_refl) v(xcore.xcol2.xsa_refl) v(xcore.xcol3.xsa_refl)
+ v(xcore.xcol4.xsa_refl) v(xcore.xcol5.xsa_refl) v(xcore.xcol6.xsa_refl) v(xcore.xcol7.xsa_refl)
+ v(xcore.xcol8.xsa_refl) v(xcore.xcol9.xsa_refl) v(xcore.xcol10.xsa_refl) v(xcore.xcol11.xsa_refl)
+ v(xcore.xcol12.xsa_refl) v(xcore.xcol13.xsa_refl) v(xcore.xcol14.xsa_refl) v(xcore.xcol15.xsa_refl)

* Report the CPU time of the run
rusage time
.endc

.end
