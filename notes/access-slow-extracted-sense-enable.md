# Read access at the slow corner on the extracted column

Failing case: `signoff sim signoff/edram.toml access --corner slow` with the column simulated from its extraction gave 11.22 ns from the CLK pin to the slowest Q (fastest 10.77 ns), against 8 ns. The schematic column with the 13 fF bitline estimates gave 7.77 ns.

The waveforms below come from the run's own deck and netlist, rerun with the internal nodes saved (read of row 0 at 22040 ns, slow, VINT 1.60 V). For the schematic column the extracted gc_column was replaced by cir/gc_column.sp with 13 fF on each bitline. Times are from the CLK pin crossing vio/2. All 16 columns behave alike, because every bit toggles in the same direction.

| Event | Schematic, 13 fF | Extracted | Extracted, SAE stage widened |
|---|---|---|---|
| rs set | 1.93 ns | 1.93 ns | 1.93 ns |
| RWL of the row low | 2.38 ns | 2.38 ns | 2.39 ns |
| Replica detector trips | 4.08 ns | 4.11 ns | 4.20 ns |
| Earliest-SAE chain ends | 5.92 ns | 5.93 ns | 5.98 ns |
| SAE at VINT/2 | 6.32 ns | 6.62 ns | 6.33 ns |
| Latch clock at VINT/2 | 7.18 ns | 9.36 ns | 8.71 ns |
| Q at VINT/2 | 7.76 ns | 11.18 ns | 10.54 ns |

Of the 3.4 ns, 0.3 ns is the slower SAE edge, 1.9 ns is the sense amplifier's path from SAE to its latch clock (0.85 ns on the schematic, 2.74 ns extracted) and 1.2 ns is its path from the latch clock to Q (0.58 ns on the schematic, 1.82 ns extracted).

The signal at SAE is large (bitline 0.19 V above refl for a stored 0, 0.30 V below it for a stored 1), so the lost time is not a sensing margin. It is in the sense enable and inside the sense amplifier.

Cause: the extracted column loads SAE with about 15 fF a column. Some 4 fF of it couples to saeb and sae1b, which switch the other way, so it counts about twice. The 3 x 6 um output stage of the control took SAE from 0.4 V to 1.5 V in about 1.5 ns. The sense amplifier's own enable chain (long-channel stages into the latch clock) is slowed twice: by the slow SAE edge at its input and by the 2 fF Miller capacitances that the extraction finds across each of its stages (sae1b to sae2, sae2 to sae3b, sae3b to the latch clock). The latch clock then came 2.74 ns after SAE, and Q 1.8 ns after the latch clock. REN also falls at the start of the slow SAE edge while the reference switch still conducts, so VREF_SA floats up by some 80 mV through its 0.86 fF a column to SAE and lifts refl by 35 mV before the switch opens.

Fix: the SAE output stage was widened to 6 x 24 um, with the NAND before it widened to match. `signoff sim signoff/edram.toml access --corner slow` (extracted) then gave 10.55 ns (fastest 10.17 ns), and 10.58 ns with the longer end timer below. The rest of the gap lies in the sense amplifier's enable chain and output path, which belong to the drawn column, and in the earliest-SAE chain, which holds SAE 1.5 to 1.8 ns after the replica has tripped at slow.

## Read cut by the end timer at fs_cold

With the wider SAE stage, `signoff sim signoff/edram.toml access --corner fs_cold` (extracted, VEXT 3.6 V) read all 16 zeros of the third read (row 0 at 22080 ns, VINT 1.51 V) as ones, because Q kept the word of the read before.

Cause: at fs_cold the replica trips late (9.6 ns after CLK), so the timeout starts SAE at about 10.1 ns, and the extracted sense amplifier clocks its latch about 2.5 ns later. The end timer ended the read six stages after the timeout, at 12.5 ns, before the latch clock had risen. With the old, slow SAE edge the latch still got a late pulse from the falling SAE and Q0 fell at 14.50 ns (same deck with the old control and the internal nodes saved). The faster falling edge of the wider stage cut that pulse.

Fix: the end timer has nine stages instead of six. The same fs_cold run then read every word correctly, with the slowest Q at 14.29 ns (fastest 13.18 ns). With the internal nodes saved, the read state ended at 11.85, 13.57 and 13.63 ns after CLK in the three reads, well inside the 17 ns bound, the first two by DONE and the third by the end timer after its latch had clocked at 12.15 ns. The access row's 8 ns is missed at fs_cold as well, for the reasons above and because the replica itself needs 7.4 ns after RWL there.

## What is still open

The access row is still missed at slow (10.58 ns) and at fs_cold (14.29 ns). From SAE to Q the extracted sense amplifier takes about 4.2 ns at slow against 1.4 ns on the schematic, so for 8 ns SAE would have to rise about 3.8 ns after CLK, before the replica has tripped. The schematic side of the read path cannot close that alone.

- The column must change: the sense amplifier's enable chain needs less Miller capacitance across its stages (the stages' nets drawn apart) or fewer stages, and its path from the latch clock to Q must come back towards its schematic 0.6 ns. This was not made, because the drawn column must keep matching its schematic.
- The earliest-SAE chain holds SAE 1.5 to 1.8 ns after the replica at slow. Because the latch, not SAE, fixes the instant at which the weakest 1 is sampled, the chain could be shortened by the delay that the extracted sense amplifier adds after SAE and still sample at the schematic instant. This must be confirmed with core_read at typical, slow and fs_cold before it is made, and it would bring the slow access to about 9.1 ns at best.

## Shorter latch-enable chain, tried and withdrawn

The three long-channel stages of the sense amplifier's latch-enable chain (NMOS L = 1 um, PMOS L = 0.5 um, NMOS L = 1 um) were shortened to L = 0.35, 0.15 and 0.35 um in the schematic and in the layout script. `signoff run signoff/column.toml` (extracted column) kept DRC and LVS clean, but column_read_errors rose from 0 to 16 of 32 bits at typical, slow and fast: every stored 1 read as 0, with 498 mV of signal.

The column deck rerun with the amplifier's nodes saved (typical, VINT 1.55 V) showed why. The latch clock now rose 0.8 ns after SAE but only 0.25 ns after the preamplifier's tail switch. At that moment both preamplifier outputs were still falling together from VINT (1.251 and 1.267 V for a stored 1), and their difference still had the sign of a stored 0, so the latch decided 0. The preamplifier needs about 1 ns after its tail switch before its outputs carry the bitline's sign, and that time is set by its 30 kOhm loads, not by the transistors, so it does not shrink at the fast corner.

The chain is back as drawn. A faster read needs the latch clock timed from the preamplifier's own settling, or a preamplifier with a shorter common-mode transient, rather than a shorter fixed delay.
