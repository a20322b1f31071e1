# Backstop and end timer over VINT

The backstop and the end timer charged a 50 fF MIM capacitor from VINT through poly and fired
at the threshold of an inverter. That threshold does not scale with VINT, so at slow the
backstop fired SAE 9.7 ns after the edge at VINT 1.90 V and 14.1 ns at 1.40 V, and at fs_cold
8.3 to 8.5 ns at 1.90 V. The early backstop at high VINT is what loses the weak 1s at fs_cold
in read_mismatch.

The timers now share one RC ramp from VINT, compared by two NMOS-input comparators with the
taps of a divider across VINT (0.64 VINT for the backstop, 0.72 VINT for the end). The crossing
is then a fixed fraction of the RC. The divider is opened and the ramp cleared between reads,
and the comparators' tails take one unit of the control's bias each, so a read costs about
0.7 pJ more than with the inverters. The control gains ten MOSFETs.

Attempts, control_timing at slow (schematic control, second read of the bench, times after
CLK, debug copies of the bench deck with the timer nodes saved):

| Attempt | Change | Ramp crossing 1.90 / 1.40 V | SAE 1.90 / 1.40 V | Read over 1.40 V |
|---|---|---|---|---|
| 0 | Inverters on the ramp (before) | | 9.7 / 14.1 ns | |
| 1 | Comparators, tails a quarter unit, mirror 1/0.5, ramp 216 um | not reached | none by 20 ns at 1.40 V | |
| 2 | Ramp 111 um | | 13.1 / 16.4 ns | 19.4 ns |
| 3 | Tails one unit | 11.7 / 13.0 ns | 13.1 / 17.6 ns | |
| 4 | Mirror 4/0.15, ramp 100 um | 10.8 / 12.2 ns | 11.7 / 14.5 ns | 17.0 ns |
| 5 | Ramp 93 um (committed) | | 11.0 / 13.8 to 13.9 ns (read_mismatch, slow) | |

In attempt 3 the comparator took 3 ns from the crossing to its output at VINT 1.40 V, because
the narrow mirror load left the pair too little drain voltage. With the wide, short load of
attempt 4 it takes 1.8 ns at 1.40 V and 0.55 ns at 1.90 V, and the ramp starts 1.2 ns later at
1.40 V because rs comes later. The spread of the backstop over VINT fell from 4.4 to 2.8 ns,
not to the few hundred picoseconds that a timer from VREF would give. The rest needs a
comparator with more gain at VINT 1.40 V (a second stage, as in the replica detector) and a
ramp started from the clock buffer rather than from rs.

The RC follows the poly and MIM corners, so at fs_cold (nominal resistor and capacitor) the
ramp is about a tenth shorter than at slow.

read_mismatch with attempt 5 (`signoff sim ... read_mismatch --samples 2 -j 1`, extracted columns):

| Corner | Sample | Bit errors of 18 | Weakest signal at SAE | SAE at 1.90 / 1.49 / 1.40 V |
|---|---|---|---|---|
| slow | 1 | 0 | -34.3 mV | 11.0 / 13.0 to 13.1 / 13.8 to 13.9 ns |
| slow | 2 | 0 | -27.6 mV | 11.3 / 13.4 to 13.6 / 14.3 to 14.5 ns |
| fs_cold | 1 | 5 | -124.4 mV | 8.9 / 10.4 to 10.5 / 11.1 to 11.2 ns |
| fs_cold | 2 | 7 | -113.5 mV | 9.2 / 10.9 to 11.1 / 11.6 ns |

At slow the backstop now sits at 11.0 to 14.5 ns and every read is right, but sample 2 fires
14.3 to 14.5 ns after the edge at 1.40 V, about 1 ns later than the plan's 13.5 ns. At fs_cold the
backstop still fires 9.2 ns after the edge at 1.90 V, because the RC is shorter at the nominal
resistor and capacitor corners and the logic is faster, and the samples lose 5 and 7 bits against 4 and 4
with the inverters. In sample 2 row 2 (ones in both columns) is lost at all three VINTs and the weak 1 of
row 0 at 1.90 V. Row 2 was already the weakest word of that sample (one bit lost at 1.49 and
1.40 V with the inverters), so the two runs differ by bits read with no margin either way. The
read_mismatch row stays missed at fs_cold: the weakest 1 there needs SAE close to 13.5 ns at
every VINT, which this timer gives at slow only.
