# Read energy above 15 pJ with the completion-ended read

Failing case: the sign-off run of read_energy (typical, extracted column, all ones) drew 10.37 pC from VINT for one read at 1.519 V, 16.0 pJ against the 15 pJ limit. The first cut drew about 4.1 pC (6.42 pJ).

Cause: not yet measured branch by branch. Two changes of the read path are the likely sources. The read now lasts until all 16 latches have decided (about 9 ns at typical against about 4 ns before), and in an all-ones array the fifteen unselected cells of each column conduct from their read word lines at VINT onto the discharged bitline for that whole time. sa_ref's divider also draws about 200 uA, twice its first-cut current, from the start of the read until SAE.

Fix: none yet. Returning RWL and starting the precharge of each column as soon as its own latch has decided, and a smaller reference current once VREF reaches the core, are the candidates. The row read_energy stays in signoff/pending.

## Smaller reference current, tried and withdrawn

sa_ref's divider was lengthened by 1.54 (upper leg 3.54 um, lower units 6.16 um), which lowers its current from about 200 to 130 uA while REN is high. `signoff sim signoff/edram.toml read_energy --corner typical` (extracted column, control with the replica pulse from the clock's fall) gave 18.5 pJ against 15.8 pJ for the same tree with the divider as drawn. The idle cycle that the bench subtracts then returned charge to VINT (-1.4 pC against +0.03 pC): with a time constant near 1 ns for its 0.6 pF, the divider no longer settles VREF_SA and the sixteen local references within the read, and the difference is drawn in the following cycles. The divider is back as drawn.

The replica write pulse from the clock's fall alone moved the figure from 16.0 to 15.8 pJ (same bench, sim). What is left is the length of the read: the bitlines of an all-ones word discharge for about 9 ns while the unselected cells conduct onto them from their read word lines.
