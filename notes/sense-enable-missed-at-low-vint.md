# No sense enable at fs_cold with VINT 1.49 V

With VINT at 1.49 V, the level that the limiter may give under load at VEXT 3.6 V, control_timing at fs_cold (fs, 0 C) showed no SAE in the read cycle. Q would have kept the word of the read before.

Cause: a freshly written 1 at fs_cold and 1.49 V leaves the read device only tens of millivolts of gate drive, so the four replica cells did not bring the replica bitline to the detector's threshold before CLK fell and ended the read phase.

Fix: a timer of a res_high_po resistor and an nfet capacitor, cleared while CLK is low, pulls the replica bitline down 5.0 to 7.8 ns after CLK rises (sf_cold to slow at VINT 1.55 V). Wherever the replica works it trips about 1.5 ns or more before the timer, so the timer acts only when the bitline is slower than the replica can follow. At fs_cold and 1.49 V, SAE now rises 8.6 ns after CLK, and core_rw reads all 544 bits correctly there, with Q valid 10.2 ns after CLK.
