# Sense enable too early for the weakest 1 at high VINT

A 1 written at VINT 1.49 V, held 100 us and read at VINT 1.90 V must be sensed correctly at every corner. column_rw (schematic, sense enable held back to 8 ns after RWL) shows how long such a cell needs to bring its bitline 60 mV below the local reference:

| Corner | Written level | Read at 1.59 V or 1.55 V | Read at 1.90 V |
|---|---|---|---|
| slow | 0.731 V | 4.8 ns after RWL (1.59 V) | 4.7 ns after RWL |
| fs_cold | 0.719 V | 19 mV of signal 8 ns after RWL (1.55 V) | 57 mV of signal 8 ns after RWL |

At fs_cold the weak cell needs about 10 ns at any VINT, and at slow about 4.8 ns, while a cell written at the read VINT needs only about 2.5 ns at slow (column_rw, 1.55 V). The replica cells that time SAE are written at the present VINT, so at 1.90 V they fire in about 2.5 to 3 ns after RWL. core_read reads the weak word at 1.90 V with SAE 3.8 ns after CLK at typical (107 mV of signal, no error), but SAE 3.8 to 4.6 ns at slow and 2.4 to 3.9 ns at fs_cold lost 8 to 16 bits a read.

Cause: the replica and the delay chain both speed up as VINT rises, while the weakest 1 does not. Nothing in the core holds a level that is independent of VINT: every node is a ratio of VINT or a device threshold, and the host reference VREF is not brought into edram_core. A lower bound on SAE that covers the weakest 1 at slow (4.8 ns after RWL at 1.90 V) would add about 0.7 ns at VINT 1.59 V, where the access at slow must stay within 8 ns, and at fs_cold the bound would have to be about 10 ns.

Fix: partial. The chain that bounds SAE from below was lengthened to nine stages, which covers typical and the faster corners. The weakest 1 at 1.90 V stays missed at slow and fs_cold. Closing it needs a VINT-independent level in the core (VREF through edram_core, for the replica's write word line or for an RC bound on SAE), or a boosted WWL so that the stored level follows VINT.

## First read after a burst of writes

Failing case: the pattern bench on the extracted column (CI run at commit 3eff9db), which reads
an array of ones after the checkerboard pair. At fs_cold, VEXT 3.6 V, the first read of each read
burst is the weakest: 56.5 mV of signal at SAE in the first read of the checkerboard (320 ns), 8
ones lost in the first read of its inverse (960 ns), and all 16 ones lost in the first read of
the array of ones (1600 ns). At slow, VEXT 3.6 V, the first read of the ones sensed 41.0 mV and
was still right. The other reads of each burst, and every read at the other points, had more
than 60 mV.

Probable cause, not yet confirmed with the internal nodes saved: the row read first was written
at the start of the write burst, while VINT was sagging under the writes (lowest 1.49 V at VEXT
3.6 V), and it is read when VINT has recovered. The replica cells were written after the last
write, at a higher VINT, so they trip earlier than the weakest cell needs. That is the same case
as the 1 written at 1.49 V and read at 1.90 V above, at a smaller step of VINT.

Cause, confirmed in a 50-cycle rerun of the pattern at fs_cold, VEXT 3.6 V, with the storage
nodes saved (extracted column, replica pulse from the clock's fall): the cells of row 0 written at
the start of the inverse burst hold 0.716 V, written while VINT sagged to about 1.50 V, and the
six replica cells hold 0.753 to 0.768 V. The first read of the following read burst was started
by the timeout, 10.0 ns after CLK.

Fix, partial: the replica has five cells instead of six, so that it trips later for the same
stored level. `signoff sim signoff/edram.toml pattern --at vdd=3.6` (extracted column, replica
pulse from the clock's fall):

| Corner | Replica cells | Bit errors | Reads of ones | Bits under 60 mV (weakest) |
|---|---|---|---|---|
| fs_cold | 6 | 32 | 24 | 208 (3.9 mV) |
| fs_cold | 5 | 0 | 16 | 48 (21 mV) |
| slow | 6 | 0 | 0 | 8 (47.9 mV) |
| slow | 5 | 0 | 0 | 0 (81.6 mV) |

At fs_cold the first read of the array of ones, straight after its sixteen writes, still loses
its 16 bits, and 48 bits of the pattern are read right with under 60 mV. There the replica trips
after the timeout, so the timeout alone sets SAE, and the weakest cells need more time than the
cycle leaves with the drawn sense amplifier. The rows sense_margin and ones_read_errors stay in
signoff/pending at that point.

## Read mismatch on the extracted column

`make mismatch` (sweeps/mismatch.toml, commit 129b8dc, extracted column, five replica cells) writes words at VINT 1.49 V and reads them at the nominal VINT and at 1.90 V over mismatch samples:

| Corner | Samples | Bit errors of 128 | At the nominal VINT | At 1.90 V | Slowest Q |
|---|---|---|---|---|---|
| slow | 10 | 23 to 35 | 0 to 10 | 21 to 27 | 17.47 ns |
| fs_cold | 6 of 10 | 49 to 61 | 21 to 29 | 28 to 32 | 16.60 ns |

Four fs_cold samples did not finish within the session. The weakest 1 is lost at both corners, as on the schematic column, and more often, because the extracted sense amplifier also makes the timeout-started reads late. The fix is the one above: a VINT-independent bound on SAE from VREF inside edram_core, and a faster sense amplifier.
