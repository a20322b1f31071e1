* Time-step pacer

* The sine on this isolated node holds the simulator's step to about 0.1 ns while pace_gate is high,
* which each deck ties to SAE, so that no latch decision is stepped over. Power-up, writes and pauses
* keep a coarse step. No node of the macro is loaded.
.param pace_ghz=1.6
bpace pace 0 V={0.5}*(1+tanh((v(pace_gate)-0.5)/0.05))*sin({2*pi*pace_ghz*1e9}*time)
rpace pace pace_c 10
cpace pace_c 0 1p
