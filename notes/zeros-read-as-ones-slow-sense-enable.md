# Zeros read as ones when sense enable rises slowly

## Symptom

With typical transistors and VEXT held in limiter mode at 1.72 V (reached from 1.80 V), the
pattern reads stored 0s as 1, a whole word at a time. The held-VEXT pattern deck
(bench/pattern_hold.sp with extra probes saved, `signoff sim` at typical, vhold 1.72 V, extracted
column) lost 8 of 512 bits, all in one read of 0x5555 at 340 ns, with SAE rising in 0.44 to
1.12 ns (10 to 90 %) from read to read. The committed deck is the same apart from its saved
nodes and the limiter-mode check, and was first run whole in CI.

## Cause

SAE drove the latch tail, the output resets, the reference switch and the bitline dummy of every
column directly. The drawn column's decision point therefore moved with SAE's edge rate. On the
extracted column alone (bench/column_decision.sp, typical, VINT 1.55 V) the bitline had to sit
+46 to +50 mV above refl for a 0 with a 0.3 ns edge and +18 to +22 mV with a 1.2 ns edge. A slow
edge leaves the reference switch on while the tail already conducts, so refl takes part of the
coupling that SAE puts on both inputs and on VREF_SA and RBL keeps all of it. The control makes
edges between 0.4 and 1.1 ns, so the offset varied from read to read.

Two drawn asymmetries added a fixed part: SAE coupled 2.7 fF onto xr against 0.27 fF onto xf
(its met4 riser ran beside the xr riser), and outr carried about 2 fF more wire than outf.

## Repair attempt, not landed

In the attempt each column has a local strobe chain of four inverters. SAE only starts it. The third
stage, sw, opens the reference switch and the dummy, and the fourth, enl, fires the tail and
releases the resets two gate delays later, both with sharp local edges. SAE keeps a track in
the chain's channel alone. A 0.42/1.5 MOS capacitor on outf evens the latch outputs, and the
reference capacitor shrinks from 3.15/1 to 0.95/1 to centre the drawn column. The chain takes
two new device rows under the resets (NMOS 0.42/0.15 and PMOS 0.84/0.15 for the first three
stages, 1.5/0.15 and 3/0.15 for the last, whose NMOS shares the tail row and whose PMOS shares
the reset row), and the column grows from 175.8 to 189.7 um. It passed DRC and LVS
(`signoff run signoff/column.toml`, SIGNOFF PASS, three corners of the column bench).

Decision point on the extracted column (bench/column_decision.sp, bitline against refl in mV,
between the last 1 and the first 0):

| Attempt | Change | Typical 0.3 ns | Typical 1.2 ns | Slow 0.3 ns | Fast 0.3 ns |
|---|---|---|---|---|---|
| 0 | Before | +46 to +50 | +18 to +22 | | |
| 1 | SAE riser moved to the right edge | below -30 | below -30 | | |
| 2 | Reference capacitor halved | -2 to +2 | -26 to -22 | | |
| 3 | Two-inverter local enable for tail and resets | +78 to +82 | +74 to +78 | | |
| 4 | Four-inverter chain, switch on sw, reference capacitor 0.95/1 | +54 to +58 | +58 to +62 | | |
| 5 | The same with the outf capacitor 0.42/1.5 | -2 to +2 | +2 to +6 | +2 to +6 | -6 to -2 |

Attempt 1 showed how strongly a single riser moves the decision. Attempt 2 centred the fast edge
alone, as the slow edge moved it 25 mV. Attempts 3 to 5 remove the edge dependence and then
centre what is left.

## Macro runs of the attempt (extracted column, `signoff sim`)

| Run | Bit errors | SAE rise | Lowest signal at SAE |
|---|---|---|---|
| pattern_hold, typical, VEXT held at 1.72 V | 0 of 512 (8 before) | 0.37 to 0.92 ns | 139.5 mV |
| pattern_hold, typical, VEXT held at 1.77 V | 0 of 512 | 0.56 to 0.94 ns | 145.0 mV |
| pattern, typical, VEXT 3.6 V | 0 of 512 | 0.18 to 0.95 ns | 138.7 mV |
| pattern, fast, VEXT 3.6 V | 0 of 512 (32 before) | 0.30 to 0.72 ns | 136.1 mV |
| pattern, fs_cold, VEXT 3.6 V | 0 of 512 (56 before), ones 0 of 256 (32 before) | 0.14 to 0.95 ns | -0.2 mV, taken at the global SAE edge, which now comes before the latch fires |
| pattern, slow, VEXT 1.6 V | 0 of 512 | 0.33 to 0.42 ns | 141.6 mV |

SAE itself still rises in up to 0.95 ns. Its load fell by about two thirds, so the slow edges come
from the path through the replica detector and the NAND, which was not changed. The latch no
longer depends on that edge.

## Why it was not landed

The drawn amplifier is centred on a stiff reference. Where fifteen columns share one sa_ref and
the inputs sit near VINT, the sw edges lift VREF_SA by about 47 mV before refl is isolated,
and the floating decision moves far towards 1: the kickback bench on the drawn column
(sa_kick, typical) gives +223 mV, and the offset bench needed its search span widened from
0.1 to 0.25 V. The patterns above read every 0 with 136 to 145 mV of signal, so the macro has
margin at these points, but the shift is not understood well enough to claim a figure. The
schematic amplifier alone is no longer balanced, because its two trim capacitors are sized
against the drawn wiring: on an ideal 25 fF bitline it read 0 down to 250 mV below VREF_SA
in sa_kick. Moving the amplifier benches (sa_kick, sa_offset and the offset run of retention)
onto the extracted column made the offset run of thirty columns take over 35 CPU-minutes
where it took about one, and it had not finished when it was stopped, so the retention row
could not be shown to hold. The circuit stays as it was, and the held-VEXT row stays open.

The next attempt should keep the chain, which removes the edge dependence, and cancel the sw
edge on VREF_SA at its source (a half-size dummy on VREF_SA driven by sb, as sa_ref's own
output switch has), so that the schematic amplifier stays balanced on its own and the
trim capacitors are not needed.
