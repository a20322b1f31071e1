# Pattern at fs_cold, VEXT 3.6 V, loses 24 bits on the extracted column

Failing case: the sign-off run of the pattern at fs_cold, VEXT 3.6 V, with the extracted column, lost 24 of 512 bits. In the read that starts 380 ns after the first cycle (the fourth read of the first burst) SAE never rose within the cycle, so Q kept the previous word and all 16 bits were wrong. The first read of the burst (320 ns) sensed its ones with only 56.5 mV of signal, under the 60 mV margin, and 8 more bits were lost. Lowest VINT was 1.487 V and the lowest during writes 1.497 V. The same deck on the schematic column with 13 fF bitline estimates (before the SAE driver and end timer were changed) lost none, with 8 bits under 60 mV (52 mV).

Cause: open. At fs_cold the replica fires about 7.4 ns after RWL, so reads there are started by the RC timer (notes/access-slow-extracted-sense-enable.md), and the drawn sense amplifier clocks its latch about 2.5 ns after SAE. A read with no SAE at all points at the read-state logic rather than at the signal: the same kind of early end was seen in core_read after VINT fell (notes/first-read-after-vint-fall.md). The run's saved nodes do not include the read state, so the next step is to rerun the deck with the control's read-state nodes saved.

Fix: none yet. The row pattern and the row sense_margin stay in signoff/pending.
