# Pattern at fs_cold, VEXT 3.6 V, loses 24 bits on the extracted column

Failing case: the sign-off run of the pattern at fs_cold, VEXT 3.6 V, with the extracted column, lost 24 of 512 bits. In the read that starts 380 ns after the first cycle (the fourth read of the first burst) SAE never rose within the cycle, so Q kept the previous word and all 16 bits were wrong. The first read of the burst (320 ns) sensed its ones with only 56.5 mV of signal, under the 60 mV margin, and 8 more bits were lost. Lowest VINT was 1.487 V and the lowest during writes 1.497 V. The same deck on the schematic column with 13 fF bitline estimates (before the SAE driver and end timer were changed) lost none, with 8 bits under 60 mV (52 mV).

Cause: at fs_cold the replica fires about 7.4 ns after RWL, so reads there are started by the RC timer (notes/access-slow-extracted-sense-enable.md), and the drawn sense amplifier clocks its latch about 2.5 ns after SAE. A read with no SAE at all points at the read-state logic rather than at the signal: the same kind of early end was seen in core_read after VINT fell (notes/first-read-after-vint-fall.md). The run's saved nodes do not include the read state, so the next step is to rerun the deck with the control's read-state nodes saved.

The first six reads of the same deck were rerun with the control's read-state nodes saved (fs_cold, VEXT 3.6 V, extracted column, pattern deck stopped at 22.45 us). Times are from CLK:

| Read | Replica trips | Timeout | SAE rises | End timer | DONE | Q changes |
|---|---|---|---|---|---|---|
| 1st (row 0) | 7.4 ns | 9.6 ns | 8.2 ns | 13.4 ns | 12.7 ns | 12.5 ns |
| 2nd to 5th | 9.6 to 10.1 ns | 9.3 to 9.7 ns | 10.3 to 10.4 ns | 13.5 ns | never | 13.8 to 14.1 ns |

From the second read of a burst on, the replica trips after the timeout, so the timeout starts SAE at about 10.4 ns, and the extracted sense amplifier needs about 3.6 ns from SAE to Q. The nine-stage end timer ended these reads at 13.5 ns, before any latch had pulled DONE up; Q still changed because the latches had been clocked, but only some 0.4 ns before SAE fell. In this rerun every word was right. In the sign-off run the same race was lost in one read, which then showed no valid SAE edge in the cycle and kept the previous word.

Attempted fix, withdrawn: an end timer of thirteen stages instead of nine (about 1.7 ns more at fs_cold). `signoff sim signoff/edram.toml pattern` (extracted column, the pattern followed by the array of ones) then lost 120 bits at fs_cold, 3.6 V, and 152 at slow, 3.6 V, where nine stages lost none. In back-to-back reads SAE came 1.5 to 1.8 ns later in each read (fs_cold, 3.6 V: 8.4, 9.1, 10.4, 12.1, 13.6 ns after CLK), until one read had no SAE within its cycle; the series then started again. A read that ends later leaves less of the cycle for the replica write pulse and the precharge, so the next read's replica trips later, which ends that read later still. The reads of ones were right at every point that finished, because their latches decide early and DONE ends those reads.

The end timer is back at nine stages. Closing the case needs a replica that is written whatever the length of the read before it (for instance a pulse that starts at the falling clock edge), or a faster sense amplifier, so that the timeout-started read ends well inside the cycle.

## Replica pulse from the clock's fall

The replica write pulse now starts when CLK falls, or when the replica trips if a read is still waiting for it then, instead of when both CLK and the read state are low. A read that the timeout started can then no longer leave the next read a replica that is still being written.

A 50-cycle rerun of the pattern at fs_cold, VEXT 3.6 V, with the control's nodes saved showed the pulse at 10.6 to 16.8 ns after every rising edge, and the fourth read of the first burst (380 ns), which had lost 16 bits, ended by completion at 12.9 ns with every bit right. Every read of the run ended by 14.0 ns.

`signoff sim signoff/edram.toml pattern --corner CORNER --at vdd=3.6` (extracted column, nine-stage end timer, six replica cells):

| Corner | Bit errors | Reads of ones | Bits under 60 mV (weakest) |
|---|---|---|---|
| fs_cold, before | 24 | 16 | 40 (33.9 mV) |
| fs_cold, pulse from the clock's fall | 32 | 24 | 208 (3.9 mV) |
| slow, before | 0 | 0 | 16 (41.0 mV) |
| slow, pulse from the clock's fall | 0 | 0 | 8 (47.9 mV) |

The cascade of late reads is gone, but at fs_cold the weak bits rose, and three reads after the second write burst (980 to 1020 ns) and the first read of ones lost bits. With a full write pulse the replica holds 0.757 to 0.768 V and trips 7.7 to 9.5 ns after CLK, about 1 ns earlier than before, while the cells written during the inverse burst hold 0.716 V (VINT near 1.50 V under the writes). The earlier results at fs_cold had depended on a replica that the late reads left half written.

## Five replica cells

With five replica cells instead of six (notes/weakest-one-sense-time.md) the pattern at fs_cold, VEXT 3.6 V, read all 512 bits, in `signoff sim` and in the clean-clone CI run at commit f0b9c59; only the first read of the array of ones still loses its 16 bits there. The reads at fs_cold are still started by the timeout, though, and with the paced step halved the read at 420 ns lost all 16 bits in the same race against the end timer (notes/numerical-settings.md). The row is met, with no margin in that read, until the sense amplifier is fast enough that a timeout-started read ends well inside the cycle.
