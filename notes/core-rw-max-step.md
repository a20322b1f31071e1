# Latches failed to flip with a 50 ns maximum step

With `.tran 0.1n 1380n 0 50n`, core_rw at the slow corner read eight 0s as 1 in one checkerboard read (row 8 of the inverse pattern), while the same deck with a 0.2 ns maximum step read all 512 bits correctly. At the typical corner both settings read every bit, and the bitline at SAE differed by 8 mV.

Cause: with the large maximum step ngspice stepped across part of the sense amplifier's decision in that read, so the outputs that had to fall from 1 to 0 kept their old state. Rerunning the same cycles with a 0.2 ns maximum step gave the correct decision.

Fix: core_rw keeps a 0.2 ns maximum step (about 9,600 time points for 68 cycles). A bench that uses a larger step for CPU time must be checked against this one at the slow corner.
