# First read after start-up reads 1 as 0 at the slow corner

In core_rw at the slow corner (ss, 0 C, VINT 1.55 V) every 1 of the first read came back as 0, while the second read and all 512 bits of the checkerboard reads were correct. The same happens at sf_cold.

Cause: VREF_SA holds on its capacitor while REN is low, and the run starts from an operating point in which it sits at 0.81 V. During the first read REN is high for about 5 ns, which brings VREF_SA to 1.26 V by SAE, but the filtered copy of the reference inside the sense amplifier (refl) was still at 0.89 V, below the bitline of a 1 (1.15 V). The same happens to the first read after any idle time long enough for VREF_SA to leak away.

Fix: the local node is no longer fed through 300 kOhm. It is precharged to VINT with the bitline and joined to VREF_SA by a switch from the start of each read until SAE, and sa_ref pulls the two down from VINT (see the note on the reference switch). Because every read starts from VINT, the held value no longer matters. core_read reads the first word after power-up correctly at typical, slow and fs_cold (schematic), with 191 to 193 mV of signal at SAE.
