# Weak 1 read as 0 at the top of direct mode

In mode_read at the typical corner, the ones of the words written in limiter mode came back as 0 in the reads after the change to direct mode (VINT 1.64 V), in every read with VEXT held at 1.74 V (VINT 1.74 V), and in the four reads of those rows straight after the change back to limiter mode, while VINT was still falling from 1.76 V. The words written at VEXT 1.6 V read correctly in the same cycles. The fast and sf_cold corners had no error. At the slow and fs_cold corners the limiter words failed in the same reads, and at slow some reads in limiter mode at VINT 1.45 V failed as well, as the note on slow reads at low VINT expects.

Cause: the ones were written while VINT sagged to 1.42 to 1.46 V under the write and read burst, so their storage nodes hold about 0.75 V whatever VINT does later. The replica cells that time SAE are rewritten with a 1 in every low phase from the present VINT, so at 1.74 V the replica is much stronger than such a cell. SAE came 1.95 ns after the clock edge, against 4.0 ns at VINT 1.49 V, and the bitline of the weak cell needed 2.35 ns to fall 0.2 V below VINT. A cell written at VINT 1.6 V needed 1.98 ns and was read correctly. The sense-enable timeout does not help here, because it only acts on a late replica.

Fix: partial. A lower bound on SAE from a delay chain of nine stages after the read state rises is in the control, and the replica is written by one pulse after every cycle. The bound covers typical and the faster corners but not slow and fs_cold at VINT 1.90 V, as the note on the sense time of the weakest 1 shows. The row on mode_read bit errors stays open until a VINT-independent level reaches the core or WWL is boosted.
