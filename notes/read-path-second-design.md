# Read path, second design: reference, replica and control

This note records the first cut of the second read path on the control side and the runs made
on it. The sense amplifier in these runs is still the first design, with its internal enable
chain of about 0.6 to 2.5 ns between SAE and its latch.

## Sense reference

sa_ref makes VREF_SA = VINT - VREF / 10 (ΔREF = 0.12 V) with the drop leg of the former
sa_ref_vref block: one 0.94 kOhm unit from VINT to the output, a PMOS pass device and ten units
to ground, whose top an amplifier holds at VREF. With one unit in ten the pass device keeps
80 mV of headroom at VINT 1.40 V, which cures the slow case of the VREF / 6 leg. The output
switch closes about 0.3 ns after the loop starts and opens about 1 ns before it stops, and a
half-size dummy takes back its channel charge. VREF_SA keeps its level between reads on the
amplifiers' local capacitors and 50 fF of its own. REN follows the read state and the replica
write pulse, so with the clock stopped the block draws leakage only.

VW comes from a second loop that holds the tap of a 2 : 9 divider at VREF, with the upper
leg trimmed for the amplifier's offset. Its amplifier has a current-source tail, and its hold
capacitor (about 7.5 pF, MOS) keeps VW between reads, so the loop never starts from an empty
node.

bench/sa_ref.sp (schematic, one run a corner) reads at 20 ns after a pause in which VINT moves
from vint_held to vint_read. Errors are VREF_SA at SAE less VINT - 0.12 V, at the last of six
reads and at the first read after the pause, and VW at the end of a replica write less 1.47 V
(or VINT below it).

| Figure | typical | slow |
|---|---|---|
| Error at 1.40 V | -4.0 mV | -4.2 mV |
| Error at 1.55 V | -5.6 mV | -6.3 mV |
| Error at 1.90 V | -5.0 mV | +6.9 mV |
| First read, held at 1.90 V, read at 1.40 V | +22.8 mV | +40.1 mV |
| First read, held at 1.40 V, read at 1.90 V | -20.9 mV | -19.0 mV |
| VW at 1.55 V | +3.5 mV | 0.0 mV |
| VW at 1.90 V | +12.8 mV | +11.9 mV |
| VW at 1.40 V (against VINT) | -36.9 mV | -41.3 mV |

Misses: the first read after a step of 0.5 V in VINT with REN low (the output needs about
3.2 time constants of 0.5 ns after the switch closes, and the bench's SAE comes 3 ns after
REN), and VW below 1.47 V, where the VW amplifier's output cannot go below its tail node and
the pass device keeps 37 to 41 mV of drop. The other corners and the ten mismatch samples were
not run.

Three amplifier variants for VW were simulated at typical before this one: the drop leg's
amplifier unchanged (+31 mV at 1.55 V and +60 mV at 1.90 V, the amplifier's gain of about
three leaves a systematic offset), a Miller-compensated loop (underdamped, +48 mV), and long
devices with a switched tail (the pair starves at VINT 1.55 V, +43 mV).

## Replica and detector

Four gc_cell replicas sit on a bitline of four column loads (25 fF each). They are written once
after every read: SAE sets a pulse of about 9 ns on its own RC, whatever the clock does, whose
first 0.8 ns clear the cells; word line and bitline are driven from VW. A second copy of the
drop leg inside the control makes vdet = VINT - 2.25 VREF / 10 (0.27 V below VINT, 0.15 V
below VREF_SA), the trip level at which a cell carrying 0.70 of the mean current still has
69 mV past VREF_SA. The inputs of the detector sit near VINT, too high for a mirror-loaded pair
at VINT 1.40 V with the kit's PMOS threshold, so the first stage has resistor loads and a
mirror-loaded second stage takes its inputs 0.4 V lower.

The backstop and end timers charge a 50 fF MIM capacitor through poly from the start of the
read.
The earliest-SAE chain, the old timeout, its end chain and the inverter detector are gone.
The control's MOSFET count fell from 664 to 613 and sa_ref rose from 4 to 38, so the core went
from 2,463 to 2,446 (MOS capacitors included).

## Runs

control_timing (schematic control, VINT 1.55 V, second read of the bench, replica written after
the first). The typical column is from the timers' first values; slow and fs_cold are from the
final ones (poly 138 and 172 um on 50 fF MIM).

| Figure | typical | slow | fs_cold |
|---|---|---|---|
| RWL after CLK | 1.5 ns | 2.42 ns | 1.98 ns |
| Replica trip after RWL | 4.6 ns | no trip | no trip |
| SAE after CLK | 7.4 ns | backstop | 9.88 ns (backstop) |
| RWL back after CLK | | | 12.2 ns |
| Replica storage level | 0.69 V | 0.70 V | 0.70 V |

With the timers' earlier values slow gave the backstop at 14.04 ns and the end of the read at
17.24 ns (over 17 ns), which set the final lengths. At slow the replica bitline falls about
27 mV/ns, so the 0.27 V trip needs about 10 ns after RWL.

`signoff sim signoff/edram.toml access --corner slow` (before the timers were shortened):
16.52 ns, every read fired by the backstop; the run names the core schematic.

read_mismatch at slow, sample 1 (extracted columns, 4.6 to 5.4 CPU-minutes a run), in order of
the changes:

| Change | SAE at 1.90 / 1.49 / 1.40 V | Weakest signal at SAE | Bit errors of 18 |
|---|---|---|---|
| Detector level without capacitor | chatter (vdet rang by 0.4 V) | | 18 (scoring also wrong) |
| 0.16 pF on vdet, MOS timer capacitors | 12.1 / 14.6 / 13.9 to 16.0 ns | 141 mV | 6 |
| MIM timer capacitors, shortened | 9.7 / 12.7 / 14.1 ns | 94 mV | 6 |

Every read is fired by the backstop, every bitline is at least 94 mV on the right side of
VREF_SA at SAE, and the six errors are ones at 1.49 and 1.40 V whose latch, behind the
first-design amplifier's enable chain, has not decided when the end timer ends the read. The
other nine samples and fs_cold were not run (signoff runs the ten samples of a row at once,
more than this machine's share allows while designing).

column_rw at typical (signoff sim, the run names the column schematic): 0 bit errors with
sa_ref as it stands (margin 159 mV on the 0, 405 mV on the 1; the bench's vref_error_mv of
+78.5 mV is taken against VINT - 0.2 V, the first design's level), and 1 bit error with
tests/faults/long_drop_unit.patch applied to a copy, where VREF_SA sits 221 mV below the
first design's level.

## Read mismatch with the new sense amplifier

`signoff sim signoff/edram.toml read_mismatch --samples 2` (extracted columns, the timers
still charged from VINT into an inverter), two samples a corner, about 3.9 CPU-minutes a run:

| Corner | Sample | Bit errors of 18 | Weakest signal at SAE | SAE at 1.90 / 1.49 / 1.40 V |
|---|---|---|---|---|
| slow | 1 | 0 | -17.3 mV | 9.7 / 12.7 / 14.2 ns |
| slow | 2 | 0 | 5.4 mV | 9.4 / 12.2 / 13.6 ns |
| fs_cold | 1 | 4 | -111.9 mV | 8.5 / 10.7 / 11.8 ns |
| fs_cold | 2 | 4 | -109.2 mV | 8.3 / 10.4 / 11.3 ns |

Every read is fired by the backstop. The latch now decides before the end timer, so the six
errors of the first-design amplifier at slow are gone. The signal is taken where SAE crosses
0.7 V, after the latch has started to pull its inputs, so a small negative figure can still
read right. At fs_cold the four errors are weak 1s (rows 0 and 1) read at 1.90 and 1.40 V:
the backstop fires 8.3 to 11.8 ns after the edge there, well before 13.5 ns, because the
inverter threshold falls with the faster PMOS and the timer ramp follows VINT. The fix is a
backstop that holds its time over VINT and corner (next section).

## What remains

The replica written at VW holds 0.65 to 0.70 V at slow, and a cell at that level carries too
little current for the plan's 3.6 ns: the access budget cannot be met with this cell at slow,
whatever the detector does. The levers are the cell's read device and the bitline's
capacitance. The timers followed VINT (9.7 ns at 1.90 V against 14.1 ns at 1.40 V at slow), because
the first inverter's threshold does not scale with VINT; charging them from VW was tried and
withdrawn, because VW starts from 0 V at power-up and the first read would then not end. They
now compare one ramp with taps of a VINT divider (notes/read-timers-over-vint.md). The access
at slow against the cell's read current is worked out in notes/access-slow-cell-current.md. The gating of DCE
by the read state at the macro (P4) is not built yet.
