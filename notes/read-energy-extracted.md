# Read energy above 15 pJ with the completion-ended read

Failing case: the sign-off run of read_energy (typical, extracted column, all ones) drew 10.37 pC from VINT for one read at 1.519 V, 16.0 pJ against the 15 pJ limit. The first cut drew about 4.1 pC (6.42 pJ).

Cause: not yet measured branch by branch. Two changes of the read path are the likely sources. The read now lasts until all 16 latches have decided (about 9 ns at typical against about 4 ns before), and in an all-ones array the fifteen unselected cells of each column conduct from their read word lines at VINT onto the discharged bitline for that whole time. sa_ref's divider also draws about 200 uA, twice its first-cut current, from the start of the read until SAE.

Fix: none yet. Returning RWL and starting the precharge of each column as soon as its own latch has decided, and a smaller reference current once VREF reaches the core, are the candidates. The row read_energy stays in signoff/pending.
