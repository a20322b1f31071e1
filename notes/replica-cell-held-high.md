# Sense enable fired before the bitline had moved

In the first control_timing run at the typical corner, SAE rose only 0.9 ns after the selected RWL fell, and the bitline of a cell storing 1 had dropped by 0.19 V at that point, which is too little for the sense amplifier.

Cause: the replica cells had their write word line tied high through every low phase and never lost their charge, so their storage nodes sat at 1.19 V, the level that the write device reaches after many cycles. A real cell written once from 0 V in one cycle stores about 0.8 V, and the read current at 0.8 V is several times smaller.

Fix: the replica write bitline is driven by NOR(cka, ckd). For about 1 ns after CLK falls it is low while the replica write word line is already high, so the replica storage nodes are cleared, and for the rest of the low phase a 1 is written from 0 V, as in a real write. The replica now reads like a freshly written 1.
