* Time-step pacer

* The sine on this isolated node holds the simulator's step to about 0.1 ns while pace_gate is
* high, so that no latch decision is stepped over. Each deck ties pace_gate to the control's
* read state, which rises at the start of a read and falls once every latch has decided, so the
* replica comparator, the SAE edge and the decisions are all paced. A gate on SAE itself would
* leave the comparator and the first half of the SAE edge to coarse steps. Power-up, writes and
* pauses keep a coarse step. No node of the macro is loaded. The step function makes
* the sine exactly zero outside the window, where a small residue still cost time points.
.param pace_ghz=1.6
bpace pace 0 V=u(v(pace_gate)-0.5)*sin({2*pi*pace_ghz*1e9}*time)
rpace pace pace_c 10
cpace pace_c 0 1p
