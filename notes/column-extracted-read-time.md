# Ones lost on the extracted column with a fixed sense delay

Failing case: the column bench (bench/column_drawn.sp) on the extracted column at fs, 0 C, VINT 1.55 V, with SAE 4 ns after RWL falls, read 16 of its 32 bits wrong. Every lost bit is a stored one, and the weakest signal at SAE was -54 mV. The run was a trial configuration with an fs_cold corner added to signoff/column.toml; the committed configuration has only the typical, slow and fast corners.

| Netlist, fs_cold | SAE after RWL | Read errors | Weakest signal at SAE |
|---|---|---|---|
| Schematic without wire loads | 4 ns | 0 | 209 mV |
| Schematic with the 13 fF bitline estimates | 4 ns | 0 | 58 mV |
| Extracted | 4 ns | 16 | -54 mV |
| Extracted | 5 ns | 0 | -14 mV |
| Extracted | 6 ns | 0 | 25 mV |

Cause: fs has the slowest NMOS of the kit's sections, so the read device discharges the bitline most slowly there. In the extracted column the stored 1 is 16 mV lower during the read (0.736 V against 0.752 V in the schematic), the bitline starts 38 mV higher after PCB rises, and it carries 4 fF more wire (see column-extracted-capacitance.md), so the bitline falls 0.16 V in 4 ns where the schematic falls 0.26 V. The bench holds SAE at a fixed 4 ns after RWL at every corner, while the macro times it from the control's replica, which does slow down at fs_cold.

Fix: none in the layout beyond the capacitance already removed. The sense timing of the macro must be checked at fs_cold on the extracted column, where the column needs about 6 ns from RWL to SAE for a one written and read at 1.55 V, and more for the weakest one of the specification.

## Mismatch at the slow corner

The same bench at the slow corner with ten fixed-seed mismatch samples (`signoff sim signoff/column.toml column --corner slow --samples 10`) read one bit wrong in one sample on the extracted column. The weakest signal at SAE ranged from -67 to 25 mV (sigma 28 mV) against 75 mV without mismatch. On the schematic the ten samples ranged from 211 to 213 mV, because there every stored one discharges the bitline far past the reference and the weakest read is a stored zero, which mismatch hardly moves. On the extracted column the weakest reads are stored ones, whose read device works near threshold, so its threshold mismatch moves the bitline by tens of millivolts. The committed row has no mismatch samples, and this result is not part of its pass.

## Writes and reads at VINT 1.49 V, slow corner

The lowest VINT that a write sees is 1.49 V. With the bench's supply at 1.49 V (`signoff sim signoff/column.toml column --corner slow --at vdd=1.49`), so that ones are written and read at that level, the extracted column lost all 16 ones.

| Netlist, slow, VINT 1.49 V | SAE after RWL | Read errors | Weakest signal at SAE |
|---|---|---|---|
| Schematic without wire loads | 4 ns | 0 | 212 mV |
| Schematic with the 13 fF bitline estimates | 4 ns | 0 | 1.5 mV |
| Extracted | 4 ns | 16 | -86 mV |
| Extracted | 6 ns | 16 | -21 mV |
| Extracted | 7 ns | 16 | 11 mV |

At 7 ns the bench's SAE pulse lasts only 1.6 ns before it falls at 9.9 ns into the cycle, which the latch does not decide within at this corner, so that run does not show how much time the column needs. The cause is the one above, made stronger by a stored one of about 0.68 V, which leaves the read device well below threshold. Even the schematic with the estimated wire loads had only 1.5 mV at 4 ns, so the read budget of the slow corner has no room for the extracted parasitics.
