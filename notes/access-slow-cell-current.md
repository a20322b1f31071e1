# Access at slow against the cell's read current

At slow the replica cells, written at VW, hold about 0.70 V, and their bitline of four column
loads falls about 27 mV/ns (control_timing, schematic control). One mean cell therefore
carries about 0.68 uA into 25 fF, and a cell 3 sigma weak about three quarters of that,
20 mV/ns. The replica trips when its bitline has fallen 2.25 VREF / 10 (0.27 V), so about
10 ns after RWL, plus about 1.5 ns for the 40 mV step that the detector's tail couples onto
it. In every run at slow the backstop fires first.

The access budget at slow is 2.4 ns to RWL, 3.6 ns for the weakest 1, 0.6 ns for the detector
and SAE driver and 1.0 ns SAE to Q. The new sense amplifier takes 1.5 to 1.6 ns from SAE to Q
for a read of 1 at slow (notes/sense-amp-second-design.md), so even with the margin spent the
replica must trip within about 3.5 ns of RWL.

| Lever | Replica trip after RWL at slow, with the 40 mV step | Access estimate |
|---|---|---|
| As drawn (ΔREF 0.12 V, read device 0.6/0.35) | 11.5 ns | backstop, about 15 ns |
| ΔREF 0.10 V (trip at 0.225 V) | 9.8 ns | backstop, about 15 ns |
| ΔREF 0.10 V, read device 1.27 um | 4.7 ns | 9.3 ns |
| Needed for 8 ns | 3.4 ns | |

The read device sits near threshold (0.70 V of gate drive at ss, 0 C), so its current scales
with its width. The storage capacitor must stay ten times the read gate at the low capacitor
corner (19 fF of the drawn 22 fF). In the 4.4 um by 6.6 um cell the MIM plate can grow to
about 3.56 um by 5.7 um, about 43 fF, which allows a read gate of 3.7 fF, a width of 1.27 um at
L = 0.35 um, 2.1 times the present current. That still leaves the access about 1.3 ns over, so
the cell was not changed. The bitline offers little: 22.8 fF of its 25 fF is extracted wire and
coupling.

What would close the gap is a higher stored 1. The replica and the weakest cell hold 0.70 V
because the write device drops its threshold from a word line at VINT. A boosted write word
line (about 0.4 V above VINT) would raise the stored 1 by about 0.35 V, which near threshold
multiplies the read current several times. That is a change to the word line driver and
the supply unit, outside the read path.
