# Ones lost at fs_cold

The full sign-off run lost ones at fs_cold (fs, 0 C), where the NMOS is slowest:

| Bench | VEXT | Bit errors | Reads that failed |
|---|---|---|---|
| pattern | 3.6 V | 32 | four reads, the eight ones of each |
| ones_read | 1.6 V | 16 | one read, every bit |

In the pattern run the bitline of every read was at least 114 mV on the right side of VREF_SA when SAE rose, and the storage node of the probed cell was 0.755 V at SAE. The failing reads therefore lost their ones after SAE rose, in the latch decision or when the read word line was released.

Cause: open. The sense amplifier decides about 0.6 ns after SAE, and the control returns RWL two stages after the replica trips and also has a timeout that forces SAE late in the cycle. Either can cut the bitline off before the latch has decided at this corner. The next run must print the latch outputs and RWL against SAE in a failing read.
