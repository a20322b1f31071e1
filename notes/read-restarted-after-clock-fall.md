# A second read started after the falling clock edge

core_read at the slow corner (schematic) lost 16 bits in the back-to-back reads of ones and 8 in the pause case. Every other read of a pair either ended 2.3 to 2.5 ns after CLK without any SAE, or had SAE only 10.7 ns after CLK from the timeout. The waveforms showed PCB rising again about 2 ns after the falling edge of the read before, so a read ran from there into the next cycle.

Cause: the set gate of the read state took ckd, the registered WE and the used flag. used is cleared as soon as CLK falls, but ckd stays high for two delay stages after that, so the set gate opened once more after every read that had ended while CLK was high. The stray read was then ended by the end timer, which also cut short the next real read.

Fix: the set gate also takes CLK itself.
