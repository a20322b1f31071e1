# Read word line late at the slow corner

control_timing at the slow corner (schematic) showed PCB rising 2.88 ns and RWL falling 3.02 ns after CLK, against 2 ns for decode and word line in the access budget.

Cause: the read-state latch drove its eleven loads and a 30 fF power-up capacitor from a NOR4, whose four stacked PMOS are weak. The set pulse ends when rs is seen high, so the slow edge also delayed the end of the pulse.

Fix: the latch itself drives only its partner and an inverter pair, and the power-up capacitors are 8 fF. PCB now rises 2.20 ns and RWL falls 2.38 ns after CLK at slow, and 1.77 and 1.93 ns at fs_cold.
