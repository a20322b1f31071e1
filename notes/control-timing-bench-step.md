# control_timing took 10 minutes

The first control_timing run with 256 cells on the word lines took 618 s of CPU for 100 ns at the typical corner.

Cause: the deck asked for `.tran 5p 100n`, and ngspice limits its internal step to the print step, so it solved more than 20,000 time points with about 1,300 transistors.

Fix: the print step is 0.05 ns, which bounds the step only where the edges do not already force a smaller one. The run now takes about 60 s.
