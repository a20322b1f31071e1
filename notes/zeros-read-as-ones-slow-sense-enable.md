# Zeros read as ones when sense enable looked slow

## Symptom

With typical transistors and VEXT brought down from 1.80 V and held at 1.72 V in limiter mode,
the pattern read stored 0s as 1, a whole word at a time (0x5555 or 0xAAAA read as 0xFFFF).
SAE seemed to rise in anything from 0.44 to 1.25 ns (10 to 90 %) from read to read, and the
failing reads were the slow ones. Two runs that differed only in the nodes that the deck saved
and measured lost 8 and 32 of 512 bits (bench/pattern_hold.sp with probes added, `signoff sim`
at typical, vhold 1.72 V, extracted column).

## Cause

The time step, not the circuit. The pacer (bench/pacer.inc) holds the step to about 0.1 ns
only while its gate is high, and every macro deck gated it with SAE. It therefore started
halfway up the SAE edge. Before that, the replica comparator's output, the gates to the
SAE driver and the first half of the SAE edge were integrated with steps limited only by the
truncation error, up to about a nanosecond where the comparator output moves slowly. Each
gate then appeared to switch over the whole step, and the latch's tail turned on inside one
coarse step, where the decision can land on either side.

The probes showed it: in the failing run every stage from the comparator output to SAE had a
10 to 90 % edge of 0.6 to 1.7 ns, and all of them crossed their midpoints within 0.2 ns of
each other, which no chain of gates does.

## Fix

The pacer's gate is now the control's read state (xctl.rs), which rises at the start of a read
and falls once every latch has decided, in every macro deck that reads (pattern, pattern_hold,
reads, switching, access, standby and read_energy).

| Run (typical, VEXT held at 1.72 V, extracted column) | Bit errors | SAE rise | Lowest signal at SAE | Analysis time |
|---|---|---|---|---|
| Pacer on SAE, extra probes | 32 of 512 | 0.44 to 1.25 ns | 19.7 mV | 903 s |
| Pacer on the read state | 0 of 512 | 0.41 to 0.46 ns | 148.4 mV | 971 s |
| Pacer on the read state, half the step (3.2 GHz) | 0 of 512 | 0.40 to 0.46 ns | 154.1 mV | 1209 s |

## Drawn column decision point

The drawn column's own decision does move with the SAE edge, which `make decision`
(bench/column_decision.sp) shows by stepping the read bitline through VREF_SA with an ideal
SAE source and a 0.1 ns maximum step. At typical the bitline must sit +46 to +50 mV above refl
for a 0 with a 0.3 ns edge, and +18 to +22 mV with a 1.2 ns edge. `make decision` at commit
dd20bd5 gave the same at fast (+46 to +50 and +18 to +22 mV) and +42 to +46 and +18 to +22 mV
at slow. The control's real edge,
0.41 to 0.46 ns, lies near the first. The offset towards 1 is large because refl's capacitor
was sized against the ideal 25 fF bitline of sa_kick. The drawn refl carries about 13 fF of
wire that the schematic lacks, so the tail's kick moves refl less than the bitline.

Before the time step was found, circuit changes were tried against that bench (halving refl's
capacitor, a local chain of four inverters that fires the tail two gate delays after the
reference switch opens, a balance capacitor on outf). They centred the drawn column on a stiff
reference, but each was sized against the drawn wiring, which left the schematic amplifier of
the sa_kick and sa_offset benches far off centre (it read 0 with the bitline 250 mV below
VREF_SA). None was kept.

## Clean-clone run with the fix

`.ci/run` at commit 078fd50 read every bit of the pattern at all ten points (VEXT 1.6 and 3.6 V,
five corners), every back-to-back read of ones, the held-VEXT pattern at 1.72 V (0 of 512, SAE
rising in 0.41 to 0.46 ns) and the read sequence at typical (0 of 752). The earlier losses at
fast and sf_cold, and the 0s with under 60 mV there, are gone with the same circuits, so they too
came from the time step. The 1s with under 60 mV at fs_cold, VEXT 3.6 V, remain.
