# Ones lost at fs_cold

The full sign-off run lost ones at fs_cold (fs, 0 C), where the NMOS is slowest:

| Bench | VEXT | Bit errors | Reads that failed |
|---|---|---|---|
| pattern | 3.6 V | 32 | four reads, the eight ones of each |
| ones_read | 1.6 V | 16 | one read, every bit |

In the pattern run the bitline of every read was at least 114 mV on the right side of VREF_SA when SAE rose, and the storage node of the probed cell was 0.755 V at SAE. The failing reads therefore lost their ones after SAE rose, in the latch decision or when the read word line was released.

Cause: the control returned RWL and ended SAE on fixed delays and on the falling clock edge, so a latch that had not decided could lose its bitline. That part is fixed: the read now ends only when every latch has reported its decision on DONE, or by the end timer.

The pattern at fs_cold and VEXT 3.6 V still loses ones (pattern, 50 ns maximum step, schematic, after the change): 80 bit errors in five reads of the checkerboard phase, with the weakest signal at SAE -26.6 mV and 200 bits under the 60 mV sense margin. VINT fell to 1.436 V during the write burst, below the 1.49 V that the read timing assumes, so those ones were written weaker than the weakest 1 of the budget. read_mismatch at fs_cold (schematic, two mismatch samples) shows that even a 1 written at 1.49 V is still 27 to 72 mV on the wrong side of the reference with SAE 9.9 to 11.1 ns after CLK, so at this corner the stored level, not the sense timing, sets the limit until WWL is boosted.
