# First read after VINT falls to 1.40 V ended before sense

core_read (schematic) moves VINT from 1.90 V down to 1.40 V at 0.2 V/us with CLK stopped, then reads. At slow the first of those reads ended 2.25 ns after CLK and at fs_cold 1.24 ns after CLK, with no SAE, and kept the previous word (8 bit errors each). The second and third reads after the fall behaved normally (SAE 12.5 ns and 11.5 ns after CLK, from the timeout, because the replica had been written at 1.90 V and then held).

Cause: open. The saved waveforms show PCB, SAE and DONE already high at the clock edge, after one time step of 3 ns that began 3 ns before the edge, when the breakpoint grid of that bench still started 2 ns after the edge. Nothing in the read-start logic can set the read state while CLK is low, so the step may have carried a wrong latch solution. The grid now starts 1 ns before each read edge. With it, core_read at typical read the same case correctly (SAE 6.69 ns after CLK, 387 mV of signal), which points to the time step. Slow and fs_cold have not been rerun with the new grid.
