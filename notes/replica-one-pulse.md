# Replica cells held too much or too little charge

The first-cut replica cells of the control were selected for writing through the whole low phase of CLK, so after a 10 us pause they had climbed past the level of a cell written once and SAE came early (the clock-pause case of the design review).

First fix and its failure: the replica was written once, for a pulse of about 5 ns, after each read. core_read (schematic) then timed the first read after power-up from the sense-enable timeout, because no read had written the replica yet: SAE came 8.67 ns after CLK at typical, 10.40 ns at slow and 10.00 ns at fs_cold. With four cells, the replica also fired late in every later read at VINT 1.55 V: 5.3 ns at typical, 8.0 ns at slow and 9.5 ns at fs_cold, with 190 to 440 mV of bitline signal at SAE, which would put the access at slow near 9.6 ns.

Fix: the pulse now follows every cycle, read or write, and starts once both CLK and the read state are low, so the replica holds the level of a cell written once whatever the clock does. The replica has six cells. control_timing (schematic) gives SAE 6.47 ns after CLK at slow and 7.03 ns at fs_cold, with the bitline of a fresh 1 at 1.244 V and 1.320 V there (VINT 1.55 V).
