# Read access at the slow corner on the extracted column

Failing case: `signoff sim signoff/edram.toml access --corner slow` with the column simulated from its extraction gave 11.22 ns from the CLK pin to the slowest Q (fastest 10.77 ns), against 8 ns. The schematic column with the 13 fF bitline estimates gave 7.77 ns.

The waveforms below come from the run's own deck and extracted netlist, rerun with the internal nodes saved (read of row 0 at 22040 ns, slow, VINT 1.60 V). Times are from the CLK pin crossing vio/2. All 16 columns behave alike, because every bit toggles in the same direction.

| Event | Extracted |
|---|---|
| rs set | 1.93 ns |
| PCB high | 2.22 ns |
| RWL of the row low | 2.38 ns |
| Replica detector trips | 4.11 ns |
| Earliest-SAE chain ends | 5.93 ns |
| SAE at VINT/2 | 6.62 ns |
| SAE above 1.5 V | 8.0 ns |
| Latch clock at VINT/2 | 9.36 ns |
| Q at VINT/2 | 11.18 ns |

The signal at SAE is large (bitline 0.19 V above refl for a stored 0, 0.30 V below it for a stored 1), so the lost time is not a sensing margin. It is in the sense enable and inside the sense amplifier.

Cause: the extracted column loads SAE with about 15 fF a column. Some 4 fF of it couples to saeb and sae1b, which switch the other way, so it counts about twice. The 3 x 6 um output stage of the control took SAE from 0.4 V to 1.5 V in about 1.5 ns. The sense amplifier's own enable chain (long-channel stages into the latch clock) is slowed twice: by the slow SAE edge at its input and by the 2 fF Miller capacitances that the extraction finds across each of its stages (sae1b to sae2, sae2 to sae3b, sae3b to the latch clock). The latch clock then came 2.74 ns after SAE, and Q 1.8 ns after the latch clock. REN also falls at the start of the slow SAE edge while the reference switch still conducts, so VREF_SA floats up by some 80 mV through its 0.86 fF a column to SAE and lifts refl by 35 mV before the switch opens.

Fix: the SAE output stage was widened to 6 x 24 um, with the NAND before it widened to match. `signoff sim signoff/edram.toml access --corner slow` (extracted) then gave 10.55 ns (fastest 10.17 ns). The rest of the gap lies in the sense amplifier's enable chain and output path, which the drawn column fixes, and in the earliest-SAE chain, which holds SAE 1.5 to 1.8 ns after the replica has tripped at slow.

## What is still open

The access row is still missed at slow. The remaining time can only be recovered by changes that are not on the schematic side of the read path:

- the sense amplifier's enable chain (sense_amp.sp and its layout) with less Miller capacitance across its stages, or a shorter chain, because it now adds about 2 ns over its schematic delay;
- the earliest-SAE chain in the control can be shortened by the delay that the extracted sense amplifier adds after SAE, because the latch, not SAE, fixes the instant at which the weakest 1 is sampled. This keeps that instant where it was on the schematic, but it must be confirmed with core_read at typical, slow and fs_cold before it is made.
